v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VSL}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=FOOT}
C {devices/iopin.sym} -600 -540 0 0 {name=p3 lab=VSS}
T {Rhivel source-bias generator: the footer, VSL to VSS.
Awake (FOOT=1) it holds VSL near VSS; asleep (FOOT=0) the array's leakage lifts VSL
until the clamp stack of the ladder sinks it.} -600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=MFA
l=0.13u
w=24u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -430 0 1 {name=l1 lab=VSL}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=FOOT}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=FM}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MFB
l=0.13u
w=24u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -330 0 1 {name=l5 lab=FM}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=FOOT}
C {lab_pin.sym} -280 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -300 0 1 {name=l8 lab=VSS}
T {footer, two 24/0.13 in series, 16 fingers each: the on-resistance of one 12/0.13, so a row's
read current still drops under 20 mV; off, the upper device's source rises until its Vgs is
negative, which cuts the off current 3 to 5 times at VSL 0.5 to 0.7 V, where the ladder puts it} -210 -430 0 0 0.2 0.2 {}
