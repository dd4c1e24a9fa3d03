# Wake sequencer constraints
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports {sleep_q dslp_q}]
# the kit cell that each output drives, its input capacitance at the fast corner (the largest of
# the kit's 1.2 V Liberty corners), with 3 fF of wire
set_load 0.0055 [get_ports foot]      ;# sg13g2_buf_1, 2.45 fF
set_load 0.0055 [get_ports ready]     ;# sg13g2_buf_1
set_load 0.0055 [get_ports pre_free]  ;# sg13g2_buf_1
set_load 0.0061 [get_ports hdr_on]    ;# sg13g2_inv_1, 3.06 fF
set_load 0.0061 [get_ports wl_free]   ;# sg13g2_inv_1
set_load 0.0061 [get_ports q_free]    ;# sg13g2_inv_1
set_load 0.0061 [get_ports hdr_full]  ;# sg13g2_inv_1

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the registers' mean clock arrival (0 before the tree)
source /opt/signoff/sdc.tcl
# The three registers sample clk inverted, so at_mean_arrival has no upright pin to name; the mean
# is taken at each corner of the session instead, the latest for setup and the earliest for hold.
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "default"}]
set means {}
foreach corner $corners { lappend means [mean_clock_arrival clk $corner] }
set late [tcl::mathfunc::max {*}$means]
set early [tcl::mathfunc::min {*}$means]

# Inputs: the pins' 1 ns setup and 0.5 ns hold at the falling edge
# The falling edge is the reference because it is the one that samples them: sleep_q and dslp_q
# change just after the rising edge, half a cycle before, and RST_N's release is checked against
# the same edge (recovery and removal).
set inputs [get_ports {sleep_q dslp_q rst_n}]
set_input_delay -clock clk -clock_fall -max [expr {$clk_period / 2 - 1.0 + $late}] $inputs
set_input_delay -clock clk -clock_fall -min [expr {0.5 + $early}] $inputs

# Outputs: settled 1 ns before the next rising edge
# Every output comes from a falling-edge register, half a cycle ahead of that edge; hdr_full is
# q_free's register on a port of its own, with its own load.
set outputs [get_ports {foot ready pre_free hdr_on wl_free q_free hdr_full}]
set_output_delay -clock clk -max [expr {1.0 - $late}] $outputs
set_output_delay -clock clk -min [expr {0.0 - $early}] $outputs
