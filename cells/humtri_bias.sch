v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode of two tail
units at 20 uA} -260 185 0 0 0.2 0.2 {}
T {about 5 kohm, filters vbn with the
decoupling and the tail gates} -400 -40 0 0 0.2 0.2 {}
T {vbn decoupling,
about 0.2 pF} 210 110 0 0 0.2 0.2 {}
T {one tail unit, 10 uA
into the PMOS mirror} 430 110 0 0 0.2 0.2 {}
T {1:1 PMOS mirror} 690 -120 0 0 0.2 0.2 {}
T {14 trim units as the
diode, so one unit
carries 10 uA / 14} 630 110 0 0 0.2 0.2 {}
T {vbt decoupling,
about 0.2 pF} 830 110 0 0 0.2 0.2 {}
N 200 0 200 200 {}
N 240 150 240 170 {}
N 240 150 330 150 {}
N 330 150 330 300 {}
N 240 230 240 300 {}
N 240 200 250 200 {}
N 250 200 250 230 {}
N 240 230 250 230 {}
N 800 100 800 200 {}
N 840 150 840 170 {}
N 840 150 930 150 {}
N 930 150 930 300 {}
N 840 230 840 300 {}
N 840 200 850 200 {}
N 850 200 850 230 {}
N 840 230 850 230 {}
N -300 -200 420 -200 {}
N 420 -200 620 -200 {}
N -300 300 20 300 {}
N 20 300 240 300 {}
N 240 300 330 300 {}
N 330 300 420 300 {}
N 420 300 620 300 {}
N 620 300 840 300 {}
N 840 300 930 300 {}
N -300 100 -100 100 {}
N -100 100 20 100 {}
N 20 100 20 170 {}
N -100 90 -100 100 {}
N 20 230 20 300 {}
N 10 200 20 200 {}
N 10 200 10 230 {}
N 10 230 20 230 {}
N -100 0 -100 30 {}
N -100 0 100 0 {}
N 100 0 200 0 {}
N 200 0 380 0 {}
N 100 0 100 200 {}
N 60 200 100 200 {}
N 380 0 380 200 {}
N 980 40 1040 40 {}
N 420 230 420 300 {}
N 420 200 430 200 {}
N 430 200 430 230 {}
N 420 230 430 230 {}
N 420 -40 420 170 {}
N 420 -70 420 -40 {}
N 420 -200 420 -130 {}
N 620 -200 620 -130 {}
N 410 -100 420 -100 {}
N 410 -130 410 -100 {}
N 410 -130 420 -130 {}
N 620 -100 630 -100 {}
N 630 -130 630 -100 {}
N 620 -130 630 -130 {}
N 460 -100 500 -100 {}
N 500 -100 580 -100 {}
N 420 -40 500 -40 {}
N 500 -100 500 -40 {}
N 620 -70 620 100 {}
N 620 100 620 170 {}
N 560 100 620 100 {}
N 560 100 560 200 {}
N 560 200 580 200 {}
N 620 230 620 300 {}
N 620 200 630 200 {}
N 630 200 630 230 {}
N 620 230 630 230 {}
N 620 100 800 100 {}
N 800 100 1040 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 200 0 1 {name=M1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 60 2 0 {name=R1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 1 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=2u w=0.5u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -300 100 0 0 {name=p1 lab=ibias}
C {opin.sym} 1040 40 0 0 {name=p2 lab=vbn}
C {opin.sym} 1040 100 0 0 {name=p3 lab=vbt}
C {iopin.sym} -300 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p5 lab=vss}
C {lab_wire.sym} 140 0 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} 980 40 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 420 40 0 1 {name=l3 lab=mirror}
