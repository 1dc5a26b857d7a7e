#!/usr/bin/env python3
"""Write the cut-off waveform and butterfly cases: files that end in the middle of a row, as when a run dies."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 0.9


def search_case():
    names = ["time", "v(valid)", "v(match15)", "v(match_gate)", "v(xcore.ml15)"]
    names += [f"v(xcore.{kind}{bit})" for kind in ("sl", "slb") for bit in range(16)]
    names += [f"v(miss{entry})" for entry in range(16)]
    rows = [" ".join([f"{step * 0.25e-9:.10e}"] + ["0.0000000000e+00"] * (len(names) - 1)) for step in range(6)]
    text = " ".join(names) + "\n" + "\n".join(rows) + "\n" + rows[-1][:70] + "\n"
    (HERE / "search_cut_off.txt").write_text(text)


def clock_case():
    rows = ["0.000000000e+00    0s"]
    for cycle in range(2):
        rows += [f"{(cycle + 0.5) * 1e-9:.9e}    1s", f"{(cycle + 1.0) * 1e-9:.9e}    0s"]
    head = ["", "**** Results Data ****", "", "Time or Step", "dig_clk", "", ""]
    text = "\n".join(head + rows) + "\n" + rows[1][:9] + "\n"
    (HERE / "clock_cut_off.txt").write_text(text)


def pulses_case():
    names = ["time", "v(xmacro.wl_en)", "v(xmacro.sl_en)"]
    names += [f"v(xmacro.xcore.wl{entry})" for entry in range(16)]
    names += [f"v(xmacro.xcore.{kind}{bit})" for kind in ("sl", "slb") for bit in range(16)]
    rows = [" ".join([f"{step * 0.25e-9:.10e}"] + ["0.0000000000e+00"] * (len(names) - 1)) for step in range(6)]
    text = " ".join(names) + "\n" + "\n".join(rows) + "\n" + rows[-1][:90] + "\n"
    (HERE / "pulses_cut_off.txt").write_text(text)


def hold_case():
    sweep = np.linspace(0, VDD, 46)
    response = np.interp(sweep, [0, VDD / 3, 2 * VDD / 3, VDD], [VDD, VDD, 0, 0])
    rows = "".join(f" {x:.8e}  {y:.8e}\n" for x, y in zip(sweep, response))
    folder = HERE / "hold_cut_off"
    folder.mkdir(exist_ok=True)
    (folder / "hold_q.txt").write_text(" v-sweep v(xcut.qb)\n" + rows)
    (folder / "hold_qb.txt").write_text(" v-sweep v(xcut.q)\n" + rows[: len(rows) // 2 + 7])


if __name__ == "__main__":
    search_case()
    clock_case()
    pulses_case()
    hold_case()
