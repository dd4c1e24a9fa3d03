* snm: the virtual ground of the sleeping array at a level, and of a row reading
* The core with the clamp stack and both canary banks as separate leaves, the bypasses' gates on
* sources; the pattern and the banks' states by .nodeset (the bench writes them, and bypb, vforce,
* vforce1 and the variables guard, solve and read). Asleep, FOOT low, at L2 (bypb 0) or L1. With guard
* set, VSL is forced to vforce, just under bank b's failure level, through a 1 mohm switch at L2,
* then to vforce1, under bank a's, at L1: the switch's current into VSL, positive where the stack and
* footer sink more than the cells give, says the level lies under the bank's failure level. With
* solve set, VSL is solved free at the deck's level. Reading, after it: FOOT high, WL15 high, bitlines held at
* VDD, so a whole row's read current passes the footer.
Xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15
+ FOOT VDD VSL 0 core
Xstk VSL BYPA BYPB 0 stack
Xa VDD VSL FOOTL FAILA 0 canary_a
Xb VDD VSL FOOTL FAILB 0 canary_b
* the banks' FOOT stays low through the reading, so that their cells keep the state the level set
VFOOTL FOOTL 0 0
VDD VDD 0 {vdd}
VFOOT FOOT 0 0
VWL15 WL15 0 0
VBYPA BYPA 0 0
VBYPB BYPB 0 {bypb * vdd}
VFORCE FVSL 0 {vforce}
RFORCE FVSL VSL 1e15
.include benches/inc/checker_core.inc
.option method=gear reltol=1e-4 klu
.control
if $guard = 1
  alter rforce = 1e-3
  tran 1p 2p
  let i_force = (v(fvsl)[0] - v(vsl)[0]) / 1e-3
  echo "i_force_l2 $&i_force"
  let vddv = v(vdd)[0]
  set vddstr = $&vddv
  alter rforce = 1e15
  if i_force < 0
    set solve = 0
  end
end
if $solve = 1
  op
  let vs = v(vsl)
  echo "vsl_asleep $&vs"
end
if $read = 1
  alter vbypb dc = 0
  alter vfoot dc = $vddstr
  alter vwl15 dc = $vddstr
  op
  let vr = v(vsl)
  echo "vsl_op_read $&vr"
end
.endc
