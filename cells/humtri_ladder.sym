v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 380 {}
L 4 40 380 -40 380 {}
L 4 -40 380 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vrefp dir=inout}
T {vrefp} -35 -6 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vrefn dir=inout}
T {vrefn} -35 14 0 0 0.12 0.12 {}
L 4 60 40 40 40 {}
B 5 57.5 37.5 62.5 42.5 {name=tap1 dir=inout}
T {tap1} 5 34 0 0 0.12 0.12 {}
L 4 60 60 40 60 {}
B 5 57.5 57.5 62.5 62.5 {name=tap2 dir=inout}
T {tap2} 5 54 0 0 0.12 0.12 {}
L 4 60 80 40 80 {}
B 5 57.5 77.5 62.5 82.5 {name=tap3 dir=inout}
T {tap3} 5 74 0 0 0.12 0.12 {}
L 4 60 100 40 100 {}
B 5 57.5 97.5 62.5 102.5 {name=tap4 dir=inout}
T {tap4} 5 94 0 0 0.12 0.12 {}
L 4 60 120 40 120 {}
B 5 57.5 117.5 62.5 122.5 {name=tap5 dir=inout}
T {tap5} 5 114 0 0 0.12 0.12 {}
L 4 60 140 40 140 {}
B 5 57.5 137.5 62.5 142.5 {name=tap6 dir=inout}
T {tap6} 5 134 0 0 0.12 0.12 {}
L 4 60 160 40 160 {}
B 5 57.5 157.5 62.5 162.5 {name=tap7 dir=inout}
T {tap7} 5 154 0 0 0.12 0.12 {}
L 4 60 180 40 180 {}
B 5 57.5 177.5 62.5 182.5 {name=tap8 dir=inout}
T {tap8} 5 174 0 0 0.12 0.12 {}
L 4 60 200 40 200 {}
B 5 57.5 197.5 62.5 202.5 {name=tap9 dir=inout}
T {tap9} 5 194 0 0 0.12 0.12 {}
L 4 60 220 40 220 {}
B 5 57.5 217.5 62.5 222.5 {name=tap10 dir=inout}
T {tap10} 5 214 0 0 0.12 0.12 {}
L 4 60 240 40 240 {}
B 5 57.5 237.5 62.5 242.5 {name=tap11 dir=inout}
T {tap11} 5 234 0 0 0.12 0.12 {}
L 4 60 260 40 260 {}
B 5 57.5 257.5 62.5 262.5 {name=tap12 dir=inout}
T {tap12} 5 254 0 0 0.12 0.12 {}
L 4 60 280 40 280 {}
B 5 57.5 277.5 62.5 282.5 {name=tap13 dir=inout}
T {tap13} 5 274 0 0 0.12 0.12 {}
L 4 60 300 40 300 {}
B 5 57.5 297.5 62.5 302.5 {name=tap14 dir=inout}
T {tap14} 5 294 0 0 0.12 0.12 {}
L 4 60 320 40 320 {}
B 5 57.5 317.5 62.5 322.5 {name=tap15 dir=inout}
T {tap15} 5 314 0 0 0.12 0.12 {}
L 4 -60 340 -40 340 {}
B 5 -62.5 337.5 -57.5 342.5 {name=vss dir=inout}
T {vss} -35 334 0 0 0.12 0.12 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 -60 0 0 0.2 0.2 {}
