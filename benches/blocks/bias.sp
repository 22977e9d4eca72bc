humtri_bias block bench
.param vdd=1.2 vrefp=1.05 vrefn=0.75

vsup vdd 0 {vdd}

* REFERENCES
* The replica pair takes taps 7 and 9 of the macro's own ladder.
vrp refp 0 {vrefp}
rrp refp vrefp 10
vrn refn 0 {vrefn}
rrn refn vrefn 10
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 humtri_ladder

* ibias source with its 1 Mohm and 1 pF
ib 0 ibias 20u
rb ibias 0 1meg
cb ibias 0 1p

* The block's own supply current through vbias
vbias vdd vdd_bias 0
xdut ibias vbn vbt vdd_bias 0 tap7 tap9 humtri_bias

* LOADS
* Gates of 15 slices of tail units (15 + 10 + 10 each) and of 15 trim arrays (33 units each)
xtails vdd vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=525
xtrims vdd vbt 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=495

* PROBES
* A trim unit at 0.6 V, near the drain voltage that the DAC's switches give it
vtail tail 0 0.3
xtail tail vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vtrim trim 0 0.6
xtrim trim vbt 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=1

.control
set num_threads=1
op
let bias_vbn = v(vbn)
let bias_vbt = v(vbt)
let bias_unit_ua = -i(vtail)*1e6
let bias_trim_unit_ua = -i(vtrim)*1e6
let bias_supply_ua = i(vbias)*1e6
let bias_replica_vds = v(xdut.rep_a)-v(xdut.rep_tail)
let bias_replica_drain_mv = (v(xdut.rep_b)-v(xdut.rep_a))*1e3
print bias_vbn bias_vbt bias_unit_ua bias_trim_unit_ua bias_supply_ua bias_replica_vds bias_replica_drain_mv
quit
.endc
.end
