* snm: sleep hold SNM and read SNM of one cell (specification, What each figure means)
* The core (array, footer, clamp) solves the virtual ground by operating points: asleep (FOOT low,
* checkerboard by .nodeset, every wordline low, bitlines at VDD) and with row 15 reading (FOOT high,
* WL15 high, bitlines held at VDD, so 16 read currents pass the footer). A separate cell Xdut, its
* VSL pin on the source VDSL set to that value, gives the butterflies (design-review R2): each
* lobe's curve forces one storage node through a 1 mohm switch and reads the other (two DC sweeps a
* butterfly, one mismatch draw). benches/snm_post.py computes the squares and checks that the
* array's VSL stayed within 5 mV of its operating point through every sweep.
.include spice/core.sp
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15
+ FOOT VDD VSL 0 core
VDD VDD 0 {vdd}
VFOOT FOOT 0 0
VWL15 WL15 0 0
.include benches/inc/checker_core.inc
* the separate cell under test
Xdut VDD VDD DWL VDD DSL 0 bitcell
VDWL DWL 0 0
VDSL DSL 0 0
VQ fq 0 0
VQB fqb 0 0
RQ fq xdut.q 1e12
RQB fqb xdut.qb 1e12
.option method=gear reltol=1e-4 klu
.control
set filetype=ascii
save v(vsl) v(vdd) v(xdut.q) v(xdut.qb) v(fq) v(fqb)
* --- asleep: hold butterfly at the sleeping array's VSL
op
let vddv = v(vdd)
let vs = v(vsl)
set vddstr = $&vddv
echo "vsl_op_sleep $&vs"
alter vdsl dc = $&vs
alter rq = 1e-3
dc vq 0 $vddstr 0.02
write snm_hold_a.raw
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $vddstr 0.02
write snm_hold_b.raw
alter rqb = 1e12
* --- row 15 reading: read butterfly at the VSL raised by the footer's drop
alter vfoot dc = $vddstr
alter vwl15 dc = $vddstr
op
let vr = v(vsl)
echo "vsl_op_read $&vr"
alter vdsl dc = $&vr
alter vdwl dc = $vddstr
alter rq = 1e-3
dc vq 0 $vddstr 0.02
write snm_read_a.raw
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $vddstr 0.02
write snm_read_b.raw
.endc
.end
