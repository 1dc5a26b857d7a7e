import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "snm.py")
sys.path.insert(0, os.path.join(ROOT, "measure"))

import snm  # noqa: E402

VDD = 1.2
POINTS = 1201
LOW, HIGH = 0.05, 0.95  # output levels of the step inverters, so stable points lie inside the sweep


# ANALYTIC INVERTERS

def sweep(points=POINTS):
    return np.linspace(0.0, VDD, points)


def step_inverter(threshold, clamp=1.0):
    def transfer(voltage):
        return np.minimum(np.where(voltage < threshold * VDD, HIGH, LOW), clamp) * VDD
    return transfer


def linear_inverter(corner):
    def transfer(voltage):
        return np.interp(voltage, [0, corner * VDD, (1 - corner) * VDD, VDD], [VDD, VDD, 0, 0])
    return transfer


# CASE FILES

def write_curve(path, voltage, response, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write(" v-sweep         v(xcut.out)\n")
        for pair in zip(voltage, response):
            handle.write(" " + "  ".join(f"{value: .8e}" for value in pair) + "\n")


def write_butterfly(folder, prefix, q_to_qb, qb_to_q, header=True):
    voltage = sweep()
    write_curve(os.path.join(folder, f"{prefix}_q.txt"), voltage, q_to_qb(voltage), header)
    write_curve(os.path.join(folder, f"{prefix}_qb.txt"), voltage, qb_to_q(voltage), header)


def run_snm(mode, folder):
    result = subprocess.run([sys.executable, SCRIPT, mode, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


class SnmCase(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def assertClose(self, measured, expected, tolerance=0.01):
        self.assertLessEqual(abs(measured - expected), tolerance * abs(expected),
                             f"measured {measured:.6g}, expected {expected:.6g}")

    def assertFails(self, mode):
        result, _ = run_snm(mode, self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        return result.stderr


# HOLD

class TestHold(SnmCase):
    def test_linear_inverters(self):
        # Corners at a and 1 - a of VDD give a square of side a in each lobe.
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        result, figures = run_snm("hold", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertClose(figures["hold_snm_v"], 0.35 * VDD, 0.002)

    def test_print_format(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        result, _ = run_snm("hold", self.folder)
        self.assertEqual(result.stdout, "hold_snm_v = 0.420000\n")

    def test_without_header(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.3), linear_inverter(0.3), header=False)
        _, figures = run_snm("hold", self.folder)
        self.assertClose(figures["hold_snm_v"], 0.3 * VDD, 0.002)

    def assertLobes(self, q_threshold, qb_threshold, one, zero):
        q_to_qb, qb_to_q = step_inverter(q_threshold), step_inverter(qb_threshold)
        voltage = sweep()
        sides = snm.side_margins((voltage, q_to_qb(voltage)), (voltage, qb_to_q(voltage)), VDD)
        self.assertClose(sides[0], one * VDD)
        self.assertClose(sides[1], zero * VDD)
        write_butterfly(self.folder, "hold", q_to_qb, qb_to_q)
        _, figures = run_snm("hold", self.folder)
        self.assertClose(figures["hold_snm_v"], min(one, zero) * VDD)

    def test_zero_side_smaller(self):
        # Lobe zero spans [LOW, 0.4] x [0.5, HIGH] and lobe one [0.4, HIGH] x [LOW, 0.5].
        self.assertLobes(0.4, 0.5, one=0.45, zero=0.35)

    def test_one_side_smaller(self):
        self.assertLobes(0.7, 0.5, one=0.25, zero=0.45)

    def test_smooth_curves_sampling(self):
        def transfer(voltage):
            return VDD / 2 * (1 - np.tanh(8 * (voltage / VDD - 0.5)))
        margins = []
        for points in (101, 1201):
            voltage = sweep(points)
            margins.append(snm.side_margins((voltage, transfer(voltage)), (voltage, transfer(voltage)), VDD))
        self.assertClose(margins[0][0], margins[1][0], 0.01)
        self.assertClose(margins[1][0], margins[1][1], 0.001)


# WRITE

class TestWrite(SnmCase):
    # A clamp c on one inverter's high level leaves a lobe [0.5, c] wide on
    # the old side, so the old state's square is c - 0.5 with either sign.

    def write_cases(self, clamp_write0, clamp_write1):
        write_butterfly(self.folder, "write0", step_inverter(0.5), step_inverter(0.5, clamp_write0))
        write_butterfly(self.folder, "write1", step_inverter(0.5, clamp_write1), step_inverter(0.5))
        result, figures = run_snm("write", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def test_writable(self):
        figures = self.write_cases(0.3, 0.35)
        self.assertClose(figures["wsnm0_v"], 0.2 * VDD)
        self.assertClose(figures["wsnm1_v"], 0.15 * VDD)
        self.assertClose(figures["wsnm_v"], 0.15 * VDD)

    def test_unwritable(self):
        figures = self.write_cases(0.7, 0.8)
        self.assertClose(figures["wsnm0_v"], -0.2 * VDD)
        self.assertClose(figures["wsnm1_v"], -0.3 * VDD)
        self.assertClose(figures["wsnm_v"], -0.3 * VDD)

    def test_one_direction_unwritable(self):
        figures = self.write_cases(0.25, 0.6)
        self.assertClose(figures["wsnm0_v"], 0.25 * VDD)
        self.assertClose(figures["wsnm1_v"], -0.1 * VDD)
        self.assertClose(figures["wsnm_v"], -0.1 * VDD)
        figures = self.write_cases(0.6, 0.25)
        self.assertClose(figures["wsnm0_v"], -0.1 * VDD)
        self.assertClose(figures["wsnm1_v"], 0.25 * VDD)

    def test_continuous_through_zero(self):
        voltage = sweep()
        for clamp in (0.46, 0.48, 0.5, 0.52, 0.54):
            one, _ = snm.side_margins((voltage, step_inverter(0.5)(voltage)),
                                      (voltage, step_inverter(0.5, clamp)(voltage)), VDD)
            self.assertAlmostEqual(one, (clamp - 0.5) * VDD, delta=0.002 * VDD)


# BOTH

class TestBoth(SnmCase):
    def write_cases(self):
        write_butterfly(self.folder, "write0", step_inverter(0.5), step_inverter(0.5, 0.3))
        write_butterfly(self.folder, "write1", step_inverter(0.5, 0.35), step_inverter(0.5))
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))

    def test_same_figures_as_each_mode(self):
        self.write_cases()
        result, figures = run_snm("both", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sorted(figures), ["hold_snm_v", "wsnm0_v", "wsnm1_v", "wsnm_v"])
        self.assertClose(figures["wsnm_v"], 0.15 * VDD)
        self.assertClose(figures["hold_snm_v"], 0.35 * VDD, 0.002)
        for mode in ("write", "hold"):
            _, alone = run_snm(mode, self.folder)
            for name, value in alone.items():
                self.assertEqual(figures[name], value)

    def test_missing_hold(self):
        self.write_cases()
        os.remove(os.path.join(self.folder, "hold_q.txt"))
        self.assertIn("hold_q", self.assertFails("both"))

    def test_missing_write(self):
        self.write_cases()
        os.remove(os.path.join(self.folder, "write1_qb.txt"))
        self.assertIn("write1_qb", self.assertFails("both"))


# FAILURES

class TestFailures(SnmCase):
    def test_truncated_sweep(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        voltage = np.linspace(0.0, 0.9 * VDD, 200)
        write_curve(os.path.join(self.folder, "hold_qb.txt"), voltage, linear_inverter(0.35)(voltage))
        self.assertIn("sweep", self.assertFails("hold"))

    def test_late_start(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        voltage = np.linspace(0.05 * VDD, VDD, 200)
        write_curve(os.path.join(self.folder, "hold_q.txt"), voltage, linear_inverter(0.35)(voltage))
        self.assertIn("sweep", self.assertFails("hold"))

    def test_non_monotonic(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        voltage = sweep()
        bump = 0.05 * VDD * np.exp(-((voltage - 0.8 * VDD) / (0.02 * VDD)) ** 2)
        write_curve(os.path.join(self.folder, "hold_q.txt"), voltage, linear_inverter(0.35)(voltage) + bump)
        self.assertIn("monotonic", self.assertFails("hold"))

    def test_below_ground_recovery(self):
        # A boosted bitline takes the low node below ground, and it climbs back
        # towards VSS as the sweep goes on. That part lies outside the rails.
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        voltage = sweep()
        dip = np.interp(voltage, [0, 0.6 * VDD, 0.7 * VDD, VDD], [0, 0, -0.15, -0.05])
        write_curve(os.path.join(self.folder, "hold_q.txt"), voltage, linear_inverter(0.35)(voltage) + dip)
        result, figures = run_snm("hold", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertClose(figures["hold_snm_v"], 0.35 * VDD, 0.002)

    def test_missing_file(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        os.remove(os.path.join(self.folder, "hold_qb.txt"))
        self.assertFails("hold")

    def test_missing_write_direction(self):
        write_butterfly(self.folder, "write0", step_inverter(0.5), step_inverter(0.5, 0.3))
        self.assertFails("write")

    def test_garbled_file(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        with open(os.path.join(self.folder, "hold_q.txt"), "a") as handle:
            handle.write(" 1.2e+00  garbage\n")
        self.assertFails("hold")

    def test_cut_off_butterfly(self):
        self.folder = os.path.join(ROOT, "tests", "cases", "hold_cut_off")
        self.assertIn("columns", self.assertFails("hold"))

    def test_wrong_column_count(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        voltage = sweep()
        np.savetxt(os.path.join(self.folder, "hold_q.txt"), np.column_stack([voltage, voltage, voltage]))
        self.assertFails("hold")

    def test_too_few_points(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        voltage = sweep(10)
        write_curve(os.path.join(self.folder, "hold_q.txt"), voltage, linear_inverter(0.35)(voltage))
        self.assertFails("hold")

    def test_not_a_number(self):
        write_butterfly(self.folder, "hold", linear_inverter(0.35), linear_inverter(0.35))
        voltage = sweep()
        response = linear_inverter(0.35)(voltage)
        response[600] = np.nan
        write_curve(os.path.join(self.folder, "hold_q.txt"), voltage, response)
        self.assertFails("hold")


if __name__ == "__main__":
    unittest.main()
