v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=tap}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=cal}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=cal_b}
C {opin.sym} -360 -220 0 0 {name=p5 lab=inp}
C {opin.sym} -360 -200 0 0 {name=p6 lab=inn}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {vin path, PMOS W/L near 46: at slow the NMOS is off over 0.75 to 1.05 V} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=vin}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=cal_b}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=vss}
T {helps near 0.77 V at typ and fast} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=cal_b}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=tap}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
T {tap path to inp during calibration, same gate as the vin path} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l13 lab=tap}
C {lab_pin.sym} 280 -80 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 320 -50 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 320 -80 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=inn}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=tap}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=vdd}
T {always-on copy, so inn sees the same switch as inp} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=tap}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=l27 lab=tap}
C {lab_pin.sym} 320 100 0 0 {name=l28 lab=vdd}
T {always-off copy, so inn carries the off gate that inp carries} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l29 lab=tap}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 320 220 0 0 {name=l32 lab=vss}
