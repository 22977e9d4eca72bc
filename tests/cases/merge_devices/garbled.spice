* merge_devices case: a device line cut off after its parameters began
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as
.ends cell
