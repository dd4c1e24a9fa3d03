* canary: an array cell's hold butterfly at a bank's failure level
* Wordline low, bitlines at VDD, the cell's VSL on a source at vsl_fail: two DC sweeps through 1 mohm
* switches, as the snm bench draws its butterflies.
Xdut VDD VDD 0 VDD DSL 0 bitcell
VDD VDD 0 {vdd}
VDSL DSL 0 {vsl_fail}
VQ fq 0 0
VQB fqb 0 0
RQ fq xdut.q 1e12
RQB fqb xdut.qb 1e12
.option method=gear reltol=1e-4
.control
set filetype=ascii
save v(vdd) v(dsl) v(xdut.q) v(xdut.qb)
op
let vddv = v(vdd)
set vddstr = $&vddv
alter rq = 1e-3
dc vq 0 $vddstr 0.005
write TAG_a.raw
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $vddstr 0.005
write TAG_b.raw
.endc
