v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=yb}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=yb}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=yb}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=yb}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=y}
C {lab_pin.sym} 220 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l16 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=a}
C {opin.sym} -160 -80 0 0 {name=p2 lab=y}
C {opin.sym} -160 -60 0 0 {name=p3 lab=yb}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
C {capa.sym} 300 0 0 0 {name=C1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=yb}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=vss}
T {minimum inverter: it drives one inverter gate} 40 -110 0 0 0.2 0.2 {}
T {double width: drives the trim switch or mux gates and about 10 um of wire} 240 -110 0 0 0.2 0.2 {}
T {estimated wire load between the inverters} 320 0 0 0 0.2 0.2 {}
