import re
import sys

from waveform import MeasureError, Parser, run

CELL = "cam_cell"

# Latch devices of the cell by type, gate and channel ends, which hold in the
# schematic and in any extraction of it, whatever the devices are named.
ROLES = {
    "pull_up_q": ("pmos", "qb", {"q", "vdd"}),
    "pull_up_qb": ("pmos", "q", {"qb", "vdd"}),
    "pull_down_q": ("nmos", "qb", {"q", "vss"}),
    "pull_down_qb": ("nmos", "q", {"qb", "vss"}),
    "access_q": ("nmos", "wl", {"bl", "q"}),
    "access_qb": ("nmos", "wl", {"blb", "qb"}),
}


def subcircuit(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if inside or lines:
                raise MeasureError(f"the netlist defines {name} twice")
            inside = True
            lines.append(line)
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return lines


def devices(lines):
    found = []
    for line in lines[1:]:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0].lower() != "x":
            continue
        model = next((field.lower() for field in fields[1:] if "=" not in field and
                      re.fullmatch(r"sg13_lv_[np]mos", field.lower())), None)
        if model is None:
            continue
        drain, gate, source = (node.lower() for node in fields[1:4])
        found.append((fields[0].lower(), model[-4:], gate, {drain, source}))
    return found


def assign(found):
    names = {}
    for role, (kind, gate, ends) in ROLES.items():
        matches = [name for name, device_kind, device_gate, device_ends in found
                   if device_kind == kind and device_gate == gate and device_ends == ends]
        if len(matches) != 1:
            raise MeasureError(f"{len(matches)} devices of {CELL} fit {role} ({kind}, gate {gate}), expected one")
        names[role] = matches[0]
    return names


def main(arguments):
    parser = Parser(prog="cell_devices.py")
    parser.add_argument("netlist")
    parser.add_argument("deck", help="deck whose {role} fields take the device names")
    options = parser.parse_args(arguments)
    try:
        with open(options.netlist) as handle:
            netlist = handle.read()
        with open(options.deck) as handle:
            deck = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {error.filename}: {error.strerror}")

    names = assign(devices(subcircuit(netlist, CELL)))
    fields = set(re.findall(r"\{(\w+)\}", deck)) & set(ROLES)
    if not fields:
        raise MeasureError(f"{options.deck} names no device of {CELL}")
    for role in fields:
        deck = deck.replace("{" + role + "}", names[role])
    return [deck.rstrip("\n")]


if __name__ == "__main__":
    run(main, "cell_devices.py")
