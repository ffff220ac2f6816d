#!/usr/bin/env python3
"""Accuracy over 100 mismatch samples"""

import os
import pathlib
import statistics
import subprocess
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SAMPLES = 100
NAMES = ("vout_error_mv", "untrimmed_error_mv", "trim_code")
RULE = "======== ======= ========== ========== ========== ========== ============ ============ ============ ==========="


def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()


def run(corner, build, reuse):
    """Run the accuracy bench over the samples at one corner and read each sample's figures."""
    out = build / f"accuracy100.{corner}"
    if reuse and out.is_dir():
        print(f"accuracy-100: reading the {SAMPLES} samples at {corner} in {out}", flush=True)
    else:
        print(f"accuracy-100: {SAMPLES} samples at {corner}", flush=True)
        subprocess.run(["signoff", "sim", "signoff/swaldo.toml", "accuracy", "--corner", corner,
                        "--samples", str(SAMPLES), "--out", str(out)], check=False, stdout=subprocess.DEVNULL)
        (out / "commit").write_text(head() + "\n")
    samples, missing = [], []
    for number in range(1, SAMPLES + 1):
        post = out / "spec" / "accuracy" / f"{corner}_sample_{number}" / "post.log"
        figures = {}
        if post.is_file():
            for line in post.read_text().splitlines():
                name, _, value = line.partition(" = ")
                if name in NAMES:
                    figures[name] = float(value)
        if len(figures) == len(NAMES):
            samples.append(figures)
        else:
            missing.append(number)
    return samples, missing


def summary(values):
    return statistics.mean(values), statistics.stdev(values), max(values)


def main():
    build = pathlib.Path("build")
    # Read the runs already in build/ when --reuse is given, for a table or plot redrawn from them
    reuse = "--reuse" in sys.argv[1:]
    results = {corner: run(corner, build, reuse) for corner in CORNERS}
    stamps = {(build / f"accuracy100.{corner}" / "commit") for corner in CORNERS}
    commits = sorted({stamp.read_text().strip() if stamp.is_file() else "unknown" for stamp in stamps})
    commit = ", ".join(commits)

    # Write the table
    lines = ["Accuracy over 100 mismatch samples", "==================================", "",
             ".. Written by benches/record_accuracy.py (make accuracy-100); edit that script, not this file.", "",
             f"The accuracy bench ran {SAMPLES} fixed-seed mismatch samples at each corner below "
             f"(``signoff sim signoff/swaldo.toml accuracy --corner CORNER --samples {SAMPLES}``, commit {commit}, "
             "with the drawn blocks extracted). The trimmed error is the worst of four plateaus after calibration, the untrimmed error "
             "the worst of four with the code forced to mid-scale.", "",
             RULE,
             "Corner   Samples Trimmed    Trimmed    Trimmed    Trimmed    Untrimmed    Untrimmed    Untrimmed    Codes",
             "                 mean (mV)  sigma (mV) mean + 3   worst (mV) mean (mV)    sigma (mV)   worst (mV)",
             "                                       sigma (mV)",
             RULE]
    for corner, (samples, missing) in results.items():
        if len(samples) < 2:
            lines.append(f"{corner:<8} {len(samples):<7} no figures")
            continue
        trimmed = summary([sample["vout_error_mv"] for sample in samples])
        untrimmed = summary([sample["untrimmed_error_mv"] for sample in samples])
        codes = [int(sample["trim_code"]) for sample in samples]
        lines.append(f"{corner:<8} {len(samples):<7} {trimmed[0]:<10.2f} {trimmed[1]:<10.2f} "
                     f"{trimmed[0] + 3 * trimmed[1]:<10.2f} {trimmed[2]:<10.2f} "
                     f"{untrimmed[0]:<12.2f} {untrimmed[1]:<12.2f} {untrimmed[2]:<12.2f} {min(codes)} to {max(codes)}")
    lines.append(RULE)
    for corner, (samples, missing) in results.items():
        if missing:
            lines += ["", f"At {corner}, samples {', '.join(map(str, missing))} gave no figures and are left out of the table."]
    lines += ["", ".. image:: accuracy_100.png", ""]
    pathlib.Path("doc/accuracy_100.rst").write_text("\n".join(lines))
    print("accuracy-100: wrote doc/accuracy_100.rst", flush=True)

    # Plot the histograms
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3), sharey=True)
    for axis, (corner, (samples, _)) in zip(axes, results.items()):
        axis.hist([sample["untrimmed_error_mv"] for sample in samples], bins=20, range=(0, 12), alpha=0.6, label="mid-scale")
        axis.hist([sample["vout_error_mv"] for sample in samples], bins=20, range=(0, 12), alpha=0.8, label="trimmed")
        axis.set_title(corner)
        axis.set_xlabel("worst output error (mV)")
    axes[0].set_ylabel("samples")
    axes[0].legend()
    figure.tight_layout()
    figure.savefig("doc/accuracy_100.png", dpi=80)
    print("accuracy-100: wrote doc/accuracy_100.png", flush=True)
    return 0 if all(len(samples) == SAMPLES for samples, _ in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
