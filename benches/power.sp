* power: supply current on alternating reads and writes at 50 MHz
.include spice/rhivel.sp
Xm CLK CE WE SLEEP DSLP RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ READY VDD 0 rhivel
VDD VDD 0 {vdd}
* 10 fF on each output and on READY, as in the macro bench
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
CQ4 Q4 0 10f
CQ5 Q5 0 10f
CQ6 Q6 0 10f
CQ7 Q7 0 10f
CQ8 Q8 0 10f
CQ9 Q9 0 10f
CQ10 Q10 0 10f
CQ11 Q11 0 10f
CQ12 Q12 0 10f
CQ13 Q13 0 10f
CQ14 Q14 0 10f
CQ15 Q15 0 10f
CRDY READY 0 10f
.include benches/inc/power_stim.inc
.include benches/inc/drivers.inc
* reset, which is deep sleep: the checkerboard in the array by .ic on its 1-nodes; the periphery
* where leakage puts it with the header off. The idle edges before edge 1 wake the macro.
.include benches/inc/checker_macro_ic.inc
* the canary banks held, L2: the bench runs at tt, where the trim search settles the ladder there
.include benches/inc/ladder_power.inc
.option method=gear reltol=1e-3 klu
.control
set filetype=ascii
save v(clk) v(vdd) v(xm.vddp) i(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 20p 262n 0 0.2n
meas tran iavg avg i(vdd) from=80.05n to=260.05n
let i_vdd_ua = -iavg * 1e6
echo "i_vdd_ua = $&i_vdd_ua"
write power.raw
.endc
.end
