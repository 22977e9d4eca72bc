# Types out the input mux, preamplifier, trim DAC and bias schematics and symbols from the sizes below.
# usage, from the project root: python3 scripts/schematics/frontend.py [key=value ...]
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from xschem_writer import Sch, symbol

P = dict(pair_w="16u", pair_l="0.13u", pair_ng=4, load_w="1.1u", load_l="0.13u",
         mux_pw="6u", mux_nw="1u", trim_w="0.5u", trim_l="2u", trim_diode_m=14,
         sw_w="0.15u")
for a in sys.argv[1:]:
    k, v = a.split("=")
    P[k] = type(P[k])(v)

# INPUT MUX
ports = [("vin", "in"), ("tap", "in"), ("cal", "in"), ("cal_b", "in"),
         ("inp", "out"), ("inn", "out"), ("vdd", "inout"), ("vss", "inout")]
s = Sch()
s.pins(ports)
pw, nw = P["mux_pw"], P["mux_nw"]
s.mos("p", "M1", 0, -200, "vin", "cal", "inp", "vdd", pw, "0.13u",
      note="vin path, PMOS W/L near 46: at slow the NMOS is off over 0.75 to 1.05 V")
s.mos("n", "M2", 0, -80, "vin", "cal_b", "inp", "vss", nw, "0.13u",
      note="helps near 0.77 V at typ and fast")
s.mos("p", "M3", 300, -200, "tap", "cal_b", "inp", "vdd", pw, "0.13u",
      note="tap path to inp during calibration, same gate as the vin path")
s.mos("n", "M4", 300, -80, "tap", "cal", "inp", "vss", nw, "0.13u")
s.mos("p", "M5", 0, 100, "tap", "vss", "inn", "vdd", pw, "0.13u",
      note="always-on copy, so inn sees the same switch as inp")
s.mos("n", "M6", 0, 220, "tap", "vdd", "inn", "vss", nw, "0.13u")
s.mos("p", "M7", 300, 100, "tap", "vdd", "inn", "vdd", pw, "0.13u",
      note="always-off copy, so inn carries the off gate that inp carries")
s.mos("n", "M8", 300, 220, "tap", "vss", "inn", "vss", nw, "0.13u")
s.write("cells/humtri_inmux.sch")
symbol("cells/humtri_inmux.sym", ports)

# PREAMPLIFIER
ports = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
         ("vbn", "in"), ("vdd", "inout"), ("vss", "inout")]
s = Sch()
s.pins(ports)
s.mos("n", "M1", 0, 0, "outn", "inp", "tail", "vss", P["pair_w"], P["pair_l"], P["pair_ng"],
      note="W*L 2.08 um^2 for Vt matching, short L for gm/Id near weak inversion")
s.mos("n", "M2", 300, 0, "outp", "inn", "tail", "vss", P["pair_w"], P["pair_l"], P["pair_ng"],
      note="four fingers share the drains to cut output capacitance")
s.mos("p", "M3", 0, -200, "outn", "vss", "vdd", "vdd", P["load_w"], P["load_l"],
      note="triode load near 2 kohm: sets gain and output common mode")
s.mos("p", "M4", 300, -200, "outp", "vss", "vdd", "vdd", P["load_w"], P["load_l"])
s.mos("n", "M5", 150, 200, "tail", "vbn", "vss", "vss", "2u", "0.5u", 1, 15,
      note="15 tail units of 10 uA")
s.write("cells/humtri_preamp.sch")
symbol("cells/humtri_preamp.sym", ports)

# TRIM DAC
ports = [("outp", "inout"), ("outn", "inout")] + [(f"b{i}", "in") for i in (4, 3, 2, 1, 0)] \
    + [(f"b{i}b", "in") for i in (4, 3, 2, 1, 0)] + [("vbt", "in"), ("vss", "inout")]
s = Sch()
s.pins(ports)
tw, tl = P["trim_w"], P["trim_l"]
s.mos("n", "M0", -300, 200, "vss", "vss", "vss", "vss", tw, tl,
      note="dummy unit at the array end")
for k, i in enumerate((4, 3, 2, 1, 0)):
    x = 300 * k
    s.mos("n", f"M{10 + i}", x, 200, f"sink{i}", "vbt", "vss", "vss", tw, tl, 1, 2 ** i,
          note=(f"{2 ** i} trim units" if i else "one trim unit") + (", long L for matching and output resistance" if i == 4 else ""))
    s.mos("n", f"M{20 + i}", x - 60, 0, "outn", f"b{i}", f"sink{i}", "vss", P["sw_w"], "0.13u", 1, 2 ** i,
          note="bit 1 steers to outn" if i == 4 else None)
    s.mos("n", f"M{30 + i}", x + 60, 0, "outp", f"b{i}b", f"sink{i}", "vss", P["sw_w"], "0.13u", 1, 2 ** i,
          note="switches scale with the bit, so every sink sits at the same Vds: the units have little output resistance" if i == 4 else None)
s.mos("n", "M1", 1500, 200, "vss", "vss", "vss", "vss", tw, tl, note="dummy unit at the array end")
s.write("cells/humtri_trimdac.sch")
symbol("cells/humtri_trimdac.sym", ports)

# BIAS
ports = [("ibias", "in"), ("vbn", "out"), ("vbt", "out"), ("vdd", "inout"), ("vss", "inout")]
s = Sch()
s.pins(ports)
s.mos("n", "M1", 0, 0, "ibias", "vbn", "vss", "vss", "2u", "0.5u", 1, 2,
      note="diode of two tail units at 20 uA")
s.res("R1", -200, -100, "ibias", "vbn", "0.5u", "10u", "vss",
      note="about 5 kohm, filters vbn with the decoupling and the tail gates")
s.mos("n", "M2", 0, 300, "vss", "vbn", "vss", "vss", "4u", "4u",
      note="vbn decoupling, about 0.2 pF")
s.mos("n", "M3", 300, 0, "mirror", "vbn", "vss", "vss", "2u", "0.5u",
      note="one tail unit, 10 uA into the PMOS mirror")
s.mos("p", "M4", 300, -200, "mirror", "mirror", "vdd", "vdd", "2u", "0.5u")
s.mos("p", "M5", 600, -200, "vbt", "mirror", "vdd", "vdd", "2u", "0.5u",
      note="1:1 PMOS mirror")
s.mos("n", "M6", 600, 0, "vbt", "vbt", "vss", "vss", tw, tl, 1, P["trim_diode_m"],
      note=f"{P['trim_diode_m']} trim units as the diode, so one unit carries 10 uA / {P['trim_diode_m']}")
s.mos("n", "M7", 600, 300, "vss", "vbt", "vss", "vss", "4u", "4u", note="vbt decoupling, about 0.2 pF")
s.write("cells/humtri_bias.sch")
symbol("cells/humtri_bias.sym", ports)
