v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy unit
at the array end} -400 100 0 0 0.2 0.2 {}
T {16 trim units, one instance each
so every unit has its own draw;
4 um^2 keeps the MSB monotonic
under mismatch, and L of 8 um keeps
the current within 4% of the bias
diode over the sink's drain range} 90 175 0 0 0.2 0.2 {}
T {8 trim units} 510 175 0 0 0.2 0.2 {}
T {4 trim units} 930 175 0 0 0.2 0.2 {}
T {2 trim units} 1350 175 0 0 0.2 0.2 {}
T {one trim unit} 1770 175 0 0 0.2 0.2 {}
T {dummy unit
at the array end} 1940 100 0 0 0.2 0.2 {}
T {bit 1 steers to outn} -290 -45 0 0 0.2 0.2 {}
T {switches scale with the bit to hold every sink at the same Vds,
because the units have little output resistance} 200 -190 0 0 0.2 0.2 {}
N -300 150 -300 170 {}
N -360 150 -300 150 {}
N -360 150 -360 200 {}
N -360 200 -340 200 {}
N -360 200 -360 340 {}
N -300 230 -300 340 {}
N -300 200 -290 200 {}
N -290 200 -290 230 {}
N -300 230 -290 230 {}
N -120 90 -120 120 {}
N -120 120 0 120 {}
N 0 120 120 120 {}
N 120 90 120 120 {}
N 0 120 0 170 {}
N 0 230 0 340 {}
N 0 200 10 200 {}
N 10 200 10 230 {}
N 0 230 10 230 {}
N -120 60 -110 60 {}
N -110 20 -110 60 {}
N 110 60 120 60 {}
N 110 20 110 60 {}
N -120 -60 -120 30 {}
N 120 -100 120 30 {}
N 300 90 300 120 {}
N 300 120 420 120 {}
N 420 120 540 120 {}
N 540 90 540 120 {}
N 420 120 420 170 {}
N 420 230 420 340 {}
N 420 200 430 200 {}
N 430 200 430 230 {}
N 420 230 430 230 {}
N 300 60 310 60 {}
N 310 20 310 60 {}
N 530 60 540 60 {}
N 530 20 530 60 {}
N 300 -60 300 30 {}
N 540 -100 540 30 {}
N 720 90 720 120 {}
N 720 120 840 120 {}
N 840 120 960 120 {}
N 960 90 960 120 {}
N 840 120 840 170 {}
N 840 230 840 340 {}
N 840 200 850 200 {}
N 850 200 850 230 {}
N 840 230 850 230 {}
N 720 60 730 60 {}
N 730 20 730 60 {}
N 950 60 960 60 {}
N 950 20 950 60 {}
N 720 -60 720 30 {}
N 960 -100 960 30 {}
N 1140 90 1140 120 {}
N 1140 120 1260 120 {}
N 1260 120 1380 120 {}
N 1380 90 1380 120 {}
N 1260 120 1260 170 {}
N 1260 230 1260 340 {}
N 1260 200 1270 200 {}
N 1270 200 1270 230 {}
N 1260 230 1270 230 {}
N 1140 60 1150 60 {}
N 1150 20 1150 60 {}
N 1370 60 1380 60 {}
N 1370 20 1370 60 {}
N 1140 -60 1140 30 {}
N 1380 -100 1380 30 {}
N 1560 90 1560 120 {}
N 1560 120 1680 120 {}
N 1680 120 1800 120 {}
N 1800 90 1800 120 {}
N 1680 120 1680 170 {}
N 1680 230 1680 340 {}
N 1680 200 1690 200 {}
N 1690 200 1690 230 {}
N 1680 230 1690 230 {}
N 1560 60 1570 60 {}
N 1570 20 1570 60 {}
N 1790 60 1800 60 {}
N 1790 20 1790 60 {}
N 1560 -60 1560 30 {}
N 1800 -100 1800 30 {}
N 1980 150 1980 170 {}
N 1980 150 2040 150 {}
N 2040 150 2040 200 {}
N 2020 200 2040 200 {}
N 2040 200 2040 340 {}
N 1980 230 1980 340 {}
N 1970 200 1980 200 {}
N 1970 200 1970 230 {}
N 1970 230 1980 230 {}
N -560 -100 120 -100 {}
N 120 -100 540 -100 {}
N 540 -100 960 -100 {}
N 960 -100 1380 -100 {}
N 1380 -100 1800 -100 {}
N -560 -60 -120 -60 {}
N -120 -60 300 -60 {}
N 300 -60 720 -60 {}
N 720 -60 1140 -60 {}
N 1140 -60 1560 -60 {}
N -560 340 -360 340 {}
N -360 340 -300 340 {}
N -300 340 0 340 {}
N 0 340 420 340 {}
N 420 340 840 340 {}
N 840 340 1260 340 {}
N 1260 340 1680 340 {}
N 1680 340 1980 340 {}
N 1980 340 2040 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 200 0 0 {name=M0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=M14[15:0] l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 60 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 60 0 1 {name=M34 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M13[7:0] l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 1 {name=M33 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=M12[3:0] l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 60 0 1 {name=M32 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M11[1:0] l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 1 {name=M31 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 200 0 0 {name=M10 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 60 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 60 0 1 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 1 {name=M1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -560 -100 0 1 {name=p1 lab=outp}
C {iopin.sym} -560 -60 0 1 {name=p2 lab=outn}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=b4}
C {ipin.sym} -560 10 0 0 {name=p4 lab=b3}
C {ipin.sym} -560 40 0 0 {name=p5 lab=b2}
C {ipin.sym} -560 70 0 0 {name=p6 lab=b1}
C {ipin.sym} -560 100 0 0 {name=p7 lab=b0}
C {ipin.sym} -560 130 0 0 {name=p8 lab=b4b}
C {ipin.sym} -560 160 0 0 {name=p9 lab=b3b}
C {ipin.sym} -560 190 0 0 {name=p10 lab=b2b}
C {ipin.sym} -560 220 0 0 {name=p11 lab=b1b}
C {ipin.sym} -560 250 0 0 {name=p12 lab=b0b}
C {ipin.sym} -560 280 0 0 {name=p13 lab=vbt}
C {iopin.sym} -560 340 0 1 {name=p14 lab=vss}
C {lab_wire.sym} 0 120 0 1 {name=l1 lab=sink4}
C {lab_pin.sym} -40 200 0 0 {name=l2 lab=vbt}
C {lab_pin.sym} -160 60 0 0 {name=l3 lab=b4}
C {lab_pin.sym} 160 60 0 1 {name=l4 lab=b4b}
C {lab_pin.sym} -110 20 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 110 20 0 0 {name=l6 lab=vss}
C {lab_wire.sym} 420 120 0 1 {name=l7 lab=sink3}
C {lab_pin.sym} 380 200 0 0 {name=l8 lab=vbt}
C {lab_pin.sym} 260 60 0 0 {name=l9 lab=b3}
C {lab_pin.sym} 580 60 0 1 {name=l10 lab=b3b}
C {lab_pin.sym} 310 20 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 530 20 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 840 120 0 1 {name=l13 lab=sink2}
C {lab_pin.sym} 800 200 0 0 {name=l14 lab=vbt}
C {lab_pin.sym} 680 60 0 0 {name=l15 lab=b2}
C {lab_pin.sym} 1000 60 0 1 {name=l16 lab=b2b}
C {lab_pin.sym} 730 20 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 950 20 0 0 {name=l18 lab=vss}
C {lab_wire.sym} 1260 120 0 1 {name=l19 lab=sink1}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=vbt}
C {lab_pin.sym} 1100 60 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 1420 60 0 1 {name=l22 lab=b1b}
C {lab_pin.sym} 1150 20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1370 20 0 0 {name=l24 lab=vss}
C {lab_wire.sym} 1680 120 0 1 {name=l25 lab=sink0}
C {lab_pin.sym} 1640 200 0 0 {name=l26 lab=vbt}
C {lab_pin.sym} 1520 60 0 0 {name=l27 lab=b0}
C {lab_pin.sym} 1840 60 0 1 {name=l28 lab=b0b}
C {lab_pin.sym} 1570 20 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1790 20 0 0 {name=l30 lab=vss}
