* leak: array standby current with source bias on and off (specification, What each figure means)
* The core (array, footer, clamp) holds a checkerboard, every wordline low, bitlines at VDD as the
* precharge holds them in sleep. Bias on: FOOT low, VSL at the clamp's level. Bias off: FOOT high.
* Each state from its own operating point (pattern by .nodeset: design-review R6), then 40 ns of
* transient from it; benches/leak_post.py checks FOOT, the VSL window, steadiness and every bit,
* and prints i_on_na, i_off_na, ratio, vsl_mv, bits_lost.
.include spice/core.sp
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ FOOT VDD VSL 0 core
VDD VDD 0 {vdd}
VFOOT FOOT 0 0
* AC probe of the VSL node's capacitance (for C dVSL/dt); zero at DC
IPROBE 0 VSL dc 0 ac 1
.include benches/inc/checker_core.inc
.include benches/inc/save_core.inc
.save v(vsl) v(foot) v(vdd) @n.xcore.xsb.xmf.nsg13_lv_nmos[ids] @n.xcore.xsb.xmc.nsg13_lv_nmos[ids]
.option method=gear reltol=1e-4
.control
set filetype=ascii
* bias on: footer off
ac lin 1 100meg 100meg
write leak_on_ac.raw v(vsl)
tran 0.5n 40n
write leak_on.raw
* bias off: footer on, its own operating point
let vddv = v(vdd)[0]
alter vfoot dc = $&vddv
ac lin 1 100meg 100meg
write leak_off_ac.raw v(vsl)
tran 0.5n 40n
write leak_off.raw
.endc
.end
