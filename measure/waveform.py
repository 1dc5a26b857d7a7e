import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# TABLE READING

def read_table(path, columns=None, minimum_rows=1):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text table")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = None
    if not all(is_number(token) for token in lines[0][1].split()):
        names = lines.pop(0)[1].split()
    if not lines:
        raise MeasureError(f"{path} has no data rows")

    width = len(names) if names else len(lines[0][1].split())
    if columns is not None and width != columns:
        raise MeasureError(f"{path} has {width} columns, expected {columns}")
    try:
        data = np.loadtxt([line for _, line in lines], dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != width:
        raise MeasureError(locate_bad_row(path, lines, width))

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise MeasureError(f"{path} line {lines[int(np.argmin(finite))][0]}: value is not finite")
    if len(data) < minimum_rows:
        raise MeasureError(f"{path} has {len(data)} rows, expected at least {minimum_rows}")
    return names, data


def locate_bad_row(path, lines, width):
    for number, line in lines:
        tokens = line.split()
        if len(tokens) != width:
            return f"{path} line {number}: {len(tokens)} columns, expected {width}"
        if not all(is_number(token) for token in tokens):
            return f"{path} line {number}: row is not numeric"
    return f"{path} is not a numeric table"


# CROSSINGS

def crossings(time, values, level, direction="any"):
    high = values >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    if direction == "rise":
        change = change[~high[change]]
    elif direction == "fall":
        change = change[high[change]]
    before, after = values[change], values[change + 1]
    fraction = (level - before) / (after - before)
    return time[change] + fraction * (time[change + 1] - time[change])


def between(times, start, stop):
    return times[(times >= start) & (times < stop)]


def minimum_between(time, values, start, stop):
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return min(ends.min(), inside.min(initial=np.inf))


# COMMAND LINE

def figure(name, value):
    return f"{name} = {value:#.6g}"


def fail(program, message):
    print(f"{program}: {' '.join(message.split())}", file=sys.stderr)
    sys.exit(1)


def run(main, program):
    try:
        lines = main(sys.argv[1:])
    except MeasureError as error:
        fail(program, str(error))
    except Exception as error:
        fail(program, f"internal error, {type(error).__name__}: {error}")
    print("\n".join(lines))
