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
T {vin} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {tap} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {cal} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {cal_b} -55 25 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {inp} 31 -35 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {inn} 31 -15 0 0 0.15 0.15 {}
L 4 0 -70 0 -50 {}
T {vdd} 5 -48 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
T {vss} 5 35 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vin dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=tap dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=cal dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=cal_b dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=inp dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=inn dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -65 0 0 0.2 0.2 {}
