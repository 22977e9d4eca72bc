v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair, driven by the large TL1 output} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {input pair, matched to M1} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=s2}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {cross pair, regenerates while clk is high} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=s2}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {cross pair, matched to M3} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {tail steered to the input pair while clk is low} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {tail steered to the cross pair while clk is high} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {tail, 10 bias units of 10 uA} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 180 260 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l32 lab=vdd}
T {diode load, sets the common mode at vdd - Vsg} 160 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 380 260 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l36 lab=vdd}
T {diode load, matched to M8} 360 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M10 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 580 260 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l40 lab=vdd}
T {cross load, cancels part of the diode conductance} 560 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M11 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 260 0 0 {name=l44 lab=vdd}
T {cross load, matched to M10} 760 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=M12 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 980 260 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1020 290 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1020 260 0 0 {name=l48 lab=vss}
T {cancels the gate-drain charge of M1 kicked back into TL1} 960 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M13 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=outn}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {cancels the gate-drain charge of M2} -40 570 0 0 0.15 0.15 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -60 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -40 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=clk}
C {ipin.sym} -300 0 0 0 {name=p6 lab=clkb}
C {ipin.sym} -300 20 0 0 {name=p7 lab=vbn}
C {iopin.sym} -300 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p9 lab=vss}
