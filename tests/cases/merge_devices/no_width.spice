* merge_devices case: a device line without its width
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u l=0.13u pre_layout=0
.ends cell
