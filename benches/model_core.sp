* model: the extracted core and its ladder asleep with the checkerboard, the transistors' standby current
* Every wordline low, the bitlines at VDD, FOOT low (bias on); from the operating point that the
* pattern's .nodeset seeds, 40 ns of transient to show the state steady.
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ FOOT VDD VSL 0 core
Xlad VDD VSL FOOT 0 ladder
VDD VDD 0 {vdd}
VFOOT FOOT 0 0
* AC probe of VSL's capacitance, for C dVSL/dt; zero at DC
IPROBE 0 VSL dc 0 ac 1
.option method=gear reltol=1e-4 klu
* a largest step of 0.1 ns: at ff_hot with the ladder at L1 the solver stalled at 23 ns on larger steps
.control
set filetype=ascii
ac lin 1 100meg 100meg
write model_core_ac.raw v(vsl)
tran 0.5n 40n 0 0.1n
write model_core.raw
.endc
