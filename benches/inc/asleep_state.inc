* Macro asleep: registers and output latches
* SLEEP registered high, every other register low, Q at 0xAAAA (the complement of row 15's word)
.ic v(xm.xctrl.xrs1.net5)={vdd} v(xm.xctrl.xrs1.net2)=0 v(xm.xctrl.xrac.net5)=0 v(xm.xctrl.xrac.net2)={vdd} v(xm.xctrl.xrwe.net5)=0 v(xm.xctrl.xrwe.net2)={vdd} v(xm.xctrl.xra0.net5)=0 v(xm.xctrl.xra0.net2)={vdd} v(xm.xctrl.xra1.net5)=0 v(xm.xctrl.xra1.net2)={vdd} v(xm.xctrl.xra2.net5)=0 v(xm.xctrl.xra2.net2)={vdd} v(xm.xctrl.xra3.net5)=0 v(xm.xctrl.xra3.net2)={vdd} v(xm.xctrl.xrd0.net5)=0 v(xm.xctrl.xrd0.net2)={vdd} v(xm.xctrl.xrd1.net5)=0 v(xm.xctrl.xrd1.net2)={vdd} v(xm.xctrl.xrd2.net5)=0 v(xm.xctrl.xrd2.net2)={vdd} v(xm.xctrl.xrd3.net5)=0 v(xm.xctrl.xrd3.net2)={vdd} v(xm.xctrl.xrd4.net5)=0 v(xm.xctrl.xrd4.net2)={vdd}
.ic v(xm.xctrl.xrd5.net5)=0 v(xm.xctrl.xrd5.net2)={vdd} v(xm.xctrl.xrd6.net5)=0 v(xm.xctrl.xrd6.net2)={vdd} v(xm.xctrl.xrd7.net5)=0 v(xm.xctrl.xrd7.net2)={vdd} v(xm.xctrl.xrd8.net5)=0 v(xm.xctrl.xrd8.net2)={vdd} v(xm.xctrl.xrd9.net5)=0 v(xm.xctrl.xrd9.net2)={vdd} v(xm.xctrl.xrd10.net5)=0 v(xm.xctrl.xrd10.net2)={vdd} v(xm.xctrl.xrd11.net5)=0 v(xm.xctrl.xrd11.net2)={vdd} v(xm.xctrl.xrd12.net5)=0 v(xm.xctrl.xrd12.net2)={vdd} v(xm.xctrl.xrd13.net5)=0 v(xm.xctrl.xrd13.net2)={vdd} v(xm.xctrl.xrd14.net5)=0 v(xm.xctrl.xrd14.net2)={vdd} v(xm.xctrl.xrd15.net5)=0 v(xm.xctrl.xrd15.net2)={vdd}
.ic v(Q0)=0 v(xm.xsa0.qb)={vdd} v(Q1)={vdd} v(xm.xsa1.qb)=0 v(Q2)=0 v(xm.xsa2.qb)={vdd} v(Q3)={vdd} v(xm.xsa3.qb)=0 v(Q4)=0 v(xm.xsa4.qb)={vdd} v(Q5)={vdd} v(xm.xsa5.qb)=0 v(Q6)=0 v(xm.xsa6.qb)={vdd} v(Q7)={vdd} v(xm.xsa7.qb)=0 v(Q8)=0 v(xm.xsa8.qb)={vdd} v(Q9)={vdd} v(xm.xsa9.qb)=0 v(Q10)=0 v(xm.xsa10.qb)={vdd} v(Q11)={vdd} v(xm.xsa11.qb)=0 v(Q12)=0 v(xm.xsa12.qb)={vdd} v(Q13)={vdd} v(xm.xsa13.qb)=0 v(Q14)=0 v(xm.xsa14.qb)={vdd} v(Q15)={vdd} v(xm.xsa15.qb)=0
