v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
T {inp} -55 -25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {inn} -55 -5 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {outp} 23 -25 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {outn} 23 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {vbn} -55 15 0 0 0.15 0.15 {}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
L 4 0 40 0 60 {}
T {vss} 5 25 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vbn dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
