* wm: write margins of one cell
* A stored 1 on Q (the BL side) written to 0 by two DC sweeps, each from the held state in the
* direction that writes, so the sweep follows the held branch until it ends. VSL at 0 V (awake,
* footer on): the pull-downs are strongest there, the hardest case for a write.
* Bitline: WL and BLB at VDD, BL down from VDD. Wordline: BL at 0, BLB at VDD, WL up from 0.
Xdut BL BLB WL VDD VSL 0 bitcell
VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VWL WL 0 {vdd}
VVSL VSL 0 0
* the stored 1, released at each sweep's first point; wm_post.py checks it took
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0
.option method=gear reltol=1e-4
.control
set filetype=ascii
save v(vdd) v(bl) v(wl) v(xdut.q) v(xdut.qb)
op
let vddv = v(vdd)
set vddstr = $&vddv
* bitline sweep, 1 mV steps
dc vbl $vddstr 0 -1m
write wm_bl.raw
* wordline sweep, 1 mV steps
alter vbl dc = 0
alter vwl dc = 0
dc vwl 0 $vddstr 1m
write wm_wl.raw
.endc
