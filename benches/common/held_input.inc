* INPUT
* The levels follow the simulated ladder ends, so each overdrive sits on the tap of this corner. Each
* level is taken on the rising edge of slice 8's clock, half a period before the slices' sampling
* edge, and reaches the 50 ohm source with 100 ps edges (10 to 90%). The level table must change
* inside the low phase of the slices' clock.
.model level_hold sw vt={vdd/2} vh=0.1 ron=1 roff=1e9
blevel level 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(vfrac) + v(vdelta)
shold level held xadc.clk8 0 level_hold
chold held 0 1p
bedge edge_in 0 v = v(held)
redge edge_in edge 45.5
cedge edge 0 1p
bstim stim 0 v = v(edge)
rvin stim vin 50
