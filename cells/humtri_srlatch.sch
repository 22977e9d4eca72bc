v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=sb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter, the regen idles low} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=s}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {input inverter} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=rb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=r}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {input inverter} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=rb}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=r}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {input inverter} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=q}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {NAND for q, drives dout} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=q}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {NAND for q} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=q}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=sb}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=nq}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {NAND for q, series pair} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=nq}
C {lab_pin.sym} 180 260 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 220 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l32 lab=vss}
T {NAND for q, series pair} 160 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 380 260 0 0 {name=l34 lab=rb}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l36 lab=vdd}
T {NAND for qb, same as q side to keep the latch symmetric} 360 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 580 260 0 0 {name=l38 lab=q}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l40 lab=vdd}
T {NAND for qb} 560 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=rb}
C {lab_pin.sym} 820 290 0 0 {name=l43 lab=nqb}
C {lab_pin.sym} 820 260 0 0 {name=l44 lab=vss}
T {NAND for qb, series pair} 760 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l45 lab=nqb}
C {lab_pin.sym} 980 260 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1020 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l48 lab=vss}
T {NAND for qb, series pair} 960 310 0 0 0.15 0.15 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=s}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=r}
C {opin.sym} -300 -60 0 0 {name=p3 lab=q}
C {opin.sym} -300 -40 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
