* humtri_slice: one comparator of the flash, with its input mux, trim DAC and buffers
.subckt humtri_slice vin tap cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout vdd vss

* DIGITAL BUFFERS
xcal cal cal_i cal_ib vdd vss humtri_dbuf
xt4 trim4 t4 t4b vdd vss humtri_dbuf
xt3 trim3 t3 t3b vdd vss humtri_dbuf
xt2 trim2 t2 t2b vdd vss humtri_dbuf
xt1 trim1 t1 t1b vdd vss humtri_dbuf
xt0 trim0 t0 t0b vdd vss humtri_dbuf

* COMPARATOR CHAIN
xmux vin tap cal_i cal_ib inp inn vdd vss humtri_inmux
xpa inp inn pa_p pa_n vbn vdd vss humtri_preamp
xdac pa_p pa_n t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vbt vss humtri_trimdac
xtl1 pa_p pa_n l1_p l1_n clk clkb vbn vdd vss humtri_tl1
xtl2 l1_p l1_n l2_p l2_n clk clkb vbn vdd vss humtri_tl2
xrg l2_p l2_n rg_p rg_n clk clkb vdd vss humtri_regen
xsr rg_p rg_n dout doutb vdd vss humtri_srlatch

.ends humtri_slice
