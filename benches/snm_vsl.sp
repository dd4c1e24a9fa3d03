* snm: the virtual ground of the sleeping array and of a row reading
* Asleep: FOOT low, checkerboard by .nodeset, every wordline low, bitlines at VDD. Reading: FOOT
* high, WL15 high, bitlines held at VDD, so a whole row's read current passes the footer.
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15
+ FOOT VDD VSL 0 core
VDD VDD 0 {vdd}
VFOOT FOOT 0 0
VWL15 WL15 0 0
.include benches/inc/checker_core.inc
.option method=gear reltol=1e-4 klu
.control
op
let vs = v(vsl)
echo "vsl_op_sleep $&vs"
let vddv = v(vdd)
alter vfoot dc = $&vddv
alter vwl15 dc = $&vddv
op
let vr = v(vsl)
echo "vsl_op_read $&vr"
.endc
