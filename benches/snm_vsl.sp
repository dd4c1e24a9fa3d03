* snm: the virtual ground of the sleeping array at a level, and of a row reading
* The core with the clamp stack and both canary banks as separate leaves, the bypasses' gates on
* sources (bypb 1 closes L2's); the array's 1-nodes and the banks' high nodes pinned by .ic as the
* level leaves them (the bench writes them, bypb and the variable read), each point the operating
* point of a one-step tran, which holds them: an op's gmin stepping can lose a .nodeset's pattern,
* and a held cell above its failure level has no operating point of its own. Asleep, FOOT low.
* Reading: FOOT high, WL15 high, bitlines held at VDD, so a whole row's read current passes the
* footer; the banks' FOOT stays low, so that they keep their state.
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
.option method=gear reltol=1e-4 klu
.control
tran 1p 2p
let vs = v(vsl)[0]
echo "vsl_asleep $&vs"
let vddv = v(vdd)[0]
set vddstr = $&vddv
if $read = 1
  alter vfoot dc = $vddstr
  alter vwl15 dc = $vddstr
  tran 1p 2p
  let vr = v(vsl)[0]
  echo "vsl_op_read $&vr"
end
.endc
