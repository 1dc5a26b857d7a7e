import argparse
import csv
import json
import os
import re
import sys
import tomllib

import numpy as np

TOOLS = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(TOOLS), "measure"))

from plot import COLOURS, GREY, corner_axis, figure, level, save  # noqa: E402
from search import ONE_BIT_MISS, read_clock, read_log, read_waveform, search_records  # noqa: E402
from waveform import MeasureError  # noqa: E402

CONFIGS = (("tobra_tag", "Macro"), ("cam_cell", "Bitcell"), ("cam_array", "Array"))
SEARCH_SUPPLIES = (0.9, 1.08, 1.32)
DISCHARGE_CORNER, DISCHARGE_SUPPLY = "tt", 1.08
WORST_CORNER, WORST_SUPPLY = "ss_cold", 1.08
CRITICAL_ENTRY = 15
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WHERE = re.compile(r"^(?P<corner>[\w.-]+)(?P<pairs>(?: \w+=[^\s,]+)*)(?: sample (?P<sample>\d+))?(?:, (?P<statistic>.+))?$")
RANGE_BENCHES = {"array", "search", "margins", "weak_write", "energy", "standby", "blocks"}

# Netlist words of signoff's values table, then what each bench adds
NETLISTS = {"schematic": "cell extracted, other blocks schematic", "configured": "cell extracted",
            "layout": "extracted layout"}
SOURCES = {
    "array": (True, "sequencer as transistors"),
    "energy": (True, "sequencer as transistors"),
    "standby": (True, "sequencer as transistors"),
    "search": (True, "the sequencer's timing path as routed kit transistors, its other outputs RTL"),
    "margins": (True, "no sequencer"),
    "weak_write": (True, "no sequencer"),
    "retention": (True, "no sequencer"),
    "search.error_pct": (False, "model, against the transistors of the same search run (cell extracted, other "
                                "blocks schematic, the sequencer's timing path as routed kit transistors)"),
    "search.vector_mismatches": (False, "model, against the transistors of the same search run"),
    "logic": (False, "model and sequencer RTL, no transistors"),
    "flow": (False, "sequencer routed in the kit's OpenROAD flow, static timing"),
    "stack": (False, "cell extracted"),
    "matchline": (False, "array extracted"),
    "layout_rules": (False, "drawn array geometry"),
}
DEFAULT_NETLIST = {"tobra_tag": "schematic", "cam_cell": "layout", "cam_array": "layout"}


class DatasheetError(Exception):
    pass


# READING

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise DatasheetError(f"{path} is not text")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def read_config(root, name):
    path = os.path.join(root, "signoff", f"{name}.toml")
    config = read_toml(path)
    includes = config.get("include", [])
    parts = [read_toml(os.path.join(root, include)) for include in ([includes] if isinstance(includes, str) else includes)]
    parts.append(config)
    rows = [row for part in parts for row in part.get("spec", [])]
    if not rows:
        raise DatasheetError(f"{path} and its includes hold no [[spec]] row")
    corners = {corner["name"]: corner for part in parts for corner in part.get("corner", [])}
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    return rows, corners, benches


def read_values(path):
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is not row, where, value, unit, netlist")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected 5")
        name, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {value!r} is not a number")
        values.setdefault(name, []).append((where, value, unit, netlist))
    return values


def read_results(path):
    # signoff's own words for each row: worst, where and verdict
    results = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("| ") or line.startswith("| Row |"):
            continue
        cells = line[2:-2].split(" | ")
        if len(cells) != 8:
            raise DatasheetError(f"{path} line {number}: {len(cells)} columns, expected 8")
        about, _, worst, unit, where, _, _, status = cells
        results[about.replace(r"\|", "|")] = {"worst": worst, "unit": unit, "where": where, "status": status}
    if not results:
        raise DatasheetError(f"{path} holds no row")
    return results


def read_report(path):
    try:
        report = json.loads(read_text(path))
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        return report["verdict"], items
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a signoff report ({type(error).__name__}: {error})")


def read_log_figures(path, names):
    figures = {}
    for line in read_text(path).splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def run_folder(root, config, bench, corner, vdd):
    return os.path.join(root, "build", "signoff", config, "spec", bench, f"{corner}_vdd_{vdd:g}")


# CONDITIONS

def parse_where(where, corners, origin):
    match = WHERE.match(where)
    if not match or match.group("corner") not in corners:
        raise DatasheetError(f"{origin}: cannot read the conditions {where!r}")
    corner = corners[match.group("corner")]
    pairs = dict(pair.split("=", 1) for pair in match.group("pairs").split())
    return {"corner": corner["name"], "temp": pairs.pop("temp", str(corner["temp"])),
            "vdd": pairs.pop("vdd", f"{corner['vdd']:g}"), "range_fast": pairs.pop("range_fast", None),
            "other": pairs, "sample": match.group("sample"), "statistic": match.group("statistic")}


def range_name(conditions, bench):
    # Benches take RANGE from the supply, fast above 1.0 V, unless the row sets range_fast.
    if bench not in RANGE_BENCHES:
        return ""
    if conditions["range_fast"] is not None:
        return "fast" if conditions["range_fast"] == "1" else "low"
    return "fast" if float(conditions["vdd"]) > 1.0 else "low"


def describe(conditions, bench):
    words = [conditions["corner"], f"{conditions['temp']} C", f"{conditions['vdd']} V"]
    if range_name(conditions, bench):
        words.append(f"RANGE {range_name(conditions, bench)}")
    words += [f"{key} {value}" for key, value in conditions["other"].items()]
    if conditions["sample"]:
        words.append(f"sample {conditions['sample']}")
    return ", ".join(words)


# FORMATTING

def number(value, unit=""):
    if not unit and float(value).is_integer() and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:#.4g}".rstrip(".")


def escape(text):
    return re.sub(r"([*`|\\])", r"\\\1", text)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"at {word} {row[key]:.4g}{unit}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    text = " and ".join(words) or "no limit"
    if row.get("statistic") == "sigma/mean" and "max" in row and row["max"] > 0:
        text += f" (mu/sigma at least {1 / row['max']:.3g})"
    return text


def verdict_text(status):
    words = status.replace(" on the schematic", "")
    return words.replace(" (stretch)", ", stretch row")


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(f"{'   * -' if index == 0 else '     -'} {cell}".rstrip())
    return "\n".join(lines)


def heading(text, mark="~"):
    return f"{text}\n{mark * len(text)}"


# ROWS

class Row:
    def __init__(self, config, spec, corners, benches, values, results, items):
        self.config, self.spec = config, spec
        self.name = spec["name"]
        self.bench, _, self.figure = spec["figure"].partition(".")
        self.unit = spec.get("unit", "")
        self.no_corners = bool(benches.get(self.bench, {}).get("no_corners"))
        self.values = values.get(self.name, [])
        about = spec.get("about") or self.name
        if about not in results:
            raise DatasheetError(f"{config}: signoff's table has no row {about!r} ({self.name})")
        self.result = results[about]
        self.item = items.get(self.name, {})
        origin = f"{config} row {self.name}"
        self.points = [(parse_where(where, corners, origin), value, netlist) for where, value, _, netlist in self.values]

    @property
    def source(self):
        key = f"{self.bench}.{self.figure}" if f"{self.bench}.{self.figure}" in SOURCES else self.bench
        if key not in SOURCES:
            raise DatasheetError(f"{self.config} row {self.name}: no source is known for bench {self.bench}")
        uses_netlist, words = SOURCES[key]
        if not uses_netlist:
            return words
        labels = sorted({netlist for _, _, netlist in self.points}) or [DEFAULT_NETLIST[self.config]]
        unknown = [label for label in labels if label not in NETLISTS]
        if unknown:
            raise DatasheetError(f"{self.config} row {self.name}: unknown netlist {unknown[0]!r}")
        return "; ".join(NETLISTS[label] for label in labels) + f", {words}"

    @property
    def verdict(self):
        return verdict_text(self.result["status"])

    def worst(self, corners):
        if not self.result["worst"]:
            return "none"
        unit = f" {self.result['unit']}" if self.result["unit"] else ""
        if self.no_corners:
            return f"{self.result['worst']}{unit}, no corner"
        conditions = parse_where(self.result["where"], corners, f"{self.config} row {self.name}")
        return f"{self.result['worst']}{unit} at {describe(conditions, self.bench)}"

    def missing(self):
        words = ["No figure in this run."]
        if self.item.get("text"):
            words.append(f"signoff gave: {self.item['text'].rstrip('.')}.")
        if self.item.get("pending"):
            words.append(f"The pending list gives: {self.item['pending'].rstrip('.')}.")
        return escape(" ".join(words))

    def title(self):
        about = self.spec.get("about") or ""
        words = [f"**{self.name}**, {escape(limit_text(self.spec))}, {escape(self.verdict)}."]
        if about:
            words.append(f"{escape(about[0].upper() + about[1:])}.")
        words.append(f"Source: {escape(self.source)}.")
        return " ".join(words)

    def table(self):
        if not self.points:
            return self.missing()
        unit = f" {self.unit}" if self.unit else ""
        keys, groups = [], {}
        for conditions, value, _ in self.points:
            key = (conditions["corner"], conditions["temp"], conditions["vdd"], conditions["range_fast"],
                   tuple(conditions["other"].items()), conditions["statistic"])
            if key not in groups:
                keys.append(key)
                groups[key] = (conditions, [])
            groups[key][1].append(value)

        sampled = any(conditions["sample"] for conditions, _, _ in self.points)
        statistic = self.spec.get("statistic")
        others = sorted({name for conditions, _, _ in self.points for name in conditions["other"]})
        ranged = self.bench in RANGE_BENCHES
        header = ["Corner"] if self.no_corners else ["Corner", "Temp C", "VDD V"] + ["RANGE"] * ranged + others
        if sampled:
            header += ["Samples", f"Least{unit}", f"Mean{unit}", f"Greatest{unit}"]
        elif statistic:
            count = self.spec.get("samples")
            header += [f"{statistic} of {count} samples{unit}" if count else f"{statistic}{unit}"]
            if statistic == "sigma/mean":
                header.append("mu/sigma")
        else:
            header.append(self.figure)

        lines = []
        for key in keys:
            conditions, numbers = groups[key]
            cells = ["none"] if self.no_corners else [conditions["corner"], conditions["temp"], conditions["vdd"]]
            if ranged and not self.no_corners:
                cells.append(range_name(conditions, self.bench))
            if not self.no_corners:
                cells += [conditions["other"].get(name, "") for name in others]
            if sampled:
                samples = np.array(numbers)
                cells += [str(len(samples)), number(samples.min(), unit), number(samples.mean(), unit),
                          number(samples.max(), unit)]
            else:
                if len(numbers) != 1:
                    raise DatasheetError(f"{self.config} row {self.name}: {len(numbers)} values at one condition")
                cells.append(number(numbers[0], unit))
                if statistic == "sigma/mean":
                    cells.append(f"{1 / numbers[0]:.3g}" if numbers[0] > 0 else "none")
            lines.append(cells)
        return simple_table(header, lines)


def read_rows(root):
    groups, verdicts = [], {}
    for config, label in CONFIGS:
        specs, corners, benches = read_config(root, config)
        folder = os.path.join(root, "build", "signoff", config)
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        results = read_results(os.path.join(folder, "spec", "table.md"))
        verdicts[config], items = read_report(os.path.join(folder, "report.json"))
        rows = [Row(config, spec, corners, benches, values, results, items) for spec in specs]
        groups.append((config, label, corners, rows))
    return groups, verdicts


# SEARCH TIMING

def search_timing(root, groups):
    _, _, corners, rows = groups[0]
    by_name = {row.name: row for row in rows}
    figures = {}
    for row_name in ("search_time_fast", "search_time_low", "strobe_slack"):
        for conditions, value, _ in by_name[row_name].points if row_name in by_name else []:
            name = "t_search_ns" if row_name.startswith("search_time") else "strobe_slack_ns"
            figures[(conditions["corner"], float(conditions["vdd"]), name)] = value

    timing = []
    for corner in corners:
        for vdd in SEARCH_SUPPLIES:
            log = os.path.join(run_folder(root, "tobra_tag", "search", corner, vdd), "command.log")
            printed = read_log_figures(log, ("t_search_ns", "t_evaluate_ns", "strobe_slack_ns"))
            entry = {"corner": corner, "vdd": vdd, "t_evaluate_ns": printed["t_evaluate_ns"]}
            for name in ("t_search_ns", "strobe_slack_ns"):
                entry[name] = figures.get((corner, vdd, name), printed[name])
            timing.append(entry)
    return timing


def timing_table(timing):
    header = ["Corner", "VDD V", "RANGE", "t_search ns", "t_evaluate ns", "strobe slack ns"]
    rows = []
    for entry in timing:
        rows.append([entry["corner"], f"{entry['vdd']:g}", "fast" if entry["vdd"] > 1.0 else "low",
                     f"{entry['t_search_ns']:.3f}", f"{entry['t_evaluate_ns']:.3f}",
                     f"{entry['strobe_slack_ns']:.3f}"])
    return simple_table(header, rows)


def read_model(root, corners):
    # The search bench prints the model's times beside the transistors' from
    # the same run, at every supply; the rows judge 1.08 and 0.9 V.
    names = ("t_search_ns", "t_search_model_ns", "t_evaluate_ns", "t_evaluate_model_ns", "error_pct",
             "vector_mismatches")
    model = []
    for corner in corners:
        for vdd in SEARCH_SUPPLIES:
            log = os.path.join(run_folder(root, "tobra_tag", "search", corner, vdd), "command.log")
            model.append({"corner": corner, "vdd": vdd, **read_log_figures(log, names)})
    return model


def model_table(model):
    header = ["Corner", "VDD V", "t_search model ns", "transistors ns", "t_evaluate model ns", "transistors ns",
              "error %", "MATCH bits unlike"]
    rows = [[entry["corner"], f"{entry['vdd']:g}", f"{entry['t_search_model_ns']:.3f}",
             f"{entry['t_search_ns']:.3f}", f"{entry['t_evaluate_model_ns']:.3f}",
             f"{entry['t_evaluate_ns']:.3f}", f"{entry['error_pct']:.1f}", f"{entry['vector_mismatches']:.0f}"]
            for entry in model]
    return simple_table(header, rows)


# WAVEFORMS

def search_wave(root, corner, vdd, choose):
    # The one-bit miss that choose picks from the run's records, with its
    # waveforms from a cycle before its searchline edge to a cycle past its
    # VALID, in ns from that edge.
    folder = run_folder(root, "tobra_tag", "search", corner, vdd)
    try:
        time, signals = read_waveform(os.path.join(folder, "search_wave.txt"))
        clock_rises = read_clock(os.path.join(folder, "search_clock.txt"))
        searches = read_log(os.path.join(folder, "search_log.txt"))
        setup = read_log_figures(os.path.join(folder, "command.log"), ("t_match_setup_ns",))["t_match_setup_ns"] * 1e-9
        records = search_records(time, signals, clock_rises, searches, vdd, setup)
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}")
    period = float(np.median(np.diff(clock_rises)))
    misses = [record for record in records if record["code"] == ONE_BIT_MISS]
    record = choose(misses)
    edge, bit = record["line"], record["bit"]
    half = vdd / 2
    line = f"sl{bit}" if np.interp(edge + 0.5 * period, time, signals[f"sl{bit}"]) > half else f"slb{bit}"
    window = (time >= edge - period) & (time <= record["valid"] + period)
    offset = (time[window] - edge) * 1e9
    names = {"searchline": line, "matchline": f"ml{CRITICAL_ENTRY}", "miss": f"miss{CRITICAL_ENTRY}",
             "match": f"match{CRITICAL_ENTRY}", "valid": "valid"}
    wave = {key: (offset, signals[name][window]) for key, name in names.items()}
    wave.update({"line": line, "bit": bit, "corner": corner, "vdd": vdd,
                 "t_evaluate": record["t_evaluate"] * 1e9, "t_search": record["t_search"] * 1e9,
                 "valid_at": (record["valid"] - edge) * 1e9})
    return wave


# PLOTS

WIDTH = 720


def plot_search(timing, corners, run, path):
    fig, grid = figure(WIDTH, 430)
    axes = grid[0][0]
    level(axes, 3.0, "3 ns limit, fast range")
    level(axes, 10.0, "10 ns limit, low range")
    for index, vdd in enumerate(SEARCH_SUPPLIES):
        colour = COLOURS[(2, 0, 3)[index]]
        entries = {entry["corner"]: entry for entry in timing if entry["vdd"] == vdd}
        positions = range(len(corners))
        range_word = "fast" if vdd > 1.0 else "low"
        axes.plot(positions, [entries[corner]["t_search_ns"] for corner in corners], color=colour, marker="s",
                  markersize=4, label=f"t_search {vdd:g} V, {range_word} range")
        axes.plot(positions, [entries[corner]["t_evaluate_ns"] for corner in corners], color=colour, marker="o",
                  markersize=4, markerfacecolor="white", linestyle="--", linewidth=1,
                  label=f"t_evaluate {vdd:g} V")
    corner_axis(axes, corners)
    axes.set_ylim(0, 11)
    axes.set_title("Search time and evaluate time (ns), critical-path bench", loc="left")
    axes.set_xlabel("corner")
    axes.legend(loc="upper left", ncol=3, bbox_to_anchor=(0, -0.14))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, run, path)


def plot_wave(wave, title, run, path, extra=()):
    fig, grid = figure(WIDTH, 420)
    axes = grid[0][0]
    curves = (("searchline", GREY, wave["line"]), ("matchline", COLOURS[2], f"ML{CRITICAL_ENTRY}"),
              ("miss", COLOURS[0], f"MISS{CRITICAL_ENTRY}")) + tuple(extra)
    for key, colour, label in curves:
        axes.plot(*wave[key], color=colour, label=label, linewidth=1.6)
    level(axes, wave["vdd"] / 2, "VDD/2")
    axes.set_ylim(-0.1, max(1.2, wave["vdd"] + 0.1))
    axes.set_title(title, loc="left")
    axes.set_xlabel(f"time from the {wave['line']} edge (ns)")
    axes.set_ylabel("V")
    axes.legend(loc="upper left", ncol=len(curves), bbox_to_anchor=(0, -0.14))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, run, path)


def plot_discharge(wave, figures, run, path):
    title = (f"One-bit miss at bit {wave['bit']}, entry {CRITICAL_ENTRY}, {wave['corner']}, {wave['vdd']:g} V; "
             f"t_evaluate worst of the one-bit misses {figures['t_evaluate_ns']:.3f} ns")
    plot_wave(wave, title, run, path)


def plot_worst(wave, run, path):
    title = (f"Slowest one-bit miss, bit {wave['bit']} of entry {CRITICAL_ENTRY}, {wave['corner']}, "
             f"{wave['vdd']:g} V: t_evaluate {wave['t_evaluate']:.3f} ns, t_search {wave['t_search']:.3f} ns")
    extra = (("match", COLOURS[3], f"MATCH{CRITICAL_ENTRY}"), ("valid", COLOURS[4], "VALID"))
    plot_wave(wave, title, run, path, extra)


def plot_model(model, corners, run, path):
    fig, grid = figure(WIDTH, 620, 2, 1)
    for axes, vdd in zip(grid[:, 0], (1.08, 0.9)):
        entries = {entry["corner"]: entry for entry in model if entry["vdd"] == vdd}
        positions = range(len(corners))
        for colour, name in ((COLOURS[0], "t_search"), (COLOURS[2], "t_evaluate")):
            axes.plot(positions, [entries[corner][f"{name}_ns"] for corner in corners], color=colour, marker="s",
                      markersize=4, label=f"{name}, transistors")
            axes.plot(positions, [entries[corner][f"{name}_model_ns"] for corner in corners], color=colour,
                      marker="o", markersize=4, markerfacecolor="white", linestyle="--", linewidth=1,
                      label=f"{name}, model")
        corner_axis(axes, corners)
        axes.set_ylim(0, None)
        range_word = "fast" if vdd > 1.0 else "low"
        axes.set_title(f"Model against transistors, {vdd:g} V, {range_word} range (ns)", loc="left")
        axes.legend(loc="lower right", ncol=2)
    grid[1][0].set_xlabel("corner")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, run, path)


# DOCUMENT

def document(run, groups, verdicts, timing, model):
    parts = [f"Generated by tools/datasheet.py from this signoff run: {escape(run)}. "
             + "Its verdicts were " + ", ".join(f"SIGNOFF {verdicts[config]} ({config})" for config, _ in CONFIGS)
             + ". The result of each row is signoff's own, and every figure is as signoff recorded it."]

    parts.append(heading("Summary"))
    summary = []
    for _, _, corners, rows in groups:
        for row in rows:
            summary.append([f"{row.name}", escape(limit_text(row.spec)), escape(row.worst(corners)),
                            escape(row.verdict), escape(row.source)])
    parts.append(list_table(["Row", "Limit", "Worst", "Result", "Source"], summary))

    parts.append(heading("Search timing"))
    parts.append("Critical-path search bench, with the sequencer's timing path as routed kit transistors "
                 "(the CLK leaf buffer, the sl_en, strobe and VALID flops, the MATCH latches and their gate "
                 "and buffer). t_search runs from the searchline edge of the missed bit to the later of VALID "
                 "and MATCH of entry 15, t_evaluate from the same edge to MISS of entry 15, both at VDD/2 and "
                 "worst over the one-bit misses. The strobe slack is the closing of the MATCH latches' gate less "
                 "the latest MISS crossing less the latches' setup from the block run of the same corner. The "
                 "bench prints t_evaluate in every run, and no row holds it. At 1.32 V no row holds t_search or "
                 "the strobe slack either, so those come from the bench's log as well.")
    parts.append(timing_table(timing))

    parts.append(heading("Model against transistors"))
    parts.append("Search bench: block runs of the same corner give the model's parameters, the model of the "
                 "macro runs the same program, and its times are compared with the transistor run's. The error "
                 "is the worse of the t_search and t_evaluate errors. The rows judge 1.08 and 0.9 V, and the "
                 "1.32 V figures are printed too.")
    parts.append(model_table(model))

    for _, label, _, rows in groups:
        parts.append(heading(f"{label} rows"))
        for row in rows:
            parts.append(row.title())
            parts.append(row.table())
    return "\n\n".join(parts) + "\n"


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--run", required=True, help="name of the signoff run, printed in every output")
    parser.add_argument("--root", default=".", help="checkout that holds the finished run under build/signoff")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)
    if not options.run.strip():
        raise DatasheetError("--run is empty")

    groups, verdicts = read_rows(options.root)
    corners = list(groups[0][2])
    timing = search_timing(options.root, groups)
    discharge = search_wave(options.root, DISCHARGE_CORNER, DISCHARGE_SUPPLY,
                            lambda misses: next(record for record in misses if record["bit"] == 0))
    worst = search_wave(options.root, WORST_CORNER, WORST_SUPPLY,
                        lambda misses: max(misses, key=lambda record: record["t_evaluate"]))
    discharge_figures = next(entry for entry in timing
                             if entry["corner"] == DISCHARGE_CORNER and entry["vdd"] == DISCHARGE_SUPPLY)
    model = read_model(options.root, corners)
    text = document(options.run, groups, verdicts, timing, model)

    os.makedirs(options.out, exist_ok=True)
    written = []
    path = os.path.join(options.out, "datasheet_figures.rst")
    with open(path, "w") as handle:
        handle.write(text)
    written.append(path)
    plots = (("datasheet_search_time.png", lambda path: plot_search(timing, corners, options.run, path)),
             ("datasheet_worst_miss.png", lambda path: plot_worst(worst, options.run, path)),
             ("datasheet_discharge.png", lambda path: plot_discharge(discharge, discharge_figures, options.run, path)),
             ("datasheet_model.png", lambda path: plot_model(model, corners, options.run, path)))
    for name, draw in plots:
        draw(os.path.join(options.out, name))
        written.append(os.path.join(options.out, name))

    for written_path in written:
        print(f"wrote {written_path} ({os.path.getsize(written_path):,} bytes)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DatasheetError as error:
        sys.exit(f"datasheet.py: {error}")
