* model: the clamp stack alone, a source on its VSL pin
* VSL from 0 to 1.1 V at each level: both bypasses open (L2), BYP2 closed (L1), both closed (L0).
* VDD_VALUE is the corner's supply, written in by the bench.
Xs VSL BYP1 BYP2 0 stack
VDD VDD 0 {vdd}
VSL VSL 0 0
VB1 BYP1 0 0
VB2 BYP2 0 0
.option reltol=1e-4
.control
set filetype=ascii
dc vsl 0 1.1 0.01
write model_stack_l2.raw v(vsl) i(vsl)
alter vb2 dc = VDD_VALUE
dc vsl 0 1.1 0.01
write model_stack_l1.raw v(vsl) i(vsl)
alter vb1 dc = VDD_VALUE
dc vsl 0 1.1 0.01
write model_stack_l0.raw v(vsl) i(vsl)
.endc
