#!/usr/bin/env python3
"""Figures outside the rated range"""

import pathlib
import re
import sys

from curves import PlotError, commit, figures, simulate

CONFIG = "doc/plots/plots.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NOISE = re.compile(r"^(noise_uv|spot_100k_nv)_(\S+) = (\S+)")


def phase_margins(folder):
    """Phase margin at each load that the deck wrote, lightest first."""
    margins = []
    for path in sorted(folder.glob("loop_*.txt"), key=lambda path: figures.spice_number(path.stem.split("_", 1)[1])):
        table = figures.read_table(path)
        gains = figures.loop_gain(figures.column(table, "vfb", path.name), figures.column(table, "vsense", path.name),
                                  figures.column(table, "iprobe", path.name))
        try:
            _, crossing, margin = figures.margin(figures.column(table, "frequency", path.name), gains)
            margins.append((path.stem.split("_", 1)[1], f"{margin:.1f} deg at {crossing / 1e6:.2f} MHz"))
        except figures.FigureError as error:
            margins.append((path.stem.split("_", 1)[1], str(error)))
    return margins


def main():
    reuse = "--reuse" in sys.argv[1:]
    try:
        head = commit()

        # Phase margin below the rated load
        rows = []
        for corner in CORNERS:
            folder = simulate("loop_light", corner, head, config=CONFIG, reuse=reuse)
            rows += [(corner, load, margin) for load, margin in phase_margins(folder)]

        # Output noise of the regulating loop at tt
        folder = simulate("noise", "tt", head, config=CONFIG, reuse=reuse)
        noise = [NOISE.match(line).groups() for line in (folder / "run.log").read_text().splitlines() if NOISE.match(line)]
        if len(noise) != 4:
            raise PlotError(f"the noise run printed {len(noise)} of its 4 figures")
    except (PlotError, figures.FigureError) as error:
        print(f"out_of_range: {error}", file=sys.stderr)
        return 1

    # Report both
    print(f"out_of_range: phase margin below the rated load, commit {head}")
    for corner, load, margin in rows:
        print(f"out_of_range:   {corner:8} {load:>4}A  {margin}")
    print(f"out_of_range: output noise at tt, commit {head}, reference noise left out")
    for name, load, value in noise:
        unit = "uV rms from 10 Hz to 1 MHz" if name == "noise_uv" else "nV/sqrt(Hz) at 100 kHz"
        print(f"out_of_range:   {load:>4}A  {float(value):.3g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
