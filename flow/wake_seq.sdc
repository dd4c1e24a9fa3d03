# Wake sequencer constraints
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports sleep_q]
# the kit cells that each output drives, at the fast corner, with 3 fF of wire
set_load 0.0122 [get_ports foot]
set_load 0.0058 [get_ports ready]
set_load 0.0061 [get_ports pre_hold]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the register's mean clock arrival (0 before the tree)
source /opt/signoff/sdc.tcl
# The register samples clk inverted, so at_mean_arrival has no upright pin to name; the mean is
# taken at each corner of the session instead, the latest for setup and the earliest for hold.
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "default"}]
set means {}
foreach corner $corners { lappend means [mean_clock_arrival clk $corner] }
set late [tcl::mathfunc::max {*}$means]
set early [tcl::mathfunc::min {*}$means]

# Inputs: the pins' 1 ns setup and 0.5 ns hold at the falling edge
# The falling edge is the reference because it is the one that samples them: sleep_q changes just
# after the rising edge, half a cycle before, and RST_N's release is checked against the same edge
# (recovery and removal).
set inputs [get_ports {sleep_q rst_n}]
set_input_delay -clock clk -clock_fall -max [expr {$clk_period / 2 - 1.0 + $late}] $inputs
set_input_delay -clock clk -clock_fall -min [expr {0.5 + $early}] $inputs

# Outputs: settled 1 ns before the next rising edge
set outputs [get_ports {foot ready pre_hold}]
set_output_delay -clock clk -max [expr {1.0 - $late}] $outputs
set_output_delay -clock clk -min [expr {0.0 - $early}] $outputs
