v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair, W*L sets its
share of the offset budget} -540 75 0 0 0.2 0.2 {}
T {input pair, matched to M1} 400 80 0 0 0.2 0.2 {}
T {cross pair M3, M4, regenerates
while clk is low} -100 -112 0 0 0.2 0.2 {}
T {tail steered to the input
pair while clk is high} -540 265 0 0 0.2 0.2 {}
T {tail steered to the cross
pair while clk is low} 210 265 0 0 0.2 0.2 {}
T {tail, 10 bias units of 10 uA} 90 365 0 0 0.2 0.2 {}
T {triode load, about 0.25 V
drop at 50 uA} 400 -240 0 0 0.2 0.2 {}
T {triode load, matched to M8} -540 -245 0 0 0.2 0.2 {}
T {reset switch, clears a full-swing
decision within the tracking half period
at slow; it holds TL1's tracking gain near
0.5, and 1.2 um, for more, lost a
recovery sample at slow} 100 -210 0 0 0.2 0.2 {}
N -580 -360 -340 -360 {}
N -340 -360 10 -360 {}
N 10 -360 340 -360 {}
N -580 460 0 460 {}
N -340 -360 -340 -290 {}
N -340 -260 -330 -260 {}
N -330 -290 -330 -260 {}
N -340 -290 -330 -290 {}
N -410 -260 -380 -260 {}
N 340 -360 340 -290 {}
N 330 -260 340 -260 {}
N 330 -290 330 -260 {}
N 330 -290 340 -290 {}
N 380 -260 410 -260 {}
N 0 -220 0 -210 {}
N -340 -220 0 -220 {}
N 0 -150 0 -130 {}
N 0 -130 340 -130 {}
N 0 -180 10 -180 {}
N 10 -360 10 -180 {}
N -70 -180 -40 -180 {}
N -340 -230 -340 -220 {}
N -340 -220 -340 -100 {}
N -340 -100 -340 -60 {}
N -340 -60 -340 30 {}
N 340 -230 340 -130 {}
N 340 -130 340 -100 {}
N 340 -100 340 -60 {}
N 340 -60 340 30 {}
N -120 -30 -120 30 {}
N -120 -60 -120 -30 {}
N -340 -60 -120 -60 {}
N 120 -10 120 30 {}
N 120 -60 120 -10 {}
N 120 -60 340 -60 {}
N 340 -100 620 -100 {}
N -400 -100 -340 -100 {}
N 560 -60 620 -60 {}
N -40 -10 120 -10 {}
N -40 -10 -40 60 {}
N -80 60 -40 60 {}
N -120 -30 40 -30 {}
N 40 -30 40 60 {}
N 40 60 80 60 {}
N -340 60 -330 60 {}
N -330 20 -330 60 {}
N 330 60 340 60 {}
N 330 20 330 60 {}
N -130 60 -120 60 {}
N -130 20 -130 60 {}
N 120 60 130 60 {}
N 130 20 130 60 {}
N -580 60 -380 60 {}
N -580 120 -520 120 {}
N 380 60 410 60 {}
N -120 90 -120 130 {}
N -120 130 0 130 {}
N 0 130 120 130 {}
N 120 90 120 130 {}
N 0 130 0 190 {}
N 0 190 120 190 {}
N 120 190 120 220 {}
N -340 90 -340 170 {}
N -340 170 -120 170 {}
N -120 170 340 170 {}
N 340 90 340 170 {}
N -120 170 -120 220 {}
N -120 250 -110 250 {}
N -110 210 -110 250 {}
N 110 250 120 250 {}
N 110 210 110 250 {}
N -580 250 -160 250 {}
N -580 300 -520 300 {}
N 160 250 190 250 {}
N -120 280 -120 320 {}
N -120 320 0 320 {}
N 0 320 120 320 {}
N 120 280 120 320 {}
N 0 320 0 350 {}
N 0 410 0 460 {}
N 0 380 10 380 {}
N 10 380 10 410 {}
N 0 410 10 410 {}
N -580 380 -40 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 60 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 1 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 1 {name=M3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 250 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 250 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 380 0 0 {name=M7 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 1 {name=M8 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -260 0 0 {name=M9 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -180 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} -580 60 0 0 {name=p1 lab=inp}
C {ipin.sym} -580 120 0 0 {name=p2 lab=inn}
C {opin.sym} 620 -100 0 0 {name=p3 lab=outp}
C {opin.sym} 620 -60 0 0 {name=p4 lab=outn}
C {ipin.sym} -580 250 0 0 {name=p5 lab=clk}
C {ipin.sym} -580 300 0 0 {name=p6 lab=clkb}
C {ipin.sym} -580 380 0 0 {name=p7 lab=vbn}
C {iopin.sym} -580 -360 0 1 {name=p8 lab=vdd}
C {iopin.sym} -580 460 0 1 {name=p9 lab=vss}
C {lab_pin.sym} -410 -260 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 410 -260 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -70 -180 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} -400 -100 0 0 {name=l4 lab=outn}
C {lab_pin.sym} 560 -60 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -330 20 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 330 20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -130 20 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 130 20 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -520 120 0 1 {name=l10 lab=inn}
C {lab_pin.sym} 410 60 0 1 {name=l11 lab=inn}
C {lab_wire.sym} -60 130 0 1 {name=l12 lab=s2}
C {lab_wire.sym} -300 170 0 1 {name=l13 lab=s1}
C {lab_pin.sym} -110 210 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 110 210 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -520 300 0 1 {name=l16 lab=clkb}
C {lab_pin.sym} 190 250 0 1 {name=l17 lab=clkb}
C {lab_wire.sym} 0 320 0 1 {name=l18 lab=tail}
