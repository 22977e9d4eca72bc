v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clocked tail, on while clk is high} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=xn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=tail}
T {PMOS input pair, TL2 outputs sit near vdd - Vsg; own well to drop the body effect} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=tail}
T {input pair, matched to M2} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=xn}
T {cross pair, well tied to its source to drop the body effect} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=xp}
T {cross pair, well tied to its source to drop the body effect} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {cross pair, holds the losing output at vss} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {cross pair, well tied to its source to drop the body effect} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 180 260 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 220 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l32 lab=vss}
T {precharge low while clk is low} 160 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 380 260 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 420 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l36 lab=vss}
T {precharge low} 360 310 0 0 0.15 0.15 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -60 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -40 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=clk}
C {ipin.sym} -300 0 0 0 {name=p6 lab=clkb}
C {iopin.sym} -300 20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p8 lab=vss}
