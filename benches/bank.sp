* bank: the canary banks' detection and reset, the ladder alone with VSL on a source
* Starts asleep with cell 0 of each bank flipped, as after a failure: FAIL must rise. FOOT then
* pulses high for 10 ns, awake, with VSL at 0: every cell rewritten, FAIL cleared. Asleep again at
* 0.3 V, under every bank's failure level: FAIL stays low and the cells hold.
.include spice/ladder.sp
Xlad VDD VSL FOOT 0 ladder
VDD VDD 0 {vdd}
VDDB vddb 0 {vdd}
VSL VSL 0 pwl(0 0.3 10n 0.3 10.2n 0 20n 0 20.2n 0.3)
XdrvFOOT FOOT foot_pwl vddb 0 sg13g2_buf_2
VFOOT foot_pwl 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
.ic v(xlad.xa.q0)=0 v(xlad.xa.qb0)={vdd} v(xlad.xb.q0)=0 v(xlad.xb.qb0)={vdd}
.nodeset v(xlad.fail_a)=0 v(xlad.fail_b)=0
.nodeset v(xlad.xa.q1)={vdd} v(xlad.xa.qb1)=0.3 v(xlad.xa.q2)={vdd} v(xlad.xa.qb2)=0.3 v(xlad.xa.q3)={vdd} v(xlad.xa.qb3)=0.3 v(xlad.xb.q1)={vdd} v(xlad.xb.qb1)=0.3 v(xlad.xb.q2)={vdd} v(xlad.xb.qb2)=0.3 v(xlad.xb.q3)={vdd} v(xlad.xb.qb3)=0.3
.option method=gear reltol=1e-4
.control
set filetype=ascii
save v(vdd) v(vsl) v(foot) v(xlad.fail_a) v(xlad.fail_b)
save v(xlad.xa.q0) v(xlad.xa.qb0) v(xlad.xa.q1) v(xlad.xa.qb1) v(xlad.xa.q2) v(xlad.xa.qb2) v(xlad.xa.q3) v(xlad.xa.qb3) v(xlad.xb.q0) v(xlad.xb.qb0) v(xlad.xb.q1) v(xlad.xb.qb1) v(xlad.xb.q2) v(xlad.xb.qb2) v(xlad.xb.q3) v(xlad.xb.qb3)
tran 10p 40n
write bank.raw
.endc
.end
