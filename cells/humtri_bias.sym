v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -30 {}
L 4 -80 -10 -60 -10 {}
T {ibias} -55 -15 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {vbn} 31 -15 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {vbt} 31 5 0 0 0.15 0.15 {}
L 4 0 -50 0 -30 {}
T {vdd} 5 -28 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
T {vss} 5 35 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {tapb} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {tapa} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ibias dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=vbn dir=out}
B 5 77.5 7.5 82.5 12.5 {name=vbt dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=tapa dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=tapb dir=in}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -45 0 0 0.2 0.2 {}
