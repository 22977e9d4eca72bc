v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -360 -280 0 0 {name=p2 lab=vbn}
C {opin.sym} -360 -260 0 0 {name=p3 lab=vbt}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode of two tail units at 20 uA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=R1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -130 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} -200 -70 0 0 {name=l6 lab=vbn}
T {about 5 kohm, filters vbn with the decoupling and the tail gates} -180 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=vss}
T {vbn decoupling, about 0.2 pF} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
T {one tail unit, 10 uA into the PMOS mirror} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 320 -170 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 320 -200 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 620 -170 0 0 {name=l21 lab=vbt}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=vdd}
T {1:1 PMOS mirror} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=2u w=0.5u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=vbt}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=vbt}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=vss}
T {14 trim units as the diode, so one unit carries 10 uA / 14} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l28 lab=vbt}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l30 lab=vss}
T {vbt decoupling, about 0.2 pF} 640 250 0 0 0.2 0.2 {}
