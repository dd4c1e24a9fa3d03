v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=BL dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=BLB dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=WL dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VSL dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {@symname} -30 -60 0 0 0.25 0.25 {}
T {@name} -30 45 0 0 0.2 0.2 {}
T {BL} -35 -25 0 0 0.15 0.15 {}
T {BLB} 15 -25 0 0 0.15 0.15 {}
T {WL} -35 -5 0 0 0.15 0.15 {}
T {VDD} -35 15 0 0 0.15 0.15 {}
T {VSL} 15 -5 0 0 0.15 0.15 {}
T {VSS} 15 15 0 0 0.15 0.15 {}
