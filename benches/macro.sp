* macro: the whole macro through sleep and wake
.include spice/rhivel.sp
Xm CLK CE WE SLEEP DSLP RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ READY VDD 0 rhivel
VDD VDD 0 {vdd}
* 10 fF on each output (specification: read access), and on READY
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
.include benches/inc/macro_stim.inc
.include benches/inc/drivers.inc
* reset, which is deep sleep: the checkerboard in the array by .ic on its 1-nodes, so the 0-nodes
* and VSL settle where the pull-downs and the clamp put them; the header off, so VDDP, the
* bitlines and every register of the periphery settle where leakage puts them (no .ic there)
.include benches/inc/checker_macro_ic.inc
.option method=gear reltol=1e-3 klu
.control
set filetype=ascii
save v(clk) v(sleep) v(dslp) v(ready) v(rst_n) v(vdd) v(xm.vddp) v(xm.vsl) v(xm.foot) v(xm.sae) v(xm.wlen) v(xm.pre_n) v(xm.blsel_n) v(xm.wl15) v(xm.wl14)
save v(xm.xaon.foot_s) v(xm.xaon.ready_s) v(xm.xaon.pre_free) v(xm.xaon.hdr_on) v(xm.xaon.wl_free) v(xm.xaon.q_free) v(xm.xaon.hdr_full)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xm.bl0) v(xm.blb0) v(xm.bl1) v(xm.blb1) v(xm.bl2) v(xm.blb2) v(xm.bl3) v(xm.blb3) v(xm.bl4) v(xm.blb4) v(xm.bl5) v(xm.blb5) v(xm.bl6) v(xm.blb6) v(xm.bl7) v(xm.blb7) v(xm.bl8) v(xm.blb8) v(xm.bl9) v(xm.blb9) v(xm.bl10) v(xm.blb10) v(xm.bl11) v(xm.blb11) v(xm.bl12) v(xm.blb12) v(xm.bl13) v(xm.blb13) v(xm.bl14) v(xm.blb14) v(xm.bl15) v(xm.blb15)
tran 20p 400n 0 0.2n
write macro.raw
.endc
.end
