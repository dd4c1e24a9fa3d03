* sbgen: the source-bias generator with its array
* A design run on the schematic core (`--schematic`): it probes the footer and the clamp by name.
* Prints, at the corner: the sleeping VSL and the current through footer and clamp, the footer's
* off-current, the VSL of a whole row reading (DC, bitlines held at VDD, FOOT high) and the wake:
* FOOT rising in 0.2 ns from the sleeping operating point, time until VSL is below 30 mV.
.include spice/core.sp
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15
+ FOOT VDD VSL 0 core
VDD VDD 0 {vdd}
VFOOT FOOT 0 pwl(0 0 1n 0 1.2n {vdd})
VWL15 WL15 0 0
.include benches/inc/checker_core.inc
.option method=gear reltol=1e-4 klu
.control
save v(vsl) v(foot) v(vdd) @n.xcore.xsb.xmf.nsg13_lv_nmos[ids] @n.xcore.xsb.xmc.nsg13_lv_nmos[ids]
op
let vsl_sleep_mv = v(vsl) * 1000
let i_foot_na = @n.xcore.xsb.xmf.nsg13_lv_nmos[ids] * 1e9
let i_clamp_na = @n.xcore.xsb.xmc.nsg13_lv_nmos[ids] * 1e9
let i_array_na = i_foot_na + i_clamp_na
echo "vsl_sleep_mv = $&vsl_sleep_mv"
echo "i_array_na = $&i_array_na"
echo "foot_off_na = $&i_foot_na"
set vddstr = $&v(vdd)
tran 5p 8n
meas tran t_wake_abs when v(vsl)=0.03 fall=1
let t_wake_ns = (t_wake_abs - 1.1e-9) * 1e9
echo "t_wake_ns = $&t_wake_ns"
alter vfoot dc = $vddstr
alter vwl15 dc = $vddstr
op
let vsl_read_mv = v(vsl) * 1000
echo "vsl_read_mv = $&vsl_read_mv"
.endc
.end
