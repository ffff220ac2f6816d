#!/usr/bin/env python3
"""Types out cells/swaldo_cout.spice: 200 pF as 110 cap_mim_m3_1 units of 30 x 30 um."""

import pathlib

UNITS = 110

lines = ["* swaldo output capacitor", "* Typed out by cells/swaldo_cout.py; edit that script, not this file.", "",
         ".subckt swaldo_cout vout vss", "", "* 110 units of 1.82 pF, top plate on vout"]
lines += [f"xc{n} vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30" for n in range(1, UNITS + 1)]
lines += ["", "* Wire load estimate", "cwout vout vss 0.5p $ output bus across the array", "", ".ends swaldo_cout", ""]
pathlib.Path(__file__).with_suffix(".spice").write_text("\n".join(lines))
print(f"wrote {UNITS} units")
