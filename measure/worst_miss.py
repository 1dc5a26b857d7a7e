import numpy as np

from waveform import MeasureError, Parser, crossings, figure, is_number, read_table, run

BITS = 16
ENTRIES = (15, 14, 1, 0)  # entries with a real cell in every bit
PERIOD = 2.0  # ns
LAUNCH = 0.3  # ns after each clock edge, about the sequencer's own launch
DATA_SETTLE = 0.5  # ns after the strobe edge, while sl_en is low
# The source ramps are 47.3 ps rather than the bridges' 50 ps, so that no gap
# between breakpoints is a whole number of 20 ps steps. With 50 ps ramps the
# long series stopped with "timestep too small" on vdd#branch at a precharge
# release (doc/failures.rst).
RAMP = 0.0473  # ns
NANOSECOND = 1e-9


# CASES

def parse_word(token, where):
    try:
        word = int(token, 16)
    except ValueError:
        raise MeasureError(f"{where}: {token!r} is not a hexadecimal word")
    if not 0 <= word < 1 << BITS or len(token) != 4:
        raise MeasureError(f"{where}: {token!r} is not a 16-bit word of four digits")
    return word


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file")


def read_cases(path):
    return read_cases_text(read_text(path), path)


def read_cases_text(text, path="cases"):
    cases = {}
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split("#")[0].split()
        if not tokens:
            continue
        where = f"{path} line {number}"
        name = tokens[0]
        if not name.replace("_", "").isalnum() or not name[0].isalpha() or "_bit" in name:
            raise MeasureError(f"{where}: {name!r} is not a case name (letters, digits and underscores, no _bit)")
        if name in cases:
            raise MeasureError(f"{where}: case {name} is given twice")
        if len(tokens) < 2 + len(ENTRIES) + 2:
            raise MeasureError(f"{where}: expected a name, idle cycles, {len(ENTRIES)} stored words and two keys or more")
        if not tokens[1].isdigit():
            raise MeasureError(f"{where}: {tokens[1]!r} is not a count of idle cycles")
        idle = int(tokens[1])
        words = dict(zip(ENTRIES, (parse_word(token, where) for token in tokens[2:2 + len(ENTRIES)])))
        keys = [parse_word(token, where) for token in tokens[2 + len(ENTRIES):]]
        missed = [missed_bit(words, key) for key in keys[1:]]
        missed = [bit for bit in missed if bit is not None]
        if not missed:
            raise MeasureError(f"{where}: no key after the first is a one-bit miss of entry 15 ({words[15]:04X})")
        if len(set(missed)) != len(missed):
            raise MeasureError(f"{where}: a bit is missed twice, so two searches would share a figure")
        cases[name] = (idle, words, keys)
    if not cases:
        raise MeasureError(f"{path} holds no case")
    return cases


def missed_bit(words, key):
    difference = key ^ words[15]
    if bin(difference).count("1") != 1:
        return None
    return difference.bit_length() - 1


# SEARCH PLAN
# Each search starts at the strobe edge of the one before with the
# precharge, which idle cycles lengthen, then the gap and the evaluation.
# The first search only sets the state that the others start from, and
# every later one-bit miss of entry 15 is timed.

def phases(fast):
    return (1, 1) if fast else (2, 3)


def plan(idle, words, keys, fast):
    precharge, evaluate = phases(fast)
    precharge += idle
    length = (precharge + 1 + evaluate) * PERIOD
    searches = []
    for index, key in enumerate(keys):
        start = index * length
        bit = missed_bit(words, key) if index > 0 else None
        searches.append({
            "key": key,
            "start": start,
            "release": start + precharge * PERIOD + LAUNCH,
            "enable": start + (precharge + 1) * PERIOD + LAUNCH,
            "strobe": start + length + LAUNCH,
            "bit": bit,
            "line": None if bit is None else ("sl" if key >> bit & 1 else "slb"),
            "expected": {entry: int(word != key) for entry, word in words.items()},
        })
    return searches


def label(name, search):
    return f"{name}_bit{search['bit']}"


# STIMULUS

def pwl(points):
    times = [f"{time:.4f}" for time, _ in points]
    if any(float(later) <= float(earlier) for earlier, later in zip(times[:-1], times[1:])):
        raise MeasureError(f"source breakpoints {' '.join(times)} ns do not increase")
    return "pwl(" + " ".join(f"{time}n {level}" for time, (_, level) in zip(times, points)) + ")"


def edges(levels, times):
    # levels[i] holds from times[i] on, each change a ramp of RAMP
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + RAMP, level)]
    return points


def stimulus(idle, words, keys, fast):
    searches = plan(idle, words, keys, fast)
    stop = searches[-1]["strobe"] + PERIOD
    lines = [f".param tstop={stop:.4f}n"]

    # Cell states
    for entry, word in words.items():
        for bit in range(BITS):
            high = word >> bit & 1
            q, qb = ("{vdd}", "0") if high else ("0", "{vdd}")
            lines.append(f".ic v(xcore.xcell_{entry}_{bit}.q)={q} v(xcore.xcell_{entry}_{bit}.qb)={qb}")
    # The bit-0 cells of entries 2 to 13 are never written in the test
    # sequence and keep Q high, as the search bench starts them.
    for entry in range(2, 14):
        lines.append(f".ic v(xcore.xcell_{entry}_0.q)={{vdd}} v(xcore.xcell_{entry}_0.qb)=0")

    # Precharge and searchline enable
    pre_n = [(0.0, "0")]
    sl_en = [(0.0, "0")]
    for search in searches:
        pre_n += [(search["release"], "0"), (search["release"] + RAMP, "{vdd}"),
                  (search["strobe"], "{vdd}"), (search["strobe"] + RAMP, "0")]
        sl_en += [(search["enable"], "0"), (search["enable"] + RAMP, "{vdd}"),
                  (search["strobe"], "{vdd}"), (search["strobe"] + RAMP, "0")]
    lines.append(f"vpre_n pre_n_seq 0 {pwl(pre_n)}")
    lines.append(f"vsl_en sl_en_seq 0 {pwl(sl_en)}")

    # Key, loaded while sl_en is low
    times = [0.0] + [search["start"] + LAUNCH + DATA_SETTLE for search in searches[1:]]
    for bit in range(BITS):
        levels = ["{vdd}" if key >> bit & 1 else "0" for key in keys]
        points = edges(levels, times)
        lines.append(f"vd{bit} d{bit}_seq 0 {pwl(points) if len(points) > 1 else levels[0]}")
    return lines, searches


# MEASUREMENT

# The middle nodes of two cells of entry 15 are read by cell and node, the
# other columns by their last name.
MIDDLE_BITS = (1, 2)


def required_columns():
    lines = [f"{kind}{bit}" for kind in ("sl", "slb") for bit in range(BITS)]
    middles = [f"xcell_15_{bit}.{node}" for bit in MIDDLE_BITS for node in ("n_q", "n_qb")]
    return lines + [f"miss{entry}" for entry in ENTRIES] + middles


def column_key(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    parts = name.split(".")
    return ".".join(parts[-2:]) if parts[-2:-1] and parts[-2].startswith("xcell_") else parts[-1]


def middle_node(words, missed):
    # The middle node on ML's side of a matching bit: n_q where Q is high
    bit = MIDDLE_BITS[0] if missed != MIDDLE_BITS[0] else MIDDLE_BITS[1]
    return f"xcell_15_{bit}." + ("n_q" if words[15] >> bit & 1 else "n_qb")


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


def measure(time, signals, searches, words, vdd):
    half = vdd / 2
    if time[-1] < searches[-1]["strobe"] * NANOSECOND:
        raise MeasureError(f"the waveform stops at {time[-1] / NANOSECOND:.4g} ns, "
                           f"before the last strobe at {searches[-1]['strobe']:.4g} ns")

    evaluations = []
    middles = []
    errors = 0
    for index, search in enumerate(searches):
        enable = search["enable"] * NANOSECOND
        strobe = search["strobe"] * NANOSECOND
        where = f"search {index} ({search['key']:04X})"

        # Every real entry must read as the stored words say at the strobe
        for entry, expected in search["expected"].items():
            errors += int((np.interp(strobe, time, signals[f"miss{entry}"]) > half) != bool(expected))
        if search["bit"] is None:
            continue

        line = signals[f"{search['line']}{search['bit']}"]
        rises = crossings(time, line, half, "rise")
        rises = rises[(rises >= enable - PERIOD * NANOSECOND / 2) & (rises < strobe)]
        if not rises.size:
            raise MeasureError(f"{where}: no rise of {search['line']}{search['bit']} before the strobe")
        edge = rises[0]
        if np.interp(edge, time, signals["miss15"]) > half:
            raise MeasureError(f"{where}: miss15 is already high at the searchline edge")
        sense = crossings(time, signals["miss15"], half, "rise")
        sense = sense[(sense > edge) & (sense < strobe)]
        if not sense.size:
            raise MeasureError(f"{where}: no rise of miss15 between the searchline edge and the strobe")
        evaluations.append(sense[0] - edge)
        middles.append(np.interp(edge, time, signals[middle_node(words, search["bit"])]))
    return evaluations, middles, errors


# RANKING

def rank(path):
    text = read_text(path)
    times = {}
    errors = {}
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 3 or tokens[1] != "=" or not is_number(tokens[2]):
            raise MeasureError(f"{path} line {number}: {line!r} is not a figure")
        name, value = tokens[0], float(tokens[2])
        if name.startswith("t_evaluate_") and name.endswith("_ns"):
            table, key = times, name[len("t_evaluate_"):-len("_ns")]
        elif name.startswith("errors_"):
            table, key = errors, name[len("errors_"):]
        elif name.startswith("v_middle_") and name.endswith("_v"):
            continue
        else:
            raise MeasureError(f"{path} line {number}: {name} is neither a time nor an error count")
        if key in table:
            raise MeasureError(f"{path} line {number}: {name} is given twice")
        table[key] = value
    if not times:
        raise MeasureError(f"{path} holds no evaluate time")
    cases = {key.rsplit("_bit", 1)[0] for key in times}
    silent = sorted(cases - set(errors))
    if silent:
        raise MeasureError(f"{path}: no error count for {', '.join(silent)}")
    return sorted(times.items(), key=lambda item: -item[1]), sum(errors.values())


# COMMAND LINE

def main(arguments):
    parser = Parser(prog="worst_miss.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("rank")
    command.add_argument("figures")
    command.add_argument("--table", required=True)
    for name in ("stimulus", "measure"):
        command = commands.add_parser(name)
        command.add_argument("cases")
        command.add_argument("case")
        command.add_argument("--vdd", type=float, required=True)
        if name == "measure":
            command.add_argument("--wave", required=True)
    options = parser.parse_args(arguments)
    if options.command == "rank":
        ranking, errors = rank(options.figures)
        with open(options.table, "w") as handle:
            handle.write("".join(f"{name} {value:.4f}\n" for name, value in ranking))
        return [figure("t_evaluate_worst_ns", ranking[0][1]), f"errors = {errors:.0f}"]

    if not options.vdd > 0:
        raise MeasureError(f"--vdd {options.vdd} is not positive")

    cases = read_cases(options.cases)
    if options.case not in cases:
        raise MeasureError(f"{options.cases} holds no case {options.case}")
    idle, words, keys = cases[options.case]
    fast = options.vdd > 1.0

    if options.command == "stimulus":
        lines, _ = stimulus(idle, words, keys, fast)
        return lines

    searches = plan(idle, words, keys, fast)
    time, signals = read_waveform(options.wave)
    evaluations, middles, errors = measure(time, signals, searches, words, options.vdd)
    timed = [search for search in searches if search["bit"] is not None]
    lines = []
    for search, evaluation, middle in zip(timed, evaluations, middles):
        lines += [figure(f"t_evaluate_{label(options.case, search)}_ns", evaluation / NANOSECOND),
                  figure(f"v_middle_{label(options.case, search)}_v", middle)]
    return lines + [f"errors_{options.case} = {errors}"]


if __name__ == "__main__":
    run(main, "worst_miss.py")
