* Rhivel always-on control
* On VDD in every mode. Every input is a pin or a net of this block, never a net of the gated rail
* VDDP: an unpowered driver would leave it floating.
.include build/rtl/wake_seq_cells.sp

.subckt aon CLK SLEEP DSLP RST_N slp_q dslp_q foot pre_en hdrw_n hdrs_n clamp clamp_q READY VDD VSS

* --- clock buffer and reset tie of their own -----------------------------------------------------
* buf_1 into two registers and the sequencer (~15 fF): the gated buffer dies with VDDP
XCKA clka CLK VDD VSS sg13g2_buf_1
XTIA rsta VDD VSS sg13g2_tiehi

* --- SLEEP and DSLP registers ---------------------------------------------------------------------
* the one register each that decides a sleep or deep-sleep edge, for the sequencer and the access
* decision alike; dfrbpq_1 leaks least of the kit's flip-flops
XRS1 slp_q clka SLEEP rsta VDD VSS sg13g2_dfrbpq_1
XRDS dslp_q clka DSLP rsta VDD VSS sg13g2_dfrbpq_1

* --- wake sequencer: rtl/wake_seq.sv in Icarus, between kit cells -------------------------------
* XSPICE bridges and gates default to 1 ns: thresholds, delays and edges are set here. d_cosim's
* 0.2 ns stands for the hardened register's clock-to-Q; it must also exceed the time steps around
* an edge, or d_cosim cuts the step after Icarus has run ahead and Icarus reports a time reversal.
* Every output is 0 through the operating point, which is deep sleep.
Abin [clka RST_N slp_q dslp_q] [seq_clk seq_rst_n seq_sleep_q seq_dslp_q] seq_in
Aseq [seq_clk seq_rst_n seq_sleep_q seq_dslp_q] [seq_foot seq_ready seq_pre_free seq_hdr_on seq_wl_free
+ seq_q_free seq_hdr_full] wake_seq
About [seq_foot seq_ready seq_pre_free seq_hdr_on seq_wl_free seq_q_free seq_hdr_full] [foot_s ready_s
+ pre_free hdr_on wl_free q_free hdr_full] seq_out
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model wake_seq d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=0.2n)
* an unknown output sits at half the supply, where the benches count it
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* the sequencer's own cells (rtl/gates.py maps the RTL onto the kit's cells and proves them equal
* to it): beside the co-simulation, driven by the same nets, for their leakage and input load; their
* outputs are left open
Xseq clka RST_N slp_q dslp_q seqc_foot seqc_ready seqc_pre_free seqc_hdr_on seqc_wl_free seqc_q_free
+ seqc_hdr_full VDD VSS wake_seq_cells

* --- the sequencer's drivers ----------------------------------------------------------------------
* the smallest cells that meet their edges: each leaks in every state
* FOOT: buf_1 into the footer gate (12 um x 0.13 um, ~40 fF with its spine), 0.3 ns at ss_cold
XFOOT foot foot_s VDD VSS sg13g2_buf_1
XRDY READY ready_s VDD VSS sg13g2_buf_1
* access register's reset in the control: low holds it, and the precharge on
XPEN pre_en pre_free VDD VSS sg13g2_buf_1
* the header's legs, high in deep sleep: weak (14 um x 0.20 um, ~30 fF) and strong (48 um x 0.30 um,
* ~140 fF, about 1 ns, which no access waits for: it turns on half a cycle ahead of one)
XHDW hdrw_n hdr_on VDD VSS sg13g2_inv_1
XHDS hdrs_n hdr_full VDD VSS sg13g2_inv_1
* wordline clamps (16 gates, ~15 fF) and output clamps (16 gates, ~10 fF): high clamps
XWLC clamp wl_free VDD VSS sg13g2_inv_1
XQC clamp_q q_free VDD VSS sg13g2_inv_1

.ends aon
