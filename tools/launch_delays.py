#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Core ports whose loads the probe reports, with the STA ports they load.
PORTS = {
    "row": "row_*",
    "wl_en": "wl_en",
    "pre_n": "pre_n",
    "sl_en": "sl_en",
    "we": "we",
    "ast": "ast",
    "d": "d[*]",
}
LAUNCHES = ("row", "wl_en", "data", "pre_n", "we", "ast", "ready")

# Core-side nodes of each launch group in the search bench.
NODES = {
    "row": [f"row_low{bit}" for bit in range(4)] + [f"row_high{bit}" for bit in range(4)],
    "wl_en": ["wl_en"],
    "data": [f"d{bit}" for bit in range(16)],
    "pre_n": ["pre_n"],
    "we": ["we"],
    "ast": ["ast"],
}


def fail(message):
    sys.exit(f"launch_delays: {message}")


def figures(text, pattern, names, source):
    values = {}
    for name in names:
        found = re.findall(pattern.format(name=re.escape(name)), text, re.M)
        if len(found) != 1:
            fail(f"{source} gives {len(found)} values of {name}, expected one")
        values[name] = float(found[0])
    return values


def run(command, folder, log, environment=None):
    with open(Path(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    text = Path(folder, log).read_text()
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}, see {folder}/{log}")
    return text


def port_loads(folder, kit):
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    shutil.copy("synth/port_loads.sp", folder / "port_loads.sp")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    text = run(["ngspice", "-b", "port_loads.sp"], folder, "port_loads.log", environment)
    if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", text, re.I | re.M):
        fail(f"the port probe did not run cleanly, see {folder}/port_loads.log")
    loads = figures(text, r"^c_{name}_pf = (\S+)$", PORTS, "the port probe")
    for name, value in loads.items():
        if not 0.001 < value < 1.0:
            fail(f"the port probe gives {value} pF on {name}")
    lines = [f"set_load {loads[name]:.5f} [get_ports {{{PORTS[name]}}}]" for name in PORTS]
    (folder / "loads.tcl").write_text("\n".join(lines) + "\n")
    print("launch_delays: " + ", ".join(f"{name} {value * 1000:.1f} fF" for name, value in loads.items()))


def static_timing(folder):
    if not (folder / "loads.tcl").is_file():
        fail(f"no port loads in {folder}/loads.tcl")
    text = run(["sta", "-no_splash", "-exit", "synth/launch.tcl"], ".", str(folder / "sta.log"))
    launches = figures(text, r"^launch_{name} = (\S+)$", LAUNCHES, "static timing")
    stages = {}
    for name in NODES:
        found = re.findall(rf"^stage_{name} = (sg13g2_\w+)$", text, re.M)
        if len(found) != 1:
            fail(f"static timing gives no driving stage of {name}")
        stages[name] = found[0]
    if not all(0 < value < 2.0 for value in launches.values()):
        fail(f"static timing gives launch delays outside one cycle: {launches}")

    header = ["// Launch delays in ns at the slow library corner, written by tools/launch_delays.py."]
    names = {name: "Launch" + "".join(part.capitalize() for part in name.split("_")) for name in LAUNCHES}
    body = [f"  localparam real {names[name]} = {launches[name]:.4f};" for name in LAUNCHES]
    (folder / "launch.svh").write_text("\n".join(header + body) + "\n")

    stage_lines = ["* Last stages of the sequencer outputs, written by tools/launch_delays.py"]
    for name, nodes in NODES.items():
        stage_lines += [f"x{node}_stage {node} {node}_seq vdd 0 {stages[name]}" for node in nodes]
    (folder / "stages.inc").write_text("\n".join(stage_lines) + "\n")
    print("launch_delays: " + ", ".join(f"{name} {value:.3f} ns" for name, value in launches.items())
          )


def main():
    parser = argparse.ArgumentParser(description="launch delays of the routed sequencer into the core's loads")
    parser.add_argument("step", choices=["loads", "timing"],
                        help="loads: probe the core's port loads; timing: time the routed sequencer into them")
    parser.add_argument("folder", help="build folder for the probe, the loads and the delays")
    options = parser.parse_args()
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)

    if options.step == "loads":
        port_loads(folder, Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2"))
    else:
        static_timing(folder)


if __name__ == "__main__":
    main()
