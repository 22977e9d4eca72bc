v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -310 60 -310 {}
L 4 60 -310 60 310 {}
L 4 60 310 -60 310 {}
L 4 -60 310 -60 -310 {}
L 4 -80 -290 -60 -290 {}
L 4 60 -290 80 -290 {}
L 4 60 -270 80 -270 {}
L 4 60 -250 80 -250 {}
L 4 60 -230 80 -230 {}
L 4 60 -210 80 -210 {}
L 4 60 -190 80 -190 {}
L 4 60 -170 80 -170 {}
L 4 60 -150 80 -150 {}
L 4 60 -130 80 -130 {}
L 4 60 -110 80 -110 {}
L 4 60 -90 80 -90 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
L 4 60 90 80 90 {}
L 4 60 110 80 110 {}
L 4 60 130 80 130 {}
L 4 60 150 80 150 {}
L 4 60 170 80 170 {}
L 4 60 190 80 190 {}
L 4 60 210 80 210 {}
L 4 60 230 80 230 {}
L 4 60 250 80 250 {}
L 4 60 270 80 270 {}
L 4 60 290 80 290 {}
L 4 0 -310 0 -330 {}
L 4 0 310 0 330 {}
B 5 -82.5 -292.5 -77.5 -287.5 {name=clkin dir=in}
B 5 77.5 -292.5 82.5 -287.5 {name=clk1 dir=out}
B 5 77.5 -272.5 82.5 -267.5 {name=clk2 dir=out}
B 5 77.5 -252.5 82.5 -247.5 {name=clk3 dir=out}
B 5 77.5 -232.5 82.5 -227.5 {name=clk4 dir=out}
B 5 77.5 -212.5 82.5 -207.5 {name=clk5 dir=out}
B 5 77.5 -192.5 82.5 -187.5 {name=clk6 dir=out}
B 5 77.5 -172.5 82.5 -167.5 {name=clk7 dir=out}
B 5 77.5 -152.5 82.5 -147.5 {name=clk8 dir=out}
B 5 77.5 -132.5 82.5 -127.5 {name=clk9 dir=out}
B 5 77.5 -112.5 82.5 -107.5 {name=clk10 dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=clk11 dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=clk12 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=clk13 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=clk14 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=clk15 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=clkb1 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=clkb2 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=clkb3 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=clkb4 dir=out}
B 5 77.5 87.5 82.5 92.5 {name=clkb5 dir=out}
B 5 77.5 107.5 82.5 112.5 {name=clkb6 dir=out}
B 5 77.5 127.5 82.5 132.5 {name=clkb7 dir=out}
B 5 77.5 147.5 82.5 152.5 {name=clkb8 dir=out}
B 5 77.5 167.5 82.5 172.5 {name=clkb9 dir=out}
B 5 77.5 187.5 82.5 192.5 {name=clkb10 dir=out}
B 5 77.5 207.5 82.5 212.5 {name=clkb11 dir=out}
B 5 77.5 227.5 82.5 232.5 {name=clkb12 dir=out}
B 5 77.5 247.5 82.5 252.5 {name=clkb13 dir=out}
B 5 77.5 267.5 82.5 272.5 {name=clkb14 dir=out}
B 5 77.5 287.5 82.5 292.5 {name=clkb15 dir=out}
B 5 -2.5 -332.5 2.5 -327.5 {name=vdd dir=inout}
B 5 -2.5 327.5 2.5 332.5 {name=vss dir=inout}
T {@symname} -50 295 0 0 0.15 0.15 {}
T {@name} -50 -325 0 0 0.2 0.2 {}
T {clkin} -55 -296 0 0 0.12 0.12 {}
T {clk1} 55 -296 0 1 0.12 0.12 {}
T {clk2} 55 -276 0 1 0.12 0.12 {}
T {clk3} 55 -256 0 1 0.12 0.12 {}
T {clk4} 55 -236 0 1 0.12 0.12 {}
T {clk5} 55 -216 0 1 0.12 0.12 {}
T {clk6} 55 -196 0 1 0.12 0.12 {}
T {clk7} 55 -176 0 1 0.12 0.12 {}
T {clk8} 55 -156 0 1 0.12 0.12 {}
T {clk9} 55 -136 0 1 0.12 0.12 {}
T {clk10} 55 -116 0 1 0.12 0.12 {}
T {clk11} 55 -96 0 1 0.12 0.12 {}
T {clk12} 55 -76 0 1 0.12 0.12 {}
T {clk13} 55 -56 0 1 0.12 0.12 {}
T {clk14} 55 -36 0 1 0.12 0.12 {}
T {clk15} 55 -16 0 1 0.12 0.12 {}
T {clkb1} 55 4 0 1 0.12 0.12 {}
T {clkb2} 55 24 0 1 0.12 0.12 {}
T {clkb3} 55 44 0 1 0.12 0.12 {}
T {clkb4} 55 64 0 1 0.12 0.12 {}
T {clkb5} 55 84 0 1 0.12 0.12 {}
T {clkb6} 55 104 0 1 0.12 0.12 {}
T {clkb7} 55 124 0 1 0.12 0.12 {}
T {clkb8} 55 144 0 1 0.12 0.12 {}
T {clkb9} 55 164 0 1 0.12 0.12 {}
T {clkb10} 55 184 0 1 0.12 0.12 {}
T {clkb11} 55 204 0 1 0.12 0.12 {}
T {clkb12} 55 224 0 1 0.12 0.12 {}
T {clkb13} 55 244 0 1 0.12 0.12 {}
T {clkb14} 55 264 0 1 0.12 0.12 {}
T {clkb15} 55 284 0 1 0.12 0.12 {}
