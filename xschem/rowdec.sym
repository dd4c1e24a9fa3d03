v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 340 {}
L 4 60 340 -60 340 {}
L 4 -60 340 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A0 dir=inout}
T {A0} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A1 dir=inout}
T {A1} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=A2 dir=inout}
T {A2} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=A3 dir=inout}
T {A3} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=WLEN dir=inout}
T {WLEN} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=CLAMP dir=inout}
T {CLAMP} -55 94 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=WL0 dir=inout}
T {WL0} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=WL1 dir=inout}
T {WL1} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=WL2 dir=inout}
T {WL2} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=WL3 dir=inout}
T {WL3} 55 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=WL4 dir=inout}
T {WL4} 55 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=WL5 dir=inout}
T {WL5} 55 94 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=WL6 dir=inout}
T {WL6} 55 114 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=WL7 dir=inout}
T {WL7} 55 134 0 1 0.15 0.15 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=WL8 dir=inout}
T {WL8} 55 154 0 1 0.15 0.15 {}
L 4 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=WL9 dir=inout}
T {WL9} 55 174 0 1 0.15 0.15 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=WL10 dir=inout}
T {WL10} 55 194 0 1 0.15 0.15 {}
L 4 60 220 80 220 {}
B 5 77.5 217.5 82.5 222.5 {name=WL11 dir=inout}
T {WL11} 55 214 0 1 0.15 0.15 {}
L 4 60 240 80 240 {}
B 5 77.5 237.5 82.5 242.5 {name=WL12 dir=inout}
T {WL12} 55 234 0 1 0.15 0.15 {}
L 4 60 260 80 260 {}
B 5 77.5 257.5 82.5 262.5 {name=WL13 dir=inout}
T {WL13} 55 254 0 1 0.15 0.15 {}
L 4 60 280 80 280 {}
B 5 77.5 277.5 82.5 282.5 {name=WL14 dir=inout}
T {WL14} 55 274 0 1 0.15 0.15 {}
L 4 60 300 80 300 {}
B 5 77.5 297.5 82.5 302.5 {name=WL15 dir=inout}
T {WL15} 55 294 0 1 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VDD dir=inout}
T {VDD} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VDDP dir=inout}
T {VDDP} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
T {VSS} -55 154 0 0 0.15 0.15 {}
T {@symname} -50 -45 0 0 0.25 0.25 {}
T {@name} -50 345 0 0 0.2 0.2 {}
