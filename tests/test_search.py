import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "search.py")

VDD = 1.08
SETUP_NS = 0.1
RAMP = 0.04  # ns, edges centred on their nominal time
SPACING = 4.0  # ns from one search to the next
TAKE = -1.0  # ns from a window's start to the clock edge that takes its search
LINE_EDGE = 0.4  # ns into a window
VALID_EDGE = 2.4  # ns into a window, launched by the clock rise at 2.3 ns
STROBE_EDGE = 2.3
ML_DIP = 0.12  # V below VDD in the full-match window
EVALUATE = 0.65  # ns from the searchline rise to the miss15 rise, as the other entries settle
MATCH_DELAY = 2.2  # ns from the searchline rise to the match15 fall, later than VALID
CLOCK_STOP = 100  # ns of clock events, past the end of every synthetic waveform


# SYNTHETIC SEARCH BENCH

class Bench:
    def __init__(self):
        self.events = {}
        self.start = {}

    def signal(self, name, level):
        self.start[name] = level
        self.events[name] = []

    def edge(self, name, time, level):
        self.events[name].append((time, level))

    def traces(self, stop):
        traces = {}
        for name, level in self.start.items():
            points = [(0.0, level)]
            for time, target in sorted(self.events[name]):
                points += [(time - RAMP / 2, points[-1][1]), (time + RAMP / 2, target)]
            points.append((stop, points[-1][1]))
            traces[name] = np.array(points)
        return traces


def build(delays=None, evaluations=None, valid_edges=None, late_settle=None, full_matches=(0,), misses=16,
          strobe_edges=None, bits=None):
    # Delays run from the searchline rise to the match15 fall of each miss,
    # evaluations from the searchline rise to the miss15 rise, and late_settle
    # adds a miss glitch given as (search, entry, time in window). Returns the
    # waveforms and the search log.
    delays = delays or [MATCH_DELAY] * misses
    evaluations = evaluations or [EVALUATE] * misses
    valid_edges = valid_edges or [VALID_EDGE] * misses
    strobe_edges = strobe_edges or {}
    bits = bits if bits is not None else list(range(misses))
    bench = Bench()
    for name in ["ml15", "match_gate"] + [f"{kind}{bit}" for kind in ("sl", "slb") for bit in range(16)]:
        bench.signal(name, 0.0)
    for name in ["valid", "match15"] + [f"miss{entry}" for entry in range(16)]:
        bench.signal(name, VDD if name in ("valid", "match15") else 0.0)
    bench.start["ml15"] = VDD

    codes = [1 if index in full_matches else 2 for index in range(len(full_matches) + misses)]
    stop = 2.0 + SPACING * len(codes)

    log = []
    miss = 0
    for index, code in enumerate(codes):
        start = 2.0 + SPACING * index
        bit = bits[miss] if code == 2 else -1
        log.append(f"{start + TAKE:.4f} {code} {bit}")
        bench.edge("valid", start + 0.2, 0.0)

        # MATCH latches open for the half cycle before the strobe edge
        strobe = strobe_edges.get(index, STROBE_EDGE)
        bench.edge("match_gate", start + strobe - 0.5, VDD)
        bench.edge("match_gate", start + strobe, 0.0)

        # Searchlines, with a pulse of the previous search just after the take
        lines = range(16) if code == 1 else [bit]
        for line in lines:
            falling, rising = (f"sl{line}", f"slb{line}") if line % 2 else (f"slb{line}", f"sl{line}")
            bench.edge(falling, start + TAKE + 0.1, VDD)
            bench.edge(falling, start + TAKE + 0.3, 0.0)
            bench.edge(rising, start + LINE_EDGE + 0.01 * (line - lines[0]), VDD)
            bench.edge(rising, start + 2.8, 0.0)

        # Sense outputs, settling before the strobe and resetting after it
        for entry in range(16):
            settle = 0.6 + 0.03 * entry
            if entry == 15 and code == 2:
                settle = LINE_EDGE + evaluations[miss]
            bench.edge(f"miss{entry}", start + settle, VDD)
            bench.edge(f"miss{entry}", start + 2.7, 0.0)
        if late_settle and late_settle[0] == index:
            _, entry, time = late_settle
            bench.edge(f"miss{entry}", start + time - 0.1, 0.0)
            bench.edge(f"miss{entry}", start + time, VDD)

        if code == 1:
            bench.edge("valid", start + VALID_EDGE, VDD)
            bench.edge("ml15", start + 0.2, VDD - 0.3)
            bench.edge("ml15", start + 0.3, VDD)
            bench.edge("ml15", start + 0.9, VDD - ML_DIP)
            bench.edge("ml15", start + 1.2, VDD)
            bench.edge("ml15", start + 2.5, 0.0)
            bench.edge("ml15", start + 3.5, VDD)
        else:
            bench.edge("valid", start + valid_edges[miss], VDD)
            bench.edge("match15", start + 0.5, 0.0)
            bench.edge("match15", start + 0.6, VDD)
            bench.edge("match15", start + LINE_EDGE + delays[miss], 0.0)
            bench.edge("match15", start + 3.5, VDD)
            miss += 1

    traces = bench.traces(stop)
    grid = np.unique(np.concatenate([trace[:, 0] for trace in traces.values()]))
    return grid * 1e-9, {name: np.interp(grid, trace[:, 0], trace[:, 1]) for name, trace in traces.items()}, log


def write_waveform(path, time, signals, style="{}", drop=()):
    names = [name for name in signals if name not in drop]
    header = " ".join(["time"] + [style.format(name) for name in names])
    data = np.column_stack([time] + [signals[name] for name in names])
    np.savetxt(path, data, fmt="% .10e", header=header, comments="")


def clock_table(stop=CLOCK_STOP, node="dig_clk"):
    # The eprint layout of ngspice, with the clock rising at every half nanosecond
    rows = ["0.000000000e+00    0s"]
    for cycle in range(int(stop)):
        rows += [f"{(cycle + 0.5) * 1e-9:.9e}    1s", f"{(cycle + 1.0) * 1e-9:.9e}    0s"]
    head = ["", "**** Results Data ****", "", "Time or Step", node, "", ""]
    tail = ["", "", "", "**** Messages ****", "", "", "**** Statistics ****", "",
            "Transient analysis timestep backups:        0", ""]
    return "\n".join(head + rows + tail) + "\n"


def run_search(path, clock, log):
    command = [sys.executable, SCRIPT, path, "--clock", clock, "--log", log, "--vdd", str(VDD),
               "--setup-ns", str(SETUP_NS)]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


class SearchCase(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.scratch.name, "search.txt")
        self.clock = os.path.join(self.scratch.name, "clock.txt")
        self.log = os.path.join(self.scratch.name, "search_log.txt")
        self.write_clock(clock_table())

    def tearDown(self):
        self.scratch.cleanup()

    def write_clock(self, text):
        with open(self.clock, "w") as handle:
            handle.write(text)

    def write_log(self, lines):
        with open(self.log, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def write(self, style="v(xcore.{})", drop=(), **options):
        time, signals, log = build(**options)
        write_waveform(self.path, time, signals, style, drop)
        self.write_log(log)
        return time, signals, log

    def measure(self, style="v(xcore.{})", **options):
        self.write(style, **options)
        result, figures = run_search(self.path, self.clock, self.log)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def assertFails(self):
        result, _ = run_search(self.path, self.clock, self.log)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        return result.stderr


# FIGURES

SETTLED = 0.6 + 0.03 * 15  # ns into a window, the latest sense output of the full entries


class TestFigures(SearchCase):
    def test_known_delay(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["t_search_ns"], MATCH_DELAY, delta=1e-4)
        self.assertAlmostEqual(figures["t_evaluate_ns"], EVALUATE, delta=1e-4)
        self.assertAlmostEqual(figures["strobe_slack_ns"], STROBE_EDGE - SETTLED - SETUP_NS, delta=1e-4)
        self.assertAlmostEqual(figures["ml_low_v"], VDD - ML_DIP, delta=1e-5)

    def test_known_evaluate(self):
        figures = self.measure(evaluations=[1.3] * 16, delays=[1.0] * 16)
        self.assertAlmostEqual(figures["t_evaluate_ns"], 1.3, delta=1e-4)
        self.assertAlmostEqual(figures["t_search_ns"], VALID_EDGE - LINE_EDGE, delta=1e-4)
        self.assertAlmostEqual(figures["strobe_slack_ns"], STROBE_EDGE - LINE_EDGE - 1.3 - SETUP_NS, delta=1e-4)

    def test_worst_evaluate_early(self):
        evaluations = [0.5] * 16
        evaluations[1] = 0.8
        figures = self.measure(evaluations=evaluations)
        self.assertAlmostEqual(figures["t_evaluate_ns"], 0.8, delta=1e-4)

    def test_worst_evaluate_late(self):
        evaluations = [0.5] * 16
        evaluations[14] = 0.75
        figures = self.measure(evaluations=evaluations)
        self.assertAlmostEqual(figures["t_evaluate_ns"], 0.75, delta=1e-4)

    def test_other_columns_ignored(self):
        # A late crossing on a column that is not a sense output moves no figure.
        time, signals, log = build()
        late = np.where((time > 5.2e-9) & (time < 5.4e-9), 0.0, VDD)
        extra = {f"missin{entry}": late for entry in range(16)}
        write_waveform(self.path, time, {**signals, **extra}, "v({})")
        self.write_log(log)
        result, figures = run_search(self.path, self.clock, self.log)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["t_evaluate_ns"], EVALUATE, delta=1e-4)
        self.assertAlmostEqual(figures["strobe_slack_ns"], STROBE_EDGE - SETTLED - SETUP_NS, delta=1e-4)

    def test_previous_searchline_pulse_ignored(self):
        # Each window opens with a searchline pulse of the previous search,
        # which must not be taken for the search's own edge.
        figures = self.measure(delays=[1.0] * 16)
        self.assertAlmostEqual(figures["t_search_ns"], VALID_EDGE - LINE_EDGE, delta=1e-4)

    def test_plain_names(self):
        figures = self.measure(style="{}")
        self.assertAlmostEqual(figures["t_search_ns"], MATCH_DELAY, delta=1e-4)

    def test_valid_later_than_match(self):
        figures = self.measure(delays=[0.7] * 16)
        self.assertAlmostEqual(figures["t_search_ns"], VALID_EDGE - LINE_EDGE, delta=1e-4)

    def test_late_valid(self):
        valid_edges = [VALID_EDGE] * 16
        valid_edges[9] = 2.7
        figures = self.measure(delays=[1.0] * 16, valid_edges=valid_edges)
        self.assertAlmostEqual(figures["t_search_ns"], 2.7 - LINE_EDGE, delta=1e-4)

    def test_worst_delay_early(self):
        delays = [2.1] * 16
        delays[2] = 2.35
        figures = self.measure(delays=delays)
        self.assertAlmostEqual(figures["t_search_ns"], 2.35, delta=1e-4)

    def test_worst_delay_late(self):
        delays = [2.1] * 16
        delays[13] = 2.4
        figures = self.measure(delays=delays)
        self.assertAlmostEqual(figures["t_search_ns"], 2.4, delta=1e-4)

    def test_worst_slack_early(self):
        figures = self.measure(late_settle=(1, 7, 2.0))
        self.assertAlmostEqual(figures["strobe_slack_ns"], STROBE_EDGE - 2.0 - SETUP_NS, delta=1e-4)

    def test_worst_slack_late(self):
        figures = self.measure(late_settle=(15, 3, 2.05))
        self.assertAlmostEqual(figures["strobe_slack_ns"], STROBE_EDGE - 2.05 - SETUP_NS, delta=1e-4)

    def test_worst_slack_full_match(self):
        figures = self.measure(late_settle=(0, 11, 2.15))
        self.assertAlmostEqual(figures["strobe_slack_ns"], STROBE_EDGE - 2.15 - SETUP_NS, delta=1e-4)

    def test_strobe_after_valid(self):
        # The gate may close just after VALID rises on the same clock edge.
        figures = self.measure(late_settle=(3, 7, 2.2), strobe_edges={3: VALID_EDGE + 0.1})
        self.assertAlmostEqual(figures["strobe_slack_ns"], VALID_EDGE + 0.1 - 2.2 - SETUP_NS, delta=1e-4)

    def test_strobe_from_gate_not_clock(self):
        edges = {index: STROBE_EDGE + 0.08 for index in range(17)}
        figures = self.measure(strobe_edges=edges)
        self.assertAlmostEqual(figures["strobe_slack_ns"], STROBE_EDGE + 0.08 - SETTLED - SETUP_NS, delta=1e-4)

    def test_full_match_at_end(self):
        figures = self.measure(full_matches=(16,))
        self.assertAlmostEqual(figures["t_search_ns"], MATCH_DELAY, delta=1e-4)
        self.assertAlmostEqual(figures["ml_low_v"], VDD - ML_DIP, delta=1e-5)

    def test_extra_miss_counts(self):
        # A seventeenth one-bit miss, of any bit, is measured like the others.
        delays = [2.1] * 17
        delays[16] = 2.45
        figures = self.measure(misses=17, delays=delays, bits=list(range(16)) + [5])
        self.assertAlmostEqual(figures["t_search_ns"], 2.45, delta=1e-4)

    def test_other_searches_not_measured(self):
        time, signals, log = self.write()
        self.write_log([line.replace(" 1 -1", " 0 -1") if index else line for index, line in enumerate(log)]
                       + [f"{float(log[-1].split()[0]) + 1.5:.4f} 0 -1"])
        result, figures = run_search(self.path, self.clock, self.log)
        self.assertEqual(result.returncode, 0, result.stderr)


# FAILURES

class TestFailures(SearchCase):
    def test_missing_file(self):
        self.write_log(["1.0 1 -1"])
        self.assertFails()

    def test_garbled_file(self):
        self.write()
        with open(self.path, "w") as handle:
            handle.write("time v(valid)\n0.0 1.0\nnot a waveform\n")
        self.assertFails()

    def test_cut_off_file(self):
        self.write()
        self.path = os.path.join(ROOT, "tests", "cases", "search_cut_off.txt")
        self.assertIn("line 8: 5 columns, expected 53", self.assertFails())

    def test_fifteen_misses(self):
        self.write(misses=15)
        self.assertIn("bits [15]", self.assertFails())

    def test_missing_column(self):
        self.write(drop=("miss9",))
        self.assertIn("miss9", self.assertFails())

    def test_missing_critical_sense(self):
        self.write(drop=("miss15",))
        self.assertIn("miss15", self.assertFails())

    def test_missing_gate_column(self):
        self.write(drop=("match_gate",))
        self.assertIn("match_gate", self.assertFails())

    def test_no_sense_rise(self):
        time, signals, log = build()
        signals["miss15"] = np.where((time > 34.5e-9) & (time < 37e-9), 0.0, signals["miss15"])
        write_waveform(self.path, time, signals, "v({})")
        self.write_log(log)
        self.assertIn("miss15", self.assertFails())

    def test_no_full_match(self):
        self.write(full_matches=())
        self.assertIn("full match", self.assertFails())

    def test_no_searchline_edge(self):
        time, signals, log = build()
        signals["sl4"] = np.zeros_like(time)
        signals["slb4"] = np.zeros_like(time)
        write_waveform(self.path, time, signals)
        self.write_log(log)
        self.assertIn("sl4", self.assertFails())

    def test_gate_never_closes(self):
        time, signals, log = build()
        signals["match_gate"] = np.zeros_like(time)
        write_waveform(self.path, time, signals)
        self.write_log(log)
        self.assertIn("closing of the MATCH latches", self.assertFails())

    def test_no_valid_edge(self):
        time, signals, log = build()
        signals["valid"] = np.zeros_like(time)
        write_waveform(self.path, time, signals)
        self.write_log(log)
        self.assertIn("VALID", self.assertFails())

    def test_missing_clock(self):
        self.write()
        os.remove(self.clock)
        self.assertIn("clock.txt", self.assertFails())

    def test_garbled_clock(self):
        self.write()
        self.write_clock(clock_table().replace("1.500000000e-09    1s", "1.500000000e-09    Us"))
        self.assertIn("strong 0 or 1", self.assertFails())

    def test_wrong_clock_node(self):
        self.write()
        self.write_clock(clock_table(node="dig_step0"))
        self.assertIn("expected dig_clk", self.assertFails())

    def test_cut_off_clock(self):
        self.write()
        self.clock = os.path.join(ROOT, "tests", "cases", "clock_cut_off.txt")
        self.assertIn("line 13", self.assertFails())

    def test_missing_log(self):
        self.write()
        os.remove(self.log)
        self.assertIn("search_log.txt", self.assertFails())

    def test_garbled_log(self):
        self.write()
        self.write_log(["1.0 2 x"])
        self.assertIn("not a time, a code and a bit", self.assertFails())

    def test_log_bit_without_miss(self):
        self.write()
        self.write_log(["1.0 1 3"])
        self.assertIn("does not suit", self.assertFails())

    def test_log_backwards(self):
        time, signals, log = self.write()
        self.write_log([log[1], log[0]] + log[2:])
        self.assertIn("backwards", self.assertFails())

    def test_waveform_ends_early(self):
        time, signals, log = build()
        keep = time < 50e-9
        write_waveform(self.path, time[keep], {name: values[keep] for name, values in signals.items()})
        self.write_log(log)
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
