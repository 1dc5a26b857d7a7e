import argparse
import concurrent.futures
import contextlib
import fcntl
import fnmatch
import glob
import os
import re
import subprocess
import sys
import time

MACRO = "crossings/tobra_tag_crossings.toml"
CELL = "signoff/cam_cell.toml"
ARRAY = "signoff/cam_array.toml"
FOLDER = "build/crossings"
SAMPLES = 30

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|[-+]?inf"
FIGURE_LINE = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*)( mismatch)?: (.+)$")
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER})\(sigma ({NUMBER})\))?$")
ROW_LINE = re.compile(r"^row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")


class CrossingError(Exception):
    pass


# CASES

class Case:
    def __init__(self, config, bench, corner, vdd, temp, range_fast=None, samples=0,
                 rows=(), figures=(), ci=""):
        self.config, self.bench, self.corner = config, bench, corner
        self.vdd, self.temp, self.range_fast = vdd, temp, range_fast
        self.samples, self.rows, self.figures, self.ci = samples, tuple(rows), tuple(figures), ci

    @property
    def range_name(self):
        if self.range_fast is None:
            return "-"
        return "fast" if self.range_fast else "low"

    @property
    def name(self):
        parts = [self.bench, self.corner, f"{self.vdd:g}V", f"{self.temp}C"]
        if self.range_fast is not None:
            parts.append(self.range_name)
        if self.samples:
            parts.append(f"{self.samples}samples")
        return "_".join(parts)

    def command(self, root):
        command = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                   "--at", f"vdd={self.vdd:g}", "--at", f"temp={self.temp}"]
        if self.range_fast is not None:
            command += ["--at", f"range_fast={self.range_fast}"]
        command += ["--samples", str(self.samples), "-j", "1"]
        return command + ["--out", os.path.join(root, self.name)]


ARRAY_ROWS = ("function_typical", "quiet_wordlines", "quiet_searchlines")
ARRAY_FIGURES = ("errors", "stray_wl_pulses", "stray_sl_pulses")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SPLIT_BENCHES = ("array",)   # run their parts side by side, each in a lane of its own
SEARCH_FIGURES = ("errors", "t_search_ns", "t_evaluate_ns", "strobe_slack_ns", "ml_low_v")
LOW_MARGIN_ROWS = ("write_margin", "write_margin_mean", "hold_margin", "hold_margin_mean", "assist_level")
TOP_MARGIN_ROWS = ("assist_depth", "hold_margin_top", "hold_margin_top_mean")
MARGIN_FIGURES = ("vbl_assist_v", "vbl_write_v", "wsnm_v", "hold_snm_v")
CROSSED_CAPS = (("ss_cold_cap_wcs", -40), ("sf_cold_cap_wcs", -40), ("ff_hot_cap_bcs", 125), ("fs_hot_cap_bcs", 125))


def cases():
    found = []

    # Whole macro, transistor sequencer
    for corner, vdd, range_fast in (("ss_cold", 0.9, 0), ("sf_cold", 0.9, 0),
                                    ("ss_cold", 1.08, 1), ("sf_cold", 1.08, 1),
                                    ("ff_hot", 1.08, 0), ("fs_hot", 1.08, 0), ("ss_cold", 1.08, 0),
                                    ("ff_hot", 0.9, 0)):
        temp = -40 if corner.endswith("cold") else 125
        found.append(Case(MACRO, "array", corner, vdd, temp, range_fast, rows=ARRAY_ROWS, figures=ARRAY_FIGURES))

    # Whole macro just below the fast range, where the floating stack nodes
    # once stopped the run at sf, 27 C
    for corner in CORNERS:
        found.append(Case(MACRO, "array", corner, 0.99, 27, 0, rows=ARRAY_ROWS, figures=ARRAY_FIGURES))

    # Critical path
    search_rows = {0: ("function", "search_time_low", "strobe_slack"), 1: ("function", "search_time_fast", "strobe_slack")}
    for corner, vdd, temp, range_fast, ci in (("ss_cold", 0.9, -40, 0, "yes"), ("ff_hot", 0.9, 125, 0, "yes"),
                                              ("ss_cold", 1.08, -40, 0, ""), ("sf_cold", 1.08, -40, 0, ""),
                                              ("ff_hot", 1.08, 125, 0, ""), ("fs_hot", 1.08, 125, 0, "")):
        found.append(Case(MACRO, "search", corner, vdd, temp, range_fast, rows=search_rows[range_fast],
                          figures=SEARCH_FIGURES, ci=ci))

    # Boost capacitor against the opposite transistor corner
    for corner, _ in CROSSED_CAPS:
        for temp in (-40, 125):
            found.append(Case(MACRO, "margins", corner, 0.9, temp, 0, SAMPLES, LOW_MARGIN_ROWS, MARGIN_FIGURES))
            found.append(Case(MACRO, "margins", corner, 1.08, temp, 0, SAMPLES, TOP_MARGIN_ROWS, MARGIN_FIGURES))

    # Shortest block benches
    weak = ("weak_write",), ("flip_v", "nbl_low_v")
    found += [Case(MACRO, "weak_write", "ss_cold", 0.9, -40, 0, 0, *weak, ci="yes"),
              Case(MACRO, "weak_write", "ff_hot", 0.9, 125, 0, 0, *weak, ci="yes")]
    found += [Case(MACRO, "weak_write", corner, 0.9, temp, 0, 0, *weak) for corner, temp in CROSSED_CAPS]
    found += [Case(CELL, "stack", "ss_cold", 0.9, -40, rows=("stack_current",), figures=("i_stack_ua",), ci="yes"),
              Case(CELL, "stack", "ff_hot", 0.9, 125, rows=("stack_current",), figures=("i_stack_ua",), ci="yes"),
              Case(ARRAY, "matchline", "ss_cold", 0.9, -40, rows=("matchline_capacitance",), figures=("c_ml_ff",)),
              Case(ARRAY, "matchline", "ff_hot", 0.9, 125, rows=("matchline_capacitance",), figures=("c_ml_ff",)),
              Case(MACRO, "blocks", "ss_cold", 0.9, -40, 0, rows=("blocks_function",),
                   figures=("errors", "e_search_pj", "i_standby_ua"))]
    return found


# RUNS

def log_path(case, root):
    return os.path.join(root, case.name + ".log")


def claim_path(case, root):
    return os.path.join(root, case.name + ".claim")


def taken(case, root):
    # Two drivers may share a folder. Each marks the case that it runs with
    # its process number, and a mark whose process has gone is stale.
    try:
        with open(claim_path(case, root)) as handle:
            owner = int(handle.read())
        os.kill(owner, 0)
        return True
    except (OSError, ValueError):
        return False


def claim(case, root):
    if taken(case, root):
        return False
    with open(claim_path(case, root), "w") as handle:
        handle.write(str(os.getpid()))
    return True


# LANES
# A lane is a lock file, and every ngspice run of the driver holds one. The
# driver holds it for a case of one run, and the bench script of a split bench
# takes one for each of its parts (ARRAY_LANES), so --lanes bounds the runs at
# once even while several parts wait.

def lane_folder(root, lanes):
    folder = os.path.abspath(os.path.join(root, f"lanes{lanes}"))
    os.makedirs(folder, exist_ok=True)
    for number in range(1, lanes + 1):
        open(os.path.join(folder, f"lane{number}"), "a").close()
    return folder


@contextlib.contextmanager
def lane(folder, pause=5.0):
    paths = sorted(glob.glob(os.path.join(folder, "lane*")))
    if not paths:
        raise CrossingError(f"no lane files in {folder}")
    while True:
        for path in paths:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield path
            finally:
                handle.close()
            return
        time.sleep(pause)


def simulate(case, root, lanes=None):
    if finished(case, root):
        return case, "finished by another driver"
    if not claim(case, root):
        return case, "taken by another driver"
    command = case.command(root)
    folder = lanes or lane_folder(root, 1)
    environment = dict(os.environ, ARRAY_LANES=folder)
    with open(log_path(case, root), "w") as log:
        log.write("$ " + " ".join(command) + "\n")
        log.flush()
        with contextlib.nullcontext() if case.bench in SPLIT_BENCHES else lane(folder):
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
        log.write(f"crossings: exit {result.returncode}\n")
    os.remove(claim_path(case, root))
    return case, f"exit {result.returncode}"


def finished(case, root):
    try:
        collect(case, root)
    except CrossingError:
        return False
    return True


def run_all(chosen, root, again, lanes):
    os.makedirs(root, exist_ok=True)
    if again:
        # A case run again starts without its old log, which would count as
        # finished. The log of a case that another driver is running stays.
        for case in chosen:
            if os.path.exists(log_path(case, root)) and not taken(case, root):
                os.remove(log_path(case, root))
    # Longest first, so that the whole-macro runs share the lanes from the start.
    waiting = [case for case in chosen if not finished(case, root)]
    order = sorted(waiting, key=lambda case: (case.bench != "array", case.bench != "search"))
    folder = lane_folder(root, lanes)
    with concurrent.futures.ThreadPoolExecutor(max_workers=lanes) as pool:
        for case, outcome in pool.map(lambda case: simulate(case, root, folder), order):
            print(f"{case.name}: {outcome}", flush=True)


# COLLECTION

def parse_log(text, bench):
    figures, rows = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if match := ROW_LINE.match(line):
            name, word, schematic, detail = match.groups()
            if name in rows:
                raise CrossingError(f"row {name} printed twice")
            rows[name] = (word, detail)
        elif (match := FIGURE_LINE.match(line)) and match.group(1) == bench:
            if figures:
                raise CrossingError("more than one line of figures; the run spanned several conditions")
            summary = match.group(5)
            if not FIGURE.match(summary.split(", ")[0]):
                reason = re.sub(r"^the command of bench \w+ exited with \d+: ", "", summary.split("; see ")[0])
                raise CrossingError(f"broke: {reason}")
            for item in summary.split(", "):
                figure = FIGURE.match(item)
                if not figure:
                    raise CrossingError(f"cannot read the figure {item!r}")
                low = float(figure.group(2))
                high = float(figure.group(3)) if figure.group(3) else low
                figures[figure.group(1)] = (low, high)
    if not figures:
        raise CrossingError("no line of figures")
    return figures, rows


def collect(case, root):
    path = log_path(case, root)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}")
    # signoff sim also exits with 1 when a row that does not apply here is
    # missed, so its code is left in the log and not taken. A run that broke
    # prints no figures.
    figures, rows = parse_log(text, case.bench)
    missing = [name for name in case.figures if name not in figures]
    if missing:
        raise CrossingError(f"no {', '.join(missing)}")
    absent = [name for name in case.rows if name not in rows]
    if absent:
        raise CrossingError(f"no verdict on row {', '.join(absent)}")
    return figures, {name: rows[name] for name in case.rows}


def outcome(case, root):
    try:
        figures, rows = collect(case, root)
    except CrossingError as error:
        return "not run" if not os.path.exists(log_path(case, root)) else "failed to run", str(error), {}
    missed = [name for name, (word, _) in rows.items() if word != "met"]
    verdict = "missed" if missed else "met"
    return verdict, ", ".join(missed), figures


# TABLE

def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def shown(low, high):
    text = lambda value: f"{value:.4g}"
    return text(low) if low == high else f"{text(low)}..{text(high)}"


def table(chosen, root):
    header = ["Bench", "Corner", "VDD V", "Temp C", "RANGE", "Samples", "In CI", "Figures", "Result"]
    lines = []
    for case in chosen:
        verdict, detail, figures = outcome(case, root)
        values = " ".join(f"{name}={shown(*figures[name])}" for name in case.figures if name in figures)
        result = verdict + (f" ({detail})" if detail else "")
        lines.append([case.bench, case.corner, f"{case.vdd:g}", str(case.temp), case.range_name,
                      str(case.samples or 1), case.ci or "no", values or "-", result])
    return rst_table(header, lines)


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("step", choices=["run", "collect", "list"])
    parser.add_argument("--only", default="*", help="cases whose name matches one of these patterns, with commas between them")
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--again", action="store_true", help="run finished cases again")
    parser.add_argument("--lanes", type=int, choices=[1, 2, 3, 4], default=2,
                        help="ngspice runs at once, one core each; the parts of a split bench each take one")
    options = parser.parse_args(arguments)
    patterns = options.only.split(",")
    chosen = [case for case in cases() if any(fnmatch.fnmatch(case.name, pattern) for pattern in patterns)]
    if not chosen:
        raise CrossingError(f"no case matches {options.only}")
    if options.step == "list":
        for case in chosen:
            print(" ".join(case.command(options.folder)))
        return 0
    if options.step == "run":
        run_all(chosen, options.folder, options.again, options.lanes)
    print(table(chosen, options.folder))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CrossingError as error:
        sys.exit(f"crossings.py: {error}")
