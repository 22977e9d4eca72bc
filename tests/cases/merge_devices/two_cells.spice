* merge_devices case: two subcircuits, which the merge does not expect from one extraction
.subckt one a g vss
X0 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
.ends one
.subckt two a g vss
X0 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
.ends two
