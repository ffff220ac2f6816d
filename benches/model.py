#!/usr/bin/env python3
"""swaldo model bench"""

import cmath
import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FREQUENCY = 100e3
TONE = 0.02
LIGHT = 50e-6
HEAVY = 5e-3

# The tone starts at 0 on the transistors, which start from their operating
# point, and at 20 us on the model, once it has powered up. Both are compared
# over the three periods from 10 us after the tone starts.
SETTLED = 10e-6
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def write_deck(name, folder):
    text = open(os.path.join(ROOT, "model", name)).read()
    text = text.replace(".include SIGNOFF_HEADER", ".include " + os.environ["SIGNOFF_HEADER"])
    text = text.replace(".include SIGNOFF_NETLIST", ".include " + os.environ["SIGNOFF_NETLIST"])
    text = text.replace(".include ROOT/", ".include " + ROOT + "/")
    path = os.path.join(folder, name)
    with open(path, "w") as deck:
        deck.write(text)
    return path


def run_deck(name, folder, expected):
    path = write_deck(name, folder)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0:
        fail(f"ngspice failed on {name} (see {log})")
    for line in text.splitlines():
        if line.lower().lstrip().startswith("error") or "error:" in line.lower():
            fail(f"{name}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{name}: unparsed line '{line.strip()}'")
    missing = [key for key in expected if key not in values]
    if missing:
        fail(f"{name} printed no {', '.join(missing)}")
    return values


def tone_amplitude(path, column, start=0.0):
    """Amplitude of the 100 kHz component over the whole periods in the file from start on."""
    rows = []
    for line in open(path):
        fields = line.split()
        if fields and float(fields[0]) >= start - 1e-12:
            rows.append((float(fields[0]), float(fields[column])))
    if len(rows) < 100:
        fail(f"{path} holds {len(rows)} samples")
    period = 1 / FREQUENCY
    start = rows[0][0]
    periods = int((rows[-1][0] - start) / period + 1e-6)
    if periods < 2:
        fail(f"{path} spans fewer than two periods")
    end = start + periods * period
    total = 0j
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 >= end:
            break
        t1c = min(t1, end)
        v1c = v0 + (v1 - v0) * (t1c - t0) / (t1 - t0)
        # Trapezoids of v e^{-jwt}
        w = 2 * math.pi * FREQUENCY
        total += 0.5 * (v0 * cmath.exp(-1j * w * t0) + v1c * cmath.exp(-1j * w * t1c)) * (t1c - t0)
    return 2 * abs(total) / (end - start)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])

    # Pass device, Miller network, divider and output capacitor
    print("model: simulating the pass device and Miller network", flush=True)
    passive = run_deck("pass.sp", folder, [
        "i_light", "i_heavy", "gate_light", "gate_heavy", "beta", "g_div", "gm_light", "gm_heavy", "cgd_light", "cgd_heavy",
        "cgs_light", "cgs_heavy", "c_out", "gds_light", "gds_heavy", "rz_light", "rz_heavy", "cc_light", "cc_heavy"])

    # Error amplifier held at the two gate voltages
    print("model: simulating the error amplifier", flush=True)
    with open(os.path.join(folder, "gates.spice"), "w") as gates:
        gates.write(f".param gate_light={passive['gate_light']:.6g} gate_heavy={passive['gate_heavy']:.6g}\n")
    amplifier = run_deck("ota.sp", folder, [
        "tail_calibrating", "tail_light", "tail_heavy", "mid_heavy", "zero_calibrating", "full_calibrating",
        "zero_heavy", "full_heavy", "gm1_calibrating", "gm1_light", "gm1_heavy", "go_light", "go_heavy",
        "gsup_light", "gsup_heavy"])

    # Write the model's parameters
    # The tail grows from I0 with the pass device off to its value at 50 uA, and by BOOST for each ampere above.
    # The pass device carries each load with the divider's current, and its parameters are taken there.
    parameters = {
        "GM1": amplifier["gm1_calibrating"],
        "GM1_LIGHT": amplifier["gm1_light"],
        "GM1_HEAVY": amplifier["gm1_heavy"],
        "GO_LIGHT": amplifier["go_light"],
        "GO_HEAVY": amplifier["go_heavy"],
        "GSUP_LIGHT": amplifier["gsup_light"],
        "GSUP_HEAVY": amplifier["gsup_heavy"],
        "I0": amplifier["tail_calibrating"],
        "TAIL_LIGHT": amplifier["tail_light"],
        "BOOST": (amplifier["tail_heavy"] - amplifier["tail_light"]) / (passive["i_heavy"] - passive["i_light"]),
        "VOS": -amplifier["mid_heavy"] / amplifier["gm1_heavy"],
        "TRIM_STEP": (amplifier["full_calibrating"] - amplifier["zero_calibrating"])
                     / (63 * amplifier["gm1_calibrating"]),
        "TRIM_STEP_HEAVY": (amplifier["full_heavy"] - amplifier["zero_heavy"]) / (63 * amplifier["gm1_heavy"]),
        "I_LIGHT": passive["i_light"],
        "I_HEAVY": passive["i_heavy"],
        "VSG_LIGHT": vdd - passive["gate_light"],
        "VSG_HEAVY": vdd - passive["gate_heavy"],
        "GM_LIGHT": passive["gm_light"],
        "GM_HEAVY": passive["gm_heavy"],
        "GDS_LIGHT": passive["gds_light"],
        "GDS_HEAVY": passive["gds_heavy"],
        "CGS_LIGHT": passive["cgs_light"],
        "CGS_HEAVY": passive["cgs_heavy"],
        "CGD_LIGHT": passive["cgd_light"],
        "CGD_HEAVY": passive["cgd_heavy"],
        "CC_LIGHT": passive["cc_light"],
        "CC_HEAVY": passive["cc_heavy"],
        "RZ_LIGHT": passive["rz_light"],
        "RZ_HEAVY": passive["rz_heavy"],
        "BETA": passive["beta"],
        "G_DIV": passive["g_div"],
        "COUT": passive["c_out"],
        "VIN_RUN": vdd,
    }
    for name, value in parameters.items():
        if not math.isfinite(value) or (value <= 0 and name not in ("VOS", "BOOST")):
            fail(f"parameter {name} = {value} is not usable")
    if parameters["TAIL_LIGHT"] + parameters["BOOST"] * (passive["i_heavy"] - passive["i_light"]) <= 0:
        fail("the tail at 5 mA comes out negative")
    with open(os.path.join(folder, "model_params.svh"), "w") as out:
        out.write("// Written by benches/model.py from this run's block simulations\n")
        out.write(",\n".join(f"        .{name}({value:.6e})" for name, value in parameters.items()) + "\n")
    for name, value in parameters.items():
        print(f"param_{name.lower()} = {value:.6g}")

    # Run the model with the tone at each load
    # Rz Cc is about 6 ns at 5 mA and 130 ns at 50 uA, so the light load runs with a ten times longer step.
    for load, label, record, step in ((HEAVY, "5 mA", "model_vout.txt", 0.05),
                                      (LIGHT, "50 uA", "model_vout_light.txt", 0.5)):
        print(f"model: running the model in Icarus at {label}", flush=True)
        image = os.path.join(folder, record.replace(".txt", ".vvp"))
        subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", image,
                        "-Pswaldo_ripple_tb.VDD=" + repr(vdd), "-Pswaldo_ripple_tb.VREF=" + repr(vref),
                        "-Pswaldo_ripple_tb.ILOAD=" + repr(load), "-Pswaldo_ripple_tb.TONE=" + repr(TONE),
                        f'-Pswaldo_ripple_tb.RECORD="{record}"', "-Pswaldo_ripple_tb.STEP=" + repr(step),
                        os.path.join(ROOT, "model", "swaldo_model.sv"), os.path.join(ROOT, "model", "ripple_tb.sv"),
                        os.path.join(ROOT, "logic", "swaldo_ctrl.sv")], cwd=folder, check=True)
        result = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
        print(result.stdout, end="")
        if result.returncode != 0 or "ready at" not in result.stdout:
            fail(f"the model did not power up at {label}")

    # Run the transistors with the same tone at each load
    print("model: running the transistors with the tone", flush=True)
    run_deck("ripple.sp", folder, [])

    # Compare the ripple at 100 kHz over the same periods of the tone, 5 mA first
    compare(folder, "model_vout.txt", "transistor_vout.txt", "")
    compare(folder, "model_vout_light.txt", "transistor_vout_light.txt", "_light")


def compare(folder, model_record, transistor_record, suffix):
    """Print the ripple of the model and of the transistors at one load, and their distance.

    The distance is printed as ripple_error_db at both loads, so that row model_agreement holds both."""
    model_ripple = tone_amplitude(os.path.join(folder, model_record), 1)
    model_tone = tone_amplitude(os.path.join(folder, model_record), 2)
    transistor_ripple = tone_amplitude(os.path.join(folder, transistor_record), 1, SETTLED)
    transistor_tone = tone_amplitude(os.path.join(folder, transistor_record), 3, SETTLED)
    print(f"model_tone{suffix}_mv = {model_tone * 1e3:.4f}")
    print(f"transistor_tone{suffix}_mv = {transistor_tone * 1e3:.4f}")
    print(f"model_ripple{suffix}_mv = {model_ripple * 1e3:.4f}")
    print(f"transistor_ripple{suffix}_mv = {transistor_ripple * 1e3:.4f}")
    print(f"psrr_100k{suffix}_db = {20 * math.log10(model_tone / model_ripple):.3f}")
    print(f"transistor_psrr_100k{suffix}_db = {20 * math.log10(transistor_tone / transistor_ripple):.3f}")
    print(f"ripple_error_db = {abs(20 * math.log10(model_ripple / transistor_ripple)):.3f}")


if __name__ == "__main__":
    main()
