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
    return ["valid", "match15", "match_gate", "ml15"] + lines + misses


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


# SEARCH LOG
# The master logs every search that the macro takes: the clock edge that
# takes it in ns, its code and the bit that it misses in entry 15.

def read_log(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text table")
    searches = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if (len(tokens) != 3 or not is_number(tokens[0]) or tokens[1] not in ("0", "1", "2")
                or not tokens[2].lstrip("-").isdigit()):
            raise MeasureError(f"{path} line {number}: {line!r} is not a time, a code and a bit")
        take, code, bit = float(tokens[0]) * NANOSECOND, int(tokens[1]), int(tokens[2])
        if (code == ONE_BIT_MISS) != (0 <= bit < BITS) or (code != ONE_BIT_MISS and bit != -1):
            raise MeasureError(f"{path} line {number}: bit {bit} does not suit code {code}")
        if searches and take <= searches[-1][0]:
            raise MeasureError(f"{path} line {number}: time runs backwards")
        searches.append((take, code, bit))
    if not searches:
        raise MeasureError(f"{path} holds no search")
    return searches


# MEASUREMENT
# Searches follow back to back, so each is measured from the edge that takes
# it to half a cycle past its VALID. The searchline edge and the strobe are
# looked for from a cycle after the take, past any pulse of the previous
# search's searchlines and the previous strobe.

def describe(start):
    return f"search taken at {start / NANOSECOND:.4g} ns"


def search_records(time, signals, clock_rises, searches, vdd, setup):
    # One record for each measured search: its take, code and bit, its
    # searchline edge, strobe edge and VALID rise, and its own figures.
    half = vdd / 2
    valid_rises = crossings(time, signals["valid"], half, "rise")
    match_crossings = crossings(time, signals["match15"], half)
    gate_falls = crossings(time, signals["match_gate"], half, "fall")
    line_rises = [np.sort(np.concatenate([crossings(time, signals[f"{kind}{bit}"], half, "rise")
                                          for kind in ("sl", "slb")])) for bit in range(BITS)]
    miss_crossings = [crossings(time, signals[f"miss{entry}"], half) for entry in range(ENTRIES)]
    critical_rises = crossings(time, signals[f"miss{ENTRIES - 1}"], half, "rise")

    if len(clock_rises) < 2:
        raise MeasureError(f"found fewer than two {CLOCK_NODE} rises")
    period = np.median(np.diff(clock_rises))
    measured = [search for search in searches if search[1] in (FULL_MATCH, ONE_BIT_MISS)]
    missed = {bit for _, code, bit in measured if code == ONE_BIT_MISS}
    if missed != set(range(BITS)):
        raise MeasureError(f"the log misses one-bit misses of bits {sorted(set(range(BITS)) - missed)}")
    if not any(code == FULL_MATCH for _, code, _ in measured):
        raise MeasureError("the log holds no full match")

    records = []
    for take, code, bit in measured:
        record = {"take": take, "code": code, "bit": bit}
        valid = between(valid_rises, take + period, time[-1] + 1)
        if not valid.size:
            raise MeasureError(f"no VALID rise for the {describe(take)}")
        record["valid"] = valid = valid[0]
        stop = valid + period / 2
        if stop > time[-1]:
            raise MeasureError(f"the waveform ends before the {describe(take)} is done")

        # Strobe edge
        # The MATCH latches close on the clock edge that launches VALID, and
        # either may cross first.
        closing = between(gate_falls, take + period, valid + period / 4)
        if not closing.size:
            raise MeasureError(f"no closing of the MATCH latches for the {describe(take)}")
        record["strobe"] = strobe = closing[-1]

        # Search time and evaluate time
        if code == ONE_BIT_MISS:
            line = between(line_rises[bit], take + period, valid)
            if not line.size:
                raise MeasureError(f"no rise of sl{bit} or slb{bit} for the {describe(take)}")
            record["line"] = line = line[0]
            match = between(match_crossings, line, stop)
            record["t_search"] = (max(valid, match[-1]) if match.size else valid) - line
            sense = between(critical_rises, line, stop)
            if not sense.size:
                raise MeasureError(f"no rise of miss{ENTRIES - 1} after the searchline edge for the {describe(take)}")
            record["t_evaluate"] = sense[0] - line

        # Matchline low
        else:
            edges = np.concatenate([between(rises, take + period, valid) for rises in line_rises])
            if not edges.size:
                raise MeasureError(f"no searchline rise for the full-match {describe(take)}")
            record["line"] = edges.min()
            if strobe <= record["line"]:
                raise MeasureError(f"strobe edge precedes the searchline edge for the full-match {describe(take)}")
            record["ml_low"] = minimum_between(time, signals["ml15"], record["line"], strobe)

        # Strobe slack
        # Taken at the sense outputs, which are the MATCH latches' data pins,
        # against the closing of the latches' gate.
        slacks = []
        for entry in range(ENTRIES):
            settle = between(miss_crossings[entry], take, strobe)
            if settle.size:
                slacks.append(strobe - settle[-1] - setup)
        if slacks:
            record["slack"] = min(slacks)
        records.append(record)
    return records


def measure(time, signals, clock_rises, searches, vdd, setup):
    records = search_records(time, signals, clock_rises, searches, vdd, setup)
    misses = [record for record in records if record["code"] == ONE_BIT_MISS]
    slacks = [record["slack"] for record in records if "slack" in record]
    if not slacks:
        raise MeasureError("no miss crossing before any strobe edge")
    return (max(record["t_search"] for record in misses), max(record["t_evaluate"] for record in misses),
            min(slacks), min(record["ml_low"] for record in records if record["code"] == FULL_MATCH))


def main(arguments):
    parser = Parser(prog="search.py")
    parser.add_argument("file")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--log", required=True, help="the master's log of the searches taken")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--setup-ns", type=float, required=True)
    options = parser.parse_args(arguments)
    if not options.vdd > 0:
        raise MeasureError(f"--vdd {options.vdd} is not positive")

    time, signals = read_waveform(options.file)
    clock_rises = read_clock(options.clock)
    search_time, evaluate_time, slack, low = measure(time, signals, clock_rises, read_log(options.log),
                                                     options.vdd, options.setup_ns * NANOSECOND)
    return [figure("t_search_ns", search_time / NANOSECOND),
            figure("t_evaluate_ns", evaluate_time / NANOSECOND),
            figure("strobe_slack_ns", slack / NANOSECOND),
            figure("ml_low_v", low)]


if __name__ == "__main__":
    run(main, "search.py")
