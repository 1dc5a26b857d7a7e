# tobra-tag

tobra-tag is a 16-entry by 16-bit binary CAM hard macro for the tag lookup of a
microcontroller instruction cache, on IHP SG13G2 with sg13_lv devices only. A search
compares a 16-bit key with every entry at once and returns a 16-bit match vector. One
supply feeds the macro. RANGE high selects the fast range (1.08 to 1.32 V) and RANGE low
the low range (0.9 to 1.08 V), both from -40 to 125 C. In the low range the write driver
pulls the low bitline below ground through a kit cap_cmim, so writes keep their margin at
0.9 V without a second supply.

```
        CLK RST_N RANGE REQ WRITE ADDR[3:0] DATA[15:0]        MATCH[15:0] VALID READY
                         |                                          ^
              +----------v------------------------------------------+------+
              | tobra_tag_ctrl (SystemVerilog sequencer)                   |
              +--+------------+--------------+---------------+--------^----+
           wl_in[15:0]   s/sb[15:0]        pre_n        d[15:0] we ast  miss[15:0]
                 |            |                 |               |      |
   +-------------|------------|-----------------|---------------|------|--+
   | 16 x 16 cam_cell (10T NOR)                 |               |      |  |
   |  entry 15 (critical row) ... entry 0   <-- ml_sense x16 ---+------+  |
   |  bit 0 (critical column) ... bit 15    <-- wl_driver x16 (east edge) |
   |  sl_driver x16 and write_driver x16 with NBL boost (south edge)      |
   +----------------------------------------------------------------------+
```

## Results

Figures from the schematic (hand-written blocks, estimated wire loads, kit junction
areas) with the sequencer as RTL in the co-simulation. Nothing is drawn or extracted
yet. Every figure comes from the CI run of commit 156bc7d on a clean clone
(`.ci/run`, which runs `signoff run signoff/tobra_tag.toml`), whose verdict was
SIGNOFF OPEN with every open item on the pending list. The typical corner is shown,
with the worst corner of the row where it differs.

| Figure | Typical corner | Worst corner | Limit | Conditions | Bench and netlist |
| --- | --- | --- | --- | --- | --- |
| Function, full array | 0 errors at 1.2 V and 0.9 V | (tt only) | 0 | tt, 27 C | array, full 16 x 16 core |
| Function, critical path | 0 errors | 0 errors | 0 | 1.32, 1.08 and 0.9 V, every corner | search, critical-path core |
| Search time, fast range | 1.87 ns | 1.89 ns (ff_hot) | 3.0 ns | 1.08 V, searchline edge at its driver to the MATCH port | search, critical-path core |
| Search time, low range | 5.79 ns | 5.84 ns (ff_hot) | 10 ns | 0.9 V, same definition | search, critical-path core |
| Strobe slack | 0.59 ns (1.08 V), 3.76 ns (0.9 V) | 0.28 ns (ss_cold, 1.08 V) | 0 ns or more | MATCH register setup 0.19 ns | search |
| Write margin with assist | mean 0.440 V, mu/sigma 61 (-40 C); 0.445 V, 59 (125 C) | mu/sigma 47 (fs_hot, -40 C) | mu/sigma 6 | 0.9 V, 30 samples | margins, cell on the boosted critical column |
| Hold margin during assist | mean 0.396 V, mu/sigma 94 (-40 C); 0.352 V, 74 (125 C) | mu/sigma 56 (fs_hot, -40 C) | mu/sigma 6 | 0.9 V, 30 samples | margins |
| Assist level | -0.165 V (-40 C), -0.160 V (125 C) | -0.147 V (sf_cold, 125 C) | -0.10 V or below | 0.9 V, 30 samples | margins, write driver on 16 cells |
| Assist depth | | -0.196 V (fs_hot) | -0.30 V or above | 1.08 V, RANGE low, 125 C | margins |
| Search energy | 2.50 pJ, core and interface cells only | (tt only) | 5 pJ | 1.2 V, 27 C | energy, full core |
| Standby current | | 5.17 uA (ff_hot), core and interface cells only | 8 uA | 0.9 V, 125 C | standby, full core |
| Weak-cell write | 0.90 V (written) | 0.90 V | 0.45 V or more | 0.9 V, 6-sigma skewed cell | weak_write |
| Retention (stretch) | hold mean 0.254 V, mu/sigma 40 (-40 C); 0.234 V, 44 (125 C) | (tt only) | mu/sigma 6 at 0.6 V | 30 samples | retention, one cell |

At the typical corner the standby bench gives 0.97 uA (0.9 V, 125 C), from
`signoff sim signoff/tobra_tag.toml standby --corner tt` on the working tree of commit
fde28de, whose circuits are those of 156bc7d. The sequencer's own leakage and clock
energy are not in the standby and energy figures yet. They are on the pending list,
which also holds every part of the specification not built yet.

## Commands

    make demo     # the array bench at the typical corner, with its figures
    make test     # builds everything, runs the unit tests and signoff, prints signoff/pending

`.ci/run` installs what is missing and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which
`make test` prints. The build also uses ngspice 45 with the XSPICE d_cosim code model
(`ivlng.so`), Icarus Verilog 13, Python 3 with NumPy, GNU make and the IHP SG13G2 kit
under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice/ | one hand-written subcircuit per block, and the array, core and critical-path netlists typed out by `tools/make_netlists.py` |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the search bench script and the co-simulation wrapper |
| measure/ | noise-margin and search-time extraction |
| tests/ | unit tests of the measurement code, and the planted faults |
| signoff/ | the locked limits, the project configuration and the pending list |
| doc/ | design review and design failures |

## CPU

Measured in the CI run above, on this machine (8 cores, every core busy). Time steps
are accepted points per 2 ns clock cycle.

| Bench | Transistors | Steps per cycle | CPU minutes a run | Runs in CI |
| --- | --- | --- | --- | --- |
| array | 3,592 | 31 | 12 (fast), 14 (low) | 2 |
| search | 1,792, and 60 in its port probe | 30 (fast), 29 (low) | 4.8 to 6.9 | 15 |
| margins | 209 | transient of 4.5 ns, then 6 DC sweeps | 0.1 | 480 |
| weak_write | 207 | transient of 21 ns | 0.2 | 10 |
| energy | 3,592 | 28 | 3.7 | 1 |
| standby | 3,592 | 27 | 4.0 | 1, and 1 for the planted fault |
| retention | 10 | DC sweeps | under 0.1 | 60 |

The whole CI took 26 minutes of wall time and 171 CPU-minutes, against the plan's
budget of about 140. On 2 cores it would take about 90 minutes. The search bench is
half of the CPU. Running the 1.32 V function check on a shorter sequence, and driving
bits 1 to 15 of the critical path with lumped write drivers, would bring it within the
plan. The margins bench spends most of its 6 seconds starting ngspice, so one process
for all samples of a corner would halve it.
