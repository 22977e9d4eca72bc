v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=a dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=y dir=out}
B 5 57.5 7.5 62.5 12.5 {name=yb dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
T {a} -35 -15 0 0 0.15 0.15 {}
T {y} 25 -15 0 0 0.15 0.15 {}
T {yb} 20 5 0 0 0.15 0.15 {}
