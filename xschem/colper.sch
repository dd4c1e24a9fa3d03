v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -600 -540 0 0 {name=p3 lab=PRE_N}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=WE}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=D}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -465 0 0 {name=p9 lab=VDDP}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=VSS}
T {Rhivel column periphery, one per column: precharge and equalise (PMOS, on while
PRE_N is low), NMOS write drivers (on while WE is high): D=0 pulls BL low, D=1 pulls BLB.
Sources on the gated rail VDDP, n-wells on VDD: with VDDP off in deep sleep the bitline junctions
stay reverse-biased and the PMOS body-biased, so the bitlines float up and the cells' access
devices, which leak most with a bitline near 0 V, see a negative gate-source voltage.} -600 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -630 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -320 -600 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} -280 -570 0 1 {name=l3 lab=BL}
C {lab_pin.sym} -280 -600 0 1 {name=l4 lab=VDD}
T {Precharge 0.6/0.13: restores a bitline written to 0 V (about 60 fF) within\nthe 10 ns low phase at ss_cold with wide margin; small for its junction on BL.} -210 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPBB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=VDD}
T {Precharge of BLB, as MPB.} 90 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -630 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 280 -600 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 320 -570 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 320 -600 0 1 {name=l12 lab=VDD}
T {Equaliser 0.3/0.13: evens BL and BLB after a read's split.} 390 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -350 0 0 {name=MWA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -380 0 1 {name=l13 lab=BL}
C {lab_pin.sym} -320 -350 0 0 {name=l14 lab=WE}
C {lab_pin.sym} -280 -320 0 1 {name=l15 lab=wbl}
C {lab_pin.sym} -280 -350 0 1 {name=l16 lab=VSS}
T {Write driver of BL, stack of two 1.2/0.13: pulls BL below 0.1 V within 1 ns at\nsf_hot against the cell's weak PMOS load (0.15/0.50); enable on WE.} -210 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -250 0 0 {name=MWB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -280 0 1 {name=l17 lab=wbl}
C {lab_pin.sym} -320 -250 0 0 {name=l18 lab=DB}
C {lab_pin.sym} -280 -220 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -280 -250 0 1 {name=l20 lab=VSS}
T {Data device of BL: on when D=0 (DB high).} -210 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MWC
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -380 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} -20 -350 0 0 {name=l22 lab=WE}
C {lab_pin.sym} 20 -320 0 1 {name=l23 lab=wblb}
C {lab_pin.sym} 20 -350 0 1 {name=l24 lab=VSS}
T {Write driver of BLB, as MWA.} 90 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MWD
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l25 lab=wblb}
C {lab_pin.sym} -20 -250 0 0 {name=l26 lab=D}
C {lab_pin.sym} 20 -220 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l28 lab=VSS}
T {Data device of BLB: on when D=1.} 90 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=MDP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -380 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 280 -350 0 0 {name=l30 lab=D}
C {lab_pin.sym} 320 -320 0 1 {name=l31 lab=DB}
C {lab_pin.sym} 320 -350 0 1 {name=l32 lab=VDD}
T {Inverter D -> DB for the BL side; small, D is static during the write.} 390 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MDN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 1 {name=l33 lab=DB}
C {lab_pin.sym} 280 -250 0 0 {name=l34 lab=D}
C {lab_pin.sym} 320 -220 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 -250 0 1 {name=l36 lab=VSS}
T {Inverter pull-down.} 390 -280 0 0 0.2 0.2 {}
