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
l=0.20u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -480 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -450 0 0 {name=l2 lab=HDRW_N}
C {lab_pin.sym} -280 -420 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} -280 -450 0 1 {name=l4 lab=VDD}
T {weak leg 14/0.20 in 2 fingers: about 1.2 mA into the wake's 1.8 pC (VDDP and the bitlines, tt),
under the 2.4 mA peak of an access; alone through the cycle after deep sleep, it must also feed the
clock's edges in the gated control (4/0.15 let VDDP dip to 85% at ff_hot). L 0.20 leaks 0.56 nA/um
at ff_hot against 1.27 at 0.15 for 20% less drive} -210 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MHS
l=0.30u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -280 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -320 -250 0 0 {name=l6 lab=HDRS_N}
C {lab_pin.sym} -280 -220 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} -280 -250 0 1 {name=l8 lab=VDD}
T {strong leg 48/0.30 in 8 fingers: VDDP's drop on an access at ss_cold (at most 30 mV over the
high phase) with 40 um of L 0.15's drive in all; L 0.30 leaks 0.29 nA/um at ff_hot, a quarter of
L 0.15, for 40% less drive: the header's off current is most of deep sleep's gated part} -210 -280 0 0 0.2 0.2 {}
