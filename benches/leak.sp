* leak: array standby current with source bias on and off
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
VFOOT FOOT 0 0
* AC probes of each VSL node's capacitance, for C dVSL/dt; zero at DC
IPROBE 0 VSL dc 0 ac 1
IPROBEI 0 VSLI dc 0 ac 1
.option method=gear reltol=1e-4 klu
.control
set filetype=ascii
* bias on: footer off
ac lin 1 100meg 100meg
write leak_on_ac.raw v(vsl) v(vsli)
tran 0.5n 40n
write leak_on.raw
* bias off: footer on, its own operating point
let vddv = v(vdd)[0]
alter vfoot dc = $&vddv
ac lin 1 100meg 100meg
write leak_off_ac.raw v(vsl) v(vsli)
tran 0.5n 40n
write leak_off.raw
.endc
