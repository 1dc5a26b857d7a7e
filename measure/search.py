import numpy as np

from waveform import MeasureError, Parser, between, crossings, figure, is_number, minimum_between, read_table, run

BITS = 16
ENTRIES = 16
FULL_MATCH = 1
ONE_BIT_MISS = 2
NANOSECOND = 1e-9
CLOCK_NODE = "dig_clk"


# WAVEFORM

def column_key(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def required_columns():
    lines = [f"{kind}{bit}" for kind in ("sl", "slb") for bit in range(BITS)]
    misses = [f"miss{entry}" for entry in range(ENTRIES)]
    return ["step0", "step1", "valid", "match15", "match_gate", "ml15"] + lines + misses


def read_waveform(path):
    names, data = read_table(path, minimum_rows=2)
    if names is None:
        raise MeasureError(f"{path} has no line of column names")
    keys = [column_key(name) for name in names]
    if keys[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, expected time")

    index = {}
    for position, key in enumerate(keys):
        if key in index and key in required_columns():
            raise MeasureError(f"{path}: columns {names[index[key]]} and {names[position]} both end in {key}")
        index.setdefault(key, position)
    missing = [key for key in required_columns() if key not in index]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {key: data[:, index[key]] for key in required_columns()}


# CLOCK EVENTS
# The strobe clock is read from ngspice's eprint table of the digital clock
# node, so the clock needs no bridge of its own in the deck.

def read_clock(path):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle.read().splitlines()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text table")
    if "Time or Step" not in lines:
        raise MeasureError(f"{path} holds no event table")

    position = lines.index("Time or Step") + 1
    names = []
    while position < len(lines) and lines[position]:
        names.append(lines[position])
        position += 1
    if names != [CLOCK_NODE]:
        raise MeasureError(f"{path}: event table of {' '.join(names) or 'no node'}, expected {CLOCK_NODE}")

    events = []
    for number in range(position, len(lines)):
        line = lines[number]
        if line.startswith("****"):
            break
        if not line:
            continue
        tokens = line.split()
        if len(tokens) != 2 or not is_number(tokens[0]) or tokens[1] not in ("0s", "1s"):
            raise MeasureError(f"{path} line {number + 1}: {line!r} is not a time and a strong 0 or 1")
        events.append((float(tokens[0]), tokens[1][0]))
    else:
        raise MeasureError(f"{path} ends inside its event table")
    if not events:
        raise MeasureError(f"{path}: the event table is empty")

    times = np.array([time for time, _ in events])
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return np.array([time for (time, state), (_, before) in zip(events[1:], events[:-1])
                     if state == "1" and before == "0"])


def code_windows(time, signals, half):
    edges = np.concatenate([crossings(time, signals[name], half) for name in ("step0", "step1")])
    bounds = np.unique(np.concatenate([[time[0]], edges, [time[-1]]]))
    windows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = (start + stop) / 2
        code = sum(weight * int(np.interp(middle, time, signals[name]) >= half)
                   for weight, name in ((1, "step0"), (2, "step1")))
        windows.append((code, start, stop))
    return windows


def split_searches(windows, valid_rises, guard):
    # Back-to-back searches of one code leave the code unbroken, so such a run
    # is cut a little after each VALID rise but its last.
    searches = []
    for code, start, stop in windows:
        inside = between(valid_rises, start, stop) if code in (FULL_MATCH, ONE_BIT_MISS) else []
        bounds = [start] + [rise + guard for rise in inside[:-1]] + [stop]
        searches += [(code, low, high) for low, high in zip(bounds[:-1], bounds[1:])]
    return searches


# MEASUREMENT

def describe(start):
    return f"window at {start / NANOSECOND:.4g} ns"


def measure(time, signals, clock_rises, vdd, setup):
    half = vdd / 2
    valid_rises = crossings(time, signals["valid"], half, "rise")
    match_crossings = crossings(time, signals["match15"], half)
    line_rises = [np.sort(np.concatenate([crossings(time, signals[f"{kind}{bit}"], half, "rise")
                                          for kind in ("sl", "slb")])) for bit in range(BITS)]
    miss_crossings = [crossings(time, signals[f"miss{entry}"], half) for entry in range(ENTRIES)]
    critical_rises = crossings(time, signals[f"miss{ENTRIES - 1}"], half, "rise")
    gate_falls = crossings(time, signals["match_gate"], half, "fall")

    if len(clock_rises) < 2:
        raise MeasureError(f"found fewer than two {CLOCK_NODE} rises")
    period = np.median(np.diff(clock_rises))
    windows = split_searches(code_windows(time, signals, half), valid_rises, period / 4)
    count = sum(code == ONE_BIT_MISS for code, _, _ in windows)
    if count != BITS:
        raise MeasureError(f"found {count} one-bit-miss windows, expected {BITS}")
    if not any(code == FULL_MATCH for code, _, _ in windows):
        raise MeasureError("found no full-match window")

    # Strobe edges
    # The MATCH latches close on the clock edge that launches VALID, and
    # either may cross first, so the strobe is the last closing of their
    # gate up to a quarter period after VALID.
    searches = []
    for code, start, stop in windows:
        if code not in (FULL_MATCH, ONE_BIT_MISS):
            continue
        valid = between(valid_rises, start, stop)
        if not valid.size:
            raise MeasureError(f"no VALID rise in the {describe(start)}")
        closing = between(gate_falls, start, valid[0] + period / 4)
        if not closing.size:
            raise MeasureError(f"no closing of the MATCH latches before VALID in the {describe(start)}")
        searches.append((code, start, stop, valid[0], closing[-1]))

    # Search time and evaluate time
    delays = []
    evaluations = []
    misses = [search for search in searches if search[0] == ONE_BIT_MISS]
    for bit, (_, start, stop, valid, _) in enumerate(misses):
        line = between(line_rises[bit], start, stop)
        if not line.size:
            raise MeasureError(f"no rise of sl{bit} or slb{bit} in the {describe(start)}")
        match = between(match_crossings, start, stop)
        ready = max(valid, match[-1]) if match.size else valid
        delays.append(ready - line[0])
        sense = between(critical_rises, line[0], stop)
        if not sense.size:
            raise MeasureError(f"no rise of miss{ENTRIES - 1} after the searchline edge in the {describe(start)}")
        evaluations.append(sense[0] - line[0])

    # Strobe slack
    # Taken at the sense outputs, which are the MATCH latches' data pins,
    # against the closing of the latches' gate.
    slacks = []
    for _, start, _, _, strobe in searches:
        for entry in range(ENTRIES):
            settle = between(miss_crossings[entry], start, strobe)
            if settle.size:
                slacks.append(strobe - settle[-1] - setup)
    if not slacks:
        raise MeasureError("no miss crossing before any strobe edge")

    # Matchline low
    lows = []
    for code, start, stop, _, strobe in searches:
        if code != FULL_MATCH:
            continue
        edges = np.concatenate([between(rises, start, stop) for rises in line_rises])
        if not edges.size:
            raise MeasureError(f"no searchline rise in the full-match {describe(start)}")
        if strobe <= edges.min():
            raise MeasureError(f"strobe edge precedes the searchline edge in the full-match {describe(start)}")
        lows.append(minimum_between(time, signals["ml15"], edges.min(), strobe))

    return max(delays), max(evaluations), min(slacks), min(lows)


def main(arguments):
    parser = Parser(prog="search.py")
    parser.add_argument("file")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--setup-ns", type=float, required=True)
    options = parser.parse_args(arguments)
    if not options.vdd > 0:
        raise MeasureError(f"--vdd {options.vdd} is not positive")

    time, signals = read_waveform(options.file)
    clock_rises = read_clock(options.clock)
    search_time, evaluate_time, slack, low = measure(time, signals, clock_rises, options.vdd,
                                                     options.setup_ns * NANOSECOND)
    return [figure("t_search_ns", search_time / NANOSECOND),
            figure("t_evaluate_ns", evaluate_time / NANOSECOND),
            figure("strobe_slack_ns", slack / NANOSECOND),
            figure("ml_low_v", low)]


if __name__ == "__main__":
    run(main, "search.py")
