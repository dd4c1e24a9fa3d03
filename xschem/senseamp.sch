v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {senseamp: latch-type sense amplifier with PMOS bitline isolation, one per column (x16).
Ports: BL BLB BLSEL_N SAE Q CLAMP_Q VDD VDDP VSS. Sources on the gated rail VDDP, n-wells on VDD. Read: BLSEL_N low passes the bitline split onto SL/SLB;
SAE rises (BLSEL_N rises with it, isolating the latch), tail MT fires the cross-coupled pair and the
falling side drives the output SR stage. BLB falling (the cell holds 1 on BL) gives Q = 1.
SAE low and BLSEL_N high: SL/SLB precharged to VDD, the output stage holds Q (precharge, writes, sleep).
No static current in any state: every node sits at a rail with no ratioed path.} -1000 -1200 0 0 0.3 0.3 {}
T {MIL/MIR isolation 1.00/0.13: minimum L; each bitline carries one
small drain (~1 fF beside 16 cells). On, ~5 kohm against SL's
~15 fF: SL lags the falling BL by ~0.08 ns (0.50 lost 15 of 100 mV).
BLSEL_N high in writes: a bitline at 0.1 V never reaches SL.} -700 -1000 0 0 0.2 0.2 {}
T {MSP/MSN: BLSEL = not BLSEL_N,
only gate load (2 precharge
devices): minimum sizes.} -700 -660 0 0 0.2 0.2 {}
T {MPCx (gate SAE) in series with MPCx2 (gate BLSEL), 0.30/0.13:
precharge SL/SLB to VDD only while SAE is low AND the isolation is off,
so they never pull on a bitline during a read's evaluation (a plain
SAE-gated precharge fed ~1 uA into the falling bitline and cost 18 mV
of a 100 mV split at ss_cold). Restore SL in < 1 ns at clock low.} 0 -1020 0 0 0.2 0.2 {}
T {MPL/MPR 1.60/0.30 (0.48 um2): restore the winning
node after its dip; Vt mismatch 2.2 mV um/sqrt(WL) = 3.2 mV
each, and it counts only once the nodes fall below VDD-|Vtp|.} 420 -520 0 0 0.2 0.2 {}
T {MNL/MNR 3.00/0.30 (0.90 um2): the input pair. Vt mismatch
3.9 mV um/sqrt(WL) = 4.1 mV each, 5.8 mV for the pair; measured
sigma 6.9 mV for the whole amplifier (budget 10; 2.4/0.25 gave 8.5).
L 0.3 not 0.4: same area at a larger W/L resolves faster.
Gate area sets most of SL's ~10 fF, which rides on the bitline
while BLSEL_N is low (0.9 fF when it is high).} 420 -340 0 0 0.2 0.2 {}
T {MT tail 3.0/0.13: strong, so the common mode
falls fast to where the pair regenerates;
off while SAE is low: no path from VDD.} 260 -170 0 0 0.2 0.2 {}
T {MXP/MXN, MYP/MYN 0.50/0.50: X = not SLB, Y = not SL.
Skewed low (threshold ~0.45 VDD): the winning node dips
to ~0.6 V at ss_cold before MPL/MPR restore it and must
not fire its inverter. One inverter on each node: equal loads.} 1200 -960 0 0 0.2 0.2 {}
T {Output SR stage: MQP pulls Q up when SLB falls (one stage),
MQN pulls Q down when SL falls (through Y); MQBP/MQBN are the mirror
on QB so SL and SLB see the same gates. MQP 1.60, MQN 1.00: Q's 10 fF
plus wire in ~0.1 ns at ss_cold. All four off while SL, SLB are high.} 1200 -560 0 0 0.2 0.2 {}
T {MK1/MK2 0.15/0.50 keeper: weak cross-coupled inverters
hold Q and QB between reads; the drivers overpower them
(~10x stronger) and no keeper current flows once flipped.} 1640 -230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1000 -900 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -1000 -870 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -1000 -840 0 0 {name=p3 lab=BLSEL_N}
C {devices/iopin.sym} -1000 -810 0 0 {name=p4 lab=SAE}
C {devices/iopin.sym} -1000 -780 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -1000 -690 0 0 {name=p8 lab=CLAMP_Q}
C {devices/iopin.sym} -1000 -750 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1000 -765 0 0 {name=p9 lab=VDDP}
C {devices/iopin.sym} -1000 -720 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -900 0 0 {name=MIL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -930 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -620 -900 0 0 {name=l2 lab=BLSEL_N}
C {lab_pin.sym} -580 -870 0 1 {name=l3 lab=SL}
C {lab_pin.sym} -580 -900 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -900 0 0 {name=MIR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -930 0 1 {name=l5 lab=BLB}
C {lab_pin.sym} -420 -900 0 0 {name=l6 lab=BLSEL_N}
C {lab_pin.sym} -380 -870 0 1 {name=l7 lab=SLB}
C {lab_pin.sym} -380 -900 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=MSP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -630 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} -620 -600 0 0 {name=l10 lab=BLSEL_N}
C {lab_pin.sym} -580 -570 0 1 {name=l11 lab=BLSEL}
C {lab_pin.sym} -580 -600 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -450 0 0 {name=MSN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -480 0 1 {name=l13 lab=BLSEL}
C {lab_pin.sym} -620 -450 0 0 {name=l14 lab=BLSEL_N}
C {lab_pin.sym} -580 -420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -580 -450 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -900 0 0 {name=MPCL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -930 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 80 -900 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 120 -870 0 1 {name=l19 lab=PL}
C {lab_pin.sym} 120 -900 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -750 0 0 {name=MPCL2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -780 0 1 {name=l21 lab=PL}
C {lab_pin.sym} 80 -750 0 0 {name=l22 lab=BLSEL}
C {lab_pin.sym} 120 -720 0 1 {name=l23 lab=SL}
C {lab_pin.sym} 120 -750 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MPCR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -930 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 280 -900 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 320 -870 0 1 {name=l27 lab=PR}
C {lab_pin.sym} 320 -900 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -750 0 0 {name=MPCR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -780 0 1 {name=l29 lab=PR}
C {lab_pin.sym} 280 -750 0 0 {name=l30 lab=BLSEL}
C {lab_pin.sym} 320 -720 0 1 {name=l31 lab=SLB}
C {lab_pin.sym} 320 -750 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=MPL
l=0.3u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -480 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 80 -450 0 0 {name=l34 lab=SLB}
C {lab_pin.sym} 120 -420 0 1 {name=l35 lab=SL}
C {lab_pin.sym} 120 -450 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=MPR
l=0.3u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -480 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 280 -450 0 0 {name=l38 lab=SL}
C {lab_pin.sym} 320 -420 0 1 {name=l39 lab=SLB}
C {lab_pin.sym} 320 -450 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MNL
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -330 0 1 {name=l41 lab=SL}
C {lab_pin.sym} 80 -300 0 0 {name=l42 lab=SLB}
C {lab_pin.sym} 120 -270 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 120 -300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNR
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l45 lab=SLB}
C {lab_pin.sym} 280 -300 0 0 {name=l46 lab=SL}
C {lab_pin.sym} 320 -270 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 320 -300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MT
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -180 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 180 -150 0 0 {name=l50 lab=SAE}
C {lab_pin.sym} 220 -120 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 -150 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MXP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -930 0 1 {name=l53 lab=VDDP}
C {lab_pin.sym} 880 -900 0 0 {name=l54 lab=SLB}
C {lab_pin.sym} 920 -870 0 1 {name=l55 lab=X}
C {lab_pin.sym} 920 -900 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -750 0 0 {name=MXN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -780 0 1 {name=l57 lab=X}
C {lab_pin.sym} 880 -750 0 0 {name=l58 lab=SLB}
C {lab_pin.sym} 920 -720 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 920 -750 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -900 0 0 {name=MYP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -930 0 1 {name=l61 lab=VDDP}
C {lab_pin.sym} 1080 -900 0 0 {name=l62 lab=SL}
C {lab_pin.sym} 1120 -870 0 1 {name=l63 lab=Y}
C {lab_pin.sym} 1120 -900 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -750 0 0 {name=MYN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -780 0 1 {name=l65 lab=Y}
C {lab_pin.sym} 1080 -750 0 0 {name=l66 lab=SL}
C {lab_pin.sym} 1120 -720 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1120 -750 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=MQP
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -480 0 1 {name=l69 lab=VDDP}
C {lab_pin.sym} 880 -450 0 0 {name=l70 lab=SLB}
C {lab_pin.sym} 920 -420 0 1 {name=l71 lab=Q}
C {lab_pin.sym} 920 -450 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MQN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 880 -300 0 0 {name=l74 lab=Y}
C {lab_pin.sym} 920 -270 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -450 0 0 {name=MQBP
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -480 0 1 {name=l77 lab=VDDP}
C {lab_pin.sym} 1080 -450 0 0 {name=l78 lab=SL}
C {lab_pin.sym} 1120 -420 0 1 {name=l79 lab=QB}
C {lab_pin.sym} 1120 -450 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MQBN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 1 {name=l81 lab=QB}
C {lab_pin.sym} 1080 -300 0 0 {name=l82 lab=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -450 0 0 {name=MK1P
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -480 0 1 {name=l85 lab=VDDP}
C {lab_pin.sym} 1680 -450 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 1720 -420 0 1 {name=l87 lab=QB}
C {lab_pin.sym} 1720 -450 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=MK1N
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -330 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 1680 -300 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1720 -270 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1720 -300 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -450 0 0 {name=MK2P
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -480 0 1 {name=l93 lab=VDDP}
C {lab_pin.sym} 1880 -450 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 1920 -420 0 1 {name=l95 lab=Q}
C {lab_pin.sym} 1920 -450 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MK2N
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -330 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 1880 -300 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 1920 -270 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1920 -300 0 1 {name=l100 lab=VSS}
T {MQC 0.30/0.13 output clamp: holds Q low while CLAMP_Q is high (deep sleep and until the
wake after it). On VDDP the output stage is unpowered then, so it draws no current; with VDDP
on it overpowers the keeper (0.15/0.50) and flips it to Q = 0, which the keeper then holds.} 1640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MQC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -330 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 2080 -300 0 0 {name=l102 lab=CLAMP_Q}
C {lab_pin.sym} 2120 -270 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2120 -300 0 1 {name=l104 lab=VSS}
