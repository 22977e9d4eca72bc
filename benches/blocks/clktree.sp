humtri_clktree block bench
.param vdd=1.2 period=1n

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0
vbuf vdd_buf 0 {vdd}

* CLOCK PIN
* 50 ohm source with 40 ps edges, high for half a period between its 50% points.
vclk clks 0 pulse(0 {vdd} 0.2n 40p 40p {period/2 - 40p} {period})
rclk clks clkin 50

xdut clkin clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ clkb1 clkb2 clkb3 clkb4 clkb5 clkb6 clkb7 clkb8 clkb9 clkb10 clkb11 clkb12 clkb13 clkb14 clkb15
+ vdd vss humtri_clktree

* SLICE LOADS
* clk: TL1 pair switch 2u and TL2 latch switch 4u.
* clkb: TL1 latch switch 2u and reset 1.5u PMOS, TL2 pair switch 4u, regen tail 4u PMOS and precharge 2 x 0.3u.
xlc1 vss clk1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn1 vss clkb1 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp1 vdd clkb1 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc2 vss clk2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn2 vss clkb2 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp2 vdd clkb2 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc3 vss clk3 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn3 vss clkb3 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp3 vdd clkb3 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc4 vss clk4 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn4 vss clkb4 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp4 vdd clkb4 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc5 vss clk5 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn5 vss clkb5 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp5 vdd clkb5 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc6 vss clk6 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn6 vss clkb6 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp6 vdd clkb6 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc7 vss clk7 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn7 vss clkb7 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp7 vdd clkb7 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc8 vss clk8 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn8 vss clkb8 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp8 vdd clkb8 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc9 vss clk9 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn9 vss clkb9 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp9 vdd clkb9 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc10 vss clk10 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn10 vss clkb10 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp10 vdd clkb10 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc11 vss clk11 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn11 vss clkb11 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp11 vdd clkb11 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc12 vss clk12 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn12 vss clkb12 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp12 vdd clkb12 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc13 vss clk13 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn13 vss clkb13 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp13 vdd clkb13 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc14 vss clk14 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn14 vss clkb14 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp14 vdd clkb14 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1
xlc15 vss clk15 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn15 vss clkb15 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp15 vdd clkb15 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1

* The macro takes clkout from clk8 through this buffer. Its own supply keeps its current out of the tree's.
xclkout clk8 clkout clkout_b vdd_buf vss humtri_dbuf

.save v(clkin) v(clk1) v(clkb1) v(clk2) v(clkb2) v(clk3) v(clkb3) v(clk4) v(clkb4) v(clk5) v(clkb5)
+ v(clk6) v(clkb6) v(clk7) v(clkb7) v(clk8) v(clkb8) v(clk9) v(clkb9) v(clk10) v(clkb10)
+ v(clk11) v(clkb11) v(clk12) v(clkb12) v(clk13) v(clkb13) v(clk14) v(clkb14) v(clk15) v(clkb15)
+ v(vdd) i(vsup)

.control
set num_threads=1
tran 1p 4.6n

* A measure that fails keeps the value set before it, so every one starts from -1 and is checked
* before anything is printed from it. A figure with a failed or out-of-window input is not printed,
* and the deck then ends with an error.
let period = 1e-9
let window = period / 4
let failures = 0
let vsupply = -1
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
let low = vsupply * 0.2
let high = vsupply * 0.8

* PIN EDGES
* The pin's first edges, which follow the quiet start, and its third rising edge with the fall after it.
let first_rise = -1
let first_fall = -1
let pin_rise = -1
let pin_fall = -1
meas tran first_rise when v(clkin)=$&half rise=1
meas tran first_fall when v(clkin)=$&half fall=1
meas tran pin_rise when v(clkin)=$&half rise=1 from=2.0n to=2.5n
let from = pin_rise
let to = pin_rise + period
meas tran pin_fall when v(clkin)=$&half fall=1 from=$&from to=$&to
if first_rise < 0 | first_fall < 0 | pin_rise < 0 | pin_fall < 0
  echo "clktree: the pin's edges were not found"
  let failures = failures + 1
end

* SLICE EDGES
* Before the pin's first edges the tree has never switched, so the first edges of clk belong to them
* for any delay. The edges measured after the third rising edge must lie within a period of the pin's
* and within 50 ps of the delays of the first edges, or they belong to another cycle.
* clkb must cross within a quarter period of the matching clk edge. Each 20 to 80% edge is timed
* from the last crossing before its 50% point to the first after it, within the same quarter period.
let skew_first = 1
let skew_last = -1
let insertion_sum = 0
let delay_sum = 0
let cross_fall_max = -1e6
let cross_fall_min = 1e6
let cross_rise_max = -1e6
let cross_rise_min = 1e6
let clk_rise_edge = 0
let clk_fall_edge = 0
let clkb_rise_edge = 0
let clkb_fall_edge = 0
let slice_failures = 0
set unit = _ps
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bad = 0
  let clk_fall = -1
  let clk_rise = -1
  let clkb_rise = -1
  let clkb_fall = -1
  let first_clk_fall = -1
  let first_clk_rise = -1
  meas tran first_clk_fall when v(clk$k)=$&half fall=1
  meas tran first_clk_rise when v(clk$k)=$&half rise=1
  let from = pin_fall
  let to = pin_fall + period
  meas tran clk_fall when v(clk$k)=$&half fall=1 from=$&from to=$&to
  let from = pin_rise
  let to = pin_rise + period
  meas tran clk_rise when v(clk$k)=$&half rise=1 from=$&from to=$&to
  let fall_shift = abs((clk_fall - pin_fall) - (first_clk_fall - first_fall))
  let rise_shift = abs((clk_rise - pin_rise) - (first_clk_rise - first_rise))
  if first_clk_fall < first_fall | first_clk_rise < first_rise | clk_fall < 0 | clk_rise < 0
    echo "clktree: clk$k has no edge within a period of the pin's"
    let bad = 1
  else
    if fall_shift > 50e-12 | rise_shift > 50e-12
      echo "clktree: the edges of clk$k do not follow the pin's edges of the same cycle"
      let bad = 1
    end
  end
  if bad = 0
    let from = clk_fall - window
    let to = clk_fall + window
    meas tran clkb_rise when v(clkb$k)=$&half rise=1 from=$&from to=$&to
    let from = clk_rise - window
    let to = clk_rise + window
    meas tran clkb_fall when v(clkb$k)=$&half fall=1 from=$&from to=$&to
    if clkb_rise < 0 | clkb_fall < 0
      echo "clktree: clkb$k does not cross within a quarter period of clk$k"
      let bad = 1
    end
  end

  if bad = 0
    let edge_start = -1
    let edge_end = -1
    let from = clk_rise - window
    let to = clk_rise + window
    meas tran edge_start when v(clk$k)=$&low rise=last from=$&from to=$&clk_rise
    meas tran edge_end when v(clk$k)=$&high rise=1 from=$&clk_rise to=$&to
    let edge_clk_rise = edge_end - edge_start
    if edge_start < 0 | edge_end < 0 | edge_clk_rise <= 0 | edge_clk_rise >= period / 2
      echo "clktree: the rising edge of clk$k was not timed"
      let bad = 1
    end
    let edge_start = -1
    let edge_end = -1
    let from = clk_fall - window
    let to = clk_fall + window
    meas tran edge_start when v(clk$k)=$&high fall=last from=$&from to=$&clk_fall
    meas tran edge_end when v(clk$k)=$&low fall=1 from=$&clk_fall to=$&to
    let edge_clk_fall = edge_end - edge_start
    if edge_start < 0 | edge_end < 0 | edge_clk_fall <= 0 | edge_clk_fall >= period / 2
      echo "clktree: the falling edge of clk$k was not timed"
      let bad = 1
    end
    let edge_start = -1
    let edge_end = -1
    let from = clkb_rise - window
    let to = clkb_rise + window
    meas tran edge_start when v(clkb$k)=$&low rise=last from=$&from to=$&clkb_rise
    meas tran edge_end when v(clkb$k)=$&high rise=1 from=$&clkb_rise to=$&to
    let edge_clkb_rise = edge_end - edge_start
    if edge_start < 0 | edge_end < 0 | edge_clkb_rise <= 0 | edge_clkb_rise >= period / 2
      echo "clktree: the rising edge of clkb$k was not timed"
      let bad = 1
    end
    let edge_start = -1
    let edge_end = -1
    let from = clkb_fall - window
    let to = clkb_fall + window
    meas tran edge_start when v(clkb$k)=$&high fall=last from=$&from to=$&clkb_fall
    meas tran edge_end when v(clkb$k)=$&low fall=1 from=$&clkb_fall to=$&to
    let edge_clkb_fall = edge_end - edge_start
    if edge_start < 0 | edge_end < 0 | edge_clkb_fall <= 0 | edge_clkb_fall >= period / 2
      echo "clktree: the falling edge of clkb$k was not timed"
      let bad = 1
    end
  end

  if bad = 0
    * Positive when clkb moves after clk, so cross_fall above zero means that TL1's reset outlives its input pair.
    let cross_fall = (clkb_rise - clk_fall) * 1e12
    let cross_rise = (clkb_fall - clk_rise) * 1e12
    echo "cross_fall$k$unit = $&cross_fall"
    echo "cross_rise$k$unit = $&cross_rise"
    let insertion_sum = insertion_sum + clk_fall - pin_rise
    let delay_sum = delay_sum + clk_fall - pin_fall
    if skew_first > clk_fall
      let skew_first = clk_fall
    end
    if skew_last < clk_fall
      let skew_last = clk_fall
    end
    if cross_fall_max < cross_fall
      let cross_fall_max = cross_fall
    end
    if cross_fall_min > cross_fall
      let cross_fall_min = cross_fall
    end
    if cross_rise_max < cross_rise
      let cross_rise_max = cross_rise
    end
    if cross_rise_min > cross_rise
      let cross_rise_min = cross_rise
    end
    if clk_rise_edge < edge_clk_rise
      let clk_rise_edge = edge_clk_rise
    end
    if clk_fall_edge < edge_clk_fall
      let clk_fall_edge = edge_clk_fall
    end
    if clkb_rise_edge < edge_clkb_rise
      let clkb_rise_edge = edge_clkb_rise
    end
    if clkb_fall_edge < edge_clkb_fall
      let clkb_fall_edge = edge_clkb_fall
    end
  else
    let slice_failures = slice_failures + 1
  end
end
let failures = failures + slice_failures

* SUMMARY
* Figures over all 15 slices are printed only when every slice was measured.
if failures = 0
  let clk_skew = (skew_last - skew_first) * 1e12
  let clk_insertion = insertion_sum / 15 * 1e12
  let clk_tree_delay = delay_sum / 15 * 1e12
  let clk_edge = clk_rise_edge
  if clk_edge < clk_fall_edge
    let clk_edge = clk_fall_edge
  end
  if clk_edge < clkb_rise_edge
    let clk_edge = clkb_rise_edge
  end
  if clk_edge < clkb_fall_edge
    let clk_edge = clkb_fall_edge
  end
  let clk_edge = clk_edge * 1e12
  let clk_rise_edge = clk_rise_edge * 1e12
  let clk_fall_edge = clk_fall_edge * 1e12
  let clkb_rise_edge = clkb_rise_edge * 1e12
  let clkb_fall_edge = clkb_fall_edge * 1e12
  echo "clk_skew_ps = $&clk_skew"
  echo "clk_insertion_ps = $&clk_insertion"
  echo "clk_tree_delay_ps = $&clk_tree_delay"
  echo "cross_fall_max_ps = $&cross_fall_max"
  echo "cross_fall_min_ps = $&cross_fall_min"
  echo "cross_rise_max_ps = $&cross_rise_max"
  echo "cross_rise_min_ps = $&cross_rise_min"
  echo "clk_rise_edge_ps = $&clk_rise_edge"
  echo "clk_fall_edge_ps = $&clk_fall_edge"
  echo "clkb_rise_edge_ps = $&clkb_rise_edge"
  echo "clkb_fall_edge_ps = $&clkb_fall_edge"
  echo "clk_edge_ps = $&clk_edge"
end

* SUPPLY CURRENT
* Two whole periods from the pin's rising edge.
let supply = 1
let from = pin_rise
let to = pin_rise + 2 * period
if pin_rise > 0
  meas tran supply avg i(vsup) from=$&from to=$&to
end
let clk_current = -supply * 1e3
if clk_current > 0
  echo "clk_current_ma = $&clk_current"
else
  echo "clktree: the supply current was not measured"
  let failures = failures + 1
end

if failures > 0
  echo "clktree: $&failures checks failed"
  quit 1
end
* batch mode would run the analysis again after this block
quit
.endc
.end
