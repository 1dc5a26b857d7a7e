import numpy as np

from waveform import MeasureError, Parser, figure, read_table, run

ENTRIES = 16
BITS = 16
PULSE_LEVEL = 0.2  # of VDD, well below the access and compare devices' threshold


# WAVEFORM

def column_key(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def required_columns():
    lines = [f"wl{entry}" for entry in range(ENTRIES)]
    lines += [f"{kind}{bit}" for kind in ("sl", "slb") for bit in range(BITS)]
    return ["wl_en", "sl_en"] + lines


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


# PULSES

def intervals(time, values, level):
    # Spans where the signal is above level, as index ranges into time.
    high = np.concatenate([[False], values > level, [False]])
    edges = np.flatnonzero(np.diff(high.astype(int)))
    return [(time[start], time[stop - 1]) for start, stop in zip(edges[::2], edges[1::2])]


def overlaps(span, windows):
    return any(span[0] <= stop and start <= span[1] for start, stop in windows)


def stray_pulses(time, signals, vdd, start=0.0):
    # The macro's contents are undefined until reset ends, so anything before
    # start is left out.
    keep = time >= start
    if not keep.any():
        raise MeasureError(f"the waveform ends before {start:.4g} s")
    time = time[keep]
    signals = {name: values[keep] for name, values in signals.items()}
    level = PULSE_LEVEL * vdd
    wl_windows = intervals(time, signals["wl_en"], vdd / 2)
    sl_windows = intervals(time, signals["sl_en"], vdd / 2)

    # A wordline may rise only inside a wordline-enable window, and only one
    # wordline in each.
    stray_wl = 0
    raised = [0] * len(wl_windows)
    for entry in range(ENTRIES):
        for span in intervals(time, signals[f"wl{entry}"], level):
            inside = [number for number, window in enumerate(wl_windows) if overlaps(span, [window])]
            if not inside:
                stray_wl += 1
            for number in inside:
                raised[number] += 1
    stray_wl += sum(max(0, count - 1) for count in raised)

    stray_sl = sum(not overlaps(span, sl_windows)
                   for name in required_columns()[2 + ENTRIES:]
                   for span in intervals(time, signals[name], level))
    return stray_wl, stray_sl, len(wl_windows), len(sl_windows)


def main(arguments):
    parser = Parser(prog="pulses.py")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--after", type=float, default=0.0, help="end of reset, in seconds")
    parser.add_argument("--windows", help="WRITES,SEARCHES: exact counts of enable windows expected")
    options = parser.parse_args(arguments)
    if not options.vdd > 0:
        raise MeasureError(f"--vdd {options.vdd} is not positive")
    expected = None
    if options.windows is not None:
        try:
            expected = tuple(int(count) for count in options.windows.split(","))
        except ValueError:
            expected = ()
        if len(expected) != 2 or min(expected) < 0:
            raise MeasureError(f"--windows {options.windows} is not two counts, WRITES,SEARCHES")

    time, signals = read_waveform(options.file)
    stray_wl, stray_sl, writes, searches = stray_pulses(time, signals, options.vdd, options.after)
    if expected is not None and (writes, searches) != expected:
        raise MeasureError(f"found {writes} wordline and {searches} searchline enable windows, "
                           f"expected {expected[0]} and {expected[1]}")
    if expected is None and (not writes or not searches):
        raise MeasureError(f"found {writes} wordline and {searches} searchline enable windows, expected both")
    return [figure("stray_wl_pulses", stray_wl), figure("stray_sl_pulses", stray_sl),
            figure("wl_windows", writes), figure("sl_windows", searches)]


if __name__ == "__main__":
    run(main, "pulses.py")
