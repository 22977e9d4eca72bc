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
T {scaled copy of the preamplifier pair,
64/0.52 um at the same W/L: its own
offset moves every step of the die,
so its area holds that to about 3%;
tapb is two LSB above tapa, so
I(M4) - I(M3) is gm times 37.5 mV} 610 -10 0 0 0.2 0.2 {}
T {15 tail units of 10 uA,
as in the preamplifier} 760 200 0 0 0.2 0.2 {}
T {64 units keep the diode near
weak inversion, so rep_a sits
high enough for the pair's Vds} 300 -200 0 0 0.2 0.2 {}
T {copies I(M3)
into rep_b} 900 -200 0 0 0.2 0.2 {}
T {diode for I(M4) - I(M7).
8 units, not the 20 of equal
density, hold rep_b about
40 mV below rep_a. The pair's
output conductance then takes
a fifth of the difference and
offsets the later mirrors'
rise towards fast} 1225 -25 0 0 0.2 0.2 {}
T {7/8 of
the difference} 1540 -200 0 0 0.2 0.2 {}
T {45 trim units as the diode,
so a unit carries the
difference times 7/360} 1260 210 0 0 0.2 0.2 {}
T {vbt decoupling,
about 0.2 pF} 1740 110 0 0 0.2 0.2 {}
T {tapa must be the lower tap: swapped,
rep_b rises to vdd and vbt carries
no current} -400 -260 0 0 0.2 0.2 {}
N -300 -300 580 -300 {}
N 580 -300 880 -300 {}
N 880 -300 1200 -300 {}
N 1200 -300 1500 -300 {}
N -300 300 20 300 {}
N 20 300 240 300 {}
N 240 300 330 300 {}
N 330 300 680 300 {}
N 680 300 1500 300 {}
N 1500 300 1720 300 {}
N 1720 300 1810 300 {}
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
N 100 0 100 200 {}
N 60 200 100 200 {}
N 200 0 200 200 {}
N 240 150 240 170 {}
N 240 150 330 150 {}
N 330 150 330 300 {}
N 240 230 240 300 {}
N 240 200 250 200 {}
N 250 200 250 230 {}
N 240 230 250 230 {}
N 500 100 540 100 {}
N 920 100 960 100 {}
N 580 100 590 100 {}
N 590 60 590 100 {}
N 870 100 880 100 {}
N 870 60 870 100 {}
N 580 130 580 160 {}
N 880 130 880 160 {}
N 580 160 680 160 {}
N 680 160 880 160 {}
N 680 160 680 190 {}
N 600 220 640 220 {}
N 680 220 690 220 {}
N 690 220 690 250 {}
N 680 250 690 250 {}
N 680 250 680 300 {}
N 570 -100 580 -100 {}
N 570 -130 570 -100 {}
N 570 -130 580 -130 {}
N 880 -100 890 -100 {}
N 890 -130 890 -100 {}
N 880 -130 890 -130 {}
N 580 -300 580 -130 {}
N 880 -300 880 -130 {}
N 620 -100 700 -100 {}
N 700 -100 840 -100 {}
N 700 -100 700 -40 {}
N 580 -40 700 -40 {}
N 580 -70 580 -40 {}
N 580 -40 580 70 {}
N 880 -70 880 20 {}
N 880 20 880 70 {}
N 880 20 1200 20 {}
N 1190 -100 1200 -100 {}
N 1190 -130 1190 -100 {}
N 1190 -130 1200 -130 {}
N 1500 -100 1510 -100 {}
N 1510 -130 1510 -100 {}
N 1500 -130 1510 -130 {}
N 1200 -300 1200 -130 {}
N 1500 -300 1500 -130 {}
N 1240 -100 1340 -100 {}
N 1340 -100 1460 -100 {}
N 1340 -100 1340 -40 {}
N 1200 -40 1340 -40 {}
N 1200 -70 1200 -40 {}
N 1200 -40 1200 20 {}
N 1500 -70 1500 100 {}
N 1500 100 1500 170 {}
N 1440 100 1500 100 {}
N 1440 100 1440 200 {}
N 1440 200 1460 200 {}
N 1500 200 1510 200 {}
N 1510 200 1510 230 {}
N 1500 230 1510 230 {}
N 1500 230 1500 300 {}
N 1500 100 1680 100 {}
N 1680 100 1680 200 {}
N 1720 150 1720 170 {}
N 1720 150 1810 150 {}
N 1810 150 1810 300 {}
N 1720 230 1720 300 {}
N 1720 200 1730 200 {}
N 1730 200 1730 230 {}
N 1720 230 1730 230 {}
N -300 -160 -240 -160 {}
N -300 -120 -240 -120 {}
N 1840 40 1900 40 {}
N 1680 100 1900 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 200 0 1 {name=M1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 60 2 0 {name=R1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 140 0 0 1 {name=l1 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=M3 l=0.52u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 1 {name=M4 l=0.52u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=l2 lab=tapa}
C {lab_pin.sym} 960 100 0 1 {name=l3 lab=tapb}
C {lab_pin.sym} 590 60 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 870 60 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 780 160 0 1 {name=l6 lab=rep_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 220 0 0 {name=M5 l=0.5u w=2u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l7 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 1 {name=M6 l=0.5u w=4u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 0 0 {name=M7 l=0.5u w=4u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 640 -40 0 1 {name=l8 lab=rep_a}
C {lab_wire.sym} 1040 20 0 1 {name=l9 lab=rep_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -100 0 1 {name=M8 l=0.5u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -100 0 0 {name=M9 l=0.5u w=4u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=M10 l=8u w=0.5u ng=1 m=45 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M11 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -300 100 0 0 {name=p1 lab=ibias}
C {opin.sym} 1900 40 0 0 {name=p2 lab=vbn}
C {opin.sym} 1900 100 0 0 {name=p3 lab=vbt}
C {iopin.sym} -300 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p5 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=tapa}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=tapb}
C {lab_pin.sym} -240 -160 0 1 {name=l10 lab=tapa}
C {lab_pin.sym} -240 -120 0 1 {name=l11 lab=tapb}
C {lab_pin.sym} 1840 40 0 0 {name=l12 lab=vbn}
