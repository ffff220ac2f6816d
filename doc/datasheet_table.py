#!/usr/bin/env python3
"""Datasheet figures table"""

import argparse
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.rst"
BEGIN = ".. figures table begins"
END = ".. figures table ends"

# What each bench simulates
TAGS = {
    "startup": "extracted", "loop": "extracted", "psrr": "extracted", "accuracy": "extracted",
    "loadstep": "extracted", "trim": "extracted", "drift": "extracted", "ota": "extracted",
    "dac": "extracted", "bias": "schematic", "calsw": "schematic", "pass": "schematic", "model": "model",
    "logic": "RTL", "flow": "routed layout",
}
ROW_TAGS = {"model_agreement": "model against extracted"}
TEXT = re.compile(r"^(?P<value>\S+) (?:(?P<unit>\S+) )?\((?P<limit>at (?:most|least) [^)]*)\) at (?P<where>[^;]+)")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>met|missed)[^:]*: (?P<text>.*)$")


def rows_of(config):
    """Every [[spec]] row of the configuration and the files that it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            rows += rows_of(name)
    return rows + data.get("spec", [])


def results(report):
    """Text and status of each row, stretch rows included."""
    spec = report["checks"]["spec"]
    found = {item["name"]: (item["status"], item["text"]) for item in spec["items"]}
    for note in spec["notes"]:
        match = STRETCH.match(note)
        if match:
            found[match.group("name")] = ("pass" if match.group("status") == "met" else "fail", match.group("text"))
    return found


def table(config, report, pending, run):
    found = results(report)
    lines = [
        f"All figures come from ``{run}``. \"Where\" is the corner, and the mismatch sample where the row has samples.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 38 12 12 16 10 12",
        "",
        "   * - Row",
        "     - Figure",
        "     - Limit",
        "     - Worst",
        "     - Where",
        "     - Tag",
        "     - Status",
    ]
    for row in rows_of(config):
        name = row["name"]
        if name not in found:
            raise SystemExit(f"datasheet_table: the report has no result for row {name}")
        status, text = found[name]
        match = TEXT.match(text)
        if not match:
            raise SystemExit(f"datasheet_table: row {name}: can't read '{text}'")
        unit = row.get("unit", "")
        value = float(match.group("value"))
        worst = f"{value:.4g} {unit}".strip()
        limit = match.group("limit").replace("at most", "≤").replace("at least", "≥") + (f" {unit}" if unit else "")
        bench = row["figure"].split(".")[0]
        where = match.group("where").replace(" sample ", ", sample ")
        if bench in ("logic", "flow"):
            where = "one run, no analog corner"
        if status == "pass":
            verdict = "met"
        elif name in pending:
            verdict = "open"
        else:
            verdict = "not met"
        if row.get("stretch"):
            verdict += " (stretch)"
        lines += [
            f"   * - {name}",
            f"     - {row.get('about', '')}",
            f"     - {limit}",
            f"     - {worst}",
            f"     - {where}",
            f"     - {ROW_TAGS.get(name, TAGS.get(bench, 'unknown'))}",
            f"     - {verdict}",
        ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the figures table of doc/datasheet.rst from a signoff report")
    parser.add_argument("report", help="report.json of a whole signoff run of signoff/swaldo.toml")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    options = parser.parse_args()
    report = json.loads(pathlib.Path(options.report).read_text())
    pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#") and line.startswith("swaldo:spec:")}
    body = table("signoff/swaldo.toml", report, pending, options.run)

    # Replace the table between its markers
    text = DATASHEET.read_text()
    start, end = text.index(BEGIN), text.index(END)
    note = (f"{BEGIN}\n.. Written by doc/datasheet_table.py from the report of {options.run}; "
            "edit the generator, not the table.\n\n")
    DATASHEET.write_text(text[:start] + note + body + "\n\n" + text[end:])
    print(f"datasheet_table: wrote {len(rows_of('signoff/swaldo.toml'))} rows into {DATASHEET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
