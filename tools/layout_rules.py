#!/usr/bin/env python3
import argparse
import math
import re
import sys

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# WIDE-METAL SPACING RULES
# (figure name, layer, line wider than um, parallel run above um, least space um)
SPACING_RULES = [
    ("m1_e", "Metal1", 0.30, 1.0, 0.22),
    ("m1_f", "Metal1", 10.0, 10.0, 0.60),
    ("m2_e", "Metal2", 0.39, 1.0, 0.24),
    ("m2_f", "Metal2", 10.0, 10.0, 0.60),
    ("m3_e", "Metal3", 0.39, 1.0, 0.24),
    ("m3_f", "Metal3", 10.0, 10.0, 0.60),
    ("m4_e", "Metal4", 0.39, 1.0, 0.24),
    ("m4_f", "Metal4", 10.0, 10.0, 0.60),
    ("m5_e", "Metal5", 0.39, 1.0, 0.24),
    ("m5_f", "Metal5", 10.0, 10.0, 0.60),
    ("tm2_br", "TopMetal2", 5.0, 50.0, 5.0),
]

DISK_POINTS = 128


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def um(layout, value):
    return int(round(value / layout.dbu))


# EXTRACTED NETLIST
# The figures belong to the extracted circuit only if the GDS measured here is
# the one that was extracted, so its gates are counted against the netlist's
# transistors.

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)


def gate_count(layout, top):
    return (region(layout, top, ACTIV) & region(layout, top, GATPOLY)).count()


def netlist_transistors(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    count = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            count = 0
        elif keyword == ".ends" and count is not None:
            return count
        elif count is not None and any(MOS_MODEL.match(word) for word in words[1:]):
            count += 1
    raise LayoutError(f"{path}: no complete .subckt {cell}")


def check_netlist(layout, top, path):
    gates = gate_count(layout, top)
    transistors = netlist_transistors(path, top.name)
    if gates != transistors:
        raise LayoutError(f"{gates} gates in the GDS against {transistors} transistors in {path}")
    return gates


# LATCH-UP TIES (LU.b)

def tie_regions(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell
    return nplus, ties


def disk(radius):
    # Inscribed polygon, so a point it covers is never farther than radius.
    points = [db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / DISK_POINTS))),
                       int(math.floor(radius * math.sin(2 * math.pi * k / DISK_POINTS))))
              for k in range(DISK_POINTS)]
    return db.Polygon(points)


def uncovered(nplus, ties, distance):
    if distance <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(distance))


def worst_tie_distance(layout, top):
    """Largest distance, in um, from any point of N+ outside an NWell to its nearest substrate tie."""
    nplus, ties = tie_regions(layout, top)
    if nplus.is_empty():
        raise LayoutError("no N+ active outside an NWell")
    if ties.is_empty():
        raise LayoutError("no substrate tie (p+ active outside an NWell)")
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    if uncovered(nplus, ties, low).is_empty():
        return 0.0, None
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    place = uncovered(nplus, ties, low).bbox().center()
    return high * layout.dbu, (place.x * layout.dbu, place.y * layout.dbu)


# WIDE-METAL SPACING

def spacing_violations(layout, top):
    counts = {}
    drawn = 0
    for name, layer_name, width, run, space in SPACING_RULES:
        metal = region(layout, top, METALS[layer_name])
        drawn += metal.count()
        half = um(layout, width / 2.0)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, um(layout, space),
                                       min_projection=um(layout, run + 0.001))
        counts[name] = pairs.count()
    if drawn == 0:
        raise LayoutError("no metal on any checked layer")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted SPICE netlist whose transistors the GDS must match")
    options = parser.parse_args(argv)

    try:
        layout, top = load(options.gds, options.top)
        if options.netlist:
            gates = check_netlist(layout, top, options.netlist)
            print(f"{gates} gates, as in the extracted netlist")
        distance, place = worst_tie_distance(layout, top)
        counts = spacing_violations(layout, top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    print(f"cell {top.name}")
    if place:
        print(f"farthest N+ near ({place[0]:.3f}, {place[1]:.3f}) um")
    print(f"lu_tie_distance_um = {distance:.3f}")
    for name, count in counts.items():
        print(f"wide_space_{name} = {count}")
    print(f"wide_space_violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
