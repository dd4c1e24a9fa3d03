* bank: the canary banks' detection and reset, the ladder alone with VSL on a source
* Starts asleep with cell 0 of each bank flipped, as after a failure: FAIL must rise. FOOT then
* pulses high for 10 ns, awake, with VSL at 0: every cell rewritten, FAIL cleared. Asleep again at
* 0.3 V, under every bank's failure level: FAIL stays low and the cells hold. The start state is in
* an include that rhivel/ladder.py writes, with the extracted ladder's flat net names.
.include benches/inc/bank_start.inc
Xlad VDD VSL FOOT 0 ladder
VDD VDD 0 {vdd}
VDDB vddb 0 {vdd}
VSL VSL 0 pwl(0 0.3 10n 0.3 10.2n 0 20n 0 20.2n 0.3)
XdrvFOOT FOOT foot_pwl vddb 0 sg13g2_buf_2
VFOOT foot_pwl 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
.option method=gear reltol=1e-4
.control
set filetype=ascii
tran 10p 40n
write bank.raw
.endc
.end
