v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/gen_clktree.tcl,
edit the script rather than this file} -200 -600 0 0 0.3 0.3 {}
T {RX1 3/6 loads the 50 ohm pin by well under 1 ps.
RX2 and the gate load RXD of its own size give clkin_b and
clkin_d equal loads, so both chains start from alike edges,
one inverter apart.} -160 950 0 0 0.2 0.2 {}
T {SC and SB 3/6 split the phases, clk one inversion behind clkb.} 560 -200 0 0 0.2 0.2 {}
T {XC and XB 4/8 are stronger than the split
drivers, so neither phase moves before the
other does. This removes the inverter of
offset between split_clk and split_clkb.} 760 550 0 0 0.2 0.2 {}
T {TC and TB 9/18 drive 80 fF of trunk and four predrivers.} 1160 -200 0 0 0.2 0.2 {}
T {The H-tree is drawn as its star equivalent, which is exact while every leaf carries the same load.
Wire estimates at 0.2 fF/um and 0.18 ohm/um (shielded Metal3, 0.5 um wide):
RT, every quarter 150 um from the root, 45 ohm and 20 fF a path, half at each end
RL, every slice 62.5 um from its quarter driver, 16 ohm and 10 fF a path, half at each end.} 1600 1020 0 0 0.2 0.2 {}
T {PC and PB 8/16 give the quarter drivers sharp edges.
The gate load DC matches QB's extra gate, so every
stage above the quarter drivers is loaded alike.} 1860 1550 0 0 0.2 0.2 {}
T {QC 12/26.4 and QB 17/37.4 each drive four slices and 40 fF of wire with
edges under 40 ps at slow. A slice hangs 6 um of NMOS gate on clk, and
6.6 um of NMOS and 5.5 um of PMOS gate on clkb. PMOS at 2.2 times NMOS
makes both phases rise a little ahead of their fall, so clkb rises
before clk falls at every corner.} 2160 1180 0 0 0.2 0.2 {}
T {The sixteenth leaf carries the gates
that a slice hangs on clkb.} 3120 4950 0 0 0.2 0.2 {}
T {The sixteenth leaf carries the gates
that a slice hangs on clk.} 3120 4550 0 0 0.2 0.2 {}
N -20 750 -20 800 {}
N -20 800 -20 850 {}
N 20 780 20 800 {}
N 20 800 20 820 {}
N 20 680 20 720 {}
N 20 880 20 920 {}
N 20 750 40 750 {}
N 40 750 40 680 {}
N 20 850 40 850 {}
N 40 850 40 920 {}
N -160 800 -20 800 {}
N 20 800 120 800 {lab=clkin_b}
N 120 800 580 800 {lab=clkin_b}
N 120 0 120 800 {lab=clkin_b}
N 120 0 220 0 {lab=clkin_b}
N 220 -50 220 0 {}
N 220 0 220 50 {}
N 260 -20 260 0 {}
N 260 0 260 20 {}
N 260 -120 260 -80 {}
N 260 80 260 120 {}
N 260 -50 280 -50 {}
N 280 -50 280 -120 {}
N 260 50 280 50 {}
N 280 50 280 120 {}
N 380 -50 380 0 {}
N 380 0 380 50 {}
N 420 -120 420 -80 {}
N 420 -80 420 -50 {}
N 420 -50 420 -20 {}
N 420 20 420 50 {}
N 420 50 420 80 {}
N 420 80 420 120 {}
N 260 0 380 0 {lab=clkin_d}
N 380 0 580 0 {lab=clkin_d}
N 580 -50 580 0 {}
N 580 0 580 50 {}
N 620 -20 620 0 {}
N 620 0 620 20 {}
N 620 -120 620 -80 {}
N 620 80 620 120 {}
N 620 -50 640 -50 {}
N 640 -50 640 -120 {}
N 620 50 640 50 {}
N 640 50 640 120 {}
N 580 750 580 800 {}
N 580 800 580 850 {}
N 620 780 620 800 {}
N 620 800 620 820 {}
N 620 680 620 720 {}
N 620 880 620 920 {}
N 620 750 640 750 {}
N 640 750 640 680 {}
N 620 850 640 850 {}
N 640 850 640 920 {}
N 780 350 780 400 {}
N 780 400 780 450 {}
N 820 380 820 400 {}
N 820 400 820 420 {}
N 820 280 820 320 {}
N 820 480 820 520 {}
N 820 350 840 350 {}
N 840 350 840 280 {}
N 820 450 840 450 {}
N 840 450 840 520 {}
N 980 350 980 400 {}
N 980 400 980 450 {}
N 1020 380 1020 400 {}
N 1020 400 1020 420 {}
N 1020 280 1020 320 {}
N 1020 480 1020 520 {}
N 1020 350 1040 350 {}
N 1040 350 1040 280 {}
N 1020 450 1040 450 {}
N 1040 450 1040 520 {}
N 620 800 700 800 {lab=split_clkb}
N 700 800 1080 800 {lab=split_clkb}
N 1080 800 1180 800 {lab=split_clkb}
N 700 400 700 800 {lab=split_clkb}
N 700 400 780 400 {lab=split_clkb}
N 820 400 880 400 {lab=split_clk}
N 880 0 880 400 {lab=split_clk}
N 620 0 880 0 {lab=split_clk}
N 880 0 940 0 {lab=split_clk}
N 940 0 1180 0 {lab=split_clk}
N 940 0 940 400 {lab=split_clk}
N 940 400 980 400 {lab=split_clk}
N 1020 400 1080 400 {lab=split_clkb}
N 1080 400 1080 800 {lab=split_clkb}
N 1180 -50 1180 0 {}
N 1180 0 1180 50 {}
N 1220 -20 1220 0 {}
N 1220 0 1220 20 {}
N 1220 -120 1220 -80 {}
N 1220 80 1220 120 {}
N 1220 -50 1240 -50 {}
N 1240 -50 1240 -120 {}
N 1220 50 1240 50 {}
N 1240 50 1240 120 {}
N 1180 750 1180 800 {}
N 1180 800 1180 850 {}
N 1220 780 1220 800 {}
N 1220 800 1220 820 {}
N 1220 680 1220 720 {}
N 1220 880 1220 920 {}
N 1220 750 1240 750 {}
N 1240 750 1240 680 {}
N 1220 850 1240 850 {}
N 1240 850 1240 920 {}
N 1320 60 1320 120 {}
N 1320 860 1320 920 {}
N 1220 0 1320 0 {lab=trunk_clk}
N 1320 0 1500 0 {lab=trunk_clk}
N 1220 800 1320 800 {lab=trunk_clkb}
N 1320 800 1440 800 {lab=trunk_clkb}
N 1500 1340 1640 1340 {lab=trunk_clk}
N 1720 1460 1720 1520 {}
N 1640 1400 1720 1400 {lab=branch_clk1}
N 1720 1400 1880 1400 {lab=branch_clk1}
N 1880 1350 1880 1400 {}
N 1880 1400 1880 1450 {}
N 1920 1380 1920 1400 {}
N 1920 1400 1920 1420 {}
N 1920 1280 1920 1320 {}
N 1920 1480 1920 1520 {}
N 1920 1350 1940 1350 {}
N 1940 1350 1940 1280 {}
N 1920 1450 1940 1450 {}
N 1940 1450 1940 1520 {}
N 2040 1350 2040 1400 {}
N 2040 1400 2040 1450 {}
N 2080 1280 2080 1320 {}
N 2080 1320 2080 1350 {}
N 2080 1350 2080 1380 {}
N 2080 1420 2080 1450 {}
N 2080 1450 2080 1480 {}
N 2080 1480 2080 1520 {}
N 1920 1400 2040 1400 {lab=drive_clk1}
N 2040 1400 2180 1400 {lab=drive_clk1}
N 2180 1350 2180 1400 {}
N 2180 1400 2180 1450 {}
N 2220 1380 2220 1400 {}
N 2220 1400 2220 1420 {}
N 2220 1280 2220 1320 {}
N 2220 1480 2220 1520 {}
N 2220 1350 2240 1350 {}
N 2240 1350 2240 1280 {}
N 2220 1450 2240 1450 {}
N 2240 1450 2240 1520 {}
N 2320 1460 2320 1520 {}
N 2440 1460 2500 1460 {lab=clk1}
N 2500 1460 2560 1460 {lab=clk1}
N 2680 1460 2740 1460 {lab=clk2}
N 2740 1460 2800 1460 {lab=clk2}
N 2920 1460 2980 1460 {lab=clk3}
N 2980 1460 3040 1460 {lab=clk3}
N 3160 1460 3220 1460 {lab=clk4}
N 3220 1460 3280 1460 {lab=clk4}
N 2220 1400 2320 1400 {lab=quarter_clk1}
N 2320 1400 2440 1400 {lab=quarter_clk1}
N 2440 1400 2680 1400 {lab=quarter_clk1}
N 2680 1400 2920 1400 {lab=quarter_clk1}
N 2920 1400 3160 1400 {lab=quarter_clk1}
N 1440 1740 1640 1740 {lab=trunk_clkb}
N 1720 1860 1720 1920 {}
N 1640 1800 1720 1800 {lab=branch_clkb1}
N 1720 1800 1880 1800 {lab=branch_clkb1}
N 1880 1750 1880 1800 {}
N 1880 1800 1880 1850 {}
N 1920 1780 1920 1800 {}
N 1920 1800 1920 1820 {}
N 1920 1680 1920 1720 {}
N 1920 1880 1920 1920 {}
N 1920 1750 1940 1750 {}
N 1940 1750 1940 1680 {}
N 1920 1850 1940 1850 {}
N 1940 1850 1940 1920 {}
N 1920 1800 2180 1800 {lab=drive_clkb1}
N 2180 1750 2180 1800 {}
N 2180 1800 2180 1850 {}
N 2220 1780 2220 1800 {}
N 2220 1800 2220 1820 {}
N 2220 1680 2220 1720 {}
N 2220 1880 2220 1920 {}
N 2220 1750 2240 1750 {}
N 2240 1750 2240 1680 {}
N 2220 1850 2240 1850 {}
N 2240 1850 2240 1920 {}
N 2320 1860 2320 1920 {}
N 2440 1860 2500 1860 {lab=clkb1}
N 2500 1860 2560 1860 {lab=clkb1}
N 2680 1860 2740 1860 {lab=clkb2}
N 2740 1860 2800 1860 {lab=clkb2}
N 2920 1860 2980 1860 {lab=clkb3}
N 2980 1860 3040 1860 {lab=clkb3}
N 3160 1860 3220 1860 {lab=clkb4}
N 3220 1860 3280 1860 {lab=clkb4}
N 2220 1800 2320 1800 {lab=quarter_clkb1}
N 2320 1800 2440 1800 {lab=quarter_clkb1}
N 2440 1800 2680 1800 {lab=quarter_clkb1}
N 2680 1800 2920 1800 {lab=quarter_clkb1}
N 2920 1800 3160 1800 {lab=quarter_clkb1}
N 1500 2340 1640 2340 {lab=trunk_clk}
N 1720 2460 1720 2520 {}
N 1640 2400 1720 2400 {lab=branch_clk2}
N 1720 2400 1880 2400 {lab=branch_clk2}
N 1880 2350 1880 2400 {}
N 1880 2400 1880 2450 {}
N 1920 2380 1920 2400 {}
N 1920 2400 1920 2420 {}
N 1920 2280 1920 2320 {}
N 1920 2480 1920 2520 {}
N 1920 2350 1940 2350 {}
N 1940 2350 1940 2280 {}
N 1920 2450 1940 2450 {}
N 1940 2450 1940 2520 {}
N 2040 2350 2040 2400 {}
N 2040 2400 2040 2450 {}
N 2080 2280 2080 2320 {}
N 2080 2320 2080 2350 {}
N 2080 2350 2080 2380 {}
N 2080 2420 2080 2450 {}
N 2080 2450 2080 2480 {}
N 2080 2480 2080 2520 {}
N 1920 2400 2040 2400 {lab=drive_clk2}
N 2040 2400 2180 2400 {lab=drive_clk2}
N 2180 2350 2180 2400 {}
N 2180 2400 2180 2450 {}
N 2220 2380 2220 2400 {}
N 2220 2400 2220 2420 {}
N 2220 2280 2220 2320 {}
N 2220 2480 2220 2520 {}
N 2220 2350 2240 2350 {}
N 2240 2350 2240 2280 {}
N 2220 2450 2240 2450 {}
N 2240 2450 2240 2520 {}
N 2320 2460 2320 2520 {}
N 2440 2460 2500 2460 {lab=clk5}
N 2500 2460 2560 2460 {lab=clk5}
N 2680 2460 2740 2460 {lab=clk6}
N 2740 2460 2800 2460 {lab=clk6}
N 2920 2460 2980 2460 {lab=clk7}
N 2980 2460 3040 2460 {lab=clk7}
N 3160 2460 3220 2460 {lab=clk8}
N 3220 2460 3280 2460 {lab=clk8}
N 2220 2400 2320 2400 {lab=quarter_clk2}
N 2320 2400 2440 2400 {lab=quarter_clk2}
N 2440 2400 2680 2400 {lab=quarter_clk2}
N 2680 2400 2920 2400 {lab=quarter_clk2}
N 2920 2400 3160 2400 {lab=quarter_clk2}
N 1440 2740 1640 2740 {lab=trunk_clkb}
N 1720 2860 1720 2920 {}
N 1640 2800 1720 2800 {lab=branch_clkb2}
N 1720 2800 1880 2800 {lab=branch_clkb2}
N 1880 2750 1880 2800 {}
N 1880 2800 1880 2850 {}
N 1920 2780 1920 2800 {}
N 1920 2800 1920 2820 {}
N 1920 2680 1920 2720 {}
N 1920 2880 1920 2920 {}
N 1920 2750 1940 2750 {}
N 1940 2750 1940 2680 {}
N 1920 2850 1940 2850 {}
N 1940 2850 1940 2920 {}
N 1920 2800 2180 2800 {lab=drive_clkb2}
N 2180 2750 2180 2800 {}
N 2180 2800 2180 2850 {}
N 2220 2780 2220 2800 {}
N 2220 2800 2220 2820 {}
N 2220 2680 2220 2720 {}
N 2220 2880 2220 2920 {}
N 2220 2750 2240 2750 {}
N 2240 2750 2240 2680 {}
N 2220 2850 2240 2850 {}
N 2240 2850 2240 2920 {}
N 2320 2860 2320 2920 {}
N 2440 2860 2500 2860 {lab=clkb5}
N 2500 2860 2560 2860 {lab=clkb5}
N 2680 2860 2740 2860 {lab=clkb6}
N 2740 2860 2800 2860 {lab=clkb6}
N 2920 2860 2980 2860 {lab=clkb7}
N 2980 2860 3040 2860 {lab=clkb7}
N 3160 2860 3220 2860 {lab=clkb8}
N 3220 2860 3280 2860 {lab=clkb8}
N 2220 2800 2320 2800 {lab=quarter_clkb2}
N 2320 2800 2440 2800 {lab=quarter_clkb2}
N 2440 2800 2680 2800 {lab=quarter_clkb2}
N 2680 2800 2920 2800 {lab=quarter_clkb2}
N 2920 2800 3160 2800 {lab=quarter_clkb2}
N 1500 3340 1640 3340 {lab=trunk_clk}
N 1720 3460 1720 3520 {}
N 1640 3400 1720 3400 {lab=branch_clk3}
N 1720 3400 1880 3400 {lab=branch_clk3}
N 1880 3350 1880 3400 {}
N 1880 3400 1880 3450 {}
N 1920 3380 1920 3400 {}
N 1920 3400 1920 3420 {}
N 1920 3280 1920 3320 {}
N 1920 3480 1920 3520 {}
N 1920 3350 1940 3350 {}
N 1940 3350 1940 3280 {}
N 1920 3450 1940 3450 {}
N 1940 3450 1940 3520 {}
N 2040 3350 2040 3400 {}
N 2040 3400 2040 3450 {}
N 2080 3280 2080 3320 {}
N 2080 3320 2080 3350 {}
N 2080 3350 2080 3380 {}
N 2080 3420 2080 3450 {}
N 2080 3450 2080 3480 {}
N 2080 3480 2080 3520 {}
N 1920 3400 2040 3400 {lab=drive_clk3}
N 2040 3400 2180 3400 {lab=drive_clk3}
N 2180 3350 2180 3400 {}
N 2180 3400 2180 3450 {}
N 2220 3380 2220 3400 {}
N 2220 3400 2220 3420 {}
N 2220 3280 2220 3320 {}
N 2220 3480 2220 3520 {}
N 2220 3350 2240 3350 {}
N 2240 3350 2240 3280 {}
N 2220 3450 2240 3450 {}
N 2240 3450 2240 3520 {}
N 2320 3460 2320 3520 {}
N 2440 3460 2500 3460 {lab=clk9}
N 2500 3460 2560 3460 {lab=clk9}
N 2680 3460 2740 3460 {lab=clk10}
N 2740 3460 2800 3460 {lab=clk10}
N 2920 3460 2980 3460 {lab=clk11}
N 2980 3460 3040 3460 {lab=clk11}
N 3160 3460 3220 3460 {lab=clk12}
N 3220 3460 3280 3460 {lab=clk12}
N 2220 3400 2320 3400 {lab=quarter_clk3}
N 2320 3400 2440 3400 {lab=quarter_clk3}
N 2440 3400 2680 3400 {lab=quarter_clk3}
N 2680 3400 2920 3400 {lab=quarter_clk3}
N 2920 3400 3160 3400 {lab=quarter_clk3}
N 1440 3740 1640 3740 {lab=trunk_clkb}
N 1720 3860 1720 3920 {}
N 1640 3800 1720 3800 {lab=branch_clkb3}
N 1720 3800 1880 3800 {lab=branch_clkb3}
N 1880 3750 1880 3800 {}
N 1880 3800 1880 3850 {}
N 1920 3780 1920 3800 {}
N 1920 3800 1920 3820 {}
N 1920 3680 1920 3720 {}
N 1920 3880 1920 3920 {}
N 1920 3750 1940 3750 {}
N 1940 3750 1940 3680 {}
N 1920 3850 1940 3850 {}
N 1940 3850 1940 3920 {}
N 1920 3800 2180 3800 {lab=drive_clkb3}
N 2180 3750 2180 3800 {}
N 2180 3800 2180 3850 {}
N 2220 3780 2220 3800 {}
N 2220 3800 2220 3820 {}
N 2220 3680 2220 3720 {}
N 2220 3880 2220 3920 {}
N 2220 3750 2240 3750 {}
N 2240 3750 2240 3680 {}
N 2220 3850 2240 3850 {}
N 2240 3850 2240 3920 {}
N 2320 3860 2320 3920 {}
N 2440 3860 2500 3860 {lab=clkb9}
N 2500 3860 2560 3860 {lab=clkb9}
N 2680 3860 2740 3860 {lab=clkb10}
N 2740 3860 2800 3860 {lab=clkb10}
N 2920 3860 2980 3860 {lab=clkb11}
N 2980 3860 3040 3860 {lab=clkb11}
N 3160 3860 3220 3860 {lab=clkb12}
N 3220 3860 3280 3860 {lab=clkb12}
N 2220 3800 2320 3800 {lab=quarter_clkb3}
N 2320 3800 2440 3800 {lab=quarter_clkb3}
N 2440 3800 2680 3800 {lab=quarter_clkb3}
N 2680 3800 2920 3800 {lab=quarter_clkb3}
N 2920 3800 3160 3800 {lab=quarter_clkb3}
N 1500 4340 1640 4340 {lab=trunk_clk}
N 1720 4460 1720 4520 {}
N 1640 4400 1720 4400 {lab=branch_clk4}
N 1720 4400 1880 4400 {lab=branch_clk4}
N 1880 4350 1880 4400 {}
N 1880 4400 1880 4450 {}
N 1920 4380 1920 4400 {}
N 1920 4400 1920 4420 {}
N 1920 4280 1920 4320 {}
N 1920 4480 1920 4520 {}
N 1920 4350 1940 4350 {}
N 1940 4350 1940 4280 {}
N 1920 4450 1940 4450 {}
N 1940 4450 1940 4520 {}
N 2040 4350 2040 4400 {}
N 2040 4400 2040 4450 {}
N 2080 4280 2080 4320 {}
N 2080 4320 2080 4350 {}
N 2080 4350 2080 4380 {}
N 2080 4420 2080 4450 {}
N 2080 4450 2080 4480 {}
N 2080 4480 2080 4520 {}
N 1920 4400 2040 4400 {lab=drive_clk4}
N 2040 4400 2180 4400 {lab=drive_clk4}
N 2180 4350 2180 4400 {}
N 2180 4400 2180 4450 {}
N 2220 4380 2220 4400 {}
N 2220 4400 2220 4420 {}
N 2220 4280 2220 4320 {}
N 2220 4480 2220 4520 {}
N 2220 4350 2240 4350 {}
N 2240 4350 2240 4280 {}
N 2220 4450 2240 4450 {}
N 2240 4450 2240 4520 {}
N 2320 4460 2320 4520 {}
N 2440 4460 2500 4460 {lab=clk13}
N 2500 4460 2560 4460 {lab=clk13}
N 2680 4460 2740 4460 {lab=clk14}
N 2740 4460 2800 4460 {lab=clk14}
N 2920 4460 2980 4460 {lab=clk15}
N 2980 4460 3040 4460 {lab=clk15}
N 3160 4460 3220 4460 {lab=clk16}
N 3220 4460 3280 4460 {lab=clk16}
N 3280 4460 3320 4460 {lab=clk16}
N 3360 4430 3360 4460 {}
N 3360 4460 3360 4490 {}
N 3360 4490 3360 4520 {}
N 2220 4400 2320 4400 {lab=quarter_clk4}
N 2320 4400 2440 4400 {lab=quarter_clk4}
N 2440 4400 2680 4400 {lab=quarter_clk4}
N 2680 4400 2920 4400 {lab=quarter_clk4}
N 2920 4400 3160 4400 {lab=quarter_clk4}
N 1440 4740 1640 4740 {lab=trunk_clkb}
N 1720 4860 1720 4920 {}
N 1640 4800 1720 4800 {lab=branch_clkb4}
N 1720 4800 1880 4800 {lab=branch_clkb4}
N 1880 4750 1880 4800 {}
N 1880 4800 1880 4850 {}
N 1920 4780 1920 4800 {}
N 1920 4800 1920 4820 {}
N 1920 4680 1920 4720 {}
N 1920 4880 1920 4920 {}
N 1920 4750 1940 4750 {}
N 1940 4750 1940 4680 {}
N 1920 4850 1940 4850 {}
N 1940 4850 1940 4920 {}
N 1920 4800 2180 4800 {lab=drive_clkb4}
N 2180 4750 2180 4800 {}
N 2180 4800 2180 4850 {}
N 2220 4780 2220 4800 {}
N 2220 4800 2220 4820 {}
N 2220 4680 2220 4720 {}
N 2220 4880 2220 4920 {}
N 2220 4750 2240 4750 {}
N 2240 4750 2240 4680 {}
N 2220 4850 2240 4850 {}
N 2240 4850 2240 4920 {}
N 2320 4860 2320 4920 {}
N 2440 4860 2500 4860 {lab=clkb13}
N 2500 4860 2560 4860 {lab=clkb13}
N 2680 4860 2740 4860 {lab=clkb14}
N 2740 4860 2800 4860 {lab=clkb14}
N 2920 4860 2980 4860 {lab=clkb15}
N 2980 4860 3040 4860 {lab=clkb15}
N 3160 4860 3220 4860 {lab=clkb16}
N 3220 4860 3280 4860 {lab=clkb16}
N 3280 4860 3320 4860 {lab=clkb16}
N 3360 4830 3360 4860 {}
N 3360 4860 3360 4890 {}
N 3360 4890 3360 4920 {}
N 3320 4760 3320 4860 {lab=clkb16}
N 3360 4680 3360 4730 {}
N 3360 4730 3360 4760 {}
N 3360 4760 3360 4790 {}
N 2220 4800 2320 4800 {lab=quarter_clkb4}
N 2320 4800 2440 4800 {lab=quarter_clkb4}
N 2440 4800 2680 4800 {lab=quarter_clkb4}
N 2680 4800 2920 4800 {lab=quarter_clkb4}
N 2920 4800 3160 4800 {lab=quarter_clkb4}
N 1500 0 1500 1340 {lab=trunk_clk}
N 1500 1340 1500 2340 {lab=trunk_clk}
N 1500 2340 1500 3340 {lab=trunk_clk}
N 1500 3340 1500 4340 {lab=trunk_clk}
N 1440 800 1440 1740 {lab=trunk_clkb}
N 1440 1740 1440 2740 {lab=trunk_clkb}
N 1440 2740 1440 3740 {lab=trunk_clkb}
N 1440 3740 1440 4740 {lab=trunk_clkb}
N -200 -120 260 -120 {}
N 260 -120 280 -120 {}
N 280 -120 420 -120 {}
N 420 -120 620 -120 {}
N 620 -120 640 -120 {}
N 640 -120 1220 -120 {}
N 1220 -120 1240 -120 {}
N 1240 -120 1360 -120 {}
N -200 120 260 120 {}
N 260 120 280 120 {}
N 280 120 420 120 {}
N 420 120 620 120 {}
N 620 120 640 120 {}
N 640 120 1220 120 {}
N 1220 120 1240 120 {}
N 1240 120 1320 120 {}
N 1320 120 1360 120 {}
N 1600 1280 1920 1280 {}
N 1920 1280 1940 1280 {}
N 1940 1280 2080 1280 {}
N 2080 1280 2220 1280 {}
N 2220 1280 2240 1280 {}
N 2240 1280 3280 1280 {}
N 1600 1520 1720 1520 {}
N 1720 1520 1920 1520 {}
N 1920 1520 1940 1520 {}
N 1940 1520 2080 1520 {}
N 2080 1520 2220 1520 {}
N 2220 1520 2240 1520 {}
N 2240 1520 2320 1520 {}
N 2320 1520 2500 1520 {}
N 2500 1520 2740 1520 {}
N 2740 1520 2980 1520 {}
N 2980 1520 3220 1520 {}
N 3220 1520 3280 1520 {}
N 1600 2280 1920 2280 {}
N 1920 2280 1940 2280 {}
N 1940 2280 2080 2280 {}
N 2080 2280 2220 2280 {}
N 2220 2280 2240 2280 {}
N 2240 2280 3280 2280 {}
N 1600 2520 1720 2520 {}
N 1720 2520 1920 2520 {}
N 1920 2520 1940 2520 {}
N 1940 2520 2080 2520 {}
N 2080 2520 2220 2520 {}
N 2220 2520 2240 2520 {}
N 2240 2520 2320 2520 {}
N 2320 2520 2500 2520 {}
N 2500 2520 2740 2520 {}
N 2740 2520 2980 2520 {}
N 2980 2520 3220 2520 {}
N 3220 2520 3280 2520 {}
N 1600 3280 1920 3280 {}
N 1920 3280 1940 3280 {}
N 1940 3280 2080 3280 {}
N 2080 3280 2220 3280 {}
N 2220 3280 2240 3280 {}
N 2240 3280 3280 3280 {}
N 1600 3520 1720 3520 {}
N 1720 3520 1920 3520 {}
N 1920 3520 1940 3520 {}
N 1940 3520 2080 3520 {}
N 2080 3520 2220 3520 {}
N 2220 3520 2240 3520 {}
N 2240 3520 2320 3520 {}
N 2320 3520 2500 3520 {}
N 2500 3520 2740 3520 {}
N 2740 3520 2980 3520 {}
N 2980 3520 3220 3520 {}
N 3220 3520 3280 3520 {}
N 1600 4280 1920 4280 {}
N 1920 4280 1940 4280 {}
N 1940 4280 2080 4280 {}
N 2080 4280 2220 4280 {}
N 2220 4280 2240 4280 {}
N 2240 4280 3400 4280 {}
N 1600 4520 1720 4520 {}
N 1720 4520 1920 4520 {}
N 1920 4520 1940 4520 {}
N 1940 4520 2080 4520 {}
N 2080 4520 2220 4520 {}
N 2220 4520 2240 4520 {}
N 2240 4520 2320 4520 {}
N 2320 4520 2500 4520 {}
N 2500 4520 2740 4520 {}
N 2740 4520 2980 4520 {}
N 2980 4520 3220 4520 {}
N 3220 4520 3360 4520 {}
N 3360 4520 3400 4520 {}
N -200 680 20 680 {}
N 20 680 40 680 {}
N 40 680 620 680 {}
N 620 680 640 680 {}
N 640 680 1220 680 {}
N 1220 680 1240 680 {}
N 1240 680 1360 680 {}
N -200 920 20 920 {}
N 20 920 40 920 {}
N 40 920 620 920 {}
N 620 920 640 920 {}
N 640 920 1220 920 {}
N 1220 920 1240 920 {}
N 1240 920 1320 920 {}
N 1320 920 1360 920 {}
N 1600 1680 1920 1680 {}
N 1920 1680 1940 1680 {}
N 1940 1680 2220 1680 {}
N 2220 1680 2240 1680 {}
N 2240 1680 3280 1680 {}
N 1600 1920 1720 1920 {}
N 1720 1920 1920 1920 {}
N 1920 1920 1940 1920 {}
N 1940 1920 2220 1920 {}
N 2220 1920 2240 1920 {}
N 2240 1920 2320 1920 {}
N 2320 1920 2500 1920 {}
N 2500 1920 2740 1920 {}
N 2740 1920 2980 1920 {}
N 2980 1920 3220 1920 {}
N 3220 1920 3280 1920 {}
N 1600 2680 1920 2680 {}
N 1920 2680 1940 2680 {}
N 1940 2680 2220 2680 {}
N 2220 2680 2240 2680 {}
N 2240 2680 3280 2680 {}
N 1600 2920 1720 2920 {}
N 1720 2920 1920 2920 {}
N 1920 2920 1940 2920 {}
N 1940 2920 2220 2920 {}
N 2220 2920 2240 2920 {}
N 2240 2920 2320 2920 {}
N 2320 2920 2500 2920 {}
N 2500 2920 2740 2920 {}
N 2740 2920 2980 2920 {}
N 2980 2920 3220 2920 {}
N 3220 2920 3280 2920 {}
N 1600 3680 1920 3680 {}
N 1920 3680 1940 3680 {}
N 1940 3680 2220 3680 {}
N 2220 3680 2240 3680 {}
N 2240 3680 3280 3680 {}
N 1600 3920 1720 3920 {}
N 1720 3920 1920 3920 {}
N 1920 3920 1940 3920 {}
N 1940 3920 2220 3920 {}
N 2220 3920 2240 3920 {}
N 2240 3920 2320 3920 {}
N 2320 3920 2500 3920 {}
N 2500 3920 2740 3920 {}
N 2740 3920 2980 3920 {}
N 2980 3920 3220 3920 {}
N 3220 3920 3280 3920 {}
N 1600 4680 1920 4680 {}
N 1920 4680 1940 4680 {}
N 1940 4680 2220 4680 {}
N 2220 4680 2240 4680 {}
N 2240 4680 3360 4680 {}
N 3360 4680 3400 4680 {}
N 1600 4920 1720 4920 {}
N 1720 4920 1920 4920 {}
N 1920 4920 1940 4920 {}
N 1940 4920 2220 4920 {}
N 2220 4920 2240 4920 {}
N 2240 4920 2320 4920 {}
N 2320 4920 2500 4920 {}
N 2500 4920 2740 4920 {}
N 2740 4920 2980 4920 {}
N 2980 4920 3220 4920 {}
N 3220 4920 3360 4920 {}
N 3360 4920 3400 4920 {}
N 680 280 820 280 {}
N 820 280 840 280 {}
N 840 280 1020 280 {}
N 1020 280 1040 280 {}
N 1040 280 1100 280 {}
N 680 520 820 520 {}
N 820 520 840 520 {}
N 840 520 1020 520 {}
N 1020 520 1040 520 {}
N 1040 520 1100 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MRX1P l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MRX1N l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 800 0 0 {name=n_clkin_b sig_type=std_logic lab=clkin_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -50 0 0 {name=MRX2P l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 50 0 0 {name=MRX2N l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=MRXDP l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MRXDN l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 380 0 0 0 {name=n_clkin_d sig_type=std_logic lab=clkin_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=MSCP l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MSCN l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MSBP l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=MSBN l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=MXCP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MXCN l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=MXBP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MXBN l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 940 0 0 0 {name=n_split_clk sig_type=std_logic lab=split_clk}
C {lab_wire.sym} 700 800 0 0 {name=n_split_clkb sig_type=std_logic lab=split_clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=MTCP l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=MTCN l=0.13u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MTBP l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=MTBN l=0.13u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 1320 30 0 0 {name=CTC m=1 value=40f footprint=1206 device="wire estimate"}
C {capa.sym} 1320 830 0 0 {name=CTB m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1320 0 0 0 {name=n_trunk_clk sig_type=std_logic lab=trunk_clk}
C {lab_wire.sym} 1320 800 0 0 {name=n_trunk_clkb sig_type=std_logic lab=trunk_clkb}
C {res.sym} 1640 1370 0 0 {name=RTC1 value=45 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 1720 1430 0 0 {name=CTC1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1880 1400 0 0 {name=n_branch_clk1 sig_type=std_logic lab=branch_clk1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1350 0 0 {name=MPC1P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1450 0 0 {name=MPC1N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1350 0 0 {name=MDC1P l=0.13u w=11u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1450 0 0 {name=MDC1N l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2180 1400 0 0 {name=n_drive_clk1 sig_type=std_logic lab=drive_clk1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1350 0 0 {name=MQC1P l=0.13u w=26.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1450 0 0 {name=MQC1N l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2320 1430 0 0 {name=CQC1 m=1 value=20f footprint=1206 device="wire estimate"}
C {res.sym} 2440 1430 0 0 {name=RLC1 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2500 1490 0 0 {name=CLC1 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2680 1430 0 0 {name=RLC2 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2740 1490 0 0 {name=CLC2 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2920 1430 0 0 {name=RLC3 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2980 1490 0 0 {name=CLC3 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 3160 1430 0 0 {name=RLC4 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 3220 1490 0 0 {name=CLC4 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 2320 1400 0 0 {name=n_quarter_clk1 sig_type=std_logic lab=quarter_clk1}
C {res.sym} 1640 1770 0 0 {name=RTB1 value=45 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 1720 1830 0 0 {name=CTB1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1880 1800 0 0 {name=n_branch_clkb1 sig_type=std_logic lab=branch_clkb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1750 0 0 {name=MPB1P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1850 0 0 {name=MPB1N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2180 1800 0 0 {name=n_drive_clkb1 sig_type=std_logic lab=drive_clkb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1750 0 0 {name=MQB1P l=0.13u w=37.4u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1850 0 0 {name=MQB1N l=0.13u w=17u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2320 1830 0 0 {name=CQB1 m=1 value=20f footprint=1206 device="wire estimate"}
C {res.sym} 2440 1830 0 0 {name=RLB1 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2500 1890 0 0 {name=CLB1 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2680 1830 0 0 {name=RLB2 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2740 1890 0 0 {name=CLB2 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2920 1830 0 0 {name=RLB3 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2980 1890 0 0 {name=CLB3 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 3160 1830 0 0 {name=RLB4 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 3220 1890 0 0 {name=CLB4 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 2320 1800 0 0 {name=n_quarter_clkb1 sig_type=std_logic lab=quarter_clkb1}
C {res.sym} 1640 2370 0 0 {name=RTC2 value=45 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 1720 2430 0 0 {name=CTC2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1880 2400 0 0 {name=n_branch_clk2 sig_type=std_logic lab=branch_clk2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2350 0 0 {name=MPC2P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2450 0 0 {name=MPC2N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 2350 0 0 {name=MDC2P l=0.13u w=11u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 2450 0 0 {name=MDC2N l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2180 2400 0 0 {name=n_drive_clk2 sig_type=std_logic lab=drive_clk2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2350 0 0 {name=MQC2P l=0.13u w=26.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2450 0 0 {name=MQC2N l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2320 2430 0 0 {name=CQC2 m=1 value=20f footprint=1206 device="wire estimate"}
C {res.sym} 2440 2430 0 0 {name=RLC5 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2500 2490 0 0 {name=CLC5 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2680 2430 0 0 {name=RLC6 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2740 2490 0 0 {name=CLC6 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2920 2430 0 0 {name=RLC7 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2980 2490 0 0 {name=CLC7 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 3160 2430 0 0 {name=RLC8 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 3220 2490 0 0 {name=CLC8 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 2320 2400 0 0 {name=n_quarter_clk2 sig_type=std_logic lab=quarter_clk2}
C {res.sym} 1640 2770 0 0 {name=RTB2 value=45 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 1720 2830 0 0 {name=CTB2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1880 2800 0 0 {name=n_branch_clkb2 sig_type=std_logic lab=branch_clkb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2750 0 0 {name=MPB2P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2850 0 0 {name=MPB2N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2180 2800 0 0 {name=n_drive_clkb2 sig_type=std_logic lab=drive_clkb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2750 0 0 {name=MQB2P l=0.13u w=37.4u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2850 0 0 {name=MQB2N l=0.13u w=17u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2320 2830 0 0 {name=CQB2 m=1 value=20f footprint=1206 device="wire estimate"}
C {res.sym} 2440 2830 0 0 {name=RLB5 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2500 2890 0 0 {name=CLB5 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2680 2830 0 0 {name=RLB6 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2740 2890 0 0 {name=CLB6 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2920 2830 0 0 {name=RLB7 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2980 2890 0 0 {name=CLB7 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 3160 2830 0 0 {name=RLB8 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 3220 2890 0 0 {name=CLB8 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 2320 2800 0 0 {name=n_quarter_clkb2 sig_type=std_logic lab=quarter_clkb2}
C {res.sym} 1640 3370 0 0 {name=RTC3 value=45 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 1720 3430 0 0 {name=CTC3 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1880 3400 0 0 {name=n_branch_clk3 sig_type=std_logic lab=branch_clk3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 3350 0 0 {name=MPC3P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3450 0 0 {name=MPC3N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 3350 0 0 {name=MDC3P l=0.13u w=11u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 3450 0 0 {name=MDC3N l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2180 3400 0 0 {name=n_drive_clk3 sig_type=std_logic lab=drive_clk3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3350 0 0 {name=MQC3P l=0.13u w=26.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3450 0 0 {name=MQC3N l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2320 3430 0 0 {name=CQC3 m=1 value=20f footprint=1206 device="wire estimate"}
C {res.sym} 2440 3430 0 0 {name=RLC9 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2500 3490 0 0 {name=CLC9 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2680 3430 0 0 {name=RLC10 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2740 3490 0 0 {name=CLC10 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2920 3430 0 0 {name=RLC11 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2980 3490 0 0 {name=CLC11 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 3160 3430 0 0 {name=RLC12 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 3220 3490 0 0 {name=CLC12 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 2320 3400 0 0 {name=n_quarter_clk3 sig_type=std_logic lab=quarter_clk3}
C {res.sym} 1640 3770 0 0 {name=RTB3 value=45 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 1720 3830 0 0 {name=CTB3 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1880 3800 0 0 {name=n_branch_clkb3 sig_type=std_logic lab=branch_clkb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 3750 0 0 {name=MPB3P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3850 0 0 {name=MPB3N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2180 3800 0 0 {name=n_drive_clkb3 sig_type=std_logic lab=drive_clkb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3750 0 0 {name=MQB3P l=0.13u w=37.4u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3850 0 0 {name=MQB3N l=0.13u w=17u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2320 3830 0 0 {name=CQB3 m=1 value=20f footprint=1206 device="wire estimate"}
C {res.sym} 2440 3830 0 0 {name=RLB9 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2500 3890 0 0 {name=CLB9 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2680 3830 0 0 {name=RLB10 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2740 3890 0 0 {name=CLB10 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2920 3830 0 0 {name=RLB11 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2980 3890 0 0 {name=CLB11 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 3160 3830 0 0 {name=RLB12 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 3220 3890 0 0 {name=CLB12 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 2320 3800 0 0 {name=n_quarter_clkb3 sig_type=std_logic lab=quarter_clkb3}
C {res.sym} 1640 4370 0 0 {name=RTC4 value=45 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 1720 4430 0 0 {name=CTC4 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1880 4400 0 0 {name=n_branch_clk4 sig_type=std_logic lab=branch_clk4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 4350 0 0 {name=MPC4P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 4450 0 0 {name=MPC4N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 4350 0 0 {name=MDC4P l=0.13u w=11u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 4450 0 0 {name=MDC4N l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2180 4400 0 0 {name=n_drive_clk4 sig_type=std_logic lab=drive_clk4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 4350 0 0 {name=MQC4P l=0.13u w=26.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 4450 0 0 {name=MQC4N l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2320 4430 0 0 {name=CQC4 m=1 value=20f footprint=1206 device="wire estimate"}
C {res.sym} 2440 4430 0 0 {name=RLC13 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2500 4490 0 0 {name=CLC13 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2680 4430 0 0 {name=RLC14 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2740 4490 0 0 {name=CLC14 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2920 4430 0 0 {name=RLC15 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2980 4490 0 0 {name=CLC15 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 3160 4430 0 0 {name=RLC16 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 3220 4490 0 0 {name=CLC16 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 3280 4460 0 0 {name=n_clk16 sig_type=std_logic lab=clk16}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 4460 0 0 {name=MLCN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2320 4400 0 0 {name=n_quarter_clk4 sig_type=std_logic lab=quarter_clk4}
C {res.sym} 1640 4770 0 0 {name=RTB4 value=45 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 1720 4830 0 0 {name=CTB4 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 1880 4800 0 0 {name=n_branch_clkb4 sig_type=std_logic lab=branch_clkb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 4750 0 0 {name=MPB4P l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 4850 0 0 {name=MPB4N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2180 4800 0 0 {name=n_drive_clkb4 sig_type=std_logic lab=drive_clkb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 4750 0 0 {name=MQB4P l=0.13u w=37.4u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 4850 0 0 {name=MQB4N l=0.13u w=17u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2320 4830 0 0 {name=CQB4 m=1 value=20f footprint=1206 device="wire estimate"}
C {res.sym} 2440 4830 0 0 {name=RLB13 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2500 4890 0 0 {name=CLB13 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2680 4830 0 0 {name=RLB14 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2740 4890 0 0 {name=CLB14 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 2920 4830 0 0 {name=RLB15 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 2980 4890 0 0 {name=CLB15 m=1 value=5f footprint=1206 device="wire estimate"}
C {res.sym} 3160 4830 0 0 {name=RLB16 value=16 footprint=1206 device="wire estimate" m=1}
C {capa.sym} 3220 4890 0 0 {name=CLB16 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 3280 4860 0 0 {name=n_clkb16 sig_type=std_logic lab=clkb16}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 4860 0 0 {name=MLBN l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 4760 0 0 {name=MLBP l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2320 4800 0 0 {name=n_quarter_clkb4 sig_type=std_logic lab=quarter_clkb4}
C {lab_pin.sym} -200 -120 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1280 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 1520 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 2280 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 2520 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 3280 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 3520 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 4280 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 4520 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 680 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 920 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1680 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 1920 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 2680 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 2920 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 3680 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 3920 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 4680 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 4920 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 280 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 520 0 0 {name=l22 sig_type=std_logic lab=vss}
C {ipin.sym} -160 800 0 0 {name=p_clkin lab=clkin}
C {opin.sym} 2560 1460 0 0 {name=p_clk1 lab=clk1}
C {opin.sym} 2800 1460 0 0 {name=p_clk2 lab=clk2}
C {opin.sym} 3040 1460 0 0 {name=p_clk3 lab=clk3}
C {opin.sym} 3280 1460 0 0 {name=p_clk4 lab=clk4}
C {opin.sym} 2560 2460 0 0 {name=p_clk5 lab=clk5}
C {opin.sym} 2800 2460 0 0 {name=p_clk6 lab=clk6}
C {opin.sym} 3040 2460 0 0 {name=p_clk7 lab=clk7}
C {opin.sym} 3280 2460 0 0 {name=p_clk8 lab=clk8}
C {opin.sym} 2560 3460 0 0 {name=p_clk9 lab=clk9}
C {opin.sym} 2800 3460 0 0 {name=p_clk10 lab=clk10}
C {opin.sym} 3040 3460 0 0 {name=p_clk11 lab=clk11}
C {opin.sym} 3280 3460 0 0 {name=p_clk12 lab=clk12}
C {opin.sym} 2560 4460 0 0 {name=p_clk13 lab=clk13}
C {opin.sym} 2800 4460 0 0 {name=p_clk14 lab=clk14}
C {opin.sym} 3040 4460 0 0 {name=p_clk15 lab=clk15}
C {opin.sym} 2560 1860 0 0 {name=p_clkb1 lab=clkb1}
C {opin.sym} 2800 1860 0 0 {name=p_clkb2 lab=clkb2}
C {opin.sym} 3040 1860 0 0 {name=p_clkb3 lab=clkb3}
C {opin.sym} 3280 1860 0 0 {name=p_clkb4 lab=clkb4}
C {opin.sym} 2560 2860 0 0 {name=p_clkb5 lab=clkb5}
C {opin.sym} 2800 2860 0 0 {name=p_clkb6 lab=clkb6}
C {opin.sym} 3040 2860 0 0 {name=p_clkb7 lab=clkb7}
C {opin.sym} 3280 2860 0 0 {name=p_clkb8 lab=clkb8}
C {opin.sym} 2560 3860 0 0 {name=p_clkb9 lab=clkb9}
C {opin.sym} 2800 3860 0 0 {name=p_clkb10 lab=clkb10}
C {opin.sym} 3040 3860 0 0 {name=p_clkb11 lab=clkb11}
C {opin.sym} 3280 3860 0 0 {name=p_clkb12 lab=clkb12}
C {opin.sym} 2560 4860 0 0 {name=p_clkb13 lab=clkb13}
C {opin.sym} 2800 4860 0 0 {name=p_clkb14 lab=clkb14}
C {opin.sym} 3040 4860 0 0 {name=p_clkb15 lab=clkb15}
C {iopin.sym} -200 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 5200 0 0 {name=p_vss lab=vss}
