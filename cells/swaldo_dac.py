#!/usr/bin/env python3
"""Types out cells/swaldo_dac.spice: a 6-bit binary current DAC of equal unit sinks."""

import pathlib

REFERENCE_UNITS = 14
SINK = "sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
SWITCH = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

lines = ["* swaldo trim DAC", "* Typed out by cells/swaldo_dac.py; edit that script, not this file.", "",
         ".subckt swaldo_dac vss ib out diode d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0", "",
         "* Reference diode",
         "* Fourteen unit sinks in parallel set Iu to ib/14, so the range reaches 8 mV at ss_cold. They are placed beside the array, not in it."]
for unit in range(REFERENCE_UNITS):
    note = "  $ unit sink, so the count sets the ratio" if unit == 0 else ""
    lines.append(f"xr{unit} ib ib vss vss {SINK}{note}")

lines += ["", "* Array positions", "* Each is a unit sink (xs) steered to diode (xd) or to out (xo). Bit k has 2^k positions."]
for bit in range(5, -1, -1):
    lines += ["", f"* Bit {bit}"]
    for position in range(2 ** bit):
        first = bit == 5 and position == 0
        name = f"{bit}_{position}"
        lines.append(f"xs{name} m{name} ib vss vss {SINK}" + ("  $ about 0.15 V overdrive at 80 nA, 2% match" if first else ""))
        lines.append(f"xd{name} diode d{bit} m{name} vss {SWITCH}" + ("  $ minimum, carries one unit" if first else ""))
        lines.append(f"xo{name} out n{bit} m{name} vss {SWITCH}" + ("  $ minimum, carries one unit" if first else ""))

lines += ["", "* Dummy in the 64th array position",
          f"xsdummy mdummy vss vss vss {SINK}",
          f"xddummy vss vss mdummy vss {SWITCH}",
          f"xodummy vss vss mdummy vss {SWITCH}",
          "", ".ends swaldo_dac", ""]
pathlib.Path(__file__).with_suffix(".spice").write_text("\n".join(lines))
print("wrote 63 array positions and a dummy")
