v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 4 50 -30 70 -30 {}
L 4 50 -10 70 -10 {}
L 4 50 10 70 10 {}
L 4 50 30 70 30 {}
L 4 50 20 70 20 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=BL dir=inout}
B 5 -72.5 -12.5 -67.5 -7.5 {name=BLB dir=inout}
B 5 -72.5 7.5 -67.5 12.5 {name=BLSEL_N dir=inout}
B 5 -72.5 27.5 -67.5 32.5 {name=SAE dir=inout}
B 5 67.5 -32.5 72.5 -27.5 {name=Q dir=inout}
B 5 67.5 -12.5 72.5 -7.5 {name=CLAMP_Q dir=inout}
B 5 67.5 7.5 72.5 12.5 {name=VDD dir=inout}
B 5 67.5 17.5 72.5 22.5 {name=VDDP dir=inout}
B 5 67.5 27.5 72.5 32.5 {name=VSS dir=inout}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
T {BL} -45 -35 0 0 0.15 0.15 {}
T {BLB} -45 -15 0 0 0.15 0.15 {}
T {BLSEL_N} -45 5 0 0 0.15 0.15 {}
T {SAE} -45 25 0 0 0.15 0.15 {}
T {Q} 35 -35 0 0 0.15 0.15 {}
T {CLAMP_Q} 5 -15 0 0 0.15 0.15 {}
T {VDD} 25 5 0 0 0.15 0.15 {}
T {VDDP} 25 15 0 0 0.12 0.12 {}
T {VSS} 25 25 0 0 0.15 0.15 {}
