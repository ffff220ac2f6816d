#!/usr/bin/env python3
"""Benches at the crossings of the corners"""

import concurrent.futures
import pathlib
import re
import subprocess
import sys

CONFIG = "runs/crossings.toml"
BENCHES = ["startup", "loop", "psrr", "loadstep", "trim", "bias", "pass", "ota", "dac", "calsw", "strongarm"]

# Corner, then supply and temperature where they differ from the corner's own
POINTS = [
    ("ss_cold", None), ("ss_cold", "vdd=1.98,temp=-40"), ("ss_hot", None), ("ss_hot", "vdd=1.98,temp=85"),
    ("ff_hot", "vdd=1.62,temp=-40"), ("ff_hot", "vdd=1.62,temp=85"), ("ff_hot", "vdd=1.98,temp=-40"), ("ff_hot", None),
    ("tt_rc_high", None), ("tt_rc_low", None),
]
ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")
VALUE = re.compile(r"^(\S+) (\S+) \((at (?:least|most) \S+)\)")


def label(corner, at):
    if at is None:
        return corner
    values = dict(part.split("=") for part in at.split(","))
    return f"{corner} at {values['vdd']} V, {values['temp']} C"


def run(bench, corner, at):
    """One bench at one point; returns its rows as (row, status, value, unit, limit)."""
    name = f"{bench}.{corner}" + ("" if at is None else "." + at.replace(",", ".").replace("=", ""))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", f"build/crossings/{name}"]
    if at is not None:
        for setting in at.split(","):
            command += ["--at", setting]
    print(f"crossings: {bench} at {label(corner, at)}", flush=True)
    output = subprocess.run(command, capture_output=True, text=True).stdout
    rows, printed = [], ""
    for line in output.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            printed = line.split(": ", 1)[1]
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            rows.append((line[4:].split(",")[0], "unread", "", "", line))
            continue
        row, status, rest = match.groups()
        value = VALUE.match(rest)
        if status == "not measured" or not value:
            rows.append((row, status, "", "", rest))
        else:
            rows.append((row, status, value.group(1), value.group(2), value.group(3)))
    if not rows and printed:
        rows.append(("(none)", "printed", "", "", printed.replace("*", "")))
    elif not rows:
        rows.append(("(none)", "no output", "", "", "the bench printed neither rows nor figures"))
    return bench, label(corner, at), rows


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    jobs = [(bench, corner, at) for corner, at in POINTS for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    # Write one table, a line for each row at each point
    lines = ["Crossings", "=========", "",
             ".. Written by benches/record_crossings.py (make crossings); edit that script, not this file.", "",
             f"Each bench ran once, without mismatch, at each point below (``signoff sim {CONFIG} BENCH --corner CORNER "
             f"[--at vdd=V --at temp=T] --samples 0``, commit {commit}, with the drawn blocks extracted). A corner's resistors and capacitors "
             "stay at its own skew when --at moves its supply and temperature. A bench with no row of its own "
             "(strongarm) shows the figures it printed.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Point", "     - Bench", "     - Row", "     - Figure",
             "     - Limit", "     - Status"]
    misses = []
    for bench, point, rows in results:
        for row, status, value, unit, limit in rows:
            lines += [f"   * - {point}", f"     - {bench}", f"     - {row}", f"     - {value} {unit}".rstrip(),
                      f"     - {limit}", f"     - {status}"]
            if status not in ("met", "printed"):
                misses.append(f"{row} at {point}: {status}, {value} {unit} ({limit})")
    lines += ["", "Rows not met at a crossing:", ""] + ([f"- {miss}" for miss in misses] or ["- none"]) + [""]
    pathlib.Path("doc/crossings.rst").write_text("\n".join(lines))
    print(f"crossings: wrote doc/crossings.rst, {len(misses)} rows not met", flush=True)
    for miss in misses:
        print(f"crossings: not met: {miss}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
