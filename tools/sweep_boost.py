import argparse
import glob
import os
import re
import subprocess
import sys

import numpy as np

CONFIG = "signoff/tobra_tag.toml"
FOLDER = "build/sweep_boost"
SIDES_UM = (1.145, 1.25, 1.35, 1.6, 1.85, 2.1)  # square plates, 1.145 um is the kit's smallest above 1.3 um2
SIZE_CASES = (("sf_cold", 0.9, -40), ("sf_cold", 0.9, 125), ("ff_hot", 1.08, 125), ("fs_hot", 1.08, 125))
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SAMPLES = 30
FIGURES = ("vbl_assist_v", "vbl_write_v", "wsnm_v", "hold_snm_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


class SweepError(Exception):
    pass


# RUNS

class Run:
    def __init__(self, corner, vdd, temp, range_fast, side_um=None):
        self.corner, self.vdd, self.temp = corner, vdd, temp
        self.range_fast, self.side_um = range_fast, side_um

    @property
    def name(self):
        size = f"{self.side_um:.3f}um" if self.side_um else "default"
        return f"{self.corner}_{self.vdd:g}V_{self.temp}C_range{self.range_fast}_{size}"

    @property
    def area_um2(self):
        return self.side_um ** 2 if self.side_um else None

    def command(self, root):
        command = ["signoff", "sim", CONFIG, "margins", "--corner", self.corner,
                   "--at", f"vdd={self.vdd:g}", "--at", f"temp={self.temp}",
                   "--at", f"range_fast={self.range_fast}"]
        if self.side_um:
            command += ["--at", f"boost_side={self.side_um * 1e-6:.4g}"]
        return command + ["--samples", str(SAMPLES), "-j", "2", "--out", os.path.join(root, self.name)]


def size_runs():
    return [Run(corner, vdd, temp, 0, side) for side in SIDES_UM for corner, vdd, temp in SIZE_CASES]


def corner_runs():
    return [Run(corner, 0.9, temp, range_fast)
            for corner in CORNERS for temp in (-40, 125) for range_fast in (1, 0)]


def simulate(runs, root):
    for run in runs:
        command = run.command(root)
        print("$ " + " ".join(command), flush=True)
        # A row missed at a small capacitor is a result, not a failure, so the
        # exit code is not taken. Every sample's figures are checked on collection.
        subprocess.run(command, stdout=subprocess.DEVNULL)


# COLLECTION

def read_figures(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise SweepError(f"cannot read {path}: {error.strerror}")
        for line in lines:
            match = LINE.match(line)
            if match and match.group(1) in FIGURES:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SweepError(f"{folder}: no {', '.join(missing)}")
    return figures


def collect(run, root):
    folders = sorted(glob.glob(os.path.join(root, run.name, "spec", "margins", "*_sample_*")))
    if len(folders) != SAMPLES:
        raise SweepError(f"{run.name}: {len(folders)} samples, expected {SAMPLES}")
    values = {name: np.array([read_figures(folder)[name] for folder in folders]) for name in FIGURES}
    return summarize(values)


def summarize(values):
    summary = {}
    for name, samples in values.items():
        mean, sigma = samples.mean(), samples.std(ddof=1)
        summary[name] = {"mean": mean, "sigma": sigma, "least": samples.min(), "greatest": samples.max(),
                         "ratio": mean / sigma if sigma > 0 else float("inf")}
    return summary


# TABLES

def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def millivolts(value):
    return f"{1e3 * value:.0f}"


def size_table(results):
    header = ["Area um2", "Corner", "VDD V", "Temp C", "Assist mV", "Write level mV",
              "Write mV", "Write mu/sigma", "Hold mV", "Hold mu/sigma"]
    rows = []
    for run, summary in results:
        # The assist level's rows hold every sample: the shallowest is worst
        # at 0.9 V and the deepest at 1.08 V.
        levels = summary["vbl_assist_v"]
        worst = levels["greatest"] if run.vdd < 1.0 else levels["least"]
        rows.append([f"{run.area_um2:.2f}", run.corner, f"{run.vdd:g}", str(run.temp), millivolts(worst),
                     millivolts(summary["vbl_write_v"]["mean"]),
                     millivolts(summary["wsnm_v"]["mean"]), f"{summary['wsnm_v']['ratio']:.0f}",
                     millivolts(summary["hold_snm_v"]["mean"]), f"{summary['hold_snm_v']['ratio']:.0f}"])
    return rst_table(header, rows)


def corner_table(results):
    by_case = {(run.corner, run.temp, run.range_fast): summary for run, summary in results}
    header = ["Corner", "Temp C", "Unassisted mV", "mu/sigma", "Assisted mV", "mu/sigma",
              "Assist mV", "Write level mV", "Hold mV", "Hold mu/sigma"]
    rows = []
    for corner in CORNERS:
        for temp in (-40, 125):
            plain, boosted = by_case[(corner, temp, 1)], by_case[(corner, temp, 0)]
            rows.append([corner, str(temp),
                         millivolts(plain["wsnm_v"]["mean"]), f"{plain['wsnm_v']['ratio']:.0f}",
                         millivolts(boosted["wsnm_v"]["mean"]), f"{boosted['wsnm_v']['ratio']:.0f}",
                         millivolts(boosted["vbl_assist_v"]["greatest"]),
                         millivolts(boosted["vbl_write_v"]["mean"]),
                         millivolts(boosted["hold_snm_v"]["mean"]), f"{boosted['hold_snm_v']['ratio']:.0f}"])
    return rst_table(header, rows)


# PLOT

def plot(results, path, run="boost capacitor sweep, make sweep-boost"):
    from plot import COLOURS, figure, level, save

    areas = sorted({run.area_um2 for run, _ in results})
    panels = (
        ("Bitline level (V)", (-0.30, 0.0), (-0.30, -0.10), [
            ("assist sf_cold -40 C", "sf_cold", -40, "vbl_assist_v"),
            ("assist sf_cold 125 C", "sf_cold", 125, "vbl_assist_v"),
            ("write sf_cold -40 C", "sf_cold", -40, "vbl_write_v"),
            ("assist ff_hot 1.08 V", "ff_hot", 125, "vbl_assist_v"),
            ("assist fs_hot 1.08 V", "fs_hot", 125, "vbl_assist_v")]),
        ("Margin mean (V)", (0.30, 0.50), (), [
            ("write sf_cold -40 C", "sf_cold", -40, "wsnm_v"),
            ("hold ff_hot 1.08 V", "ff_hot", 125, "hold_snm_v"),
            ("hold fs_hot 1.08 V", "fs_hot", 125, "hold_snm_v")]))
    fig, grid = figure(760, 400, 1, 2)
    for axes, (title, (low, high), limits, curves) in zip(grid[0], panels):
        for limit in limits:
            level(axes, limit, "")
        for index, (label, corner, temp, name) in enumerate(curves):
            points = sorted((run.area_um2, summary[name]["mean"]) for run, summary in results
                            if run.corner == corner and run.temp == temp)
            axes.plot(*zip(*points), color=COLOURS[index], marker="s", markersize=4, label=label)
        axes.set_title(title, loc="left")
        axes.set_xlabel("cap_cmim area (um2)")
        axes.set_xticks(areas)
        axes.set_xticklabels([f"{area:.2f}" for area in areas], rotation=45)
        axes.set_ylim(low, high)
        axes.legend(loc="best")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, run, path)


# MAIN

def main(arguments):
    global SAMPLES
    parser = argparse.ArgumentParser(prog="sweep_boost.py")
    parser.add_argument("step", choices=["run", "collect"])
    parser.add_argument("--part", choices=["sizes", "corners", "all"], default="all")
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--plot", default="doc/boost_sweep.png")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args(arguments)
    SAMPLES = options.samples
    parts = {"sizes": size_runs(), "corners": corner_runs()}
    chosen = parts if options.part == "all" else {options.part: parts[options.part]}
    if options.step == "run":
        for runs in chosen.values():
            simulate(runs, options.folder)
    for part, runs in chosen.items():
        results = [(run, collect(run, options.folder)) for run in runs]
        if part == "sizes":
            print(size_table(results))
            plot(results, options.plot)
        else:
            print(corner_table(results))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        sys.exit(f"sweep_boost.py: {error}")
