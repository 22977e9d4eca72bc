v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/gen_ladder.tcl,
edit the script rather than this file} -700 -10 0 0 0.3 0.3 {}
T {cap_cmim 20 x 20 um (about 0.6 pF) at each end
holds the reference against the comparators'
kickback} -700 80 0 0 0.2 0.2 {}
T {Cw is a wire estimate, 25 um of Metal2
to the slice plus its mux junctions} -700 170 0 0 0.2 0.2 {}
T {rppd units 16 um wide, 4.4 ohm of heads plus 20.6 ohm
of body give 25 ohm a unit: the mid-scale tap sees
100 ohm, so tap 8 is within 1.5 mV of rest half
a period after a full-scale step at slow, where
50 ohm units left 5.6 mV} 740 20 0 0 0.2 0.2 {}
N 0 1500 0 1520 {}
N 0 1580 0 1600 {}
N 0 1400 0 1420 {}
N 0 1480 0 1500 {}
N 0 1300 0 1320 {}
N 0 1380 0 1400 {}
N 0 1200 0 1220 {}
N 0 1280 0 1300 {}
N 0 1100 0 1120 {}
N 0 1180 0 1200 {}
N 0 1000 0 1020 {}
N 0 1080 0 1100 {}
N 0 900 0 920 {}
N 0 980 0 1000 {}
N 0 800 0 820 {}
N 0 880 0 900 {}
N 0 700 0 720 {}
N 0 780 0 800 {}
N 0 600 0 620 {}
N 0 680 0 700 {}
N 0 500 0 520 {}
N 0 580 0 600 {}
N 0 400 0 420 {}
N 0 480 0 500 {}
N 0 300 0 320 {}
N 0 380 0 400 {}
N 0 200 0 220 {}
N 0 280 0 300 {}
N 0 100 0 120 {}
N 0 180 0 200 {}
N 0 0 0 20 {}
N 0 80 0 100 {}
N 0 1500 1100 1500 {}
N 0 1500 -120 1500 {}
N -120 1560 -240 1560 {}
N 0 1400 1100 1400 {}
N 0 1400 -120 1400 {}
N -120 1460 -240 1460 {}
N 0 1300 1100 1300 {}
N 0 1300 -120 1300 {}
N -120 1360 -240 1360 {}
N 0 1200 1100 1200 {}
N 0 1200 -120 1200 {}
N -120 1260 -240 1260 {}
N 0 1100 1100 1100 {}
N 0 1100 -120 1100 {}
N -120 1160 -240 1160 {}
N 0 1000 1100 1000 {}
N 0 1000 -120 1000 {}
N -120 1060 -240 1060 {}
N 0 900 1100 900 {}
N 0 900 -120 900 {}
N -120 960 -240 960 {}
N 0 800 1100 800 {}
N 0 800 -120 800 {}
N -120 860 -240 860 {}
N 0 700 1100 700 {}
N 0 700 -120 700 {}
N -120 760 -240 760 {}
N 0 600 1100 600 {}
N 0 600 -120 600 {}
N -120 660 -240 660 {}
N 0 500 1100 500 {}
N 0 500 -120 500 {}
N -120 560 -240 560 {}
N 0 400 1100 400 {}
N 0 400 -120 400 {}
N -120 460 -240 460 {}
N 0 300 1100 300 {}
N 0 300 -120 300 {}
N -120 360 -240 360 {}
N 0 200 1100 200 {}
N 0 200 -120 200 {}
N -120 260 -240 260 {}
N 0 100 1100 100 {}
N 0 100 -120 100 {}
N -120 160 -240 160 {}
N 0 0 1100 0 {}
N 0 0 -120 0 {}
N -120 60 -240 60 {}
N 0 1600 1100 1600 {}
N 0 1600 -120 1600 {}
N -120 1660 -240 1660 {}
N -240 60 -240 160 {}
N -240 160 -240 260 {}
N -240 260 -240 360 {}
N -240 360 -240 460 {}
N -240 460 -240 560 {}
N -240 560 -240 660 {}
N -240 660 -240 760 {}
N -240 760 -240 860 {}
N -240 860 -240 960 {}
N -240 960 -240 1060 {}
N -240 1060 -240 1160 {}
N -240 1160 -240 1260 {}
N -240 1260 -240 1360 {}
N -240 1360 -240 1460 {}
N -240 1460 -240 1560 {}
N -240 1560 -240 1660 {}
N -240 1660 -700 1660 {}
C {sg13g2_pr/rppd.sym} 0 1550 0 0 {name=R1 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1450 0 0 {name=R2 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=R3 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=R4 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R5 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=R6 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 950 0 0 {name=R7 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=R8 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R9 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=R10 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=R11 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R12 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R13 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R14 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R15 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R16 w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {capa.sym} -120 1530 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 1430 0 0 {name=Cw2 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 1330 0 0 {name=Cw3 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 1230 0 0 {name=Cw4 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 1130 0 0 {name=Cw5 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 1030 0 0 {name=Cw6 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 930 0 0 {name=Cw7 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 830 0 0 {name=Cw8 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 730 0 0 {name=Cw9 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 630 0 0 {name=Cw10 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 530 0 0 {name=Cw11 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 430 0 0 {name=Cw12 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 330 0 0 {name=Cw13 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 230 0 0 {name=Cw14 m=1 value=8f footprint=1206 device="wire estimate"}
C {capa.sym} -120 130 0 0 {name=Cw15 m=1 value=8f footprint=1206 device="wire estimate"}
C {sg13g2_pr/cap_cmim.sym} -120 30 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -120 1630 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {iopin.sym} 1100 0 0 0 {name=p_vrefp lab=vrefp}
C {iopin.sym} 1100 1600 0 0 {name=p_vrefn lab=vrefn}
C {iopin.sym} 1100 1500 0 0 {name=p_tap1 lab=tap1}
C {iopin.sym} 1100 1400 0 0 {name=p_tap2 lab=tap2}
C {iopin.sym} 1100 1300 0 0 {name=p_tap3 lab=tap3}
C {iopin.sym} 1100 1200 0 0 {name=p_tap4 lab=tap4}
C {iopin.sym} 1100 1100 0 0 {name=p_tap5 lab=tap5}
C {iopin.sym} 1100 1000 0 0 {name=p_tap6 lab=tap6}
C {iopin.sym} 1100 900 0 0 {name=p_tap7 lab=tap7}
C {iopin.sym} 1100 800 0 0 {name=p_tap8 lab=tap8}
C {iopin.sym} 1100 700 0 0 {name=p_tap9 lab=tap9}
C {iopin.sym} 1100 600 0 0 {name=p_tap10 lab=tap10}
C {iopin.sym} 1100 500 0 0 {name=p_tap11 lab=tap11}
C {iopin.sym} 1100 400 0 0 {name=p_tap12 lab=tap12}
C {iopin.sym} 1100 300 0 0 {name=p_tap13 lab=tap13}
C {iopin.sym} 1100 200 0 0 {name=p_tap14 lab=tap14}
C {iopin.sym} 1100 100 0 0 {name=p_tap15 lab=tap15}
C {iopin.sym} -700 1660 0 1 {name=p_vss lab=vss}
