v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum inverter,
drives one inverter gate} 110 -100 0 0 0.2 0.2 {}
T {double width, drives the trim
switch or mux gates and
about 10 um of wire} 510 -100 0 0 0.2 0.2 {}
T {estimated wire load
between the inverters} 215 40 0 0 0.2 0.2 {}
N -240 -200 20 -200 {}
N 20 -200 420 -200 {}
N -240 200 20 200 {}
N 20 200 420 200 {}
N 20 -200 20 -100 {}
N 20 -70 30 -70 {}
N 30 -100 30 -70 {}
N 20 -100 30 -100 {}
N 20 -40 20 0 {}
N 20 0 20 40 {}
N 20 100 20 200 {}
N 20 70 30 70 {}
N 30 70 30 100 {}
N 20 100 30 100 {}
N -20 -70 -20 0 {}
N -20 0 -20 70 {}
N 420 -200 420 -100 {}
N 420 -70 430 -70 {}
N 430 -100 430 -70 {}
N 420 -100 430 -100 {}
N 420 -40 420 0 {}
N 420 0 420 40 {}
N 420 100 420 200 {}
N 420 70 430 70 {}
N 430 70 430 100 {}
N 420 100 430 100 {}
N 380 -70 380 0 {}
N 380 0 380 70 {}
N -240 0 -20 0 {}
N 20 0 200 0 {}
N 200 0 380 0 {}
N 420 0 760 0 {}
N 200 0 200 140 {}
N 700 120 760 120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -70 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 70 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 200 170 0 0 {name=C1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {ipin.sym} -240 0 0 0 {name=p1 lab=a}
C {opin.sym} 760 0 0 0 {name=p2 lab=y}
C {opin.sym} 760 120 0 0 {name=p3 lab=yb}
C {iopin.sym} -240 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -240 200 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 700 120 0 0 {name=l1 lab=yb}
C {lab_wire.sym} 100 0 0 1 {name=l2 lab=yb}
