import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "pulses.py")
CASES = os.path.join(ROOT, "tests", "cases")

VDD = 0.9
STEP = 0.05  # ns
STOP = 60.0  # ns
EDGE = 0.1  # ns


# SYNTHETIC ARRAY RUN
# Two writes (wordline enable at 4 to 8 ns and 24 to 28 ns, entries 3 and 9)
# and two searches (searchline enable at 14 to 16 ns and 34 to 36 ns, bit 5
# on SL and bit 11 on SLB).

def pulse(time, start, stop, height=VDD):
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((stop - time) / EDGE, 0, 1)
    return height * np.minimum(rise, fall)


class Run:
    def __init__(self, vdd=VDD):
        self.vdd = vdd
        self.time = np.arange(0, STOP + STEP / 2, STEP)
        self.signals = {name: np.zeros_like(self.time) for name in self.names()}
        self.add("wl_en", 4, 8)
        self.add("wl_en", 24, 28)
        self.add("wl3", 4.2, 8.2)
        self.add("wl9", 24.2, 28.2)
        self.add("sl_en", 14, 16)
        self.add("sl_en", 34, 36)
        self.add("sl5", 14.2, 16.2)
        self.add("slb11", 34.2, 36.2)

    @staticmethod
    def names():
        names = ["wl_en", "sl_en"] + [f"wl{entry}" for entry in range(16)]
        return names + [f"{kind}{bit}" for kind in ("sl", "slb") for bit in range(16)]

    def add(self, name, start, stop, height=None):
        height = self.vdd if height is None else height
        self.signals[name] = np.maximum(self.signals[name], pulse(self.time, start, stop, height))

    def write(self, path, drop=None):
        names = [name for name in self.names() if name != drop]
        columns = [self.time * 1e-9] + [self.signals[name] for name in names]
        header = "time " + " ".join(f"v(xmacro.xcore.{name})" for name in names)
        np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.6e")


def measure(path, vdd=VDD, after=None, windows=None):
    command = [sys.executable, SCRIPT, path, "--vdd", str(vdd)]
    if after is not None:
        command += ["--after", str(after)]
    if windows is not None:
        command += ["--windows", windows]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


class TestPulses(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "pulses.txt")
        self.run = Run()

    def tearDown(self):
        self.folder.cleanup()

    def measured(self):
        self.run.write(self.path)
        result, figures = measure(self.path)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def test_clean_run(self):
        figures = self.measured()
        self.assertEqual(figures, {"stray_wl_pulses": 0, "stray_sl_pulses": 0,
                                   "wl_windows": 2, "sl_windows": 2})

    def test_wordline_outside_a_write(self):
        self.run.add("wl7", 15, 15.3)
        self.assertEqual(self.measured()["stray_wl_pulses"], 1)

    def test_second_wordline_in_a_write(self):
        self.run.add("wl4", 5, 5.4)
        self.run.add("wl10", 25, 25.4)
        self.run.add("wl11", 25, 25.4)
        self.assertEqual(self.measured()["stray_wl_pulses"], 3)

    def test_searchline_outside_evaluation(self):
        self.run.add("slb2", 6, 6.3)
        self.run.add("sl15", 44, 44.5)
        figures = self.measured()
        self.assertEqual(figures["stray_sl_pulses"], 2)
        self.assertEqual(figures["stray_wl_pulses"], 0)

    def test_glitch_below_the_level_is_no_pulse(self):
        # 0.15 VDD passes under the 0.2 VDD level, and twice that does not.
        self.run.add("sl3", 44, 44.5, height=0.15 * VDD)
        self.assertEqual(self.measured()["stray_sl_pulses"], 0)
        self.run.add("sl3", 50, 50.5, height=0.30 * VDD)
        self.assertEqual(self.measured()["stray_sl_pulses"], 1)

    def test_supply_scales_the_level(self):
        # A 0.27 V glitch is a pulse at 0.9 V but not at 1.8 V.
        for vdd, expected in ((VDD, 1), (2 * VDD, 0)):
            run = Run(vdd)
            run.add("wl2", 44, 44.5, height=0.27)
            run.write(self.path)
            result, figures = measure(self.path, vdd)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figures["stray_wl_pulses"], expected)

    def test_pulses_before_reset_ends_are_left_out(self):
        # A power-up window with a wordline in it at 1 ns, and a stray
        # searchline at 2.5 ns: both count from 0 s, neither from 3 ns.
        self.run.add("wl_en", 1.0, 1.4)
        self.run.add("wl5", 1.0, 1.4)
        self.run.add("sl9", 2.5, 2.8)
        self.run.write(self.path)
        _, early = measure(self.path)
        _, late = measure(self.path, after=3e-9)
        self.assertEqual((early["wl_windows"], early["stray_sl_pulses"]), (3, 1))
        self.assertEqual((late["wl_windows"], late["stray_sl_pulses"], late["stray_wl_pulses"]), (2, 0, 0))

    def test_start_past_the_end_fails(self):
        self.run.write(self.path)
        result, _ = measure(self.path, after=1e-6)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_column_fails(self):
        self.run.write(self.path, drop="slb7")
        result, _ = measure(self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("slb7", result.stderr)

    def test_no_enable_window_fails(self):
        self.run.signals["sl_en"][:] = 0
        self.run.write(self.path)
        result, _ = measure(self.path)
        self.assertNotEqual(result.returncode, 0)

    def test_expected_windows(self):
        self.run.write(self.path)
        result, figures = measure(self.path, windows="2,2")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual((figures["wl_windows"], figures["sl_windows"]), (2, 2))

    def test_part_without_searches(self):
        # A part of the array program may hold writes alone.
        self.run.signals["sl_en"][:] = 0
        self.run.signals["sl5"][:] = 0
        self.run.signals["slb11"][:] = 0
        self.run.write(self.path)
        result, figures = measure(self.path, windows="2,0")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual((figures["wl_windows"], figures["sl_windows"]), (2, 0))

    def test_window_count_unlike_expected_fails(self):
        # One window short and one too many, and the counts swapped.
        self.run.write(self.path)
        for windows in ("2,1", "3,2", "1,2"):
            result, _ = measure(self.path, windows=windows)
            self.assertNotEqual(result.returncode, 0, windows)
            self.assertIn("expected", result.stderr)

    def test_garbled_window_count_fails(self):
        self.run.write(self.path)
        for windows in ("2", "2,x", "-1,2"):
            result, _ = measure(self.path, windows=windows)
            self.assertNotEqual(result.returncode, 0, windows)

    def test_cut_off_file_fails(self):
        result, _ = measure(os.path.join(CASES, "pulses_cut_off.txt"))
        self.assertNotEqual(result.returncode, 0)

    def test_missing_file_fails(self):
        result, _ = measure(os.path.join(self.folder.name, "absent.txt"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
