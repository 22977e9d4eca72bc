v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {not connected inside} -600 185 0 0 0.2 0.2 {}
T {clocked tail, on while clk is high;
9 um, with the wider pairs: the output
slewed at 2.5 V/ns and took 450 ps
to flip dout at slow} 100 -300 0 0 0.2 0.2 {}
T {PMOS input pair, TL2 outputs sit
near vdd - Vsg, own well to drop
the body effect} -600 -125 0 0 0.2 0.2 {}
T {input pair, matched to M2} 240 -125 0 0 0.2 0.2 {}
T {cross pair, well tied to its
source to drop the body effect;
2.4 um, so it no longer starves the stack} -600 -40 0 0 0.2 0.2 {}
T {cross pair, matched to M4} 260 -40 0 0 0.2 0.2 {}
T {cross pair, holds the
losing output at vss} -330 190 0 0 0.2 0.2 {}
T {cross pair, matched to M6} 180 190 0 0 0.2 0.2 {}
T {precharge low
while clk is low} -600 125 0 0 0.2 0.2 {}
T {precharge low} 440 165 0 0 0.2 0.2 {}
N -640 -360 0 -360 {}
N -640 280 -360 280 {}
N -360 280 -160 280 {}
N -160 280 160 280 {}
N 160 280 360 280 {}
N 0 -360 0 -310 {}
N 0 -280 10 -280 {}
N 10 -310 10 -280 {}
N 0 -310 10 -310 {}
N -70 -280 -40 -280 {}
N 0 -250 0 -220 {}
N -160 -220 0 -220 {}
N 0 -220 160 -220 {}
N -160 -220 -160 -170 {}
N 160 -220 160 -170 {}
N -160 -140 -150 -140 {}
N -150 -170 -150 -140 {}
N -160 -170 -150 -170 {}
N 150 -140 160 -140 {}
N 150 -170 150 -140 {}
N 150 -170 160 -170 {}
N -640 -140 -200 -140 {}
N -640 -60 -580 -60 {}
N 200 -140 230 -140 {}
N -160 -110 -160 -50 {}
N 160 -110 160 -50 {}
N -170 -20 -160 -20 {}
N -170 -50 -170 -20 {}
N -170 -50 -160 -50 {}
N 160 -20 170 -20 {}
N 170 -50 170 -20 {}
N 160 -50 170 -50 {}
N -170 140 -160 140 {}
N -170 140 -170 170 {}
N -170 170 -160 170 {}
N 160 140 170 140 {}
N 170 140 170 170 {}
N 160 170 170 170 {}
N -160 10 -160 30 {}
N -160 30 -160 50 {}
N -160 50 -160 110 {}
N 160 10 160 50 {}
N 160 50 160 70 {}
N 160 70 160 110 {}
N -120 -20 -120 70 {}
N -120 70 -120 140 {}
N 120 -20 120 30 {}
N 120 30 120 140 {}
N -160 30 120 30 {}
N -120 70 160 70 {}
N -160 170 -160 280 {}
N 160 170 160 280 {}
N -360 50 -360 110 {}
N -360 50 -160 50 {}
N 360 50 360 110 {}
N 160 50 360 50 {}
N 360 50 640 50 {}
N -360 170 -360 280 {}
N 360 170 360 280 {}
N -360 140 -350 140 {}
N -350 140 -350 170 {}
N -360 170 -350 170 {}
N 350 140 360 140 {}
N 350 140 350 170 {}
N 350 170 360 170 {}
N -430 140 -400 140 {}
N 400 140 430 140 {}
N -360 10 -360 50 {}
N -420 10 -360 10 {}
N 580 90 640 90 {}
N -640 240 -580 240 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -280 0 0 {name=M1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -140 0 0 {name=M2 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -140 0 1 {name=M3 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -20 0 1 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -20 0 0 {name=M5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 140 0 1 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 140 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 140 0 1 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 140 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -640 -140 0 0 {name=p1 lab=inp}
C {ipin.sym} -640 -60 0 0 {name=p2 lab=inn}
C {opin.sym} 640 50 0 0 {name=p3 lab=outp}
C {opin.sym} 640 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -640 200 0 0 {name=p5 lab=clk}
C {ipin.sym} -640 240 0 0 {name=p6 lab=clkb}
C {iopin.sym} -640 -360 0 1 {name=p7 lab=vdd}
C {iopin.sym} -640 280 0 1 {name=p8 lab=vss}
C {lab_pin.sym} -70 -280 0 0 {name=l1 lab=clkb}
C {lab_wire.sym} 0 -220 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -580 -60 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 230 -140 0 1 {name=l4 lab=inn}
C {lab_pin.sym} -160 -80 0 0 {name=l5 lab=xn}
C {lab_pin.sym} 160 -80 0 1 {name=l6 lab=xp}
C {lab_pin.sym} -430 140 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 430 140 0 1 {name=l8 lab=clkb}
C {lab_pin.sym} -420 10 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 580 90 0 0 {name=l10 lab=outn}
C {lab_pin.sym} -580 240 0 1 {name=l11 lab=clkb}
