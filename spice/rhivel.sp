* Rhivel macro, 16 words x 16 bits
* Inner nets are lower case and never share a name with a pin: ngspice folds case.
.include spice/aon.sp
.include spice/ctrl.sp
.include spice/core.sp
.include spice/ladder.sp
.subckt rhivel CLK CE WE SLEEP DSLP RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ READY VDD VSS
* always-on control on VDD: SLEEP and DSLP registers, the wake sequencer and its drivers
Xaon CLK SLEEP DSLP RST_N slp_q dslp_q foot pre_en hdrw_n hdrs_n clamp clamp_q READY VDD VSS aon
* header: the gated rail vddp of the periphery, a weak leg half a cycle ahead of the strong one
Xhdr VDD vddp hdrw_n hdrs_n header
* control on vddp: registers, phases, WLEN/SAE delays
Xctrl CLK CE WE SLEEP DSLP slp_q dslp_q pre_en A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ D12 D13 D14 D15 aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11
+ dq12 dq13 dq14 dq15 wlen pre_n wen blsel_n sae vddp VSS ctrl
* row decoder, sources on vddp and n-wells on VDD: registered address and WLEN to the 16 wordlines,
* clamped from the always-on control
Xrow aq0 aq1 aq2 aq3 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD
+ vddp VSS rowdec
* core on VDD: array and source-bias generator; vsl is its virtual ground, a port for probes
Xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ foot VDD vsl VSS core
* ladder on VDD: the clamp stack under vsl and its canary banks, reset while foot is high
Xlad VDD vsl foot VSS ladder
* column periphery and sense amplifier of each column, sources on vddp and n-wells on VDD; Q clamped
* from the always-on control
Xcol0 bl0 blb0 pre_n wen dq0 VDD vddp VSS colper
Xcol1 bl1 blb1 pre_n wen dq1 VDD vddp VSS colper
Xcol2 bl2 blb2 pre_n wen dq2 VDD vddp VSS colper
Xcol3 bl3 blb3 pre_n wen dq3 VDD vddp VSS colper
Xcol4 bl4 blb4 pre_n wen dq4 VDD vddp VSS colper
Xcol5 bl5 blb5 pre_n wen dq5 VDD vddp VSS colper
Xcol6 bl6 blb6 pre_n wen dq6 VDD vddp VSS colper
Xcol7 bl7 blb7 pre_n wen dq7 VDD vddp VSS colper
Xcol8 bl8 blb8 pre_n wen dq8 VDD vddp VSS colper
Xcol9 bl9 blb9 pre_n wen dq9 VDD vddp VSS colper
Xcol10 bl10 blb10 pre_n wen dq10 VDD vddp VSS colper
Xcol11 bl11 blb11 pre_n wen dq11 VDD vddp VSS colper
Xcol12 bl12 blb12 pre_n wen dq12 VDD vddp VSS colper
Xcol13 bl13 blb13 pre_n wen dq13 VDD vddp VSS colper
Xcol14 bl14 blb14 pre_n wen dq14 VDD vddp VSS colper
Xcol15 bl15 blb15 pre_n wen dq15 VDD vddp VSS colper
Xsa0 bl0 blb0 blsel_n sae Q0 clamp_q VDD vddp VSS senseamp
Xsa1 bl1 blb1 blsel_n sae Q1 clamp_q VDD vddp VSS senseamp
Xsa2 bl2 blb2 blsel_n sae Q2 clamp_q VDD vddp VSS senseamp
Xsa3 bl3 blb3 blsel_n sae Q3 clamp_q VDD vddp VSS senseamp
Xsa4 bl4 blb4 blsel_n sae Q4 clamp_q VDD vddp VSS senseamp
Xsa5 bl5 blb5 blsel_n sae Q5 clamp_q VDD vddp VSS senseamp
Xsa6 bl6 blb6 blsel_n sae Q6 clamp_q VDD vddp VSS senseamp
Xsa7 bl7 blb7 blsel_n sae Q7 clamp_q VDD vddp VSS senseamp
Xsa8 bl8 blb8 blsel_n sae Q8 clamp_q VDD vddp VSS senseamp
Xsa9 bl9 blb9 blsel_n sae Q9 clamp_q VDD vddp VSS senseamp
Xsa10 bl10 blb10 blsel_n sae Q10 clamp_q VDD vddp VSS senseamp
Xsa11 bl11 blb11 blsel_n sae Q11 clamp_q VDD vddp VSS senseamp
Xsa12 bl12 blb12 blsel_n sae Q12 clamp_q VDD vddp VSS senseamp
Xsa13 bl13 blb13 blsel_n sae Q13 clamp_q VDD vddp VSS senseamp
Xsa14 bl14 blb14 blsel_n sae Q14 clamp_q VDD vddp VSS senseamp
Xsa15 bl15 blb15 blsel_n sae Q15 clamp_q VDD vddp VSS senseamp
.ends rhivel
