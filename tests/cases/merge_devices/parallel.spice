* merge_devices case: three fingers of one device, one of them turned, beside a device of
* another gate, a wiring capacitor and a resistor, as Magic writes them
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=5u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u
+ w=1u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 a b vss rppd w=0.5u l=2u
C0 a vss 1.5f
.ends cell
