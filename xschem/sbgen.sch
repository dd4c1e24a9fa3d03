v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VSL}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=FOOT}
C {devices/iopin.sym} -600 -540 0 0 {name=p3 lab=VSS}
T {Rhivel source-bias generator: footer and clamp, both VSL to VSS.
Awake (FOOT=1) the footer holds VSL near VSS; asleep (FOOT=0) the array's leakage
lifts VSL until the diode-connected clamp sinks it.} -600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=MF
l=0.13u
w=12u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -430 0 1 {name=l1 lab=VSL}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=FOOT}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=VSS}
T {footer 12/0.13, 8 fingers: a row's read current within 20 mV,
off-current under a fifth of the sleeping array's; minimum L leaks least} -210 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MC
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -230 0 1 {name=l5 lab=VSL}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=VSL}
C {lab_pin.sym} -280 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l8 lab=VSS}
T {clamp 0.15/50, diode: moderate inversion at 0.2-0.35 V, so VSL follows
the array's leakage; the long gate keeps its mismatch small} -210 -230 0 0 0.2 0.2 {}
