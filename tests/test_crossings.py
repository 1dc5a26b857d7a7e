import fcntl
import os
import subprocess
import sys
import tempfile
import threading
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings  # noqa: E402

# SIGNOFF SIM OUTPUT
# Lines in the form that signoff sim printed for a margins run of two samples.

MARGINS_LOG = """$ signoff sim crossings/tobra_tag_crossings.toml margins --corner ss_cold_cap_wcs
margins ss_cold_cap_wcs range_fast=0 temp=-40.0 vdd=0.9 mismatch: vbl_assist_v=-0.16953..-0.16908(sigma 0.000318), vbl_write_v=-0.065542..-0.056867(sigma 0.00613), wsnm_v=0.42151..0.43294(sigma 0.00808), hold_snm_v=0.38542..0.4005(sigma 0.0107)
row write_margin, {write}: 0.0189196 (at most 0.166666) at ss_cold_cap_wcs temp=-40.0 vdd=0.9, sigma/mean of 2 samples
row assist_level, {assist}: -0.1690831 V (at most -0.1) at ss_cold_cap_wcs temp=-40.0 vdd=0.9 sample 2; 2 values from -0.16953 to -0.16908
row assist_depth, met on the schematic: -0.1695326 V (at least -0.3) at ss_cold_cap_wcs range_fast=0 temp=-40.0 vdd=0.9 sample 1
Not a sign-off. Schematic of sg13g2_buf_1, wl_driver, write_driver; runs in build/crossings/x/spec
crossings: exit {code}
"""

ARRAY_LOG = """$ signoff sim crossings/tobra_tag_crossings.toml array --corner ss_cold
array ss_cold range_fast=0 temp=-40.0 vdd=0.9: errors=3, stray_wl_pulses=0, stray_sl_pulses=2
row function_typical, missed on the schematic: 3 (at most 0) at ss_cold range_fast=0 temp=-40.0 vdd=0.9
row quiet_wordlines, met on the schematic: 0 (at most 0) at ss_cold range_fast=0 temp=-40.0 vdd=0.9
row quiet_searchlines, missed on the schematic: 2 (at most 0) at ss_cold range_fast=0 temp=-40.0 vdd=0.9
crossings: exit 0
"""


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = self.scratch.name
        self.margins = crossings.Case(crossings.MACRO, "margins", "ss_cold_cap_wcs", 0.9, -40, 0, 2,
                                      ("write_margin", "assist_level"), ("vbl_assist_v", "wsnm_v"))
        self.array = crossings.Case(crossings.MACRO, "array", "ss_cold", 0.9, -40, 0,
                                    rows=crossings.ARRAY_ROWS, figures=crossings.ARRAY_FIGURES)

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, case, text):
        with open(crossings.log_path(case, self.root), "w") as handle:
            handle.write(text)

    def margins_log(self, write="met on the schematic", assist="met on the schematic", code=0):
        return MARGINS_LOG.format(write=write, assist=assist, code=code)


class TestCollect(Folder):
    def test_known_figures(self):
        self.write(self.margins, self.margins_log())
        figures, rows = crossings.collect(self.margins, self.root)
        self.assertEqual(figures["vbl_assist_v"], (-0.16953, -0.16908))
        self.assertEqual(figures["hold_snm_v"], (0.38542, 0.4005))
        self.assertEqual(sorted(rows), ["assist_level", "write_margin"])
        self.assertEqual(rows["write_margin"][0], "met")

    def test_single_run(self):
        self.write(self.array, ARRAY_LOG)
        figures, rows = crossings.collect(self.array, self.root)
        self.assertEqual(figures["errors"], (3.0, 3.0))
        self.assertEqual(figures["stray_sl_pulses"], (2.0, 2.0))
        verdict, detail, _ = crossings.outcome(self.array, self.root)
        self.assertEqual(verdict, "missed")
        self.assertEqual(detail, "function_typical, quiet_searchlines")

    def test_table(self):
        self.write(self.margins, self.margins_log(assist="missed on the schematic"))
        line = crossings.table([self.margins, self.array], self.root).splitlines()[3]
        self.assertIn("vbl_assist_v=-0.1695..-0.1691", line)
        self.assertIn("missed (assist_level)", line)
        self.assertIn("not run", crossings.table([self.array], self.root))

    def test_command(self):
        command = self.margins.command("build/crossings")
        self.assertEqual(command[:4], ["signoff", "sim", crossings.MACRO, "margins"])
        self.assertIn("range_fast=0", command)
        self.assertEqual(command[command.index("--samples") + 1], "2")
        self.assertEqual(command[command.index("-j") + 1], "1")


class TestVerdict(Folder):
    # One row missed makes the case missed, whichever row it is.

    def test_first_row_missed(self):
        self.write(self.margins, self.margins_log(write="missed on the schematic"))
        self.assertEqual(crossings.outcome(self.margins, self.root)[:2], ("missed", "write_margin"))

    def test_second_row_missed(self):
        self.write(self.margins, self.margins_log(assist="missed on the schematic"))
        self.assertEqual(crossings.outcome(self.margins, self.root)[:2], ("missed", "assist_level"))

    def test_all_met(self):
        self.write(self.margins, self.margins_log())
        self.assertEqual(crossings.outcome(self.margins, self.root)[:2], ("met", ""))

    def test_not_measured(self):
        self.write(self.margins, self.margins_log(assist="not measured"))
        self.assertEqual(crossings.outcome(self.margins, self.root)[:2], ("missed", "assist_level"))


class TestClaim(Folder):
    def mark(self, owner):
        with open(f"{self.root}/{self.array.name}.claim", "w") as handle:
            handle.write(owner)

    def test_live_owner(self):
        self.mark(str(os.getppid()))
        self.assertFalse(crossings.claim(self.array, self.root))

    def test_stale_owner(self):
        self.mark("4194999")
        self.assertTrue(crossings.claim(self.array, self.root))

    def test_garbled_mark(self):
        self.mark("x")
        self.assertTrue(crossings.claim(self.array, self.root))

    def test_again_keeps_a_running_case(self):
        self.write(self.array, "$ signoff sim ...\n")
        self.mark(str(os.getppid()))
        crossings.run_all([self.array], self.root, again=True, lanes=1)
        self.assertTrue(os.path.exists(crossings.log_path(self.array, self.root)))

    def test_finished_case_is_not_run(self):
        self.write(self.array, ARRAY_LOG)
        self.assertEqual(crossings.simulate(self.array, self.root)[1], "finished by another driver")


class TestCases(unittest.TestCase):
    def test_whole_macro_at_every_corner_below_the_fast_range(self):
        chosen = [case for case in crossings.cases() if case.bench == "array" and case.vdd == 0.99]
        self.assertEqual(sorted(case.corner for case in chosen), sorted(crossings.CORNERS))
        for case in chosen:
            self.assertEqual((case.temp, case.range_fast), (27, 0))
            self.assertIn("range_fast=0", case.command("build/crossings"))
            self.assertEqual(case.rows, crossings.ARRAY_ROWS)

    def test_names_are_unique(self):
        names = [case.name for case in crossings.cases()]
        self.assertEqual(len(names), len(set(names)))


class TestLanes(Folder):
    def hold(self, path):
        handle = open(path, "a")
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        self.addCleanup(handle.close)
        return handle

    def free_lanes(self, folder):
        free = []
        for name in sorted(os.listdir(folder)):
            with open(os.path.join(folder, name), "a") as handle:
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    free.append(name)
                except BlockingIOError:
                    pass
        return free

    def test_folder_holds_one_file_a_lane(self):
        folder = crossings.lane_folder(self.root, 3)
        self.assertEqual(sorted(os.listdir(folder)), ["lane1", "lane2", "lane3"])

    def test_held_lane_is_passed_over(self):
        folder = crossings.lane_folder(self.root, 2)
        self.hold(os.path.join(folder, "lane1"))
        with crossings.lane(folder) as path:
            self.assertEqual(os.path.basename(path), "lane2")
            self.assertEqual(self.free_lanes(folder), [])
        self.assertEqual(self.free_lanes(folder), ["lane2"])

    def test_waits_for_a_free_lane(self):
        folder = crossings.lane_folder(self.root, 1)
        handle = self.hold(os.path.join(folder, "lane1"))
        timer = threading.Timer(0.2, handle.close)
        timer.start()
        with crossings.lane(folder, pause=0.05) as path:
            self.assertEqual(os.path.basename(path), "lane1")
        timer.join()

    def test_no_lane_files_fails(self):
        with self.assertRaisesRegex(crossings.CrossingError, "no lane files"):
            with crossings.lane(self.root):
                pass

    def run_case(self, case):
        folder = crossings.lane_folder(self.root, 2)
        seen = {}

        def fake_run(command, stdout, stderr, env):
            seen["lanes"] = env.get("ARRAY_LANES")
            seen["free"] = self.free_lanes(folder)
            return subprocess.CompletedProcess(command, 0)

        with mock.patch.object(crossings.subprocess, "run", fake_run):
            crossings.simulate(case, self.root, folder)
        return folder, seen

    def test_split_bench_leaves_the_lanes_to_its_parts(self):
        folder, seen = self.run_case(self.array)
        self.assertEqual(seen, {"lanes": folder, "free": ["lane1", "lane2"]})

    def test_single_run_holds_a_lane(self):
        folder, seen = self.run_case(self.margins)
        self.assertEqual(seen, {"lanes": folder, "free": ["lane2"]})


class TestBadInput(Folder):
    def test_missing_log(self):
        with self.assertRaisesRegex(crossings.CrossingError, "cannot read"):
            crossings.collect(self.margins, self.root)
        self.assertEqual(crossings.outcome(self.margins, self.root)[0], "not run")

    def test_broken_run(self):
        line = next(line for line in ARRAY_LOG.splitlines() if line.startswith("array "))
        broken = ("array ss_cold range_fast=0.0 temp=-40.0 vdd=0.9: the command of bench array exited with 1: "
                  "timestep too small; see run.log")
        self.write(self.array, ARRAY_LOG.replace(line, broken))
        with self.assertRaisesRegex(crossings.CrossingError, "^broke: timestep too small$"):
            crossings.collect(self.array, self.root)
        self.assertEqual(crossings.outcome(self.array, self.root)[0], "failed to run")

    def test_unfinished(self):
        self.write(self.margins, self.margins_log().split("\nrow ")[0].split("\n")[0] + "\n")
        with self.assertRaisesRegex(crossings.CrossingError, "no line of figures"):
            crossings.collect(self.margins, self.root)
        self.assertEqual(crossings.outcome(self.margins, self.root)[0], "failed to run")

    def test_exit_code_not_taken(self):
        self.write(self.margins, self.margins_log(code=1))
        self.assertEqual(crossings.outcome(self.margins, self.root)[:2], ("met", ""))

    def test_missing_figure(self):
        self.write(self.margins, self.margins_log().replace("wsnm_v=", "wsnm_x="))
        with self.assertRaisesRegex(crossings.CrossingError, "no wsnm_v"):
            crossings.collect(self.margins, self.root)

    def test_garbled_figure(self):
        self.write(self.margins, self.margins_log().replace("wsnm_v=0.42151", "wsnm_v=x0.42151"))
        with self.assertRaisesRegex(crossings.CrossingError, "cannot read the figure"):
            crossings.collect(self.margins, self.root)

    def test_missing_row(self):
        log = "\n".join(line for line in self.margins_log().splitlines() if "row assist_level" not in line)
        self.write(self.margins, log + "\n")
        with self.assertRaisesRegex(crossings.CrossingError, "no verdict on row assist_level"):
            crossings.collect(self.margins, self.root)

    def test_several_conditions(self):
        line = next(line for line in ARRAY_LOG.splitlines() if line.startswith("array "))
        self.write(self.array, ARRAY_LOG.replace(line, line + "\n" + line.replace("vdd=0.9", "vdd=1.2")))
        with self.assertRaisesRegex(crossings.CrossingError, "several conditions"):
            crossings.collect(self.array, self.root)


if __name__ == "__main__":
    unittest.main()
