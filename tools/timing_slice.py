#!/usr/bin/env python3
"""Cut the search timing path out of the routed sequencer as a SPICE subcircuit."""

import argparse
import json
import re
import sys
from pathlib import Path

from sequencer_netlist import OUTPUTS as KIT_OUTPUTS, PHYSICAL, SUPPLIES, NetlistError, kit_pins, kind

TOP = "tobra_tag_ctrl"
SLICE = "tobra_tag_timing"
OUTPUTS = ["sl_en", "valid"] + [f"match{entry}" for entry in range(16)]
FIXED_INPUTS = ["clk", "rst_n"] + [f"miss{entry}" for entry in range(16)]


# NETS

def port_bits(module):
    names = {}
    for port, body in module["ports"].items():
        bits = body["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names[bit] = port if len(bits) == 1 else f"{port}{index}"
    return names


def net_aliases(module):
    aliases = {}
    for name, body in module["netnames"].items():
        for index, bit in enumerate(body["bits"]):
            if isinstance(bit, int):
                full = name if len(body["bits"]) == 1 else f"{name}[{index}]"
                aliases.setdefault(bit, []).append(full)
    return aliases


def spef_caps(path):
    # Total wire capacitance of each net in pF, by its Verilog name. The
    # flow writes no pin capacitance into the file, so the cells' own
    # inputs are not counted twice.
    text = Path(path).read_text()
    if '"PIN_CAP NONE"' not in text:
        raise NetlistError(f"{path} holds pin capacitances, which the cell netlists already carry")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not unit or unit.group(2).upper() != "PF":
        raise NetlistError(f"{path} gives no capacitance unit of pF")
    scale = float(unit.group(1))
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)^\s*$", text, re.M | re.S)
    if block:
        for line in block.group(1).splitlines():
            key, name = line.split(maxsplit=1)
            names[key] = re.sub(r"\\(.)", r"\1", name.strip())
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[names.get(key, re.sub(r"\\(.)", r"\1", key))] = float(value) * scale
    if not caps:
        raise NetlistError(f"{path} holds no net")
    return caps


# SLICE

def drivers(cells):
    driven = {}
    for label, cell in cells.items():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"].get(pin, []):
                    if isinstance(bit, int):
                        driven[bit] = label
    return driven


def walk(cells, ports, driven):
    # From each output of the slice back to a flop, a port or a latch's
    # data pin. A flop ends the walk, and so does a latch's data pin, which
    # is a miss input.
    inside, queue = set(), []
    wanted = {name: bit for bit, name in ports.items()}
    for name in OUTPUTS:
        if name not in wanted:
            raise NetlistError(f"the routed sequencer has no port {name}")
        queue.append(wanted[name])
    while queue:
        bit = queue.pop()
        if bit in ports and ports[bit] in FIXED_INPUTS:
            continue
        label = driven.get(bit)
        if label is None:
            raise NetlistError(f"net {bit} on the timing path has no driver")
        if label in inside:
            continue
        inside.add(label)
        cell = cells[label]
        cell_kind = kind(cell["type"])
        for pin, direction in cell["port_directions"].items():
            if direction != "input" or pin in SUPPLIES:
                continue
            if cell_kind == "flop" and pin != "CLK" and pin != "RESET_B":
                continue
            if cell_kind == "latch" and pin == "D":
                continue
            queue += [b for b in cell["connections"].get(pin, []) if isinstance(b, int)]
    return inside


def boundary(cells, inside, driven, ports, aliases, wanted):
    # Flop data inputs not driven inside the slice come from the bench. Each
    # flop is known by a name of the net on its output, since the flow keeps
    # no register names for the kit flops that the RTL places itself.
    inputs = {}
    for label in sorted(inside):
        cell = cells[label]
        if kind(cell["type"]) != "flop":
            continue
        bit = cell["connections"]["D"][0]
        if driven.get(bit) in inside or bit in ports:
            continue
        names = aliases.get(cell["connections"]["Q"][0], [])
        found = [wanted[name] for name in names if name in wanted]
        if len(found) != 1:
            raise NetlistError(f"flop {label} drives {', '.join(names) or 'an unnamed net'}, "
                               f"not one of {', '.join(wanted)}")
        inputs[bit] = found[0]
    return inputs


def load_cells(cells, inside, slice_bits):
    # Every other cell with an input on a net of the slice loads it as in
    # the routed block.
    loads = set()
    for label, cell in cells.items():
        if label in inside or PHYSICAL.fullmatch(cell["type"]):
            continue
        for pin, direction in cell["port_directions"].items():
            if direction == "input" and any(b in slice_bits for b in cell["connections"].get(pin, [])):
                loads.add(label)
    return loads


def write_slice(module, pins, caps, wanted):
    cells = module["cells"]
    ports = port_bits(module)
    driven = drivers(cells)
    aliases = net_aliases(module)
    inside = walk(cells, ports, driven)
    inputs = boundary(cells, inside, driven, ports, aliases, wanted)
    expected = sorted(wanted.values())
    if sorted(inputs.values()) != expected:
        raise NetlistError(f"the timing path starts at {', '.join(sorted(inputs.values())) or 'no flop'}, "
                           f"expected {', '.join(expected)}")

    gates = {cells[label]["connections"]["GATE"][0] for label in inside if kind(cells[label]["type"]) == "latch"}
    if len(gates) != 1:
        raise NetlistError(f"the MATCH latches hang on {len(gates)} gate nets, expected one")
    gate = gates.pop()

    names = {bit: ports[bit] for bit in ports}
    names.update(inputs)
    names[gate] = "match_gate"
    slice_bits = set()
    for label in inside:
        slice_bits.update(b for b in sum(cells[label]["connections"].values(), []) if isinstance(b, int))
    loads = load_cells(cells, inside, slice_bits)

    lines, count = [], {"path": 0, "load": 0}
    for number, label in enumerate(sorted(inside | loads)):
        cell = cells[label]
        nodes = []
        for pin in pins[cell["type"]]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin, [])
            direction = cell["port_directions"].get(pin, "output" if pin in KIT_OUTPUTS else None)
            bit = bits[0] if len(bits) == 1 and isinstance(bits[0], int) else None
            if bit is None and direction == "output":
                nodes.append(f"open{number}_{pin.lower()}")
            elif label in inside or (bit in slice_bits and direction == "input"):
                if bit is None:
                    raise NetlistError(f"pin {pin} of {label} is not on one net")
                nodes.append(names.setdefault(bit, f"n{bit}"))
            elif direction == "output":
                nodes.append(f"open{number}_{pin.lower()}")
            else:
                nodes.append("vss")
        lines.append(f"x{number} {' '.join(nodes)} {cell['type']}")
        count["path" if label in inside else "load"] += 1

    # Routed wires of every net of the path
    wires = []
    for bit in sorted(slice_bits):
        found = [caps[alias] for alias in aliases.get(bit, []) if alias in caps]
        if not found:
            raise NetlistError(f"net {names.get(bit, bit)} of the timing path has no wire in the SPEF")
        wires.append(f"cwire_{names.setdefault(bit, f'n{bit}')} {names[bit]} vss {found[0] * 1000:.3f}f")

    order = FIXED_INPUTS + expected + OUTPUTS + ["match_gate"]
    return lines, wires, order, count


def main():
    parser = argparse.ArgumentParser(description="timing path of the routed sequencer as a SPICE subcircuit")
    parser.add_argument("json", help="the routed netlist, as Yosys's write_json gives it")
    parser.add_argument("spef", help="the routed wires")
    parser.add_argument("stdcells", help="the kit's stdcell SPICE netlist")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--inputs", nargs="+", required=True, metavar="OUTPUT=INPUT",
                        help="flops whose data inputs the bench drives, by a name of their output net")
    options = parser.parse_args()
    wanted = dict(pair.split("=", 1) for pair in options.inputs if "=" in pair)
    if len(wanted) != len(options.inputs):
        sys.exit("timing_slice: --inputs takes OUTPUT=INPUT pairs")

    try:
        pins = kit_pins(options.stdcells)
        module = json.loads(Path(options.json).read_text())["modules"][TOP]
        lines, wires, order, count = write_slice(module, pins, spef_caps(options.spef), wanted)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"timing_slice: cannot read a netlist: {error}")
    except NetlistError as error:
        sys.exit(f"timing_slice: {error}")

    route = [line.split()[-1] for line in wires if line.startswith("cwire_miss15 ")]
    header = [f"* {SLICE}: the search timing path of {TOP}, written by tools/timing_slice.py from {options.json}",
              f"* {count['path']} cells on the path, {count['load']} more as the loads they see, routed wires from {options.spef}",
              "* Routed wire of entry 15's miss inside the sequencer, for the block runs of the sense",
              f".param c_route_miss15={route[0]}",
              f".subckt {SLICE} {' '.join(order)} vdd vss"]
    Path(options.spice).write_text("\n".join(header + lines + wires + [f".ends {SLICE}", ""]))
    print(f"timing_slice: {count['path']} cells on the path and {count['load']} load cells")


if __name__ == "__main__":
    main()
