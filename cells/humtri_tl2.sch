v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair, driven by the
large TL1 output} -600 15 0 0 0.2 0.2 {}
T {input pair, matched to M1} 400 15 0 0 0.2 0.2 {}
T {cross pair M3, M4, regenerates
while clk is high} -100 -140 0 0 0.2 0.2 {}
T {cancels the gate-drain charge
of M1 kicked back into TL1} -620 262 0 0 0.2 0.2 {}
T {cancels the gate-drain
charge of M2} 440 262 0 0 0.2 0.2 {}
T {tail steered to the input
pair while clk is low} -600 362 0 0 0.2 0.2 {}
T {tail steered to the cross
pair while clk is high} 210 365 0 0 0.2 0.2 {}
T {tail, 10 bias units of 10 uA} 90 465 0 0 0.2 0.2 {}
T {diode load, sets the common
mode at vdd - Vsg} 400 -265 0 0 0.2 0.2 {}
T {diode load, matched to M8} -600 -265 0 0 0.2 0.2 {}
T {cross loads M10, M11 cancel
part of the diode conductance} -90 -365 0 0 0.2 0.2 {}
N -640 -380 -340 -380 {}
N -340 -380 -120 -380 {}
N -120 -380 120 -380 {}
N 120 -380 340 -380 {}
N -640 560 0 560 {}
N -340 -380 -340 -310 {}
N -340 -280 -330 -280 {}
N -330 -310 -330 -280 {}
N -340 -310 -330 -310 {}
N 340 -380 340 -310 {}
N 330 -280 340 -280 {}
N 330 -310 330 -280 {}
N 330 -310 340 -310 {}
N -120 -380 -120 -310 {}
N -130 -280 -120 -280 {}
N -130 -310 -130 -280 {}
N -130 -310 -120 -310 {}
N 120 -380 120 -310 {}
N 120 -280 130 -280 {}
N 130 -310 130 -280 {}
N 120 -310 130 -310 {}
N -380 -280 -380 -230 {}
N -380 -230 -340 -230 {}
N 380 -280 380 -230 {}
N 340 -230 380 -230 {}
N -120 -250 -120 -240 {}
N -120 -240 -120 -200 {}
N -340 -200 -120 -200 {}
N 120 -250 120 -220 {}
N 120 -220 120 -200 {}
N 120 -200 340 -200 {}
N -40 -220 120 -220 {}
N -40 -280 -40 -220 {}
N -80 -280 -40 -280 {}
N -120 -240 40 -240 {}
N 40 -280 40 -240 {}
N 40 -280 80 -280 {}
N -340 -250 -340 -230 {}
N -340 -230 -340 -200 {}
N -340 -200 -340 -150 {}
N -340 -150 -340 -60 {}
N -340 -60 -340 30 {}
N 340 -250 340 -230 {}
N 340 -230 340 -200 {}
N 340 -200 340 -150 {}
N 340 -150 340 -60 {}
N 340 -60 340 30 {}
N -120 -30 -120 30 {}
N -120 -60 -120 -30 {}
N -340 -60 -120 -60 {}
N 120 -10 120 30 {}
N 120 -60 120 -10 {}
N 120 -60 340 -60 {}
N 340 -150 680 -150 {}
N -400 -150 -340 -150 {}
N 620 -110 680 -110 {}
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
N -640 60 -520 60 {}
N -520 60 -380 60 {}
N -520 60 -520 170 {}
N 380 60 520 60 {}
N 520 60 560 60 {}
N 520 60 520 170 {}
N -640 310 -580 310 {}
N -480 100 -480 140 {}
N -480 200 -480 240 {}
N -480 170 -470 170 {}
N -470 130 -470 170 {}
N 480 100 480 140 {}
N 480 200 480 240 {}
N 470 170 480 170 {}
N 470 130 470 170 {}
N -120 90 -120 230 {}
N -120 230 0 230 {}
N 0 230 120 230 {}
N 120 90 120 230 {}
N 0 230 0 290 {}
N 0 290 120 290 {}
N 120 290 120 320 {}
N -340 90 -340 270 {}
N -340 270 -120 270 {}
N -120 270 340 270 {}
N 340 90 340 270 {}
N -120 270 -120 320 {}
N -120 350 -110 350 {}
N -110 310 -110 350 {}
N 110 350 120 350 {}
N 110 310 110 350 {}
N -640 350 -160 350 {}
N -640 420 -580 420 {}
N 160 350 190 350 {}
N -120 380 -120 420 {}
N -120 420 0 420 {}
N 0 420 120 420 {}
N 120 380 120 420 {}
N 0 420 0 450 {}
N 0 510 0 560 {}
N 0 480 10 480 {}
N 10 480 10 510 {}
N 0 510 10 510 {}
N -640 480 -40 480 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 60 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 1 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 1 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 350 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 350 0 1 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 480 0 0 {name=M7 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -280 0 1 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -280 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=M10 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -280 0 1 {name=M11 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 170 0 0 {name=M12 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 170 0 1 {name=M13 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -640 60 0 0 {name=p1 lab=inp}
C {ipin.sym} -640 310 0 0 {name=p2 lab=inn}
C {opin.sym} 680 -150 0 0 {name=p3 lab=outp}
C {opin.sym} 680 -110 0 0 {name=p4 lab=outn}
C {ipin.sym} -640 420 0 0 {name=p5 lab=clk}
C {ipin.sym} -640 350 0 0 {name=p6 lab=clkb}
C {ipin.sym} -640 480 0 0 {name=p7 lab=vbn}
C {iopin.sym} -640 -380 0 1 {name=p8 lab=vdd}
C {iopin.sym} -640 560 0 1 {name=p9 lab=vss}
C {lab_pin.sym} -400 -150 0 0 {name=l1 lab=outn}
C {lab_pin.sym} 620 -110 0 0 {name=l2 lab=outn}
C {lab_pin.sym} -330 20 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 330 20 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -130 20 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 130 20 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 560 60 0 1 {name=l7 lab=inn}
C {lab_pin.sym} -580 310 0 1 {name=l8 lab=inn}
C {lab_pin.sym} -480 100 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -480 240 0 1 {name=l10 lab=outp}
C {lab_pin.sym} -470 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l12 lab=outn}
C {lab_pin.sym} 480 240 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 470 130 0 0 {name=l14 lab=vss}
C {lab_wire.sym} -60 230 0 1 {name=l15 lab=s2}
C {lab_wire.sym} -300 270 0 1 {name=l16 lab=s1}
C {lab_pin.sym} -110 310 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 110 310 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -580 420 0 1 {name=l19 lab=clk}
C {lab_pin.sym} 190 350 0 1 {name=l20 lab=clk}
C {lab_wire.sym} 0 420 0 1 {name=l21 lab=tail}
