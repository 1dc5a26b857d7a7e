import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "worst_miss.py")
sys.path.insert(0, os.path.join(ROOT, "measure"))

import worst_miss  # noqa: E402

VDD = 1.08
RAMP = 0.04  # ns
LINE_DELAY = 0.15  # ns from sl_en at the stage input to the searchline at VDD/2
EVALUATE = 0.8  # ns from the searchline edge to miss15
CASES = """\
# name  idle  entries 15, 14, 1, 0  keys
plain   0  0F0F 5555 AAAA 5555  0F0F 0F0E
series  3  0000 0000 0000 0000  0000 0001 0000 0100
bitone  0  0F0F 5555 AAAA 5555  0F0F 0F0D
"""
MIDDLES = {"xcell_15_1.n_q": 0.30, "xcell_15_1.n_qb": 0.70, "xcell_15_2.n_q": 0.35, "xcell_15_2.n_qb": 0.75}


# SYNTHETIC RUN
# Every searchline pair and sense output follows the plan of the bench: the
# line of each key bit rises after sl_en and falls at the strobe, and a
# sense output rises after the line edge wherever its entry misses.

def ramp_trace(events, stop):
    points = [(0.0, 0.0)]
    for time, level in sorted(events):
        points += [(time - RAMP / 2, points[-1][1]), (time + RAMP / 2, level)]
    points.append((stop, points[-1][1]))
    return np.array(points)


def build(case, evaluations, swap_lines=False, late_miss=None):
    idle, words, keys = worst_miss.read_cases_text(CASES)[case]
    searches = worst_miss.plan(idle, words, keys, fast=True)
    stop = searches[-1]["strobe"] + 2.0
    events = {f"{kind}{bit}": [] for kind in ("sl", "slb") for bit in range(16)}
    events.update({f"miss{entry}": [] for entry in worst_miss.ENTRIES})

    timed = 0
    for search in searches:
        edge = search["enable"] + LINE_DELAY
        for bit in range(16):
            kind = "sl" if search["key"] >> bit & 1 else "slb"
            if swap_lines:
                kind = "slb" if kind == "sl" else "sl"
            events[f"{kind}{bit}"] += [(edge, VDD), (search["strobe"] + 0.1, 0.0)]
        for entry, expected in search["expected"].items():
            if not expected:
                continue
            settle = edge + 0.3
            if entry == 15 and search["bit"] is not None:
                settle = edge + evaluations[timed]
                timed += 1
            if late_miss == entry:
                settle = search["strobe"] + 0.2
            events[f"miss{entry}"] += [(settle, VDD), (search["strobe"] + 0.4, 0.0)]

    traces = {name: ramp_trace(points, stop) for name, points in events.items()}
    grid = np.unique(np.concatenate([trace[:, 0] for trace in traces.values()] + [np.arange(0, stop, 0.01)]))
    signals = {name: np.interp(grid, trace[:, 0], trace[:, 1]) for name, trace in traces.items()}
    signals.update({name: np.full_like(grid, level) for name, level in MIDDLES.items()})
    return grid * 1e-9, signals


def write_waveform(path, time, signals, drop=()):
    names = [name for name in signals if name not in drop]
    header = " ".join(["time"] + [f"v(xcore.{name})" for name in names])
    data = np.column_stack([time] + [signals[name] for name in names])
    np.savetxt(path, data, fmt="% .10e", header=header, comments="")


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


class WorstMissCase(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.cases = self.path("cases.txt")
        self.wave = self.path("wave.txt")
        self.write(self.cases, CASES)

    def tearDown(self):
        self.scratch.cleanup()

    def path(self, name):
        return os.path.join(self.scratch.name, name)

    def write(self, path, text):
        with open(path, "w") as handle:
            handle.write(text)

    def call(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def measure(self, case="plain"):
        result = self.call("measure", self.cases, case, "--vdd", str(VDD), "--wave", self.wave)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures_of(result.stdout)

    def assertFails(self, *arguments):
        result = self.call(*arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        return result.stderr


# MEASUREMENT

class TestMeasure(WorstMissCase):
    def test_known_delay(self):
        time, signals = build("plain", [EVALUATE])
        write_waveform(self.wave, time, signals)
        figures = self.measure()
        self.assertAlmostEqual(figures["t_evaluate_plain_bit0_ns"], EVALUATE, delta=1e-3)
        self.assertEqual(figures["errors_plain"], 0)

    def test_middle_node_side(self):
        # Bit 1 stores 1 in 0F0F and 0 in 0000, and with bit 1 missed the
        # node is read in bit 2.
        time, signals = build("plain", [EVALUATE])
        write_waveform(self.wave, time, signals)
        self.assertAlmostEqual(self.measure()["v_middle_plain_bit0_v"], 0.30, delta=1e-6)
        time, signals = build("series", [0.9, 0.6])
        write_waveform(self.wave, time, signals)
        self.assertAlmostEqual(self.measure("series")["v_middle_series_bit8_v"], 0.70, delta=1e-6)
        time, signals = build("bitone", [EVALUATE])
        write_waveform(self.wave, time, signals)
        self.assertAlmostEqual(self.measure("bitone")["v_middle_bitone_bit1_v"], 0.35, delta=1e-6)

    def test_series_in_order(self):
        time, signals = build("series", [0.9, 0.6])
        write_waveform(self.wave, time, signals)
        figures = self.measure("series")
        self.assertAlmostEqual(figures["t_evaluate_series_bit0_ns"], 0.9, delta=1e-3)
        self.assertAlmostEqual(figures["t_evaluate_series_bit8_ns"], 0.6, delta=1e-3)

    def test_swapped_lines(self):
        # Stored 1 and searched for 0, bit 0 must be timed from slb0, which
        # never rises here.
        time, signals = build("plain", [EVALUATE], swap_lines=True)
        write_waveform(self.wave, time, signals)
        self.assertIn("no rise of slb0", self.assertFails("measure", self.cases, "plain", "--vdd", str(VDD),
                                                 "--wave", self.wave))

    def test_late_neighbour_counts(self):
        # Entry 14 misses in both searches and settles after both strobes
        time, signals = build("plain", [EVALUATE], late_miss=14)
        write_waveform(self.wave, time, signals)
        self.assertEqual(self.measure()["errors_plain"], 2)

    def test_missing_column(self):
        time, signals = build("plain", [EVALUATE])
        write_waveform(self.wave, time, signals, drop=("slb0", "xcell_15_2.n_qb"))
        self.assertIn("slb0, xcell_15_2.n_qb", self.assertFails("measure", self.cases, "plain", "--vdd", str(VDD),
                                               "--wave", self.wave))

    def test_cut_off_run(self):
        time, signals = build("series", [0.9, 0.6])
        keep = time < 20e-9
        write_waveform(self.wave, time[keep], {name: trace[keep] for name, trace in signals.items()})
        self.assertIn("stops", self.assertFails("measure", self.cases, "series", "--vdd", str(VDD),
                                                "--wave", self.wave))

    def test_missing_waveform(self):
        self.assertFails("measure", self.cases, "plain", "--vdd", str(VDD), "--wave", self.wave)


# CASES AND STIMULUS

class TestCases(WorstMissCase):
    def test_not_a_miss(self):
        self.write(self.cases, "bad 0 0F0F 5555 AAAA 5555 0F0F 0F0C\n")
        self.assertIn("no key", self.assertFails("stimulus", self.cases, "bad", "--vdd", str(VDD)))

    def test_garbled_word(self):
        self.write(self.cases, "bad 0 0F0F 5555 AAAA 55G5 0F0F 0F0E\n")
        self.assertIn("55G5", self.assertFails("stimulus", self.cases, "bad", "--vdd", str(VDD)))

    def test_unknown_case(self):
        self.assertIn("other", self.assertFails("stimulus", self.cases, "other", "--vdd", str(VDD)))

    def test_key_loads_while_idle(self):
        # Bit 0 of the series rises for the second search and falls for the
        # third, each time after the strobe edge and before the precharge ends.
        idle, words, keys = worst_miss.read_cases_text(CASES)["series"]
        lines, searches = worst_miss.stimulus(idle, words, keys, fast=False)
        source = next(line for line in lines if line.startswith("vd0 "))
        times = [float(token[:-1]) for token in source[source.index("(") + 1:-1].split()[::2]]
        self.assertEqual(len(times), 5)
        for change, search in zip(times[1::2], searches[1:3]):
            self.assertGreater(change, search["start"] + worst_miss.LAUNCH)
            self.assertLess(change + worst_miss.RAMP, search["release"])
        self.assertAlmostEqual(searches[1]["enable"] - searches[1]["start"], (3 + 2 + 1) * 2.0 + worst_miss.LAUNCH)
        self.assertAlmostEqual(searches[1]["strobe"] - searches[1]["enable"], 3 * 2.0)

    def test_long_series_breakpoints(self):
        # A series runs past 100 ns, where breakpoints must keep their
        # fraction of a picosecond.
        keys = [0x0F0F] + [0x0F0F ^ 1 << bit for bit in range(16)]
        words = dict(zip(worst_miss.ENTRIES, (0x0F0F, 0x5555, 0xAAAA, 0x5555)))
        lines, _ = worst_miss.stimulus(3, words, keys, fast=False)
        source = next(line for line in lines if line.startswith("vpre_n "))
        times = [float(token[:-1]) for token in source[source.index("(") + 1:-1].split()[::2]]
        self.assertGreater(times[-1], 300)
        self.assertTrue(all(later > earlier for earlier, later in zip(times[:-1], times[1:])))


# RANKING

class TestRank(WorstMissCase):
    def rank(self, text):
        figures = self.path("figures.txt")
        self.write(figures, text)
        result = self.call("rank", figures, "--table", self.path("ranking.txt"))
        return result

    def test_worst_either_order(self):
        for text in ("t_evaluate_a_bit0_ns = 0.80\nt_evaluate_b_bit3_ns = 0.85\nerrors_a = 0\nerrors_b = 0\n",
                     "t_evaluate_b_bit3_ns = 0.85\nt_evaluate_a_bit0_ns = 0.80\nerrors_b = 0\nerrors_a = 0\n"):
            result = self.rank(text)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures_of(result.stdout)["t_evaluate_worst_ns"], 0.85, delta=1e-9)
            with open(self.path("ranking.txt")) as handle:
                self.assertEqual(handle.readline().split()[0], "b_bit3")

    def test_middle_levels_pass(self):
        result = self.rank("t_evaluate_a_bit0_ns = 0.8\nv_middle_a_bit0_v = 0.9\nerrors_a = 0\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures_of(result.stdout)["t_evaluate_worst_ns"], 0.8, delta=1e-9)

    def test_errors_add_up(self):
        result = self.rank("t_evaluate_a_bit0_ns = 0.8\nerrors_a = 2\nt_evaluate_b_bit1_ns = 0.7\nerrors_b = 1\n")
        self.assertEqual(figures_of(result.stdout)["errors"], 3)

    def test_missing_error_count(self):
        result = self.rank("t_evaluate_a_bit0_ns = 0.80\nt_evaluate_b_bit3_ns = 0.85\nerrors_a = 0\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no error count for b", result.stderr)

    def test_garbled_line(self):
        result = self.rank("t_evaluate_a_bit0_ns = 0.80\nerrors_a = 0\nt_evaluate_b_bit3_ns = nothing\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("line 3", result.stderr)

    def test_empty(self):
        result = self.rank("")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
