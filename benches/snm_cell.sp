* snm: butterflies of one cell on a virtual ground source
* Each lobe's curve forces one storage node through a 1 mohm switch and reads the other: two DC
* sweeps a butterfly. Hold: wordline low, VSL at the sleeping array's value. Read: wordline high,
* bitlines at VDD, VSL at the value of a whole row reading.
Xdut VDD VDD DWL VDD DSL 0 bitcell
VDD VDD 0 {vdd}
VDWL DWL 0 0
VDSL DSL 0 {vsl_sleep}
VREAD vread 0 {vsl_read}
VQ fq 0 0
VQB fqb 0 0
RQ fq xdut.q 1e12
RQB fqb xdut.qb 1e12
.option method=gear reltol=1e-4
.control
set filetype=ascii
save v(dsl) v(vdd) v(vread) v(xdut.q) v(xdut.qb)
op
let vddv = v(vdd)
let vr = v(vread)
set vddstr = $&vddv
set vrstr = $&vr
* hold butterfly
alter rq = 1e-3
dc vq 0 $vddstr 0.02
write snm_hold_a.raw
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $vddstr 0.02
write snm_hold_b.raw
alter rqb = 1e12
* read butterfly
alter vdsl dc = $vrstr
alter vdwl dc = $vddstr
alter rq = 1e-3
dc vq 0 $vddstr 0.02
write snm_read_a.raw
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $vddstr 0.02
write snm_read_b.raw
.endc
