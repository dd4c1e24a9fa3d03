* ladder_tr: sleep entry from awake on the core and ladder, VSL rising to its settled level
* Awake first (FOOT high: VSL at VSS, the banks rewritten and FAIL cleared), then FOOT falls through
* a kit buffer and the array's leakage lifts VSL; where L2 lies above bank b's failure level a
* cell of bank b flips, FAIL_B closes L2's bypass and VSL falls to L1. Every wordline low, bitlines
* at VDD as the precharge holds them in sleep. The bench writes the stop time TSTOP and the largest
* step TMAX.
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ FOOT VDD VSL 0 core
Xlad VDD VSL FOOT 0 ladder
VDD VDD 0 {vdd}
VDDB vddb 0 {vdd}
XdrvFOOT FOOT foot_pwl vddb 0 sg13g2_buf_2
VFOOT foot_pwl 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
.option method=gear reltol=1e-3 klu
.control
set filetype=ascii
tran 1n TSTOP 0 TMAX
write ladder_tr.raw
.endc
