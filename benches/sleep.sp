* sleep: the whole macro asleep with the clock stopped
.include spice/rhivel.sp
Xm CLK CE WE SLEEP RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ READY VDD 0 rhivel
VDD VDD 0 {vdd}
* SLEEP high, every other input low, RST_N released at 5 ns; the input drivers have a supply of their own
.include benches/inc/sleep_stim.inc
.include benches/inc/drivers.inc
.include benches/inc/checker_macro_ic.inc
.include benches/inc/asleep_state.inc
.option method=gear reltol=1e-3 klu
.control
set filetype=ascii
save v(vdd) i(vdd) v(rst_n) v(xm.vsl) v(xm.foot) v(xm.xctrl.foot_s) v(xm.xctrl.pre_hold) v(xm.xctrl.ready_s)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.2n 60n
write sleep.raw
.endc
.end
