import argparse
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import model  # noqa: E402
from waveform import MeasureError  # noqa: E402

SCRIPT = os.path.join(ROOT, "measure", "model.py")
CASE_SF_COLD = os.path.join(ROOT, "tests", "cases", "evaluate_sf_cold_0v9.txt")
VDD = 1.2


def write_table(folder, name, columns):
    path = os.path.join(folder, name)
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def slow_table(folder, trip=0.6, keeper=2e-6, stack_a=50e-6, stack_b=40e-6):
    # ML falls from VDD at 1 ns to 0 at 6 ns; miss steps up at the trip, the
    # keeper carries a constant current and each stack one that falls
    # linearly with ML, to half at 0 V.
    time = np.linspace(0, 7e-9, 7001)
    ml = np.clip(VDD * (1 - (time - 1e-9) / 5e-9), 0, VDD)
    miss = np.where(ml > trip, 0.0, VDD)
    scale = 0.5 + 0.5 * ml / VDD
    return write_table(folder, "blocks_slow.txt", {
        "time": time, "v(ml_sense)": ml, "v(miss_sense)": miss, "i(vml_sense)": np.full_like(time, keeper),
        "v(ml_a)": ml, "i(vml_a)": -stack_a * scale, "v(ml_b)": ml, "i(vml_b)": -stack_b * scale})


class SlowParameters(unittest.TestCase):
    def test_trip_and_currents(self):
        with tempfile.TemporaryDirectory() as folder:
            values, _ = model.slow_parameters(slow_table(folder), VDD)
        self.assertAlmostEqual(values["v_trip_v"], 0.6, delta=0.002)
        # the weaker stack, b, at VDD, halfway to the trip and at the trip
        self.assertAlmostEqual(values["i_stack_high_ua"], 40.0, delta=0.05)
        self.assertAlmostEqual(values["i_stack_mid_ua"], 40 * (0.5 + 0.5 * 0.9 / VDD), delta=0.05)
        self.assertAlmostEqual(values["i_stack_trip_ua"], 40 * (0.5 + 0.5 * 0.6 / VDD), delta=0.05)
        self.assertAlmostEqual(values["i_keeper_mid_ua"], 2.0, delta=0.01)

    def test_weaker_stack_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            first, _ = model.slow_parameters(slow_table(folder, stack_a=30e-6, stack_b=45e-6), VDD)
            second, _ = model.slow_parameters(slow_table(folder, stack_a=45e-6, stack_b=30e-6), VDD)
        self.assertAlmostEqual(first["i_stack_high_ua"], 30.0, delta=0.05)
        self.assertAlmostEqual(second["i_stack_high_ua"], 30.0, delta=0.05)

    def test_sense_that_never_trips_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = slow_table(folder, trip=-1.0)
            with self.assertRaises(MeasureError):
                model.slow_parameters(path, VDD)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "blocks_slow.txt", {"time": np.linspace(0, 1, 5), "v(ml_sense)": np.ones(5)})
            with self.assertRaises(MeasureError):
                model.slow_parameters(path, VDD)


def core_values(**changes):
    values = {"vdd_v": 1.2, "v_trip_v": 0.6,
              "c_matchline_high_ff": 30.0, "c_matchline_mid_ff": 30.0, "c_matchline_trip_ff": 30.0,
              "i_stack_high_ua": 20.0, "i_stack_mid_ua": 20.0, "i_stack_trip_ua": 20.0,
              "i_keeper_high_ua": 2.0, "i_keeper_mid_ua": 2.0, "i_keeper_trip_ua": 2.0}
    values.update(changes)
    return values


class Discharge(unittest.TestCase):
    def values(self, **changes):
        return core_values(**changes)

    def test_constant_currents(self):
        # 30 fF over 0.6 V at 18 uA is 1 ns
        self.assertAlmostEqual(model.discharge_ns(self.values()), 1.0, places=6)

    def test_two_stacks_are_faster(self):
        self.assertAlmostEqual(model.discharge_ns(self.values(), stacks=2), 30 * 0.6 / 38, places=6)

    def test_capacitance_weighs_by_level(self):
        # Simpson's weights 1, 4, 1 over the 0.6 V swing at 18 uA
        values = self.values(c_matchline_high_ff=18.0, c_matchline_mid_ff=36.0, c_matchline_trip_ff=54.0)
        self.assertAlmostEqual(model.discharge_ns(values), 0.6 / 6 * (18 + 4 * 36 + 54) / 18, places=6)
        self.assertAlmostEqual(model.trip_slope(values), 18 / 54, places=6)

    def test_keeper_that_wins_fails(self):
        with self.assertRaises(MeasureError):
            model.discharge_ns(self.values(i_keeper_trip_ua=25.0))


class Integral(unittest.TestCase):
    def test_ends_between_samples(self):
        time = np.linspace(0, 1e-9, 11)
        self.assertAlmostEqual(model.integral(time, np.full(11, 2e-6), 0.25e-9, 0.75e-9), 1e-15, delta=1e-20)

    def test_window_outside_the_run_fails(self):
        time = np.linspace(0, 1e-9, 11)
        with self.assertRaises(MeasureError):
            model.integral(time, np.ones(11), 0.5e-9, 2e-9)


TRIP = 0.5


def sense_tables(folder, sense_delay=0.15e-9, nodes=(2e-15, 3e-15), miss_first=False):
    # The line row's 15 cells hold 25 fF and fall in 0.5 ns from 2 ns. Each
    # one-bit-miss row rises 20 mV over VDD as its searchline rises at 100 ns,
    # then falls at 1.2 V/ns from 100.2 ns. Its matching cells give it their
    # 25 fF and, between 0.7 and 0.6 V, the stack nodes' charge.
    time = np.linspace(0, 4e-9, 4001)
    line = np.clip(VDD - (time - 2e-9) * VDD / 0.5e-9, 0, VDD)
    current = np.where((time > 2e-9) & (time < 2.5e-9), 25e-15 * VDD / 0.5e-9, 0.0)
    write_table(folder, "sense_line.txt", {"time": time, "v(ml_line)": line, "i(vml_line)": current})
    time = np.linspace(99e-9, 102e-9, 30001)
    slope = 1.2e9
    searchline = np.clip((time - 99.95e-9) / 0.1e-9, 0, 1) * VDD
    kick = 0.02 * np.clip((time - 100e-9) / 0.1e-9, 0, 1)
    level = np.where(time < 100.2e-9, VDD + kick, VDD + 0.02 - (time - 100.2e-9) * slope)
    level = np.clip(level, 0, None)
    trip_time = 100.2e-9 + (VDD + 0.02 - TRIP) / slope
    miss_time = trip_time - sense_delay if miss_first else trip_time + sense_delay
    falling = (time > 100.2e-9) & (level > 0)
    for row, charge in zip(("short", "long"), nodes):
        knee = falling & (level < 0.7) & (level > 0.6)
        current = -np.where(falling, 25e-15 * slope, 0.0) - np.where(knee, charge * slope / 0.1, 0.0)
        write_table(folder, f"sense_{row}.txt", {
            "time": time, f"v(ml_{row})": level, f"v(miss_{row})": np.where(time > miss_time, VDD, 0.0),
            f"i(vmatch_{row})": current, "v(sl_en)": searchline, "v(slb0)": searchline})


class SenseDeck(unittest.TestCase):
    def test_sense_delay_and_stack_nodes(self):
        with tempfile.TemporaryDirectory() as folder:
            sense_tables(folder)
            values = model.sense_parameters(folder, VDD, TRIP)
        # the searchline at 90% at 100.04 ns, ML back through VDD at 100.2175 ns
        self.assertAlmostEqual(values["t_kick_ns"], 0.1775, delta=0.002)
        self.assertAlmostEqual(values["t_sense_ns"], 0.15, delta=0.002)
        self.assertAlmostEqual(values["q_stack_nodes_10ns_fc"], 2.0, delta=0.02)
        self.assertAlmostEqual(values["q_stack_nodes_100ns_fc"], 3.0, delta=0.02)

    def test_rows_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            sense_tables(folder, nodes=(3e-15, 2e-15))
            values = model.sense_parameters(folder, VDD, TRIP)
        self.assertAlmostEqual(values["q_stack_nodes_10ns_fc"], 3.0, delta=0.02)
        self.assertAlmostEqual(values["q_stack_nodes_100ns_fc"], 2.0, delta=0.02)

    def test_miss_before_the_trip_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            sense_tables(folder, miss_first=True)
            with self.assertRaises(MeasureError):
                model.sense_parameters(folder, VDD, TRIP)

    def test_missing_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            sense_tables(folder)
            os.remove(os.path.join(folder, "sense_long.txt"))
            with self.assertRaises(MeasureError):
                model.sense_parameters(folder, VDD, TRIP)


class Evaluate(unittest.TestCase):
    def values(self):
        return core_values(t_stack_on_ns=0.1, t_kick_ns=0.05, t_sense_ns=0.2,
                           q_stack_nodes_10ns_fc=1.8, q_stack_nodes_100ns_fc=3.6)

    def test_stack_nodes_in_the_log_of_the_hold(self):
        values = self.values()
        self.assertAlmostEqual(model.stack_node_charge(values, 10.0), 1.8, places=6)
        self.assertAlmostEqual(model.stack_node_charge(values, 100.0), 3.6, places=6)
        self.assertAlmostEqual(model.stack_node_charge(values, np.sqrt(1000.0)), 2.7, places=6)
        # held a decade beyond the block runs, and never below zero
        self.assertAlmostEqual(model.stack_node_charge(values, 1e5), 5.4, places=6)
        self.assertAlmostEqual(model.stack_node_charge(values, 1e-3), 0.0, places=6)

    def test_fewer_matching_cells_hold_less(self):
        self.assertAlmostEqual(model.stack_node_charge(self.values(), 10.0, stacks=4), 1.8 * 12 / 15, places=6)

    def test_terms_add_up(self):
        # 1.8 fC at 18 uA is 0.1 ns, on top of 0.1 + 0.05 + 1.0 + 0.2 ns
        values = self.values()
        self.assertAlmostEqual(model.evaluate_ns(values, 10.0), 1.45, places=6)
        self.assertAlmostEqual(model.evaluate_ns(values, 10.0, nodes=False), 1.35, places=6)


class RecordedSfCold(unittest.TestCase):
    # Block-run figures of the search bench at sf_cold, 0.9 V, with the
    # slowest one-bit miss of the same run on the transistors and in the model
    def setUp(self):
        self.values = model.read_parameters(CASE_SF_COLD, required=model.CORE + [
            "precharged_ns", "t_evaluate_ns", "t_evaluate_model_ns"])
        self.precharged = self.values["precharged_ns"]

    def test_stack_nodes_term(self):
        # 2.314 + (2.916 - 2.314) log10(56.53 / 10) = 2.767 fC, at 21.97 - 1.50 uA
        self.assertAlmostEqual(model.stack_node_charge(self.values, self.precharged), 2.767, delta=0.002)
        self.assertAlmostEqual(model.stack_nodes_ns(self.values, self.precharged), 0.1352, delta=0.0005)

    def test_within_five_percent_only_with_the_stack_nodes(self):
        transistors = self.values["t_evaluate_ns"]
        with_nodes = model.evaluate_ns(self.values, self.precharged)
        without = model.evaluate_ns(self.values, self.precharged, nodes=False)
        self.assertLess(model.error_pct(with_nodes, transistors), 5.0)
        self.assertGreater(model.error_pct(without, transistors), 5.0)
        self.assertLess(without, transistors)

    def test_same_as_the_model_run(self):
        self.assertAlmostEqual(model.evaluate_ns(self.values, self.precharged), self.values["t_evaluate_model_ns"],
                               delta=0.001)


class Delays(unittest.TestCase):
    def test_delay_between_edges(self):
        time = np.linspace(0, 4e-9, 4001)
        start = np.where(time > 1e-9, VDD, 0.0)
        stop = np.where(time > 1.3e-9, VDD, 0.0)
        self.assertAlmostEqual(model.delay(time, start, stop, VDD / 2, "rise", "rise", "x"), 0.3e-9, delta=2e-12)

    def test_swapped_edge_fails(self):
        time = np.linspace(0, 4e-9, 4001)
        start = np.where(time > 1e-9, VDD, 0.0)
        stop = np.where(time > 1.3e-9, 0.0, VDD)
        with self.assertRaises(MeasureError):
            model.delay(time, start, stop, VDD / 2, "rise", "rise", "x")


def timing_table(folder, captured=9, delays=None, swapped=False):
    # Edges of the timing deck at known times. The clock source crosses at
    # odd and even nanoseconds and CLK follows 0.1 ns later. Each miss of the
    # second window rises at its offset from the closing edge, and the first
    # `captured` of them pull their MATCH low.
    delays = {"sl_en": 0.5, "valid": 0.25, "open": 0.3, "close": 0.2, "gate_match": 0.35,
              "miss_match": 0.3, **(delays or {})}
    leaf = 0.1
    edges = {name: [] for name in model.timing_columns()}
    for cycle in range(7):
        edges["v(clk_leaf)"] += [(1.0 + 2 * cycle, VDD), (2.0 + 2 * cycle, 0.0)]
        edges["v(clk)"] += [(1.0 + 2 * cycle + leaf, VDD), (2.0 + 2 * cycle + leaf, 0.0)]
    edges["v(sl_en)"] = [(3.0 + leaf + delays["sl_en"], VDD), (5.4, 0.0)]
    edges["v(valid)"] = [(7.0 + leaf + delays["valid"], VDD), (9.35, 0.0), (11.35, VDD)]
    edges["v(match_gate)"] = [(6.0 + leaf + delays["open"], VDD), (7.0 + leaf + delays["close"], 0.0),
                              (10.4, VDD), (11.0 + leaf + delays["close"], 0.0)]
    edges["v(miss14)"] = [(4.1, VDD), (8.1, 0.0)]
    edges["v(miss15)"] = [(6.7, VDD), (8.1, 0.0)]
    edges["v(match14)"] = [(6.0 + leaf + delays["open"] + delays["gate_match"], 0.0), (10.7, VDD)]
    edges["v(match15)"] = [(6.7 + delays["miss_match"], 0.0), (10.7, VDD)]
    for entry in range(16):
        offset = 11.0 - 0.6 + 0.1 * entry + 0.08
        edges[f"v(miss{entry})"].append((offset, VDD))
        if (entry < captured) != swapped:
            edges[f"v(match{entry})"].append((offset + 0.3, 0.0))
    time = np.linspace(0, 13e-9, 26001)
    columns = {"time": time}
    for name, points in edges.items():
        start = VDD if name.startswith("v(match") and name != "v(match_gate)" else 0.0
        values = np.full_like(time, start)
        for moment, level in sorted(points):
            values = np.where(time >= moment * 1e-9, level, values)
        columns[name] = values
    return write_table(folder, "timing.txt", columns)


class TimingPath(unittest.TestCase):
    def test_known_delays(self):
        with tempfile.TemporaryDirectory() as folder:
            values = model.timing_parameters(timing_table(folder), VDD)
        expected = {"t_clock_leaf_ns": 0.1, "t_clock_sl_en_ns": 0.5, "t_clock_valid_ns": 0.25,
                    "t_clock_gate_open_ns": 0.3, "t_clock_gate_close_ns": 0.2, "t_gate_match_ns": 0.35,
                    "t_miss_match_ns": 0.3}
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=1e-3, msg=name)

    def test_open_and_close_not_swapped(self):
        with tempfile.TemporaryDirectory() as folder:
            values = model.timing_parameters(timing_table(folder, delays={"open": 0.45, "close": 0.15}), VDD)
        self.assertAlmostEqual(values["t_clock_gate_open_ns"], 0.45, delta=1e-3)
        self.assertAlmostEqual(values["t_clock_gate_close_ns"], 0.15, delta=1e-3)

    def test_capture_boundary(self):
        with tempfile.TemporaryDirectory() as folder:
            gate_fall, last, first, start, stop = model.capture_boundary(timing_table(folder, captured=9), VDD,
                                                                         -0.6e-9, 0.1e-9)
        self.assertAlmostEqual(gate_fall, 11.3e-9, delta=1e-12)
        self.assertAlmostEqual(last, (11.0 - 0.6 + 0.8 + 0.08) * 1e-9, delta=1e-12)
        self.assertAlmostEqual(first, (11.0 - 0.6 + 0.9 + 0.08) * 1e-9, delta=1e-12)
        self.assertAlmostEqual(start, 0.2e-9, delta=1e-15)
        self.assertAlmostEqual(stop, 0.3e-9, delta=1e-15)

    def test_fine_offsets_reach_a_coarse_step_beyond(self):
        # The fine grid starts a coarse step before the last captured offset
        # (0.2 ns) and ends a coarse step after the first missed (0.3 ns).
        with tempfile.TemporaryDirectory() as folder:
            timing_table(folder, captured=9)
            fine = os.path.join(folder, "offsets.inc")
            options = argparse.Namespace(folder=folder, vdd=VDD, start=-0.6, step=0.1, fine=fine)
            model.capture_command(options)
            with open(fine) as handle:
                text = handle.read()
        self.assertEqual(text, ".param setup_start=0.1n setup_step=0.02n\n")

    def test_boundary_outside_the_offsets_fails(self):
        for captured in (0, 16):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(MeasureError):
                    model.capture_boundary(timing_table(folder, captured=captured), VDD, -0.6e-9, 0.1e-9)

    def test_late_miss_captured_fails(self):
        # Captures must come first in time; the reverse order is refused.
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                model.capture_boundary(timing_table(folder, captured=9, swapped=True), VDD, -0.6e-9, 0.1e-9)

    def test_missing_edge_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = timing_table(folder, delays={"valid": 2.5})
            with self.assertRaises(MeasureError):
                model.timing_parameters(path, VDD)


class Comparison(unittest.TestCase):
    def test_error_in_both_orders(self):
        self.assertAlmostEqual(model.error_pct(1.1, 1.0), 10.0)
        self.assertAlmostEqual(model.error_pct(0.9, 1.0), 10.0)

    def test_mismatches(self):
        base = ["0000000000000001", "1000000000000000"]
        self.assertEqual(model.mismatches(base, base), 0)
        self.assertEqual(model.mismatches(base, ["0000000000000011", "1000000000000000"]), 1)
        self.assertEqual(model.mismatches(["000000000000000x", base[1]], ["000000000000000x", base[1]]), 1)
        # a missing search counts every bit, in either order
        self.assertEqual(model.mismatches(base, base[:1]), 16)
        self.assertEqual(model.mismatches(base[:1], base), 16)

    def test_event_waveform_crosses_at_the_event(self):
        events = [(1e-9, "step0", "1"), (2e-9, "clk", "1"), (2.5e-9, "step0", "0")]
        time, signals, clock = model.event_waveform(events, VDD, ["step0"])
        from waveform import crossings
        np.testing.assert_allclose(crossings(time, signals["step0"], VDD / 2), [1e-9, 2.5e-9], atol=1e-14)
        np.testing.assert_allclose(clock, [2e-9])


class Files(unittest.TestCase):
    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def refuses(self, reader, name, text, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, name)
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(MeasureError):
                reader(path, *arguments)

    def test_garbled_events_fail(self):
        self.refuses(model.read_events, "events.txt", "1.0 valid 1\n0.5 valid\n", VDD)

    def test_backwards_events_fail(self):
        self.refuses(model.read_events, "events.txt", "1.0 valid 1\n0.5 valid 0\n", VDD)

    def test_short_vector_fails(self):
        self.refuses(model.read_vectors, "match_vectors.txt", "0101\n")

    def test_missing_run_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            names = ("--events", "--model-vectors", "--wave", "--clock", "--vectors")
            paths = [item for name in names for item in (name, os.path.join(folder, "none", name[2:]))]
            result = self.run_script("compare", "--vdd", "1.2", "--setup-ns", "0", *paths)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct", result.stdout)

    def test_parameter_file_misses_a_figure(self):
        self.refuses(model.read_parameters, "core_parameters.txt", "vdd_v 1.2\nt_wordline_ns 0.3\n")


if __name__ == "__main__":
    unittest.main()
