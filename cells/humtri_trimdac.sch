v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=b4}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=b3}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=b0}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=b4b}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=b3b}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=b2b}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=b1b}
C {ipin.sym} -400 -80 0 0 {name=p12 lab=b0b}
C {ipin.sym} -400 -60 0 0 {name=p13 lab=vbt}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -320 200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -280 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -280 200 0 0 {name=l4 lab=vss}
T {dummy unit at the array end} -260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M14 l=2u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=sink4}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vbt}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {16 trim units, long L for matching and output resistance} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 0 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} -80 0 0 0 {name=l10 lab=b4}
C {lab_pin.sym} -40 30 0 0 {name=l11 lab=sink4}
C {lab_pin.sym} -40 0 0 0 {name=l12 lab=vss}
T {bit 1 steers to outn} -20 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 40 0 0 0 {name=l14 lab=b4b}
C {lab_pin.sym} 80 30 0 0 {name=l15 lab=sink4}
C {lab_pin.sym} 80 0 0 0 {name=l16 lab=vss}
T {switches scale with the bit, so every sink sits at the same Vds: the units have little output resistance} 100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M13 l=2u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=sink3}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=vbt}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=vss}
T {8 trim units} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=b3}
C {lab_pin.sym} 260 30 0 0 {name=l23 lab=sink3}
C {lab_pin.sym} 260 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=b3b}
C {lab_pin.sym} 380 30 0 0 {name=l27 lab=sink3}
C {lab_pin.sym} 380 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 l=2u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=sink2}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=vbt}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
T {4 trim units} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 520 0 0 0 {name=l34 lab=b2}
C {lab_pin.sym} 560 30 0 0 {name=l35 lab=sink2}
C {lab_pin.sym} 560 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 640 0 0 0 {name=l38 lab=b2b}
C {lab_pin.sym} 680 30 0 0 {name=l39 lab=sink2}
C {lab_pin.sym} 680 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M11 l=2u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=sink1}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=vbt}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vss}
T {2 trim units} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 820 0 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 860 30 0 0 {name=l47 lab=sink1}
C {lab_pin.sym} 860 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 940 0 0 0 {name=l50 lab=b1b}
C {lab_pin.sym} 980 30 0 0 {name=l51 lab=sink1}
C {lab_pin.sym} 980 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=sink0}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=vbt}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=vss}
T {one trim unit} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1120 0 0 0 {name=l58 lab=b0}
C {lab_pin.sym} 1160 30 0 0 {name=l59 lab=sink0}
C {lab_pin.sym} 1160 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1240 0 0 0 {name=l62 lab=b0b}
C {lab_pin.sym} 1280 30 0 0 {name=l63 lab=sink0}
C {lab_pin.sym} 1280 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1520 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l68 lab=vss}
T {dummy unit at the array end} 1540 150 0 0 0.2 0.2 {}
