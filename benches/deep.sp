* deep: the whole macro from the deep-sleeping operating point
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
.include benches/inc/drivers.inc
* deep sleep at the operating point: RST_N low and DSLP high, the clock stopped low. The
* checkerboard by .ic on the array's 1-nodes only, so its 0-nodes and VSL settle where the
* pull-downs and the clamp put them. The header is off: VDDP, the bitlines and the periphery's
* nodes settle where leakage puts them, seeded by .nodeset, never held by .ic.
.include benches/inc/checker_macro_ic.inc
.nodeset v(xm.vddp)=0.2
.option method=gear reltol=1e-3 klu
