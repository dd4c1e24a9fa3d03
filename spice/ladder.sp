* Rhivel ladder: the clamp stack and its two canary banks on the array's VSL
* Bank a closes the bypass of L1's diodes, bank b, the weaker, that of L2's.
.subckt ladder VDD VSL FOOT VSS
Xstk VSL FAIL_A FAIL_B VSS stack
Xa VDD VSL FOOT FAIL_A VSS canary_a
Xb VDD VSL FOOT FAIL_B VSS canary_b
* The dummy ring around the canary banks: the array's bitcell, every terminal on VSS, so that
* it draws no current (its well too). Rows 0 and 9 hold six each, rows 1-8 one at each end.
Xdum0 VSS VSS VSS VSS VSS VSS bitcell
Xdum1 VSS VSS VSS VSS VSS VSS bitcell
Xdum2 VSS VSS VSS VSS VSS VSS bitcell
Xdum3 VSS VSS VSS VSS VSS VSS bitcell
Xdum4 VSS VSS VSS VSS VSS VSS bitcell
Xdum5 VSS VSS VSS VSS VSS VSS bitcell
Xdum6 VSS VSS VSS VSS VSS VSS bitcell
Xdum7 VSS VSS VSS VSS VSS VSS bitcell
Xdum8 VSS VSS VSS VSS VSS VSS bitcell
Xdum9 VSS VSS VSS VSS VSS VSS bitcell
Xdum10 VSS VSS VSS VSS VSS VSS bitcell
Xdum11 VSS VSS VSS VSS VSS VSS bitcell
Xdum12 VSS VSS VSS VSS VSS VSS bitcell
Xdum13 VSS VSS VSS VSS VSS VSS bitcell
Xdum14 VSS VSS VSS VSS VSS VSS bitcell
Xdum15 VSS VSS VSS VSS VSS VSS bitcell
Xdum16 VSS VSS VSS VSS VSS VSS bitcell
Xdum17 VSS VSS VSS VSS VSS VSS bitcell
Xdum18 VSS VSS VSS VSS VSS VSS bitcell
Xdum19 VSS VSS VSS VSS VSS VSS bitcell
Xdum20 VSS VSS VSS VSS VSS VSS bitcell
Xdum21 VSS VSS VSS VSS VSS VSS bitcell
Xdum22 VSS VSS VSS VSS VSS VSS bitcell
Xdum23 VSS VSS VSS VSS VSS VSS bitcell
Xdum24 VSS VSS VSS VSS VSS VSS bitcell
Xdum25 VSS VSS VSS VSS VSS VSS bitcell
Xdum26 VSS VSS VSS VSS VSS VSS bitcell
Xdum27 VSS VSS VSS VSS VSS VSS bitcell
.ends ladder
