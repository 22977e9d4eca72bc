v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vin path, PMOS W/L near 92, at slow
the NMOS is off over 0.75 to 1.05 V;
at 6 um a 1 mV decision after 30 mV of
the other sign came 599 ps after the
rising edge at tap 1, where the PMOS
is weakest} -20 -250 0 0 0.2 0.2 {}
T {helps near 0.77 V
at typ and fast} 20 150 0 0 0.2 0.2 {}
T {tap path to inp during calibration,
same gate as the vin path} 280 -250 0 0 0.2 0.2 {}
T {always-on copy, so inn sees
the same switch as inp} 580 -250 0 0 0.2 0.2 {}
T {always-off copy, so inn carries
the off gate that inp carries} 880 -250 0 0 0.2 0.2 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 -140 20 -90 {}
N 20 -140 130 -140 {}
N 130 -140 130 140 {}
N 20 140 130 140 {}
N 20 90 20 140 {}
N 20 -60 30 -60 {}
N 30 -100 30 -60 {}
N 20 60 30 60 {}
N 30 20 30 60 {}
N -300 -60 -20 -60 {}
N -300 60 -20 60 {}
N -300 0 20 0 {}
N 320 -30 320 0 {}
N 320 0 320 30 {}
N 320 -140 320 -90 {}
N 320 -140 430 -140 {}
N 430 -140 430 140 {}
N 320 140 430 140 {}
N 320 90 320 140 {}
N 320 -60 330 -60 {}
N 330 -100 330 -60 {}
N 320 60 330 60 {}
N 330 20 330 60 {}
N 250 -60 280 -60 {}
N 250 60 280 60 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 620 -140 620 -90 {}
N 620 -140 730 -140 {}
N 730 -140 730 140 {}
N 620 140 730 140 {}
N 620 90 620 140 {}
N 620 -60 630 -60 {}
N 630 -100 630 -60 {}
N 620 60 630 60 {}
N 630 20 630 60 {}
N 550 -60 580 -60 {}
N 550 60 580 60 {}
N 920 -30 920 0 {}
N 920 0 920 30 {}
N 920 -140 920 -90 {}
N 920 -140 1030 -140 {}
N 1030 -140 1030 0 {}
N 1030 0 1030 140 {}
N 920 140 1030 140 {}
N 920 90 920 140 {}
N 920 -60 930 -60 {}
N 930 -100 930 -60 {}
N 920 60 930 60 {}
N 930 20 930 60 {}
N 850 -60 880 -60 {}
N 850 60 880 60 {}
N -300 190 160 190 {}
N 160 190 460 190 {}
N 460 190 760 190 {}
N 160 0 160 190 {}
N 160 0 320 0 {}
N 460 0 460 190 {}
N 460 0 620 0 {}
N 760 0 760 190 {}
N 760 0 920 0 {}
N 130 -140 320 -140 {}
N 430 -180 430 -140 {}
N 430 -180 1260 -180 {}
N 730 -140 920 -140 {}
N 1030 0 1260 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M5 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=M7 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 190 0 0 {name=p2 lab=tap}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=cal}
C {ipin.sym} -300 60 0 0 {name=p4 lab=cal_b}
C {opin.sym} 1260 -180 0 0 {name=p5 lab=inp}
C {opin.sym} 1260 0 0 0 {name=p6 lab=inn}
C {iopin.sym} -300 -260 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 260 0 1 {name=p8 lab=vss}
C {lab_pin.sym} 30 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 30 20 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 330 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 330 20 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 250 -60 0 0 {name=l5 lab=cal_b}
C {lab_pin.sym} 250 60 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 630 -100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 630 20 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 550 -60 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 550 60 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 930 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 930 20 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 850 -60 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 850 60 0 0 {name=l14 lab=vss}
