import numpy as np

import search
from waveform import MeasureError, Parser, crossings, figure, read_table, run

NANOSECOND = 1e-9
FEMTOFARAD = 1e-15
FEMTOCOULOMB = 1e-15
MICROAMPERE = 1e-6
ENTRIES = 16
BITS = 16


# TABLES

def read_columns(path, names):
    header, data = read_table(path, minimum_rows=3)
    if header is None:
        raise MeasureError(f"{path} has no line of column names")
    keys = [search.column_key(name) for name in header]
    if keys[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]}, expected time")
    columns = {}
    for name in names:
        key = search.column_key(name)
        if key not in keys:
            raise MeasureError(f"{path}: missing column {name}")
        columns[name] = data[:, keys.index(key)]
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, columns


def first_crossing(time, values, level, direction, what):
    found = crossings(time, values, level, direction)
    if not found.size:
        raise MeasureError(f"{what} never crosses {level:.4g} ({direction})")
    return found[0]


def delay(time, start, stop, level, start_direction, stop_direction, what):
    begin = first_crossing(time, start, level, start_direction, f"the input of {what}")
    later = crossings(time, stop, level, stop_direction)
    later = later[later > begin]
    if not later.size:
        raise MeasureError(f"the output of {what} does not follow its input")
    return later[0] - begin


def at_level(voltage, values, level, what):
    # The ramps fall, so both are turned round for interpolation.
    if not voltage.min() <= level <= voltage.max():
        raise MeasureError(f"{what}: the ramp never reaches {level:.4g} V")
    order = np.argsort(voltage, kind="stable")
    return float(np.interp(level, voltage[order], values[order]))


def integral(time, values, start, stop):
    # Trapezoidal, with the ends interpolated between samples
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the integration window lies outside the run")
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    ends = np.interp([start, stop], time, total)
    return ends[1] - ends[0]


# BLOCK PARAMETERS
# Source currents flow into the positive node, so a stack that pulls the
# matchline down draws a negative current and the keeper a positive one.

def slow_parameters(path, vdd):
    names = ["v(ml_sense)", "v(miss_sense)", "i(vml_sense)", "v(ml_a)", "i(vml_a)", "v(ml_b)", "i(vml_b)"]
    time, columns = read_columns(path, names)
    trip_time = first_crossing(time, columns["v(miss_sense)"], vdd / 2, "rise", "the sense output")
    trip = float(np.interp(trip_time, time, columns["v(ml_sense)"]))
    if not 0.2 * vdd < trip < 0.95 * vdd:
        raise MeasureError(f"sense trip at {trip:.4g} V is outside 0.2 to 0.95 VDD")

    # Only the falling part of each ramp counts, from the last sample at VDD.
    below = np.flatnonzero(columns["v(ml_sense)"] < vdd - 1e-3)
    if not below.size:
        raise MeasureError("the sense ramp never leaves VDD")
    start = np.arange(len(time)) >= max(below[0] - 1, 0)
    levels = {"high": vdd - 1e-3, "mid": (vdd + trip) / 2, "trip": trip}
    values = {"v_trip_v": trip}
    for name, level in levels.items():
        keeper = at_level(columns["v(ml_sense)"][start], columns["i(vml_sense)"][start], level, "keeper")
        stack_a = -at_level(columns["v(ml_a)"][start], columns["i(vml_a)"][start], level, "stack a")
        stack_b = -at_level(columns["v(ml_b)"][start], columns["i(vml_b)"][start], level, "stack b")
        if min(stack_a, stack_b) <= 0:
            raise MeasureError(f"a compare stack sinks no current with ML at {level:.4g} V")
        # The weaker stack sets the slowest one-bit miss.
        values[f"i_stack_{name}_ua"] = min(stack_a, stack_b) / MICROAMPERE
        values[f"i_keeper_{name}_ua"] = keeper / MICROAMPERE
    keeper = (columns["v(ml_sense)"][start], columns["i(vml_sense)"][start])
    return values, keeper


def curve_at(curve, levels):
    order = np.argsort(curve[0], kind="stable")
    return np.interp(levels, curve[0][order], curve[1][order])


def fast_parameters(path, vdd, trip, keeper_curve):
    names = ["v(ml_row)", "v(miss_row)", "i(vml_row)", "v(sl_en)", "v(sl0)", "v(slb1)", "v(wl_en_seq)",
             "v(wl0)", "v(pre_n_seq)", "v(miss_pre0)", "v(wl_write_line)", "v(xwrite_cell.q)",
             "v(xwrite_cell.qb)", "v(xboost_cell.q)", "v(xboost_cell.qb)"]
    time, c = read_columns(path, names)
    half = vdd / 2
    values = {}
    # From sl_en at the core pin, where the timing path's delay ends
    sl = delay(time, c["v(sl_en)"], c["v(sl0)"], half, "rise", "rise", "the searchline driver")
    slb = delay(time, c["v(sl_en)"], c["v(slb1)"], half, "rise", "rise", "the searchline driver")
    values["t_searchline_ns"] = max(sl, slb) / NANOSECOND

    # A stack draws its full current only once its searchline is near VDD,
    # so the discharge starts as the line passes 90%.
    rises = []
    for line in ("v(sl0)", "v(slb1)"):
        middle = first_crossing(time, c[line], half, "rise", "the searchline")
        upper = crossings(time, c[line], 0.9 * vdd, "rise")
        upper = upper[upper > middle]
        if not upper.size:
            raise MeasureError("the searchline never reaches 90% of VDD")
        rises.append(upper[0] - middle)
    values["t_stack_on_ns"] = max(rises) / NANOSECOND
    values["t_wordline_ns"] = delay(time, c["v(wl_en_seq)"], c["v(wl0)"], half, "rise", "rise",
                                    "the wordline driver") / NANOSECOND
    values["t_precharge_ns"] = delay(time, c["v(pre_n_seq)"], c["v(miss_pre0)"], half, "fall", "fall",
                                     "the precharge") / NANOSECOND

    # Matchline charge, less what the keeper carried, against ML. No data
    # device of the row conducts, so this is the line's own capacitance, and
    # the stack nodes that join it near the trip are taken in the sense deck.
    line = c["v(ml_row)"]
    begin = first_crossing(time, line, vdd - 1e-3, "fall", "the row matchline")
    end = first_crossing(time, line, 0.1 * vdd, "fall", "the row matchline")
    inside = (time >= begin) & (time <= end)
    keeper = curve_at(keeper_curve, line[inside])
    current = c["i(vml_row)"][inside] - keeper
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time[inside]) * (current[1:] + current[:-1]) / 2)])
    falling = line[inside][::-1]
    if np.any(np.diff(falling) < 0):
        raise MeasureError("the row matchline does not fall monotonically")

    def charge_at(level):
        return float(np.interp(level, falling, charge[::-1]))

    step = 0.04 * vdd
    for name, level in (("high", vdd - step), ("mid", (vdd + trip) / 2), ("trip", trip)):
        capacitance = (charge_at(level - step) - charge_at(level + step)) / (2 * step)
        if level + step > vdd - 1e-3:
            capacitance = (charge_at(level - step)) / (vdd - 1e-3 - level + step)
        if capacitance <= 0:
            raise MeasureError(f"the row matchline shows no capacitance at {level:.4g} V")
        values[f"c_matchline_{name}_ff"] = capacitance / FEMTOFARAD

    for name, cell in (("t_write_ns", "xwrite_cell"), ("t_write_boost_ns", "xboost_cell")):
        values[name] = delay(time, c["v(wl_write_line)"], c[f"v({cell}.q)"] - c[f"v({cell}.qb)"] + half, half,
                             "rise", "rise", f"the write of {cell}") / NANOSECOND
    return values


# TIMING PATH
# The timing deck clocks the routed path every 2 ns from 1 ns, with sl_en
# rising at the edge of 3 ns and two strobe windows, open from the falling
# edges of 6 and 10 ns to the rising edges of 7 and 11 ns. In the first,
# miss14 is high before the latches open and miss15 rises while they are
# open. In the second, each miss rises at its own offset from the edge of
# 11 ns, and the MATCH bits read once the latches have settled tell which
# came in time.
ENTRIES_TIMING = 16
SETTLE = 1.5 * NANOSECOND


def timing_columns():
    return (["v(clk_leaf)", "v(clk)", "v(sl_en)", "v(valid)", "v(match_gate)"]
            + [f"v(miss{entry})" for entry in range(ENTRIES_TIMING)]
            + [f"v(match{entry})" for entry in range(ENTRIES_TIMING)])


def edge_near(times, nominal, what):
    found = times[(times >= nominal) & (times < nominal + NANOSECOND)]
    if not found.size:
        raise MeasureError(f"{what} has no edge within 1 ns after {nominal / NANOSECOND:g} ns")
    return found[0]


def after(times, start, what):
    later = times[times > start]
    if not later.size:
        raise MeasureError(f"{what} does not follow")
    return later[0]


def timing_parameters(path, vdd):
    time, c = read_columns(path, timing_columns())
    half = vdd / 2
    rises = crossings(time, c["v(clk)"], half, "rise")
    falls = crossings(time, c["v(clk)"], half, "fall")
    leaf = edge_near(crossings(time, c["v(clk_leaf)"], half, "rise"), 3 * NANOSECOND - 0.1 * NANOSECOND,
                     "the clock source")
    launch = edge_near(rises, 3 * NANOSECOND, "CLK")
    opening = edge_near(falls, 6 * NANOSECOND, "CLK")
    closing = edge_near(rises, 7 * NANOSECOND, "CLK")
    gate_rise = after(crossings(time, c["v(match_gate)"], half, "rise"), opening, "the MATCH gate")
    miss15 = edge_near(crossings(time, c["v(miss15)"], half, "rise"), 6.5 * NANOSECOND, "miss15")

    values = {
        "t_clock_leaf_ns": launch - leaf,
        "t_clock_sl_en_ns": after(crossings(time, c["v(sl_en)"], half, "rise"), launch, "sl_en") - launch,
        "t_clock_valid_ns": after(crossings(time, c["v(valid)"], half, "rise"), closing, "VALID") - closing,
        "t_clock_gate_open_ns": gate_rise - opening,
        "t_clock_gate_close_ns": after(crossings(time, c["v(match_gate)"], half, "fall"), closing,
                                       "the closing MATCH gate") - closing,
        "t_gate_match_ns": after(crossings(time, c["v(match14)"], half, "fall"), gate_rise, "MATCH14") - gate_rise,
        "t_miss_match_ns": after(crossings(time, c["v(match15)"], half, "fall"), miss15, "MATCH15") - miss15,
    }
    for name, value in values.items():
        if not 0 < value < 2 * NANOSECOND:
            raise MeasureError(f"{name} of {value / NANOSECOND:.4g} ns is outside one cycle")
    return {name: value / NANOSECOND for name, value in values.items()}


def capture_boundary(path, vdd, start, step):
    # The offsets rise with the entry number, so the captured entries must
    # come first. Returns the closing gate edge, the miss crossings of the
    # last captured and the first missed entry, and their offsets.
    time, c = read_columns(path, timing_columns())
    half = vdd / 2
    closing = edge_near(crossings(time, c["v(clk)"], half, "rise"), 11 * NANOSECOND, "CLK")
    gate_fall = after(crossings(time, c["v(match_gate)"], half, "fall"), closing, "the closing MATCH gate")
    if time[-1] < gate_fall + SETTLE:
        raise MeasureError("the run ends before the latches have settled")
    captured = [float(np.interp(gate_fall + SETTLE, time, c[f"v(match{entry})"])) < half
                for entry in range(ENTRIES_TIMING)]
    count = captured.index(False) if False in captured else ENTRIES_TIMING
    if count == 0 or count == ENTRIES_TIMING:
        raise MeasureError(f"the latches capture {count} of {ENTRIES_TIMING} offsets, so the last one in time "
                           "lies outside the offsets")
    if any(captured[count:]):
        raise MeasureError("a later miss was captured where an earlier one was not")
    window = closing - 2 * NANOSECOND
    crossing = []
    for entry in (count - 1, count):
        crossing.append(after(crossings(time, c[f"v(miss{entry})"], half, "rise"), window, f"miss{entry}"))
    return gate_fall, crossing[0], crossing[1], start + (count - 1) * step, start + count * step


# SENSE DECK
# Two rows of the sense deck are one-bit misses, searched after 10 and 100 ns
# of precharge, and a third holds the same 15 cells as their lines alone. The
# kick and the sense delay come from the first row.

HOLDS_NS = (10.0, 100.0)
STACK_NODES = tuple(f"q_stack_nodes_{hold:g}ns_fc" for hold in HOLDS_NS)


def row_miss(path, vdd, trip, row):
    # Returns, in ns, the time from the missed searchline at 90% to ML falling
    # back through VDD and the sense delay (ML through the trip to MISS at
    # half swing), and the charge that the row's matching cells gave the line
    # from VDD to the trip.
    names = [f"v(ml_{row})", f"v(miss_{row})", f"i(vmatch_{row})", "v(slb0)"]
    time, c = read_columns(path, names)
    line = c[f"v(ml_{row})"]
    edge = first_crossing(time, c["v(slb0)"], vdd / 2, "rise", "the missed searchline")
    upper = after(crossings(time, c["v(slb0)"], 0.9 * vdd, "rise"), edge, "the missed searchline at 90%")
    trip_time = after(crossings(time, line, trip, "fall"), edge, f"the {row} row's fall through the trip")
    left = crossings(time, line, vdd - 1e-3, "fall")
    left = left[(left > edge) & (left < trip_time)]
    if not left.size:
        raise MeasureError(f"the {row} row's ML never falls from VDD after the searchline edge")
    sense = after(crossings(time, c[f"v(miss_{row})"], vdd / 2, "rise"), trip_time, f"the {row} row's sense output")
    # The matching cells reach ML through a source of their own, whose
    # current flows into them.
    charge = -integral(time, c[f"i(vmatch_{row})"], left[-1], trip_time)
    return (left[-1] - upper) / NANOSECOND, (sense - trip_time) / NANOSECOND, charge


def line_charge(path, vdd, trip):
    time, c = read_columns(path, ["v(ml_line)", "i(vml_line)"])
    begin = first_crossing(time, c["v(ml_line)"], vdd - 1e-3, "fall", "the line row")
    end = first_crossing(time, c["v(ml_line)"], trip, "fall", "the line row")
    charge = integral(time, c["i(vml_line)"], begin, end)
    if charge <= 0:
        raise MeasureError("the line row gives no charge as ML falls")
    return charge


def sense_parameters(folder, vdd, trip):
    # The stack nodes' charge is what the matching cells gave the line above
    # the trip beyond the line's own.
    own = line_charge(f"{folder}/sense_line.txt", vdd, trip)
    values = {}
    for name, row in zip(STACK_NODES, ("short", "long")):
        kick_ns, sense_ns, charge = row_miss(f"{folder}/sense_{row}.txt", vdd, trip, row)
        if row == "short":
            values["t_kick_ns"] = kick_ns
            values["t_sense_ns"] = sense_ns
        values[name] = (charge - own) / FEMTOCOULOMB
    return values


# TERMS OF t_evaluate

LEVELS = ("high", "mid", "trip")


def net_current(values, level, stacks=1):
    return stacks * values[f"i_stack_{level}_ua"] - values[f"i_keeper_{level}_ua"]


def discharge_ns(values, stacks=1):
    # t = integral of C(V) dV / (n I_stack(V) - I_keeper(V)) from the trip to VDD
    swing = values["vdd_v"] - values["v_trip_v"]
    net = [net_current(values, level, stacks) for level in LEVELS]
    if min(net) <= 0:
        raise MeasureError("the keeper holds a one-bit miss")
    slowness = [values[f"c_matchline_{level}_ff"] / current for level, current in zip(LEVELS, net)]
    return swing / 6 * (slowness[0] + 4 * slowness[1] + slowness[2])


def trip_slope(values):
    # V/ns of a one-bit miss at the trip
    return net_current(values, "trip") / values["c_matchline_trip_ff"]


def stack_node_charge(values, hold_ns, stacks=1):
    # The stack nodes charge on a logarithmic tail while the line is
    # precharged, so their charge is interpolated in the log of the hold,
    # which is held within a decade beyond the block runs' holds. Each of the
    # matching cells has one.
    short, long = (values[name] for name in STACK_NODES)
    hold = min(max(hold_ns, HOLDS_NS[0] / 10), HOLDS_NS[1] * 10)
    share = np.log(hold / HOLDS_NS[0]) / np.log(HOLDS_NS[1] / HOLDS_NS[0])
    return max(short + share * (long - short), 0.0) * (BITS - stacks) / (BITS - 1)


def stack_nodes_ns(values, hold_ns, stacks=1):
    # They give it back as ML nears the trip.
    return stack_node_charge(values, hold_ns, stacks) / net_current(values, "trip", stacks)


def evaluate_ns(values, hold_ns, stacks=1, nodes=True):
    # Searchline edge at half swing to MISS at half swing, as the core model
    # times it. nodes=False leaves the stack nodes out.
    total = values["t_stack_on_ns"] + values["t_kick_ns"] + discharge_ns(values, stacks) + values["t_sense_ns"]
    return total + (stack_nodes_ns(values, hold_ns, stacks) if nodes else 0.0)


CORE = ["vdd_v", "t_wordline_ns", "t_searchline_ns", "t_stack_on_ns", "t_precharge_ns",
        "c_matchline_high_ff", "c_matchline_mid_ff", "c_matchline_trip_ff",
        "i_stack_high_ua", "i_stack_mid_ua", "i_stack_trip_ua",
        "i_keeper_high_ua", "i_keeper_mid_ua", "i_keeper_trip_ua",
        "v_trip_v", "t_sense_ns", "t_write_ns", "t_write_boost_ns",
        "t_kick_ns", *STACK_NODES]
TIMING = ["t_clock_sl_en_ns", "t_clock_valid_ns", "t_clock_gate_open_ns", "t_clock_gate_close_ns",
          "t_gate_match_ns", "t_miss_match_ns", "t_match_setup_ns", "t_clock_leaf_ns"]
ORDER = CORE + TIMING


SOURCE = ["# Block runs of the search bench at one corner and supply. The sequencer's delays",
          "# (t_clock_*, t_gate_match_ns, t_miss_match_ns, t_match_setup_ns) come from the",
          "# block run of its routed timing path as kit transistors, never from the Liberty."]


def write_parameters(path, values, names=ORDER, header=True):
    lines = (SOURCE if header else []) + [f"{name} {values[name]:.6g}" for name in names]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path, required=ORDER):
    data = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            continue
        tokens = line.split()
        if len(tokens) != 2:
            raise MeasureError(f"{path} line {number}: expected a name and a value")
        try:
            data[tokens[0]] = float(tokens[1])
        except ValueError:
            raise MeasureError(f"{path} line {number}: {tokens[1]!r} is not a number")
    missing = [name for name in required if name not in data]
    if missing:
        raise MeasureError(f"{path} misses {', '.join(missing)}")
    return data


# MODEL RUN
# The model run logs every edge as time, signal and level. Each edge becomes
# two rows a femtosecond apart, so that a crossing falls on the edge.

def read_events(path, vdd):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    events = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if len(tokens) != 3 or tokens[2] not in ("0", "1", "x", "z"):
            raise MeasureError(f"{path} line {number}: {line!r} is not a time, a signal and a level")
        try:
            events.append((float(tokens[0]) * NANOSECOND, tokens[1], tokens[2]))
        except ValueError:
            raise MeasureError(f"{path} line {number}: {tokens[0]!r} is not a time")
    if not events:
        raise MeasureError(f"{path} holds no event")
    if any(later[0] < earlier[0] for earlier, later in zip(events, events[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return events


def event_waveform(events, vdd, names):
    level = {"0": 0.0, "1": vdd, "x": vdd / 2, "z": vdd / 2}
    state = {name: 0.0 for name in names}
    times, rows = [0.0], [[0.0] * len(names)]
    clock = []
    for time, name, value in events:
        if name == "clk":
            if value == "1":
                clock.append(time)
            continue
        if name not in state:
            continue
        if time > times[-1]:
            times.append(time)
            rows.append([state[key] for key in names])
        state[name] = level[value]
        times.append(time + 1e-15)
        rows.append([state[key] for key in names])
    times.append(times[-1] + NANOSECOND)
    rows.append(rows[-1])
    table = np.array(rows)
    return np.array(times), {name: table[:, position] for position, name in enumerate(names)}, np.array(clock)


def model_times(events, log, vdd, setup):
    time, signals, clock = event_waveform(events, vdd, search.required_columns())
    search_time, evaluate_time, _, _ = search.measure(time, signals, clock, search.read_log(log), vdd, setup)
    return search_time, evaluate_time


def transistor_times(wave, clock, log, vdd, setup):
    time, signals = search.read_waveform(wave)
    search_time, evaluate_time, _, _ = search.measure(time, signals, search.read_clock(clock),
                                                      search.read_log(log), vdd, setup)
    return search_time, evaluate_time


def read_vectors(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    vectors = []
    for number, tokens in enumerate(lines, 1):
        if len(tokens) != 1 or len(tokens[0]) != BITS or set(tokens[0]) - set("01xz"):
            raise MeasureError(f"{path} line {number}: expected {BITS} bits")
        vectors.append(tokens[0])
    if not vectors:
        raise MeasureError(f"{path} holds no match vector")
    return vectors


def mismatches(model, transistor):
    # A search missing from either run counts every bit.
    count = BITS * abs(len(model) - len(transistor))
    for left, right in zip(model, transistor):
        count += sum(a != b or a in "xz" for a, b in zip(left, right))
    return count


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError(f"transistor time {transistor} is not positive")
    return 100 * abs(model - transistor) / transistor


# COMMANDS

def parameters_command(options):
    values, keeper = slow_parameters(f"{options.folder}/blocks_slow.txt", options.vdd)
    values.update(fast_parameters(f"{options.folder}/blocks_fast.txt", options.vdd, values["v_trip_v"], keeper))
    values["vdd_v"] = options.vdd
    with open(f"{options.folder}/sense_levels.inc", "w") as handle:
        handle.write(f".param v_trip={values['v_trip_v']:.6g}\n")
    return values


def capture_command(options):
    gate_fall, last, first, start, stop = capture_boundary(f"{options.folder}/timing.txt", options.vdd,
                                                           options.start * NANOSECOND, options.step * NANOSECOND)
    if options.fine is None:
        return gate_fall, last, first, start, stop
    # The fine offsets run from one coarse step before the last captured to
    # one after the first missed. Each entry's MISS net has its own load, so
    # one offset reaches the latches up to about 10 ps sooner or later from
    # entry to entry: at ss_cold, 0.9 V a grid from the last captured to the
    # first missed alone captured all 16 (note "Setup grid of the timing path").
    coarse = options.step * NANOSECOND
    step = (stop - start + 2 * coarse) / (ENTRIES_TIMING - 1)
    with open(options.fine, "w") as handle:
        handle.write(f".param setup_start={(start - coarse) / NANOSECOND:.6g}n "
                     f"setup_step={step / NANOSECOND:.6g}n\n")
    return gate_fall, last, first, start, stop


def timing_command(options):
    values = read_parameters(f"{options.blocks}", required=CORE)
    values.update(timing_parameters(f"{options.folder}/timing.txt", options.vdd))
    gate_fall, last, first, _, _ = capture_boundary(f"{options.folder}/timing.txt", options.vdd,
                                                    options.start * NANOSECOND, options.step * NANOSECOND)
    # The latest miss that is still captured lies between the two.
    values["t_match_setup_ns"] = (gate_fall - (last + first) / 2) / NANOSECOND
    write_parameters(options.output, values)
    return values


def compare_command(options):
    setup = options.setup_ns * NANOSECOND
    model_search, model_evaluate = model_times(read_events(options.events, options.vdd), options.model_log,
                                               options.vdd, setup)
    transistor_search, transistor_evaluate = transistor_times(options.wave, options.clock, options.log,
                                                              options.vdd, setup)
    error = max(error_pct(model_search, transistor_search), error_pct(model_evaluate, transistor_evaluate))
    vectors = mismatches(read_vectors(options.model_vectors), read_vectors(options.vectors))
    return [figure("t_search_model_ns", model_search / NANOSECOND),
            figure("t_evaluate_model_ns", model_evaluate / NANOSECOND),
            figure("error_pct", error),
            f"vector_mismatches = {vectors}"]


def main(arguments):
    parser = Parser(prog="model.py")
    commands = parser.add_subparsers(dest="command", required=True)
    blocks = commands.add_parser("blocks", help="block parameters from the first block deck")
    blocks.add_argument("folder")
    blocks.add_argument("--vdd", type=float, required=True)
    sense = commands.add_parser("sense", help="kick, sense delay and stack-node charge from the sense deck, "
                                "added to the block parameters")
    sense.add_argument("folder")
    sense.add_argument("--vdd", type=float, required=True)
    capture = commands.add_parser("capture", help="last miss that the MATCH latches capture, from a timing deck")
    capture.add_argument("folder")
    capture.add_argument("--vdd", type=float, required=True)
    capture.add_argument("--start", type=float, required=True, help="offset of miss0 from the closing edge, ns")
    capture.add_argument("--step", type=float, required=True, help="offset between entries, ns")
    capture.add_argument("--fine", help="include to write with the offsets of a finer run")
    timing = commands.add_parser("timing", help="timing-path delays and setup, and the parameter file")
    timing.add_argument("folder")
    timing.add_argument("--vdd", type=float, required=True)
    timing.add_argument("--start", type=float, required=True)
    timing.add_argument("--step", type=float, required=True)
    timing.add_argument("--blocks", required=True, help="block parameters with the sense delay")
    timing.add_argument("--output", required=True, help="parameter file to write")
    compare = commands.add_parser("compare", help="model run against the transistor run")
    compare.add_argument("--vdd", type=float, required=True)
    compare.add_argument("--setup-ns", type=float, required=True)
    compare.add_argument("--events", required=True, help="event log of the model run")
    compare.add_argument("--model-log", required=True, help="search log of the model run")
    compare.add_argument("--model-vectors", required=True)
    compare.add_argument("--wave", required=True, help="waveform table of the transistor run")
    compare.add_argument("--clock", required=True, help="eprint table of the transistor run's clock")
    compare.add_argument("--log", required=True, help="search log of the transistor run")
    compare.add_argument("--vectors", required=True, help="MATCH vectors of the transistor run")
    options = parser.parse_args(arguments)
    if not options.vdd > 0:
        raise MeasureError(f"--vdd {options.vdd} is not positive")

    if options.command == "blocks":
        values = parameters_command(options)
        with open(f"{options.folder}/blocks.txt", "w") as handle:
            handle.write("\n".join(f"{name} {value:.6g}" for name, value in values.items()) + "\n")
        try:
            return [figure("t_discharge_ns", discharge_ns(values))]
        except MeasureError:
            return ["model.py: the keeper holds a one-bit miss at these parameters"]

    if options.command == "sense":
        sensed = ["t_kick_ns", "t_sense_ns", *STACK_NODES]
        values = read_parameters(f"{options.folder}/blocks.txt", required=[name for name in CORE if name not in sensed])
        values.update(sense_parameters(options.folder, options.vdd, values["v_trip_v"]))
        write_parameters(f"{options.folder}/blocks.txt", values, CORE, header=False)
        return [figure(name, values[name]) for name in CORE if name != "vdd_v"]

    if options.command == "capture":
        gate_fall, last, first, start, stop = capture_command(options)
        return [figure("capture_last_ns", (gate_fall - last) / NANOSECOND),
                figure("capture_first_ns", (gate_fall - first) / NANOSECOND)]

    if options.command == "timing":
        values = timing_command(options)
        return [figure(name, values[name]) for name in TIMING]

    return compare_command(options)


if __name__ == "__main__":
    run(main, "model.py")
