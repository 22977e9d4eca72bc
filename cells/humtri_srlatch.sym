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
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -30 0 -50 {}
L 4 0 30 0 50 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=s dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=r dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=q dir=out}
B 5 77.5 7.5 82.5 12.5 {name=qb dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -50 15 0 0 0.15 0.15 {}
T {@name} -50 -45 0 0 0.2 0.2 {}
T {s} -55 -16 0 0 0.12 0.12 {}
T {r} -55 4 0 0 0.12 0.12 {}
T {q} 55 -16 0 1 0.12 0.12 {}
T {qb} 55 4 0 1 0.12 0.12 {}
