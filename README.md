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
yet. Unless noted, each figure is from the sign-off run of commit 912c6eb
(`signoff run signoff/tobra_tag.toml`, 51 minutes on 8 cores). The low-range search
figures come from a `signoff sim` run of commit fde28de, after the low-range evaluate
window was cut to three cycles and the KLU solver was taken on. The full array at
0.9 V passed in a `signoff sim` run with the KLU solver and the earlier five-cycle
window.

| Figure | Typical corner | Limit | Conditions | Bench and netlist |
| --- | --- | --- | --- | --- |
| Function, full array | 0 errors at 1.2 V and at 0.9 V | 0 | tt, 27 C | array, full 16 x 16 core |
| Function, critical path | 0 errors at 1.32, 1.08 and 0.9 V | 0 | every corner | search, critical-path core |
| Search time, fast range | 1.87 ns (worst corner 1.89 ns, ff_hot) | 3.0 ns | 1.08 V, searchline edge to MATCH port | search, critical-path core |
| Search time, low range | 5.69 ns at ss_cold (the worst expected) | 10 ns | 0.9 V, same definition | search, critical-path core, `signoff sim ... search --corner ss_cold --at vdd=0.9` |
| Strobe slack, fast range | 0.59 ns (worst 0.28 ns, ss_cold) | 0 ns or more | 1.08 V, MATCH register setup 0.19 ns | search |
| Strobe slack, low range | 2.77 ns at ss_cold | 0 ns or more | 0.9 V | search, same `signoff sim` run |
| Write margin with assist | mean 0.440 V, mu/sigma 61 (-40 C); 0.445 V, 59 (125 C) | mu/sigma 6 | 0.9 V, 30 samples | margins, cell on the boosted critical column |
| Hold margin during assist | mean 0.396 V, mu/sigma 94 (-40 C); 0.352 V, 74 (125 C) | mu/sigma 6 | 0.9 V, 30 samples | margins |
| Assist level | -0.165 V (-40 C), -0.160 V (125 C); worst -0.147 V | -0.10 V or below | 0.9 V, 30 samples | margins, write driver on 16 cells |
| Search energy | 2.50 pJ, core and interface cells only | 5 pJ | 1.2 V, 27 C | energy, full core |
| Standby current | 0.97 uA at tt; 5.17 uA at ff_hot | 8 uA (ff_hot) | 0.9 V, 125 C, core and interface cells only | standby, full core, `signoff sim ... standby --corner tt` for tt |
| Retention (stretch) | hold mean 0.254 V (-40 C), 0.234 V (125 C), mu/sigma above 40 | mu/sigma 6 at 0.6 V | tt, 30 samples | retention, one cell |
| Weak-cell write | 0.90 V (written) at every corner | 0.45 V or more | 0.9 V, 6-sigma skewed cell | weak_write |

The sequencer's own leakage and clock energy are not in the standby and energy
figures yet. They are on the pending list, which also holds every part of the
specification not built yet.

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

Measured on this machine (8 cores). CPU minutes are per run, under a full 8-way load.
Time steps are accepted points per 2 ns clock cycle.

| Bench | Transistors | Steps per cycle | CPU minutes a run | Runs in CI |
| --- | --- | --- | --- | --- |
| array | 3,592 | 31 (fast), 29 (low) | 15 (fast), 16 (low) | 2 |
| search | 1,792, and 60 in its port probe | 31 (fast), 29 (low) | 7 to 9 | 15 |
| margins | 209 | transient of 4.5 ns, then 6 DC sweeps | 0.1 | 480 |
| weak_write | 207 | transient of 21 ns | 0.2 | 10 |
| energy | 3,592 | 28 | 6.4 | 1 |
| standby | 3,592 | 27 | 7.4 | 1, and 1 for the planted fault |
| retention | 10 | DC sweeps | under 0.1 | 60 |

The whole CI costs about 225 CPU-minutes, against a plan of about 140, and took
51 minutes on 8 cores in the run above (with three search runs lost to a time-out
that the KLU solver has since removed). On 2 cores it would take about two hours. The
search bench is most of the excess. Running the 1.32 V function check on a shorter
sequence, and driving bits 1 to 15 of the critical path with lumped write drivers,
would bring it near the plan. The margins bench spends most of its 6 seconds starting
ngspice, so one process for all samples of a corner would halve it.
