v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 0 -50 0 -70 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=outn dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=clkb dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -50 35 0 0 0.15 0.15 {}
T {@name} -50 -65 0 0 0.2 0.2 {}
T {inp} -55 -36 0 0 0.12 0.12 {}
T {inn} -55 -16 0 0 0.12 0.12 {}
T {clk} -55 4 0 0 0.12 0.12 {}
T {clkb} -55 24 0 0 0.12 0.12 {}
T {outp} 55 -36 0 1 0.12 0.12 {}
T {outn} 55 -16 0 1 0.12 0.12 {}
