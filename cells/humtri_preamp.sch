v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W*L 2.08 um^2 for Vt matching,
short L for gm/Id near
weak inversion} -440 75 0 0 0.2 0.2 {}
T {four fingers share the drains
to cut output capacitance} 190 75 0 0 0.2 0.2 {}
T {triode load, 1.8 um: the drawn
outputs carry 11 fF of wiring;
0.16 um long raised the gain at slow
to 2.4 but left 23 of 60 recovery
samples wrong at slow} -440 -125 0 0 0.2 0.2 {}
T {15 tail units of 10 uA} 90 205 0 0 0.2 0.2 {}
T {gate filter, an always-on NMOS into
0.2 pF: TL1 and TL2 kick vbn by 20 mV at
each clock edge, which moved this tail's
current and the sampled gain by 20%} -100 320 0 0 0.2 0.2 {}
N -480 -220 -100 -220 {}
N -100 -220 100 -220 {}
N -480 300 -300 300 {}
N -300 300 -180 300 {}
N -300 220 -300 300 {}
N -300 120 -300 180 {}
N -180 300 0 300 {}
N -100 -220 -100 -140 {}
N -100 -110 -90 -110 {}
N -90 -140 -90 -110 {}
N -100 -140 -90 -140 {}
N -170 -110 -140 -110 {}
N 100 -220 100 -140 {}
N 90 -110 100 -110 {}
N 90 -140 90 -110 {}
N 90 -140 100 -140 {}
N 140 -110 170 -110 {}
N -100 -80 -100 -20 {}
N -100 -20 -100 30 {}
N 100 -80 100 -20 {}
N 100 -20 100 30 {}
N 100 -20 420 -20 {}
N -100 -20 -40 -20 {}
N 360 40 420 40 {}
N -100 60 -90 60 {}
N -90 10 -90 60 {}
N 90 60 100 60 {}
N 90 10 90 60 {}
N -480 60 -140 60 {}
N -480 140 -420 140 {}
N 140 60 200 60 {}
N -100 90 -100 140 {}
N -100 140 0 140 {}
N 0 140 100 140 {}
N 100 90 100 140 {}
N 0 140 0 190 {}
N 0 250 0 300 {}
N 0 220 10 220 {}
N 10 220 10 250 {}
N 0 250 10 250 {}
N -480 220 -330 220 {}
N -270 220 -220 220 {}
N -220 220 -40 220 {}
N -220 220 -220 270 {}
N -180 240 -180 270 {}
N -180 270 -180 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 60 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 1 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -110 0 0 {name=M3 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -110 0 1 {name=M4 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=M5 l=0.5u w=2u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 1 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 120 3 0 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 270 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -130 220 0 1 {name=l10 lab=vbf}
C {ipin.sym} -480 60 0 0 {name=p1 lab=inp}
C {ipin.sym} -480 140 0 0 {name=p2 lab=inn}
C {opin.sym} 420 -20 0 0 {name=p3 lab=outp}
C {opin.sym} 420 40 0 0 {name=p4 lab=outn}
C {ipin.sym} -480 220 0 0 {name=p5 lab=vbn}
C {iopin.sym} -480 -220 0 1 {name=p6 lab=vdd}
C {iopin.sym} -480 300 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -170 -110 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 170 -110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -40 -20 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 360 40 0 0 {name=l4 lab=outn}
C {lab_pin.sym} -90 10 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 90 10 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -420 140 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 200 60 0 1 {name=l8 lab=inn}
C {lab_wire.sym} 0 140 0 1 {name=l9 lab=tail}
