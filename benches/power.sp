* power: supply current on alternating reads and writes at 50 MHz
.include spice/rhivel.sp
Xm CLK CE WE SLEEP RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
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
* awake: checkerboard in the array, every register low, Q low
.include benches/inc/checker_macro_ic.inc
.ic v(xm.xctrl.xrs1.net5)=0 v(xm.xctrl.xrs1.net2)={vdd} v(xm.xctrl.xrac.net5)=0 v(xm.xctrl.xrac.net2)={vdd} v(xm.xctrl.xrwe.net5)=0 v(xm.xctrl.xrwe.net2)={vdd} v(xm.xctrl.xra0.net5)=0 v(xm.xctrl.xra0.net2)={vdd} v(xm.xctrl.xra1.net5)=0 v(xm.xctrl.xra1.net2)={vdd} v(xm.xctrl.xra2.net5)=0 v(xm.xctrl.xra2.net2)={vdd} v(xm.xctrl.xra3.net5)=0 v(xm.xctrl.xra3.net2)={vdd} v(xm.xctrl.xrd0.net5)=0 v(xm.xctrl.xrd0.net2)={vdd} v(xm.xctrl.xrd1.net5)=0 v(xm.xctrl.xrd1.net2)={vdd} v(xm.xctrl.xrd2.net5)=0 v(xm.xctrl.xrd2.net2)={vdd} v(xm.xctrl.xrd3.net5)=0 v(xm.xctrl.xrd3.net2)={vdd} v(xm.xctrl.xrd4.net5)=0 v(xm.xctrl.xrd4.net2)={vdd}
.ic v(xm.xctrl.xrd5.net5)=0 v(xm.xctrl.xrd5.net2)={vdd} v(xm.xctrl.xrd6.net5)=0 v(xm.xctrl.xrd6.net2)={vdd} v(xm.xctrl.xrd7.net5)=0 v(xm.xctrl.xrd7.net2)={vdd} v(xm.xctrl.xrd8.net5)=0 v(xm.xctrl.xrd8.net2)={vdd} v(xm.xctrl.xrd9.net5)=0 v(xm.xctrl.xrd9.net2)={vdd} v(xm.xctrl.xrd10.net5)=0 v(xm.xctrl.xrd10.net2)={vdd} v(xm.xctrl.xrd11.net5)=0 v(xm.xctrl.xrd11.net2)={vdd} v(xm.xctrl.xrd12.net5)=0 v(xm.xctrl.xrd12.net2)={vdd} v(xm.xctrl.xrd13.net5)=0 v(xm.xctrl.xrd13.net2)={vdd} v(xm.xctrl.xrd14.net5)=0 v(xm.xctrl.xrd14.net2)={vdd} v(xm.xctrl.xrd15.net5)=0 v(xm.xctrl.xrd15.net2)={vdd}
.ic v(Q0)=0 v(xm.xsa0.qb)={vdd} v(Q1)=0 v(xm.xsa1.qb)={vdd} v(Q2)=0 v(xm.xsa2.qb)={vdd} v(Q3)=0 v(xm.xsa3.qb)={vdd} v(Q4)=0 v(xm.xsa4.qb)={vdd} v(Q5)=0 v(xm.xsa5.qb)={vdd} v(Q6)=0 v(xm.xsa6.qb)={vdd} v(Q7)=0 v(xm.xsa7.qb)={vdd} v(Q8)=0 v(xm.xsa8.qb)={vdd} v(Q9)=0 v(xm.xsa9.qb)={vdd} v(Q10)=0 v(xm.xsa10.qb)={vdd} v(Q11)=0 v(xm.xsa11.qb)={vdd} v(Q12)=0 v(xm.xsa12.qb)={vdd} v(Q13)=0 v(xm.xsa13.qb)={vdd} v(Q14)=0 v(xm.xsa14.qb)={vdd} v(Q15)=0 v(xm.xsa15.qb)={vdd}
.option method=gear reltol=1e-3 klu
.control
set filetype=ascii
save v(clk) v(vdd) i(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 20p 222n
meas tran iavg avg i(vdd) from=40.05n to=220.05n
let i_vdd_ua = -iavg * 1e6
echo "i_vdd_ua = $&i_vdd_ua"
write power.raw
.endc
.end
