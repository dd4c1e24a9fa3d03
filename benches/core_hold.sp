* Rhivel core hold: the sleeping core keeps a checkerboard at its clamp level
.include spice/core.sp
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ FOOT VDD VSL 0 core
VDD VDD 0 {vdd}
VFOOT FOOT 0 0
.include benches/inc/checker_core.inc
.include benches/inc/save_core.inc
.save v(vsl) i(vdd)
.option method=gear reltol=1e-4
.control
set filetype=ascii
tran 0.5n 200n
write core_hold.raw
.endc
.end
