#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402

CONFIG = "signoff/swaldo.toml"
SOURCES = ["benches", "cells", "layout", "logic", "model", "signoff", "doc/plots", "Makefile"]
SCRIPT = "doc/plots/curves.py"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
LOADS = {"5m": "5 mA", "50u": "50 uA"}


class PlotError(Exception):
    pass


# Runs through signoff

def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def commit():
    """Short hash of HEAD, or an error if the sources differ from it."""
    changed = git("status", "--porcelain", "--", *SOURCES)
    if changed.strip():
        raise PlotError("commit these first, so that each caption names what was run:\n" + changed.rstrip())
    return git("rev-parse", "--short", "HEAD").strip()


def simulate(bench, corner, head, at=None, config=CONFIG, reuse=False):
    """Run one bench at one corner without mismatch and return the folder that the deck wrote into."""
    name = f"{bench}.{corner}" + (f".{at.replace('=', '')}" if at else "")
    out = ROOT / "build" / "plots" / name
    stamp = out / "commit"
    where = corner + (f", {at}" if at else "")
    if reuse and stamp.is_file() and stamp.read_text().strip() == head:
        print(f"curves: {bench} at {where}, reusing build/plots/{name} of commit {head}", flush=True)
    else:
        print(f"curves: {bench} at {where}", flush=True)
        command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", f"build/plots/{name}"]
        if at:
            command += ["--at", at]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        printed = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} ")]
        for line in printed:
            print(f"curves:   {line}", flush=True)

        # Any ngspice error voids the run, and signoff says so on the bench's line. A row missed
        # at a point outside its own conditions (a 5 mA row at 50 uA) also makes signoff exit non-zero,
        # but the run itself stands.
        rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
        judged = bool(rows) and all(", met" in line or ", missed" in line for line in rows)
        if (result.returncode != 0 and not judged) or not printed or any(": ngspice:" in line for line in printed):
            raise PlotError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        stamp.write_text(head + "\n")
    folders = [path for path in (out / "spec" / bench).iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise PlotError(f"build/plots/{name} holds {len(folders)} run folders, not one")
    return folders[0]


# Reading the runs

def read_columns(path):
    """Columns of a wrdata file written without wr_vecnames."""
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or len({len(row) for row in rows}) != 1:
        raise PlotError(f"{path.relative_to(ROOT)} is not a table")
    return [numpy.array(values) for values in zip(*rows)]


def load_current(folder, time):
    """The load's PWL as the run's deck applied it, at each time point."""
    deck = (folder / "run.sp").read_text()
    match = re.search(r"^iload\s+vout\s+0\s+pwl\(([^)]*)\)", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PlotError(f"{folder.relative_to(ROOT)}/run.sp has no PWL load")
    words = [figures.spice_number(word) for word in match.group(1).split()]
    return numpy.interp(time, words[0::2], words[1::2])


# Drawing

def new_figure(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(9, 5), sharex=True, squeeze=False)
    return plt, figure, [row[0] for row in axes]


def finish(plt, figure, path, head, bench, corners, extra=""):
    """Caption the figure with its run and write it."""
    caption = (f"{SCRIPT} at commit {head}, from signoff sim {CONFIG} {bench} --samples 0 at {', '.join(corners)}\n"
               f"Drawn blocks extracted, no mismatch{extra}")
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(ROOT / path, dpi=100)
    plt.close(figure)
    size = (ROOT / path).stat().st_size
    print(f"curves: wrote {path}, {size // 1024} kB", flush=True)
    if size > 150 * 1024:
        raise PlotError(f"{path} is {size // 1024} kB, over 150 kB")


def draw_psrr(head, reuse):
    corners = ["tt", "ss_hot", "ss_cold"]
    plt, figure, (axis,) = new_figure(1)
    for corner in corners:
        for load, style in (("5m", "-"), ("50u", "--")):
            at = None if load == "5m" else f"iload={load}"
            folder = simulate("psrr", corner, head, at=at, reuse=reuse)
            frequency, rejection = read_columns(folder / "psrr.txt")
            axis.semilogx(frequency, rejection, style, color=COLOURS[corner], label=f"{corner}, {LOADS[load]}")
    axis.set_xlim(1, 100e6)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.set_title("Supply rejection, vin to vout")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(ncol=3, fontsize=8)
    finish(plt, figure, "doc/psrr.png", head, "psrr", corners, ", 5 mA as the bench, 50 uA with --at iload=50u")


def draw_loop(head, reuse):
    corners = ["tt", "ss_cold"]
    plt, figure, (gain_axis, phase_axis) = new_figure(2)
    for corner in corners:
        folder = simulate("loop", corner, head, reuse=reuse)
        for load, style in (("5m", "-"), ("50u", "--")):
            path = folder / f"loop_{load}.txt"
            table = figures.read_table(path)
            frequency = numpy.array(figures.column(table, "frequency", path.name))
            gains = figures.loop_gain(figures.column(table, "vfb", path.name), figures.column(table, "vsense", path.name),
                                      figures.column(table, "iprobe", path.name))
            _, crossing, margin = figures.margin(list(frequency), gains)
            label = f"{corner}, {LOADS[load]}: PM {margin:.1f} deg at {crossing / 1e6:.2f} MHz"
            gain_axis.semilogx(frequency, 20 * numpy.log10(numpy.abs(gains)), style, color=COLOURS[corner], label=label)
            phase_axis.semilogx(frequency, figures.unwrapped_phase(gains), style, color=COLOURS[corner])
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    phase_axis.axhline(-180, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_xlim(100, 1e9)
    gain_axis.set_title("Loop gain at the feedback input")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=8)
    finish(plt, figure, "doc/loop.png", head, "loop", corners, ", loads 50 uA and 5 mA of the bench's six")


def draw_powerup(head, reuse):
    folder = simulate("startup", "tt", head, reuse=reuse)
    path = folder / "startup_1.txt"
    table = figures.read_table(path)
    time = numpy.array(figures.column(table, "time", path.name))
    vdd = 1.8
    trim = sum((numpy.array(figures.column(table, f"v(t{bit})", path.name)) > vdd / 2).astype(int) << bit
               for bit in range(6))
    plt, figure, (voltage_axis, code_axis) = new_figure(2)
    voltage_axis.plot(time * 1e6, figures.column(table, "v(en)", path.name), ":", color="0.4", label="en")
    voltage_axis.plot(time * 1e6, figures.column(table, "v(ready)", path.name), color="tab:orange", label="ready")
    voltage_axis.plot(time * 1e6, figures.column(table, "v(vout)", path.name), color="tab:blue", label="vout")
    voltage_axis.set_ylabel("Voltage (V)")
    voltage_axis.set_title("Power-up at 50 uA: en rises at 1 us with the rail and reference steady")
    voltage_axis.legend(fontsize=8, loc="center right")
    code_axis.step(time * 1e6, trim, where="post", color="tab:green")
    code_axis.set_ylim(-2, 65)
    code_axis.set_yticks([0, 16, 32, 48, 63])
    code_axis.set_ylabel("trim[5:0]")
    code_axis.set_xlabel("Time (us)")
    code_axis.set_xlim(0, time[-1] * 1e6)
    for axis in (voltage_axis, code_axis):
        axis.grid(True, alpha=0.3)
    finish(plt, figure, "doc/powerup.png", head, "startup", ["tt"], ", first of the bench's four cases (en at 50 uA)")


def draw_loadstep(head, reuse):
    corners = ["tt", "ss_cold"]
    plt, figure, (voltage_axis, current_axis) = new_figure(2)
    for corner in corners:
        folder = simulate("loadstep", corner, head, reuse=reuse)
        time, vout = read_columns(folder / "loadstep.txt")
        voltage_axis.plot(time * 1e6, vout, color=COLOURS[corner], label=corner)
        current_axis.plot(time * 1e6, load_current(folder, time) * 1e3, color=COLOURS[corner])
    voltage_axis.set_ylabel("vout (V)")
    voltage_axis.set_title("Load step, 0.1 to 5 mA and back in 200 ns")
    voltage_axis.legend(fontsize=8)
    current_axis.set_ylabel("Load (mA)")
    current_axis.set_xlabel("Time (us)")
    current_axis.set_xlim(0, 16)
    for axis in (voltage_axis, current_axis):
        axis.grid(True, alpha=0.3)
    finish(plt, figure, "doc/loadstep.png", head, "loadstep", corners, ", load current drawn from the PWL of the run's deck")


def draw_model(head, reuse):
    corners = ["tt", "ss_hot"]
    plt, figure, (axis,) = new_figure(1)
    for corner in corners:
        folder = simulate("model", corner, head, reuse=reuse)

        # Keep the first of each figure, since the bench prints ripple_error_db at 5 mA and then at 50 uA
        printed = {}
        for name, value in re.findall(r"^(\w+) = (\S+)$", (folder / "command.log").read_text(), re.MULTILINE):
            printed.setdefault(name, value)

        # Model from 20 us on, transistors from 0, each from the tone's start
        model_time, model_vout, _ = read_columns(folder / "model_vout.txt")
        transistor_time, transistor_vout, _, _ = read_columns(folder / "transistor_vout.txt")
        model_time = model_time - 20e-6
        kept = transistor_time >= 10e-6
        transistor_time, transistor_vout = transistor_time[kept], transistor_vout[kept]
        axis.plot(transistor_time * 1e6, (transistor_vout - transistor_vout.mean()) * 1e3, color=COLOURS[corner],
                  label=f"{corner}, transistors: {printed['transistor_ripple_mv']} mV")
        axis.plot(model_time * 1e6, (model_vout - model_vout.mean()) * 1e3, "--", color=COLOURS[corner],
                  label=f"{corner}, model: {printed['model_ripple_mv']} mV, {printed['ripple_error_db']} dB apart")
    axis.set_xlim(10, 40)
    axis.set_xlabel("Time from the tone's start (us)")
    axis.set_ylabel("vout ripple (mV)")
    axis.set_title("Output ripple for a 20 mV, 100 kHz supply tone at 5 mA")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    finish(plt, figure, "doc/model_ripple.png", head, "model", corners, ", amplitudes of the 100 kHz component")


CURVES = {"psrr": draw_psrr, "loop": draw_loop, "powerup": draw_powerup, "loadstep": draw_loadstep,
          "model": draw_model}


def main():
    parser = argparse.ArgumentParser(description="Run the benches behind the datasheet's curves and draw them")
    parser.add_argument("curves", nargs="*", help=f"some of {', '.join(CURVES)}; default all")
    parser.add_argument("--reuse", action="store_true", help="redraw from runs of the same commit in build/plots")
    options = parser.parse_args()
    unknown = set(options.curves) - set(CURVES)
    if unknown:
        parser.error(f"no curve {', '.join(sorted(unknown))}")
    try:
        head = commit()
        for name in options.curves or CURVES:
            CURVES[name](head, options.reuse)
    except (PlotError, figures.FigureError, subprocess.CalledProcessError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
