v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -80 100 -60 100 {}
T {outp} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
T {outn} -55 115 0 0 0.15 0.15 {}
L 4 -80 -120 -60 -120 {}
T {b4} -55 -125 0 0 0.15 0.15 {}
L 4 -80 -100 -60 -100 {}
T {b3} -55 -105 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
T {b2} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {b1} -55 -65 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {b0} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {b4b} -55 -25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {b3b} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {b2b} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {b1b} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {b0b} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {vbt} -55 75 0 0 0.15 0.15 {}
L 4 0 140 0 160 {}
T {vss} 5 125 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=outp dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=outn dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=b4 dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=b3 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=b2 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=b1 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b4b dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b3b dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b2b dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=b1b dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=b0b dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=vbt dir=in}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -155 0 0 0.2 0.2 {}
