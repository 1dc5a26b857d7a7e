import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import sweep_boost  # noqa: E402


def write_sample(folder, assist, write, wsnm, hold, garble=None):
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: * run at sf, 0.9 v, -40 c\n")
        handle.write("t_plate             =  5.726500e-09\n")
        handle.write(f"vbl_assist_v        =  {assist:.6e}\n")
        handle.write(f"vbl_write_v         =  {write:.6e}\n")
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(f"wsnm_v = {wsnm:.6f}\nwsnm0_v = 0.5\nwsnm1_v = {wsnm:.6f}\nhold_snm_v = {hold:.6f}\n")
    if garble:
        path = os.path.join(folder, garble[0])
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace(garble[1], garble[2]))


class SweepCase(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = self.scratch.name
        self.run = sweep_boost.Run("sf_cold", 0.9, -40, 0, 1.6)
        self.samples = os.path.join(self.root, self.run.name, "spec", "margins")
        self.saved = sweep_boost.SAMPLES
        sweep_boost.SAMPLES = 4

    def tearDown(self):
        sweep_boost.SAMPLES = self.saved
        self.scratch.cleanup()

    def write_run(self, count=4, garble=None):
        for index in range(count):
            write_sample(os.path.join(self.samples, f"sf_cold_sample_{index + 1}"),
                         assist=-0.150 + 0.002 * index, write=-0.040, wsnm=0.40 + 0.01 * index,
                         hold=0.38 - 0.02 * index, garble=garble if index == 2 else None)


class TestCollect(SweepCase):
    def test_known_statistics(self):
        self.write_run()
        summary = sweep_boost.collect(self.run, self.root)
        wsnm = np.array([0.40, 0.41, 0.42, 0.43])
        self.assertAlmostEqual(summary["wsnm_v"]["mean"], 0.415, places=6)
        self.assertAlmostEqual(summary["wsnm_v"]["sigma"], wsnm.std(ddof=1), places=6)
        self.assertAlmostEqual(summary["wsnm_v"]["ratio"], 0.415 / wsnm.std(ddof=1), places=3)
        self.assertAlmostEqual(summary["hold_snm_v"]["least"], 0.32, places=6)
        self.assertAlmostEqual(summary["vbl_assist_v"]["greatest"], -0.144, places=6)
        self.assertAlmostEqual(summary["vbl_write_v"]["mean"], -0.040, places=6)

    def test_area(self):
        self.assertAlmostEqual(self.run.area_um2, 2.56, places=6)

    def test_missing_sample(self):
        self.write_run(count=3)
        with self.assertRaisesRegex(sweep_boost.SweepError, "3 samples"):
            sweep_boost.collect(self.run, self.root)

    def test_missing_figure(self):
        self.write_run(garble=("run.log", "vbl_write_v", "vbl_other"))
        with self.assertRaisesRegex(sweep_boost.SweepError, "vbl_write_v"):
            sweep_boost.collect(self.run, self.root)

    def test_garbled_value(self):
        self.write_run(garble=("post.log", "hold_snm_v = 0.3", "hold_snm_v = x0.3"))
        with self.assertRaisesRegex(sweep_boost.SweepError, "hold_snm_v"):
            sweep_boost.collect(self.run, self.root)

    def test_missing_log(self):
        self.write_run()
        os.remove(os.path.join(self.samples, "sf_cold_sample_2", "post.log"))
        with self.assertRaisesRegex(sweep_boost.SweepError, "post.log"):
            sweep_boost.collect(self.run, self.root)


class TestWorstLevel(unittest.TestCase):
    # At 0.9 V the shallowest sample is worst, at 1.08 V the deepest.

    def level_cell(self, vdd, levels):
        run = sweep_boost.Run("ff_hot", vdd, 125, 0, 1.6)
        values = {name: np.array([0.4, 0.41]) for name in sweep_boost.FIGURES}
        values["vbl_assist_v"] = np.array(levels)
        table = sweep_boost.size_table([(run, sweep_boost.summarize(values))])
        return table.splitlines()[3].split()[4]

    def test_low_supply(self):
        self.assertEqual(self.level_cell(0.9, [-0.150, -0.120]), "-120")
        self.assertEqual(self.level_cell(0.9, [-0.120, -0.150]), "-120")

    def test_top_of_range(self):
        self.assertEqual(self.level_cell(1.08, [-0.250, -0.200]), "-250")
        self.assertEqual(self.level_cell(1.08, [-0.200, -0.250]), "-250")


if __name__ == "__main__":
    unittest.main()
