* leak_float: the array asleep with its bitlines floating, as in deep sleep with the header off
* The checkerboard in Xflt, its inverse in Xflti, each core on its own virtual ground; every
* wordline low, each bitline a net of its own with nothing else on it. Bias on only: deep sleep
* never has the footer on.
Xflt fbl0 fbl1 fbl2 fbl3 fbl4 fbl5 fbl6 fbl7 fbl8 fbl9 fbl10 fbl11 fbl12 fbl13 fbl14 fbl15
+ fblb0 fblb1 fblb2 fblb3 fblb4 fblb5 fblb6 fblb7 fblb8 fblb9 fblb10 fblb11 fblb12 fblb13 fblb14 fblb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ FOOT VDD VSLF 0 core
Xflti gbl0 gbl1 gbl2 gbl3 gbl4 gbl5 gbl6 gbl7 gbl8 gbl9 gbl10 gbl11 gbl12 gbl13 gbl14 gbl15
+ gblb0 gblb1 gblb2 gblb3 gblb4 gblb5 gblb6 gblb7 gblb8 gblb9 gblb10 gblb11 gblb12 gblb13 gblb14 gblb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ FOOT VDD VSLFI 0 core
Xladf VDD VSLF FOOT 0 ladder
Xladfi VDD VSLFI FOOT 0 ladder
VDD VDD 0 {vdd}
VFOOT FOOT 0 0
* AC probes of each VSL node's capacitance, for C dVSL/dt; zero at DC
IPROBEF 0 VSLF dc 0 ac 1
IPROBEFI 0 VSLFI dc 0 ac 1
.option method=gear reltol=1e-4 klu
* a largest step of 0.1 ns: at ff_hot with the ladder at L1 the solver stalled at 23 ns on larger steps
.control
set filetype=ascii
* bias on: footer off
ac lin 1 100meg 100meg
write leak_float_on_ac.raw v(vslf) v(vslfi)
tran 0.5n 40n 0 0.1n
write leak_float_on.raw
.endc
