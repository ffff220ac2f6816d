#!/usr/bin/env python3
"""swaldo controller bench in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# Each testbench's top module, sources and figure
BENCHES = [
    ("swaldo_ctrl_tb", ["model/swaldo_model.sv", "logic/swaldo_ctrl.sv", "logic/swaldo_ctrl_tb.sv"], "failures"),
    ("swaldo_ctrl_reset_tb", ["logic/swaldo_ctrl.sv", "logic/swaldo_ctrl_reset_tb.sv"], "unknown_outputs"),
]


def fail(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def compile_bench(top, sources, folder):
    image = os.path.join(folder, top + ".vvp")
    log = os.path.join(folder, top + ".compile.log")
    command = ["iverilog", "-g2012", "-s", top, "-o", image] + [os.path.join(ROOT, source) for source in sources]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.isfile(image):
        sys.stderr.write(open(log).read())
        fail(f"iverilog failed on {top} (see {log})")
    return image


def run_bench(top, image, figure, folder):
    """Stream the testbench's progress and return its figure line, held back until the end."""
    pattern = re.compile(rf"^{figure} = (\d+)$")
    found = []
    log = os.path.join(folder, top + ".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["vvp", "-n", image], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            line = line.rstrip("\n")
            if line.startswith(figure):
                found.append(line)
            else:
                print(line, flush=True)
        code = process.wait()

    # The testbenches end a hang by $fatal at their simulated-time limit
    if code != 0:
        fail(f"{top} exited with {code} (see {log})")
    if len(found) != 1:
        fail(f"{top} printed {len(found)} lines of {figure}, not one (see {log})")
    if not pattern.match(found[0]):
        fail(f"{top} printed '{found[0]}', which is not '{figure} = N'")
    return found[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(folder, exist_ok=True)

    figures = []
    for top, sources, figure in BENCHES:
        print(f"logic: compiling {top}", flush=True)
        image = compile_bench(top, sources, folder)
        print(f"logic: running {top}", flush=True)
        figures.append(run_bench(top, image, figure, folder))

    # Print the figures last, once each
    for line in figures:
        print(line, flush=True)


if __name__ == "__main__":
    main()
