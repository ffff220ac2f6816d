"""Tests of the bench figure extractor"""

import cmath
import contextlib
import io
import math
import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

VDD = 1.8


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, values in columns.items():
        if any(isinstance(value, complex) for value in values):
            names += [name, name]
            data += [[value.real for value in values], [value.imag for value in values]]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{column[row]: .8e}" for column in data) for row in range(len(data[0]))]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def two_pole_loop(frequency, gain=1000.0, first=1e4, second=3e6, load=1e-5):
    """Probe data of a loop whose driver is A(s) behind 1 kOhm and whose load has the given
    admittance, as the voltage and the current injection of the loop bench would record them."""
    driver = 1e-3
    vfb, vsense, iprobe, loop = [], [], [], []
    for hertz in frequency:
        s = 2j * math.pi * hertz
        amplifier = -gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
        total = driver + load - driver * amplifier
        vsense.append(driver / total)
        vfb.append((driver * amplifier - load) / total)
        iprobe.append(-load / total)
        loop.append(-amplifier * driver / (driver + load))
    return vfb, vsense, iprobe, loop


def exact_margin(gain=1000.0, first=1e4, second=3e6, load=1e-5):
    """Phase margin of the same loop by bisection on its closed form."""
    scale = gain * 1e-3 / (1e-3 + load)

    def magnitude(hertz):
        return scale / abs((1 + 1j * hertz / first) * (1 + 1j * hertz / second))

    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    phase = -math.degrees(math.atan(low / first) + math.atan(low / second))
    return low, 180 + phase


def decade_grid(start, stop, points=20):
    count = int(round(math.log10(stop / start) * points))
    return [start * 10 ** (index / points) for index in range(count + 1)]


def bits(code, length):
    return {f"v(t{bit})": [VDD if code >> bit & 1 else 0.0] * length for bit in range(6)}


class TableTests(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_reads_real_and_complex_columns(self):
        path = self.folder / "t.txt"
        write_table(path, {"frequency": [1.0, 2.0], "x": [1 + 2j, 3 - 4j], "y": [5.0, 6.0]})
        table = figures.read_table(path)
        self.assertEqual(table["x"], [1 + 2j, 3 - 4j])
        self.assertEqual(table["y"], [5.0, 6.0])

    def test_missing_file_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_table(self.folder / "absent.txt")

    def test_ragged_row_fails(self):
        path = self.folder / "t.txt"
        path.write_text("time v(vout)\n0 1\n1e-9\n")
        with self.assertRaises(figures.FigureError):
            figures.read_table(path)

    def test_text_in_data_fails(self):
        path = self.folder / "t.txt"
        path.write_text("time v(vout)\n0 1\n1e-9 nan\n")
        with self.assertRaises(figures.FigureError):
            figures.read_table(path)
        path.write_text("time v(vout)\n0 1\n1e-9 abc\n")
        with self.assertRaises(figures.FigureError):
            figures.read_table(path)

    def test_odd_case_file_fails(self):
        path = self.folder / "c.case"
        path.write_text("start 1e-6 stop\n")
        with self.assertRaises(figures.FigureError):
            figures.read_case(path)


class LoopTests(unittest.TestCase):
    def test_two_pole_margin(self):
        grid = decade_grid(100, 1e9)
        vfb, vsense, iprobe, _ = two_pole_loop(grid)
        gain_db, crossing, margin = figures.margin(grid, figures.loop_gain(vfb, vsense, iprobe))
        expected_crossing, expected_margin = exact_margin()
        self.assertAlmostEqual(gain_db, 20 * math.log10(1000 * 1e-3 / (1e-3 + 1e-5)), delta=0.05)
        self.assertAlmostEqual(crossing / expected_crossing, 1, delta=0.02)
        self.assertAlmostEqual(margin, expected_margin, delta=0.5)

    def test_combination_matches_the_return_ratio(self):
        grid = decade_grid(100, 1e9, 5)
        vfb, vsense, iprobe, loop = two_pole_loop(grid)
        for found, true in zip(figures.loop_gain(vfb, vsense, iprobe), loop):
            self.assertLess(abs(found - true), 1e-9 * abs(true) + 1e-12)

    def test_heavy_load_margin(self):
        grid = decade_grid(100, 1e9)
        vfb, vsense, iprobe, _ = two_pole_loop(grid, load=1e-3)
        _, _, margin = figures.margin(grid, figures.loop_gain(vfb, vsense, iprobe))
        self.assertAlmostEqual(margin, exact_margin(load=1e-3)[1], delta=0.5)

    def test_swapped_probe_current_is_caught(self):
        grid = decade_grid(100, 1e9)
        vfb, vsense, iprobe, _ = two_pole_loop(grid, load=1e-3)
        _, expected_margin = exact_margin(load=1e-3)
        try:
            _, _, margin = figures.margin(grid, figures.loop_gain(vfb, vsense, [-current for current in iprobe]))
        except figures.FigureError:
            return
        self.assertGreater(abs(margin - expected_margin), 5)

    def test_swapped_voltage_is_caught(self):
        grid = decade_grid(100, 1e9)
        vfb, vsense, iprobe, _ = two_pole_loop(grid, load=1e-3)
        _, expected_margin = exact_margin(load=1e-3)
        try:
            _, _, margin = figures.margin(grid, figures.loop_gain([-voltage for voltage in vfb], vsense, iprobe))
        except figures.FigureError:
            return
        self.assertGreater(abs(margin - expected_margin), 5)

    def test_positive_feedback_shows_no_margin(self):
        grid = decade_grid(100, 1e9)
        vfb, vsense, iprobe, _ = two_pole_loop(grid, gain=-1000.0)
        try:
            _, _, margin = figures.margin(grid, figures.loop_gain(vfb, vsense, iprobe))
        except figures.FigureError:
            return
        self.assertLess(margin, 20)

    def test_gain_below_unity_fails(self):
        grid = decade_grid(100, 1e9)
        with self.assertRaises(figures.FigureError):
            figures.margin(grid, [0.5 * cmath.exp(-1j * hertz / 1e9) for hertz in grid])

    def test_no_crossing_fails(self):
        grid = decade_grid(100, 1e9)
        with self.assertRaises(figures.FigureError):
            figures.margin(grid, [10.0 + 0j for _ in grid])

    def test_loads_come_out_in_order(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        grid = decade_grid(100, 1e9)
        for load, gain in (("5m", 300.0), ("50u", 3000.0), ("1m", 1000.0)):
            vfb, vsense, iprobe, _ = two_pole_loop(grid, gain=gain)
            write_table(folder / f"loop_{load}.txt", {"frequency": grid, "vfb": vfb, "vsense": vsense, "iprobe": iprobe})
        gains = [value for name, value in figures.loop_figures(folder) if name == "gain_db"]
        expected = [20 * math.log10(gain * 1e-3 / (1e-3 + 1e-5)) for gain in (3000, 1000, 300)]
        for found, wanted in zip(gains, expected):
            self.assertAlmostEqual(found, wanted, delta=0.05)


class StartupTests(unittest.TestCase):
    def make_case(self, folder, number, ready_at, settle_tau, start=1e-6, stop=20e-6, ground=False, code=37, ramp=None):
        time = [index * 10e-9 for index in range(int(round(stop / 10e-9)) + 1)]
        final = 1.302
        vout = [0.0 if moment < 12e-6 else final * (1 - math.exp(-(moment - 12e-6) / settle_tau)) for moment in time]
        ready = [VDD if moment >= ready_at else 0.0 for moment in time]
        enable = [VDD if moment >= start else 0.0 for moment in time]
        rail = [VDD if ramp is None else VDD * min(moment / ramp, 1.0) for moment in time]
        supply = [-(value / 26e3 + 90e-6) for value in vout]
        reference = [-1e-6 if level < 0.4 else -3e-6 if 5e-6 < moment < 5.1e-6 else 0.0 for moment, level in zip(time, rail)]
        write_table(folder / f"startup_{number}.txt", {"time": time, "v(vout)": vout, "v(ready)": ready, "v(en)": enable,
                                                       "v(vin)": rail, "i(vsupply)": supply, "i(vreference)": reference,
                                                       **bits(code, len(time))})
        words = f"stop {stop} rload 26e3" + " ground 1" * ground + ("" if ramp is None else f" ramp {ramp}")
        (folder / f"startup_{number}.case").write_text(words + "\n")

    def test_known_power_up(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.make_case(folder, 1, ready_at=11e-6, settle_tau=0.5e-6, ground=True)
        found = dict(figures.startup_figures(folder, VDD))
        self.assertAlmostEqual(found["vout_error_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(found["settle_us"], 12 + 0.5 * math.log(100) - 1, delta=0.02)
        self.assertAlmostEqual(found["ground_ua"], 90.0, delta=0.5)
        self.assertEqual(found["trim_code"], 37)

    def test_ground_current_at_each_load(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.make_case(folder, 1, ready_at=11e-6, settle_tau=0.5e-6, ground=True)
        self.make_case(folder, 2, ready_at=11e-6, settle_tau=0.5e-6)
        (folder / "startup_2.case").write_text("stop 20e-6 rload 13e3 heavy_ground 1\n")
        found = dict(figures.startup_figures(folder, VDD))
        self.assertAlmostEqual(found["ground_ua"], 90.0, delta=0.5)
        self.assertAlmostEqual(found["ground_heavy_ua"], 90.0 - 1.302 / 26e3 * 1e6, delta=0.5)

    def test_settle_takes_the_later_of_ready_and_the_band(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.make_case(folder, 1, ready_at=18e-6, settle_tau=0.2e-6)
        self.make_case(folder, 2, ready_at=11e-6, settle_tau=0.5e-6)
        settles = [value for name, value in figures.startup_figures(folder, VDD) if name == "settle_us"]
        self.assertAlmostEqual(settles[0], 17.0, delta=0.02)
        self.assertAlmostEqual(settles[1], 12 + 0.5 * math.log(100) - 1, delta=0.02)

    def test_slow_creep_after_ready_counts(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.make_case(folder, 1, ready_at=11e-6, settle_tau=8e-6, stop=41e-6)
        settle = dict(figures.startup_figures(folder, VDD))["settle_us"]
        self.assertAlmostEqual(settle, 12 + 8 * math.log(1 / (0.01 * (1 - math.exp(-29 / 8)) + math.exp(-29 / 8))) - 1, delta=0.05)

    def test_rail_ramp_counts_from_the_later_of_en_and_the_rail(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.make_case(folder, 1, ready_at=11e-6, settle_tau=0.5e-6, start=3e-6, ramp=10e-6)
        found = dict(figures.startup_figures(folder, VDD))
        self.assertAlmostEqual(found["settle_us"], 12 + 0.5 * math.log(100) - 10 * 1.52 / VDD, delta=0.02)
        self.assertAlmostEqual(found["vref_unpowered_ua"], 1.0, delta=1e-6)
        self.assertAlmostEqual(found["vref_peak_ua"], 3.0, delta=1e-6)

    def test_moving_skew_is_judged_on_time_alone(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.make_case(folder, 1, ready_at=11e-6, settle_tau=0.5e-6)
        self.make_case(folder, 2, ready_at=17e-6, settle_tau=0.2e-6)
        (folder / "startup_2.case").write_text("stop 20e-6 rload 26e3 moving 1\n")
        found = figures.startup_figures(folder, VDD)
        self.assertEqual([name for name, _ in found].count("vout_error_mv"), 1)
        self.assertEqual([name for name, _ in found].count("moving_error_mv"), 1)
        readies = [value for name, value in found if name == "ready_us"]
        self.assertAlmostEqual(readies[0], 10.0, delta=0.02)
        self.assertAlmostEqual(readies[1], 16.0, delta=0.02)
        settles = [value for name, value in found if name == "settle_us"]
        self.assertAlmostEqual(settles[1], 16.0, delta=0.02)

    def test_no_ready_gives_no_settling_time(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.make_case(folder, 1, ready_at=1.0, settle_tau=1e-6)
        found = dict(figures.startup_figures(folder, VDD))
        self.assertTrue(math.isnan(found["settle_us"]))

    def test_missing_table_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "startup_1.case").write_text("stop 20e-6 rload 26e3\n")
        with self.assertRaises(figures.FigureError):
            figures.startup_figures(folder, VDD)

    def test_window_outside_the_run_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.make_case(folder, 1, ready_at=11e-6, settle_tau=1e-6)
        (folder / "startup_1.case").write_text("stop 40e-6 rload 26e3\n")
        with self.assertRaises(figures.FigureError):
            figures.startup_figures(folder, VDD)


class TrimTests(unittest.TestCase):
    def make_runs(self, outputs):
        folder = pathlib.Path(tempfile.mkdtemp())
        time = [index * 100e-9 for index in range(201)]
        for skew, (vout, code) in outputs.items():
            write_table(folder / f"trim_{skew}.txt", {"time": time, "v(vout)": [vout] * len(time), **bits(code, len(time))})
            (folder / f"trim_{skew}.case").write_text(f"skew {skew} stop 20e-6\n")
        return folder

    def test_worst_skew_in_either_order(self):
        for up, down in ((1.3012, 1.3005), (1.3015, 1.3008)):
            folder = self.make_runs({"0": (1.3010, 31), "5e-3": (up, 47), "-5e-3": (down, 15)})
            found = dict(figures.trim_figures(folder, VDD))
            self.assertAlmostEqual(found["trim_skew_mv"], max(abs(up - 1.3010), abs(down - 1.3010)) * 1000, delta=1e-6)

    def test_step_and_range(self):
        folder = self.make_runs({"0": (1.3, 31), "5e-3": (1.3, 47), "-5e-3": (1.3, 15)})
        found = dict(figures.trim_figures(folder, VDD))
        self.assertAlmostEqual(found["trim_step_mv"], 10 / 32, delta=1e-9)
        self.assertAlmostEqual(found["trim_range_mv"], 10 / 32 * 31.5, delta=1e-9)

    def test_clipped_code_gives_no_step(self):
        folder = self.make_runs({"0": (1.3, 40), "5e-3": (1.3, 63), "-5e-3": (1.3, 20)})
        found = dict(figures.trim_figures(folder, VDD))
        self.assertTrue(math.isnan(found["trim_step_mv"]))

    def test_comparator_and_late_reference_against_the_same_skew(self):
        folder = self.make_runs({"0": (1.3010, 31), "5e-3": (1.3012, 47), "-5e-3": (1.3005, 15)})
        time = [index * 100e-9 for index in range(201)]
        for run, (words, vout) in enumerate((("shift 1", 1.3015), ("shift -1", 1.3010), ("late 1", 1.3020))):
            write_table(folder / f"trim_{run + 3}.txt", {"time": time, "v(vout)": [vout] * len(time), **bits(47, len(time))})
            (folder / f"trim_{run + 3}.case").write_text(f"skew 5e-3 {words} stop 20e-6\n")
        found = dict(figures.trim_figures(folder, VDD))
        self.assertAlmostEqual(found["comparator_shift_mv"], 0.3, delta=1e-6)
        self.assertAlmostEqual(found["late_reference_mv"], 0.8, delta=1e-6)
        self.assertAlmostEqual(found["trim_skew_mv"], 0.5, delta=1e-6)

    def stepped_run(self, folder, name, skew, levels, code, loads="load1 3e-4 end1 24e-6 load2 1e-3 end2 28e-6 load3 5e-3 end3 32e-6"):
        """A run at 50 uA until 20 us, then three plateaus, each with a 10 mV transient in its first microsecond."""
        time = [index * 100e-9 for index in range(321)]
        vout = []
        for moment in time:
            plateau = min(3, max(0, int((moment - 20e-6) // 4e-6) + 1)) if moment >= 20e-6 else 0
            start = 20e-6 + 4e-6 * (plateau - 1)
            kick = 0.01 if plateau and moment - start < 1e-6 else 0.0
            vout.append(levels[plateau] - kick)
        write_table(folder / f"trim_{name}.txt", {"time": time, "v(vout)": vout, **bits(code, len(time))})
        (folder / f"trim_{name}.case").write_text(f"skew {skew} light 20e-6 {loads} stop 32e-6\n")

    def test_load_plateaus_against_the_run_as_drawn(self):
        folder = self.make_runs({"-8e-3": (1.3005, 57)})
        self.stepped_run(folder, "0", 0, (1.3010, 1.3000, 1.2990, 1.2970), 31)
        self.stepped_run(folder, "5e-3", 5e-3, (1.3012, 1.3003, 1.2998, 1.2982), 47)
        found = dict(figures.trim_figures(folder, VDD))
        self.assertAlmostEqual(found["skew_0p3ma_mv"], 0.3, delta=1e-6)
        self.assertAlmostEqual(found["skew_1ma_mv"], 0.8, delta=1e-6)
        self.assertAlmostEqual(found["skew_5ma_mv"], 1.2, delta=1e-6)
        self.assertAlmostEqual(found["trim_skew_mv"], 0.5, delta=1e-6)
        self.assertAlmostEqual(found["trim_step_mv"], 13 / 10, delta=1e-9)

    def test_plateaus_that_differ_fail(self):
        folder = self.make_runs({"-8e-3": (1.3005, 57)})
        self.stepped_run(folder, "0", 0, (1.3010, 1.3000, 1.2990, 1.2970), 31)
        self.stepped_run(folder, "5e-3", 5e-3, (1.3012, 1.3003, 1.2998, 1.2982), 47, loads="load1 3e-4 end1 24e-6 load2 2e-3 end2 28e-6")
        with self.assertRaises(figures.FigureError):
            figures.trim_figures(folder, VDD)

    def test_load_labels(self):
        self.assertEqual([figures.load_label(load) for load in (3e-4, 1e-3, 5e-3)], ["0p3ma", "1ma", "5ma"])

    def test_missing_run_as_drawn_fails(self):
        folder = self.make_runs({"1e-3": (1.3, 31), "5e-3": (1.3, 47), "-5e-3": (1.3, 15)})
        with self.assertRaises(figures.FigureError):
            figures.trim_figures(folder, VDD)


class AccuracyTests(unittest.TestCase):
    def make_run(self, levels, case=None):
        folder = pathlib.Path(tempfile.mkdtemp())
        time = [index * 100e-9 for index in range(481)]
        vout = [levels[min(int(moment / 4e-6 - 1e-9) - 4, 7)] if moment >= 16e-6 else 0.0 for moment in time]
        ready = [VDD if moment > 10e-6 else 0.0 for moment in time]
        write_table(folder / "accuracy.txt", {"time": time, "v(vout)": vout, **bits(21, len(time)), "v(ready)": ready})
        windows = [f"window {end - 1}e-6 {end}e-6 {'trimmed' if end <= 32 else 'untrimmed'}" for end in range(20, 49, 4)]
        (folder / "accuracy.case").write_text(case if case is not None else "\n".join(windows + ["code 30e-6"]) + "\n")
        return folder

    def test_worst_plateau_in_either_order(self):
        for trimmed in ((1.301, 1.297, 1.302, 1.3005), (1.3005, 1.302, 1.297, 1.301)):
            levels = trimmed + (1.304, 1.299, 1.305, 1.3)
            found = dict(figures.accuracy_figures(self.make_run(levels), VDD))
            self.assertAlmostEqual(found["vout_error_mv"], 3.0, delta=1e-6)
            self.assertAlmostEqual(found["untrimmed_error_mv"], 5.0, delta=1e-6)
            self.assertEqual(found["trim_code"], 21)
            self.assertAlmostEqual(found["ready_us"], 10.1, delta=0.11)

    def test_garbled_case_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.accuracy_figures(self.make_run((1.3,) * 8, case="window 19e-6 trimmed\ncode 30e-6\n"), VDD)

    def test_case_without_untrimmed_windows_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.accuracy_figures(self.make_run((1.3,) * 8, case="window 19e-6 20e-6 trimmed\ncode 30e-6\n"), VDD)


class CommandTests(unittest.TestCase):
    def test_empty_folder_exits_non_zero(self):
        folder = tempfile.mkdtemp()
        os.environ["SIGNOFF_VDD"] = str(VDD)
        with contextlib.redirect_stderr(io.StringIO()):
            for bench in figures.BENCHES:
                self.assertEqual(figures.main(["figures.py", bench, folder]), 1, bench)

    def test_prints_name_equals_number(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        grid = decade_grid(100, 1e9)
        vfb, vsense, iprobe, _ = two_pole_loop(grid)
        write_table(folder / "loop_1m.txt", {"frequency": grid, "vfb": vfb, "vsense": vsense, "iprobe": iprobe})
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(figures.main(["figures.py", "loop", str(folder)]), 0)
        names = [line.split(" = ")[0] for line in output.getvalue().splitlines()]
        self.assertEqual(names, ["gain_db", "ugf_hz", "pm_deg"])


if __name__ == "__main__":
    unittest.main()
