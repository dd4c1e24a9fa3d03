* leak: array standby current with source bias on or off (the bench writes foot and STATE)
* The checkerboard in Xcore, its inverse in Xinv, each core on its own virtual ground and ladder; every
* wordline low and the bitlines at VDD, as the precharge holds them in sleep.
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ FOOT VDD VSL 0 core
Xinv VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ FOOT VDD VSLI 0 core
* each core's own ladder: the clamp stack and its canary banks
Xlad VDD VSL FOOT 0 ladder
Xladi VDD VSLI FOOT 0 ladder
VDD VDD 0 {vdd}
VFOOT FOOT 0 {foot * vdd}
* AC probes of each VSL node's capacitance, for C dVSL/dt; zero at DC
IPROBE 0 VSL dc 0 ac 1
IPROBEI 0 VSLI dc 0 ac 1
.option method=gear reltol=1e-4 klu
* a largest step of 0.1 ns: at ff_hot with the ladder at L1 the solver stalled at 23 ns on larger steps
* bias on (foot 0, footer off) or off (foot 1, footer on): one state a deck, because the canary
* banks' .nodeset differs, as FOOT high rewrites them
.control
set filetype=ascii
ac lin 1 100meg 100meg
write leak_STATE_ac.raw v(vsl) v(vsli)
tran 0.5n 40n 0 0.1n
write leak_STATE.raw
.endc
