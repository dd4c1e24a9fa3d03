v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rhivel 6T bitcell: Q/QB storage, pull-down sources on the virtual ground VSL,
NMOS bodies on VSS, PMOS bodies on VDD. In sleep VSL sits at the clamp level.} -420 -460 0 0 0.3 0.3 {}
T {load 0.15/1.0: narrow and long; the bias
does not cut its leakage, so it is kept small} -40 -360 0 0 0.2 0.2 {}
T {load 0.15/1.0: as MPL} 120 -360 0 0 0.2 0.2 {}
T {pull-down 0.40/0.13: minimum L leaks least; its
off leakage is most of the sleeping cell's current} -40 -230 0 0 0.2 0.2 {}
T {pull-down 0.40/0.13: as MNL} 120 -230 0 0 0.2 0.2 {}
T {access 0.15/1.2: weak, for read margin and a small
row read current at the footer; in sleep the bias
cuts its leakage over 1000x} -420 -60 0 0 0.2 0.2 {}
T {access 0.15/1.2: as MAL} 280 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=VSL}
C {devices/iopin.sym} -400 -230 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MPL
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -80 -270 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -80 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=MPR
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 40 -300 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 80 -270 0 1 {name=l7 lab=QB}
C {lab_pin.sym} 80 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -170 0 0 {name=MNL
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -200 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -120 -170 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -80 -140 0 1 {name=l11 lab=VSL}
C {lab_pin.sym} -80 -170 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -170 0 0 {name=MNR
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -200 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 40 -170 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 80 -140 0 1 {name=l15 lab=VSL}
C {lab_pin.sym} 80 -170 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -100 0 0 {name=MAL
l=1.2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -240 -130 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -280 -100 0 0 {name=l18 lab=WL}
C {lab_pin.sym} -240 -70 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -240 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=MAR
l=1.2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -130 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 220 -100 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 260 -70 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 260 -100 0 1 {name=l24 lab=VSS}
