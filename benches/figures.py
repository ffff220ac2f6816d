#!/usr/bin/env python3
"""swaldo bench figures"""

import cmath
import math
import os
import pathlib
import sys

TARGET = 1.3
RAIL_GOOD = 1.52
UNPOWERED = 0.4


class FigureError(Exception):
    pass


# Reading the decks' output

def read_table(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.
    A name that appears twice is a complex vector, real part first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FigureError(f"{path.name} holds fewer than two rows of data")
    names, rows = lines[0], []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise FigureError(f"{path.name} line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FigureError(f"{path.name} line {number} is not numeric") from None
        if not all(map(math.isfinite, rows[-1])):
            raise FigureError(f"{path.name} line {number} is not finite")
    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        values = [row[column] for row in rows]
        if column + 1 < len(names) and names[column + 1].lower() == name:
            values = [complex(real, row[column + 1]) for real, row in zip(values, rows)]
            column += 1
        table[name] = values
        column += 1
    return table


def read_case(path):
    """The key-value words that a deck echoes beside its table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"{path.name} is missing")
    words = path.read_text().split()
    if not words or len(words) % 2:
        raise FigureError(f"{path.name} does not hold key-value pairs")
    case = {}
    for key, value in zip(words[::2], words[1::2]):
        try:
            case[key] = float(value)
        except ValueError:
            raise FigureError(f"{path.name}: {key} is not a number") from None
    return case


def column(table, name, path=""):
    if name not in table:
        raise FigureError(f"{path} has no column {name}")
    return table[name]


def need(case, key, path=""):
    if key not in case:
        raise FigureError(f"{path} has no {key}")
    return case[key]


# Waveform measures

def average(time, values, start, stop):
    """Trapezoidal mean over a window that lies inside the data."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise FigureError(f"window {start:g} to {stop:g} s lies outside the run")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        area += (at_left + at_right) / 2 * (right - left)
    return area / (stop - start)


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise FigureError(f"time {moment:g} s lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = (moment - time[index - 1]) / span if span else 1.0
            return values[index - 1] + (values[index] - values[index - 1]) * share
    return values[-1]


def first_rise(time, values, level):
    """Time of the first upward crossing of level, or None."""
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def last_outside(time, values, final, band):
    """Last time the waveform lies outside final +- band, or the start of the run."""
    for index in range(len(time) - 1, -1, -1):
        if abs(values[index] - final) > band:
            return time[index]
    return time[0]


def code(table, moment, threshold, path=""):
    """The trim code from its six bit waveforms at one moment."""
    time = column(table, "time", path)
    total = 0
    for bit in range(6):
        level = value_at(time, column(table, f"v(t{bit})", path), moment)
        total += (level > threshold) << bit
    return total


# Loop gain from the two injections

def loop_gain(vfb, vsense, iprobe):
    """Return ratio from a voltage injection (vfb, vsense) and a current injection (iprobe,
    the current of the 0 V probe source, which flows from sense to fb inside it)."""
    gains = []
    for voltage_fb, voltage_sense, current in zip(vfb, vsense, iprobe):
        if voltage_sense == 0 or current == 0:
            raise FigureError("an injection produced no response")
        voltage_ratio = -voltage_fb / voltage_sense
        into_sense = -current
        current_ratio = (1 - into_sense) / into_sense
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise FigureError("the two injections disagree; the probe may be wired the other way")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return gains


def unwrapped_phase(gains):
    """Phase in degrees, unwrapped from the lowest frequency on."""
    # A loop that is not negative at low frequency starts near -180 degrees, so it shows no margin.
    phases, previous = [], math.degrees(cmath.phase(gains[0]))
    if previous > 90:
        previous -= 360
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    return phases


def margin(frequency, gains):
    """(low-frequency gain in dB, unity-gain frequency, phase margin in degrees) at the first
    downward crossing of unity, with the phase unwrapped from the lowest frequency."""
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise FigureError("the loop gain starts below unity")
    phases = unwrapped_phase(gains)
    for index in range(1, len(gains)):
        if magnitudes[index] < 1 <= magnitudes[index - 1]:
            low, high = math.log10(magnitudes[index - 1]), math.log10(magnitudes[index])
            share = low / (low - high)
            crossing = 10 ** (math.log10(frequency[index - 1]) + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1])))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 20 * math.log10(magnitudes[0]), crossing, 180 + phase
    raise FigureError("the loop gain never falls through unity")


# Bench figures

def spice_number(word):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = word.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scales[suffix]
    return float(lowered)


def loop_figures(folder):
    files = sorted(folder.glob("loop_*.txt"), key=lambda path: spice_number(path.stem.split("_", 1)[1]))
    if not files:
        raise FigureError("no loop_*.txt was written")
    figures = []
    for path in files:
        table = read_table(path)
        gains = loop_gain(column(table, "vfb", path.name), column(table, "vsense", path.name), column(table, "iprobe", path.name))
        gain_db, crossing, phase_margin = margin(column(table, "frequency", path.name), gains)
        figures += [("gain_db", gain_db), ("ugf_hz", crossing), ("pm_deg", phase_margin)]
    return figures


def startup_figures(folder, vdd):
    cases = sorted(folder.glob("startup_*.case"))
    if not cases:
        raise FigureError("no startup_*.case was written")
    figures = []
    for path in cases:
        case, table = read_case(path), read_table(path.with_suffix(".txt"))
        stop = need(case, "stop", path.name)
        time, vout = column(table, "time", path.name), column(table, "v(vout)", path.name)

        # Count from en, or from the rail passing the supply-good trip if that comes later
        enabled = first_rise(time, column(table, "v(en)", path.name), vdd / 2)
        rail = column(table, "v(vin)", path.name)
        powered = time[0] if rail[0] >= RAIL_GOOD else first_rise(time, rail, RAIL_GOOD)
        if enabled is None or powered is None:
            raise FigureError(f"{path.name}: en or the rail never rises")
        start = max(enabled, powered)

        # Final value at the end of the run, then the last time outside 1% of it
        final = average(time, vout, stop - 100e-9, stop)
        ready_at = first_rise(time, column(table, "v(ready)", path.name), vdd / 2)
        settled = last_outside(time, vout, final, 0.01 * final)
        settle = math.nan if ready_at is None else (max(ready_at, settled, start) - start) * 1e6
        # A case whose skew moved through the calibration is judged on its time alone, because its code
        # was found for a skew that has since changed
        error = "moving_error_mv" if case.get("moving") else "vout_error_mv"
        ready = math.nan if ready_at is None else (ready_at - start) * 1e6
        figures += [(error, abs(final - TARGET) * 1000), ("settle_us", settle), ("ready_us", ready),
                    ("peak_mv", max(vout) * 1000), ("trim_code", code(table, stop, vdd / 2, path.name))]
        # Ground current, the load excluded, at 50 uA (the row's case) or at 5 mA
        for key, name in (("ground", "ground_ua"), ("heavy_ground", "ground_heavy_ua")):
            if case.get(key):
                supply = average(time, column(table, "i(vsupply)", path.name), stop - 2e-6, stop)
                figures.append((name, (-supply - final / need(case, "rload", path.name)) * 1e6))
        # Current from the reference while the rail is still below 0.4 V, and its peak over the ramp
        if case.get("ramp"):
            ramp_end = need(case, "ramp", path.name)
            current = column(table, "i(vreference)", path.name)
            unpowered = [abs(value) for value, level in zip(current, rail) if level < UNPOWERED]
            if not unpowered:
                raise FigureError(f"{path.name}: the rail starts above {UNPOWERED} V")
            peak = max(abs(value) for moment, value in zip(time, current) if moment <= ramp_end)
            figures += [("vref_unpowered_ua", max(unpowered) * 1e6), ("vref_peak_ua", peak * 1e6)]
    return figures


def load_label(load):
    """A plateau's load as a figure name, 3e-4 A as 0p3ma."""
    return f"{load * 1e3:g}ma".replace(".", "p")


def trim_figures(folder, vdd):
    cases = sorted(folder.glob("trim_*.case"))
    runs = []
    for path in cases:
        case, table = read_case(path), read_table(path.with_suffix(".txt"))
        stop = need(case, "stop", path.name)
        light = case.get("light", stop)
        time = column(table, "time", path.name)
        vout = column(table, "v(vout)", path.name)

        # Each load plateau is read over its last microsecond
        plateaus, index = {}, 1
        while f"load{index}" in case:
            end = need(case, f"end{index}", path.name)
            plateaus[case[f"load{index}"]] = average(time, vout, end - 1e-6, end)
            index += 1
        runs.append({"skew": need(case, "skew", path.name), "shift": case.get("shift", 0), "late": case.get("late", 0),
                     "vout": average(time, vout, light - 2e-6, light), "plateaus": plateaus,
                     "code": code(table, light, vdd / 2, path.name)})

    # Runs with the comparator as drawn and the reference on time
    plain = [run for run in runs if run["shift"] == 0 and not run["late"]]
    drawn = [run for run in plain if run["skew"] == 0]
    skewed = sorted((run for run in plain if run["skew"] != 0), key=lambda run: run["skew"])
    if len(drawn) != 1 or len(skewed) < 2:
        raise FigureError("the trim check needs exactly one run as drawn and two skewed runs")
    figures = [("code", run["code"]) for run in runs]
    figures += [("skew_error_mv", abs(run["vout"] - drawn[0]["vout"]) * 1000) for run in skewed]
    figures.append(("trim_skew_mv", max(abs(run["vout"] - drawn[0]["vout"]) * 1000 for run in skewed)))
    low, high = skewed[0], skewed[-1]
    codes = high["code"] - low["code"]
    clipped = {low["code"], high["code"]} & {0, 63}
    step = math.nan if clipped or codes == 0 else abs(high["skew"] - low["skew"]) * 1000 / abs(codes)
    figures += [("trim_step_mv", step), ("trim_range_mv", step * 63 / 2)]

    # Skewed runs at the heavier loads, each against the run as drawn at the same load
    for run in skewed:
        if not run["plateaus"]:
            continue
        if sorted(run["plateaus"]) != sorted(drawn[0]["plateaus"]):
            raise FigureError(f"the run at skew {run['skew']:g} V and the run as drawn have different load plateaus")
        for load, level in sorted(run["plateaus"].items()):
            figures.append((f"skew_{load_label(load)}_mv", abs(level - drawn[0]["plateaus"][load]) * 1000))

    # Comparator offset and a late reference, each against the plain run at the same skew
    def against(run):
        same = [other for other in skewed if other["skew"] == run["skew"]]
        if len(same) != 1:
            raise FigureError(f"no plain run at skew {run['skew']:g} V to compare with")
        return abs(run["vout"] - same[0]["vout"]) * 1000

    shifted = [run for run in runs if run["shift"] != 0 and not run["late"]]
    late = [run for run in runs if run["late"] and run["shift"] == 0]
    if shifted:
        figures.append(("comparator_shift_mv", max(against(run) for run in shifted)))
    if late:
        figures.append(("late_reference_mv", max(against(run) for run in late)))
    return figures


def accuracy_figures(folder, vdd):
    path = folder / "accuracy.case"
    table = read_table(folder / "accuracy.txt")
    time, vout = column(table, "time", "accuracy.txt"), column(table, "v(vout)", "accuracy.txt")
    if not path.is_file():
        raise FigureError("accuracy.case is missing")
    trimmed, untrimmed, code_at = [], [], None
    for line in path.read_text().splitlines():
        parts = line.split()
        try:
            if parts[:1] == ["window"] and len(parts) == 4 and parts[3] in ("trimmed", "untrimmed"):
                error = abs(average(time, vout, float(parts[1]), float(parts[2])) - TARGET) * 1000
                (trimmed if parts[3] == "trimmed" else untrimmed).append(error)
            elif parts[:1] == ["code"] and len(parts) == 2:
                code_at = float(parts[1])
            elif parts:
                raise FigureError(f"accuracy.case: cannot read '{line}'")
        except ValueError:
            raise FigureError(f"accuracy.case: cannot read '{line}'") from None
    if not trimmed or not untrimmed or code_at is None:
        raise FigureError("accuracy.case needs trimmed and untrimmed windows and a code time")
    ready_at = first_rise(time, column(table, "v(ready)", "accuracy.txt"), vdd / 2)
    figures = [("plateau_mv", error) for error in trimmed + untrimmed]
    figures += [("vout_error_mv", max(trimmed)), ("untrimmed_error_mv", max(untrimmed)),
                ("trim_code", code(table, code_at, vdd / 2, "accuracy.txt")),
                ("ready_us", math.nan if ready_at is None else ready_at * 1e6)]
    return figures


BENCHES = {"loop": loop_figures, "startup": startup_figures, "trim": trim_figures, "accuracy": accuracy_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: figures.py {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "loop":
            figures = loop_figures(folder)
        else:
            if "SIGNOFF_VDD" not in os.environ:
                raise FigureError("SIGNOFF_VDD is not set")
            figures = BENCHES[argv[1]](folder, float(os.environ["SIGNOFF_VDD"]))
    except FigureError as error:
        print(f"figures: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
