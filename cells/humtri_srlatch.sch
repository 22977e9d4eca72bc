v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter,
the regen idles low} 110 -355 0 0 0.2 0.2 {}
T {input inverter} 110 125 0 0 0.2 0.2 {}
T {NAND for q, drives dout} 650 -245 0 0 0.2 0.2 {}
T {NAND for q,
series pair} 430 -205 0 0 0.2 0.2 {}
T {NAND for qb, same as the
q side to keep the latch
symmetric} 650 235 0 0 0.2 0.2 {}
T {NAND for qb,
series pair} 430 275 0 0 0.2 0.2 {}
N -240 -400 20 -400 {}
N 20 -400 320 -400 {}
N 320 -400 560 -400 {}
N -240 0 20 0 {}
N 20 0 320 0 {}
N 20 -400 20 -340 {}
N 20 -310 30 -310 {}
N 30 -340 30 -310 {}
N 20 -340 30 -340 {}
N 320 -400 320 -340 {}
N 320 -310 330 -310 {}
N 330 -340 330 -310 {}
N 320 -340 330 -340 {}
N 560 -400 560 -340 {}
N 550 -310 560 -310 {}
N 550 -340 550 -310 {}
N 550 -340 560 -340 {}
N 20 -70 20 0 {}
N 20 -100 30 -100 {}
N 30 -100 30 -70 {}
N 20 -70 30 -70 {}
N 320 -70 320 0 {}
N 320 -100 330 -100 {}
N 330 -100 330 -70 {}
N 320 -70 330 -70 {}
N -20 -310 -20 -200 {}
N -20 -200 -20 -100 {}
N 20 -280 20 -200 {}
N 20 -200 20 -130 {}
N 20 -200 280 -200 {}
N 280 -310 280 -200 {}
N 320 -280 320 -260 {}
N 320 -260 560 -260 {}
N 560 -280 560 -260 {}
N 320 -260 320 -230 {}
N 320 -170 320 -130 {}
N 320 -200 330 -200 {}
N 330 -240 330 -200 {}
N 560 -260 820 -260 {}
N 600 -310 630 -310 {}
N 250 -100 280 -100 {}
N -240 -200 -20 -200 {}
N -240 80 20 80 {}
N 20 80 320 80 {}
N 320 80 560 80 {}
N -240 480 20 480 {}
N 20 480 320 480 {}
N 20 80 20 140 {}
N 20 170 30 170 {}
N 30 140 30 170 {}
N 20 140 30 140 {}
N 320 80 320 140 {}
N 320 170 330 170 {}
N 330 140 330 170 {}
N 320 140 330 140 {}
N 560 80 560 140 {}
N 550 170 560 170 {}
N 550 140 550 170 {}
N 550 140 560 140 {}
N 20 410 20 480 {}
N 20 380 30 380 {}
N 30 380 30 410 {}
N 20 410 30 410 {}
N 320 410 320 480 {}
N 320 380 330 380 {}
N 330 380 330 410 {}
N 320 410 330 410 {}
N -20 170 -20 280 {}
N -20 280 -20 380 {}
N 20 200 20 280 {}
N 20 280 20 350 {}
N 20 280 280 280 {}
N 280 170 280 280 {}
N 320 200 320 220 {}
N 320 220 560 220 {}
N 560 200 560 220 {}
N 320 220 320 250 {}
N 320 310 320 350 {}
N 320 280 330 280 {}
N 330 240 330 280 {}
N 560 220 820 220 {}
N 600 170 630 170 {}
N 250 380 280 380 {}
N -240 280 -20 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -310 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -310 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -310 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 170 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 170 0 1 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -240 -200 0 0 {name=p1 lab=s}
C {ipin.sym} -240 280 0 0 {name=p2 lab=r}
C {opin.sym} 820 -260 0 0 {name=p3 lab=q}
C {opin.sym} 820 220 0 0 {name=p4 lab=qb}
C {iopin.sym} -240 -400 0 1 {name=p5 lab=vdd}
C {iopin.sym} -240 480 0 1 {name=p6 lab=vss}
C {lab_wire.sym} 100 -200 0 1 {name=l1 lab=sb}
C {lab_pin.sym} 320 -150 0 1 {name=l2 lab=nq}
C {lab_pin.sym} 330 -240 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 630 -310 0 1 {name=l4 lab=qb}
C {lab_pin.sym} 250 -100 0 0 {name=l5 lab=qb}
C {lab_wire.sym} 100 280 0 1 {name=l6 lab=rb}
C {lab_pin.sym} 320 330 0 1 {name=l7 lab=nqb}
C {lab_pin.sym} 330 240 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 630 170 0 1 {name=l9 lab=q}
C {lab_pin.sym} 250 380 0 0 {name=l10 lab=q}
C {lab_pin.sym} -240 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -240 80 0 0 {name=l12 lab=vdd}
