humtri_bias block bench
.param vdd=1.2

vsup vdd 0 {vdd}

* ibias source with its 1 Mohm and 1 pF
ib 0 ibias 20u
rb ibias 0 1meg
cb ibias 0 1p

xdut ibias vbn vbt vdd 0 humtri_bias

* LOADS
* Gates of 15 slices of tail units (15 + 10 + 10 each) and of 15 trim arrays (33 units each)
xtails vdd vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=525
xtrims vdd vbt 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=495

* PROBES
vtail tail 0 0.3
xtail tail vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vtrim trim 0 0.6
xtrim trim vbt 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1

.control
set num_threads=1
op
let bias_vbn = v(vbn)
let bias_vbt = v(vbt)
let bias_unit_ua = -i(vtail)*1e6
let bias_trim_unit_ua = -i(vtrim)*1e6
print bias_vbn bias_vbt bias_unit_ua bias_trim_unit_ua
.endc
.end
