* Rhivel control block
* On the gated rail VDDP (its VDD port). Output names aq, dq and wen differ from the inputs A, D and
* WE because ngspice folds case.

.subckt ctrl CLK CE WE SLEEP DSLP slp_q dslp_q pre_en A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen pre_n wen blsel_n sae VDD VSS

* --- clock buffer and reset tie ------------------------------------------------------------
* buf_8: drives 21 flip-flop clocks (~2.5 fF each), the chain and 3 gates, 0.12 ns at ss_cold:
* small against the 0.5 ns input hold, so the registers keep the hold at the pins.
XCKB clkb CLK VDD VSS sg13g2_buf_8
* RESET_B of every register tied high through a tie cell (no direct gate-to-rail connection)
XTIE rstb VDD VSS sg13g2_tiehi

* --- registers -----------------------------------------------------------------------------
* SLEEP and DSLP are registered in the always-on control (slp_q, dslp_q); the sequencer and this
* access decision share those registers. The access decision
*   acc = ce_q & !rest_q & !rest_q2   (CE, SLEEP and DSLP at this edge, SLEEP and DSLP at the edge before)
* is registered directly as acc_q = FF(CE & !(SLEEP | DSLP) & !(slp_q | dslp_q)): before an edge
* the always-on registers hold the edge before, so acc_q is the decision after every edge. acc_q
* is then one flip-flop output with no gate after it, which is what the pre_n race below needs
* (an and3 after the registers cost 0.2 ns at ss_cold). The nor2 and the and3 add ~0.3 ns to CE's,
* SLEEP's and DSLP's 1 ns setup and delay their hold (safe side).
XGO go SLEEP DSLP VDD VSS sg13g2_nor2_1
XGOQ go_q slp_q dslp_q VDD VSS sg13g2_nor2_1
XACD acc_d CE go go_q VDD VSS sg13g2_and3_1
* dfrbp_1 where the inverted output is used
* the sequencer's precharge hold resets it: no access, precharge on, unless awake. After deep
* sleep the other registers power up at random, and this one is held until the wake.
XRAC acc_q acc_qn clkb acc_d pre_en VDD VSS sg13g2_dfrbp_1
XRWE we_q we_qn clkb WE rstb VDD VSS sg13g2_dfrbp_1
* address and data: dfrbpq_1 (Q only) drives a predecoder line (~10 fF) or one column (~3 fF)
XRA0 aq0 clkb A0 rstb VDD VSS sg13g2_dfrbpq_1
XRA1 aq1 clkb A1 rstb VDD VSS sg13g2_dfrbpq_1
XRA2 aq2 clkb A2 rstb VDD VSS sg13g2_dfrbpq_1
XRA3 aq3 clkb A3 rstb VDD VSS sg13g2_dfrbpq_1
XRD0 dq0 clkb D0 rstb VDD VSS sg13g2_dfrbpq_1
XRD1 dq1 clkb D1 rstb VDD VSS sg13g2_dfrbpq_1
XRD2 dq2 clkb D2 rstb VDD VSS sg13g2_dfrbpq_1
XRD3 dq3 clkb D3 rstb VDD VSS sg13g2_dfrbpq_1
XRD4 dq4 clkb D4 rstb VDD VSS sg13g2_dfrbpq_1
XRD5 dq5 clkb D5 rstb VDD VSS sg13g2_dfrbpq_1
XRD6 dq6 clkb D6 rstb VDD VSS sg13g2_dfrbpq_1
XRD7 dq7 clkb D7 rstb VDD VSS sg13g2_dfrbpq_1
XRD8 dq8 clkb D8 rstb VDD VSS sg13g2_dfrbpq_1
XRD9 dq9 clkb D9 rstb VDD VSS sg13g2_dfrbpq_1
XRD10 dq10 clkb D10 rstb VDD VSS sg13g2_dfrbpq_1
XRD11 dq11 clkb D11 rstb VDD VSS sg13g2_dfrbpq_1
XRD12 dq12 clkb D12 rstb VDD VSS sg13g2_dfrbpq_1
XRD13 dq13 clkb D13 rstb VDD VSS sg13g2_dfrbpq_1
XRD14 dq14 clkb D14 rstb VDD VSS sg13g2_dfrbpq_1
XRD15 dq15 clkb D15 rstb VDD VSS sg13g2_dfrbpq_1

* --- delay chain from the buffered clock (CLK to tap, 50%, ss_cold) -------------------------
* two dlygate4sd1 (~0.2 ns each): clkd_pre at ~0.5 ns, so that pg rises ~0.17 ns after acc_q
* (~0.46 ns) has settled: pre_n cannot pulse when acc_q falls
XDL1 ck1 clkb VDD VSS sg13g2_dlygate4sd1_1
XDL2 clkd_pre ck1 VDD VSS sg13g2_dlygate4sd1_1
* one dlygate4sd1 more: clkd_wl at ~0.7 ns; wlen ~0.3 ns later, after pre_n, and after a[3:0]
* (settled at ~0.45 ns) plus the 0.3 ns predecode budget
XDL3 clkd_wl clkd_pre VDD VSS sg13g2_dlygate4sd1_1
* sd3, sd2, sd3 (~0.47, 0.26, 0.47 ns): clkd_iso, blsel_n closes; one sd1 more: clkd_sae, so
* that the isolation is closed before the latch fires; sae 2.5 ns (tune with the array)
XDL4 ck4 clkd_wl VDD VSS sg13g2_dlygate4sd3_1
XDL5 ck5 ck4 VDD VSS sg13g2_dlygate4sd2_1
XDL6 clkd_iso ck5 VDD VSS sg13g2_dlygate4sd3_1
XDL7 clkd_sae clkd_iso VDD VSS sg13g2_dlygate4sd1_1

* --- precharge off: pre_n = acc_q & (clkd_pre | wlen) ---------------------------------------
* acc_q settles at ~0.46 ns (ss_cold) and pg rises at ~0.63 ns: when acc_q falls at an edge
* (an access followed by none), pg is still low and pre_n does not pulse.
* The OR with the wlen pin holds precharge off until the wordline enable has really fallen.
XPG pg clkd_pre wlen VDD VSS sg13g2_or2_1
* pg on input A, the nmos next to the output: it arrives last
XPRB pre_b pg acc_q VDD VSS sg13g2_nand2_2
* inv_8 into 16 columns x 3 PMOS gates (~60 fF); nand2_2 drives it at fan-out ~4
XPR pre_n pre_b VDD VSS sg13g2_inv_8

* --- wordline enable and write enable -----------------------------------------------------
* nand with the buffered CLK as an input: they fall one nand and one inverter after CLK falls,
* and rise together at clkd_wl (on input A, next to the output)
XWLB wlen_b clkd_wl acc_q clkb VDD VSS sg13g2_nand3_1
* inv_2 into 16 NAND3 inputs (~20 fF)
XWL wlen wlen_b VDD VSS sg13g2_inv_2
XWEB wen_b clkd_wl acc_q we_q clkb VDD VSS sg13g2_nand4_1
* inv_2 into 16 columns' write drivers (~30 fF)
XWE wen wen_b VDD VSS sg13g2_inv_2

* --- sense enable and bitline select (reads only) -----------------------------------------
XSAB sae_b clkd_sae acc_q we_qn clkb VDD VSS sg13g2_nand4_1
* taper x1, x2, x8 into 16 latch tails (~40 fF)
XSA1 sae_1 sae_b VDD VSS sg13g2_inv_1
XSA2 sae_2 sae_1 VDD VSS sg13g2_inv_2
XSA3 sae sae_2 VDD VSS sg13g2_inv_8
* blsel_n = !(acc_q & !we_q & pre_n & !clkd_iso): pre_n on A (it opens the select)
XISN iso_n clkd_iso VDD VSS sg13g2_inv_1
XBSB bs_b pre_n acc_q we_qn iso_n VDD VSS sg13g2_nand4_1
* taper x2, x8 into 32 isolation PMOS gates (~40 fF)
XBS1 bs_1 bs_b VDD VSS sg13g2_inv_2
XBS2 blsel_n bs_1 VDD VSS sg13g2_inv_8

.ends ctrl
