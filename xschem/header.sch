v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=VDDP}
C {devices/iopin.sym} -600 -540 0 0 {name=p3 lab=HDRW_N}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=HDRS_N}
T {Rhivel header: the periphery's rail VDDP switched from VDD. On a wake from deep sleep the weak leg
turns on (HDRW_N low) a cycle ahead of the strong one (HDRS_N low) and charges VDDP and the 32
bitlines, so the wake's rush stays under an access's peak. The array, the footer and clamp and the
always-on control stay on VDD.} -600 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -450 0 0 {name=MHW
l=0.15u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -480 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -450 0 0 {name=l2 lab=HDRW_N}
C {lab_pin.sym} -280 -420 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} -280 -450 0 1 {name=l4 lab=VDD}
T {weak leg 10/0.15 in 2 fingers: about 1.2 mA into the wake's 1.8 pC (VDDP and the bitlines, tt),
under the 2.4 mA peak of an access; alone through the cycle after deep sleep, it must also feed the
clock's edges in the gated control (4 um let VDDP dip to 85% at ff_hot)} -210 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MHS
l=0.15u
w=34u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -280 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -320 -250 0 0 {name=l6 lab=HDRS_N}
C {lab_pin.sym} -280 -220 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} -280 -250 0 1 {name=l8 lab=VDD}
T {strong leg 34/0.15 in 8 fingers, 44 um with the weak leg: VDDP's drop on an access at ss_cold
(30 mV over the high phase); L 0.15, not 0.13, halves the off current at ff_hot for 15% of drive} -210 -280 0 0 0.2 0.2 {}
