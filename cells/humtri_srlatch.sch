v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -400 640 -400 {}
N -240 0 640 0 {}
N 20 -310 30 -310 {}
N 30 -340 30 -310 {}
N 20 -340 30 -340 {}
N 20 -100 30 -100 {}
N 30 -100 30 -70 {}
N 20 -70 30 -70 {}
N 20 -400 20 -340 {}
N 20 -70 20 0 {}
N -20 -310 -20 -200 {}
N -20 -200 -20 -100 {}
N -240 -200 -20 -200 {}
N 20 -280 20 -200 {}
N 20 -200 20 -130 {}
N 20 -200 280 -200 {}
C {lab_wire.sym} 160 -200 0 1 {name=wsb lab=sb}
N 320 -310 330 -310 {}
N 330 -340 330 -310 {}
N 320 -340 330 -340 {}
N 320 -100 330 -100 {}
N 330 -100 330 -70 {}
N 320 -70 330 -70 {}
N 320 -400 320 -340 {}
N 320 -70 320 0 {}
N 280 -200 280 -310 {}
N 320 -280 320 -220 {}
N 320 -220 320 -130 {}
N 260 -100 280 -100 {}
N 320 -220 820 -220 {}
N 620 -310 630 -310 {}
N 630 -340 630 -310 {}
N 620 -340 630 -340 {}
N 620 -100 630 -100 {}
N 630 -100 630 -70 {}
N 620 -70 630 -70 {}
N 620 -400 620 -340 {}
N 620 -70 620 0 {}
N 580 -310 580 -100 {}
N 560 -180 580 -180 {}
N 620 -280 620 -220 {}
N 620 -220 620 -130 {}
N -240 80 640 80 {}
N -240 480 640 480 {}
N 20 170 30 170 {}
N 30 140 30 170 {}
N 20 140 30 140 {}
N 20 380 30 380 {}
N 30 380 30 410 {}
N 20 410 30 410 {}
N 20 80 20 140 {}
N 20 410 20 480 {}
N -20 170 -20 280 {}
N -20 280 -20 380 {}
N -240 280 -20 280 {}
N 20 200 20 280 {}
N 20 280 20 350 {}
N 20 280 280 280 {}
C {lab_wire.sym} 160 280 0 1 {name=wrb lab=rb}
N 320 170 330 170 {}
N 330 140 330 170 {}
N 320 140 330 140 {}
N 320 380 330 380 {}
N 330 380 330 410 {}
N 320 410 330 410 {}
N 320 80 320 140 {}
N 320 410 320 480 {}
N 280 280 280 170 {}
N 320 200 320 260 {}
N 320 260 320 350 {}
N 260 380 280 380 {}
N 320 260 820 260 {}
N 620 170 630 170 {}
N 630 140 630 170 {}
N 620 140 630 140 {}
N 620 380 630 380 {}
N 630 380 630 410 {}
N 620 410 630 410 {}
N 620 80 620 140 {}
N 620 410 620 480 {}
N 580 170 580 380 {}
N 560 300 580 300 {}
N 620 200 620 260 {}
N 620 260 620 350 {}
C {ipin.sym} -240 -200 0 0 {name=p1 lab=s}
C {ipin.sym} -240 280 0 0 {name=p2 lab=r}
C {opin.sym} 820 -220 0 0 {name=p3 lab=q}
C {opin.sym} 820 260 0 0 {name=p4 lab=qb}
C {iopin.sym} -240 -400 0 1 {name=p5 lab=vdd}
C {iopin.sym} -240 0 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -240 80 0 0 {name=l_vdd2 lab=vdd}
C {lab_pin.sym} -240 480 0 0 {name=l_vss2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -310 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -310 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -310 0 0 {name=M9 l=0.26u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M10 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 170 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=M8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 170 0 0 {name=M11 l=0.26u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=M12 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -100 0 0 {name=l1 lab=r}
C {lab_pin.sym} 560 -180 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 260 380 0 0 {name=l3 lab=s}
C {lab_pin.sym} 560 300 0 0 {name=l4 lab=q}
T {input inverter, sb idles
high while the regen precharges} 40 -392 0 0 0.2 0.2 {}
T {input inverter} 40 88 0 0 0.2 0.2 {}
T {pulls q up one
gate after s rises} 440 -300 0 0 0.2 0.2 {}
T {pulls q down
as soon as r rises,
one gate before a
NAND latch would} 440 -150 0 0 0.2 0.2 {}
T {pulls qb up,
as M5 for q} 440 180 0 0 0.2 0.2 {}
T {pulls qb down
as soon as
s rises} 440 330 0 0 0.2 0.2 {}
T {weak keeper holds q while the
regen precharges, long L so
the drivers overpower it} 640 -395 0 0 0.2 0.2 {}
T {weak keeper for qb,
matched to M9 and M10} 640 88 0 0 0.2 0.2 {}
