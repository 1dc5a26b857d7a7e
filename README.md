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
              | tobra_tag_ctrl (SystemVerilog, mapped onto kit stdcells)   |
              +--+------------+--------------+---------------+--------^----+
   row_low/high[3:0]  d[15:0], sl_en      pre_n      d[15:0] we ast  miss[15:0]
       wl_en     |            |                 |               |      |
   +-------------|------------|-----------------|---------------|------|--+
   | 16 x 16 cam_cell (10T NOR, drawn in Magic)  |               |      |  |
   |  entry 15 (critical row) ... entry 0   <-- ml_sense x16 ---+------+  |
   |  bit 0 (critical column) ... bit 15    <-- wl_driver x16 (east edge) |
   |  sl_driver x16 and write_driver x16 with NBL boost (south edge)      |
   +----------------------------------------------------------------------+
```

The sequencer holds the search key and the write word in one latch register, and MATCH
in a second, both opened only when they load. The wordline drivers decode the
predecoded address with wl_en in their first stage, and the searchline drivers gate
the data bit with sl_en in theirs, so no stdcell gate sits between the registers and
the core. Its state is carried by its core controls, every one straight from a flop.

## Macro ports

| Port | Dir | Width | Function |
| --- | --- | --- | --- |
| CLK | in | 1 | clock, 500 MHz in both ranges, driven by a clock-tree leaf buffer (the benches use sg13g2_buf_8; a buf_1 gave 1 ns edges at ss, -40 C, 0.9 V) |
| RST_N | in | 1 | asynchronous reset, active low |
| RANGE | in | 1 | 1 fast range, 0 low range, sampled when a request is taken |
| REQ, WRITE | in | 1, 1 | a request, and whether it is a write, sampled at the rising edge |
| ADDR, DATA | in | 4, 16 | entry to write, and write word or search key, held from the edge that takes the request to the next rising edge |
| READY | out | 1 | high while a request can be taken at the next rising edge |
| MATCH, VALID | out | 16, 1 | match vector (bit e for entry e), valid in the cycle that VALID is high; MATCH reads all ones from reset until the first search |

RANGE must change, and VDD may cross 1.08 V, only while the macro is idle.

## Results

The datasheet (doc/datasheet.rst) gathers the ports, the timing of both ranges, the
model, the area, the block breakdowns and every row at every corner with its source.
Its tables and plots (doc/datasheet_figures.rst and doc/datasheet_*.png) are typeset by
`make datasheet RUN="..."` from the CI run of commit be75023.

Every figure below comes from the CI run of commit be75023 on a clean clone with an empty HOME (`.ci/run`,
26 December 2026, alone on the machine), which ended `SIGNOFF OPEN`, exit 0. Three of
the four planted faults of `signoff/tobra_tag.toml` are caught; the fourth,
write_pulldown_length, is caught by no row and stands in `signoff/pending` as a listed
miss. The drawn cell's planted fault is caught by its LVS. One row is missed and stands in
`signoff/pending` with its figure: the plan's logic_setup_margin, out of reach after
three attempts (doc/attempts/). The list also holds four of the plan's figures that are
missed (the CI's CPU, the search bench's CPU, the sequencer's energy budget and the
periphery's leakage budget). It is not signed off. Where the figures come from:

- Bitcell: the extracted layout (build/layout/cam_cell.gds, capacitance extraction) in
  every bench of `signoff/tobra_tag.toml`.
- wl_driver, sl_driver, ml_sense and write_driver: schematics with estimated wire loads;
  the bitlines and matchlines are loaded by the extracted cells.
- Sequencer in the array, energy and standby benches: the whole routed netlist of the
  kit's OpenROAD flow as kit stdcell transistors.
- Sequencer in the search bench, which runs the critical path (entries 15, 14, 1 and 0
  as cells, bit 0 of the other entries, the rest as port loads): the search timing path
  of the routed netlist as kit transistors with its routed wire capacitance
  (build/synth/tobra_tag_timing.sp, cut by tools/timing_slice.py). That is the sl_en
  flop (dfrbpq_2) and its buf_8 into the searchline drivers; the strobe flop, the VALID
  flop, and the MATCH gate (inv_1, nor2_1 with CLK, buf_2); the 16 MATCH latches
  (dlhr_1) from the sense outputs to the MATCH ports; and 17 more cells that load those
  nets. CLK reaches it through a buf_8 clock-tree leaf. The MATCH and VALID ports each
  drive a kit buf_1. Requests, data, addresses, the row, wordline, precharge, write and
  assist controls, and the next states of the sl_en and strobe flops come from the
  sequencer RTL co-simulated on a 250 ps grid, each through the last kit stage that
  drives it in the routed netlist; all of them settle a cycle or more before they are
  used.
- Model rows: the timed real-number model, with its parameters from block runs at the
  same corner, against the same bench's transistor run.

| Row | Limit | Worst | Where | Sequencer |
| --- | --- | --- | --- | --- |
| function_typical, full array, both ranges | 0 errors | 0 | tt, 0.9 and 1.2 V | transistors |
| quiet_wordlines, quiet_searchlines | 0 pulses | 0 and 0 | tt, 0.9 and 1.2 V | transistors |
| function, critical path | 0 errors | 0 | every corner at 0.9, 1.08 and 1.32 V | timing path as transistors |
| search_time_fast | at most 3 ns | 1.743 ns | ff_hot, 1.08 V (1.805 ns at 1.32 V, printed) | timing path as transistors |
| search_time_low | at most 10 ns | 5.637 ns | ff_hot, 0.9 V | timing path as transistors |
| strobe_slack | at least 0 | 0.527 ns | ss_cold, 1.08 V | timing path as transistors |
| search_energy | at most 5 pJ | 4.810 pJ | tt, 27 C, 1.2 V | transistors |
| standby_current | at most 8 uA | 6.716 uA | ff_hot, 125 C, 0.9 V | transistors |
| write_margin, sigma/mean and mean (assisted, 0.9 V) | 1/6, above 0 | 0.0598, 0.389 V | sf_cold, -40 C | none (column bench) |
| hold_margin, sigma/mean and mean (boosted column) | 1/6, above 0 | 0.0216, 0.328 V | ff_hot, 125 C, 0.9 V | none |
| assist_level | at most -0.10 V | -0.138 V | ss_cold, 125 C, 0.9 V, sample 29 | none |
| assist_depth | at least -0.30 V | -0.183 V | fs_hot, 125 C, 1.08 V, RANGE low, sample 25 | none |
| write_margin_fast, sigma/mean and mean (unassisted, 1.08 V) | 1/6, above 0 | 0.0374, 0.443 V | sf_cold, -40 C | none |
| hold_margin_top, sigma/mean and mean | 1/6, above 0 | 0.0200, 0.382 V | ff_hot, 125 C, 1.08 V, RANGE low | none |
| weak_write (6-sigma weak cell, low range) | at least 0.45 V | 0.8999 V | ff_hot, 125 C, 0.9 V | none (write driver and column) |
| model_agreement (worse of the t_search and t_evaluate errors) | at most 15% | 3.63% | sf_cold, 1.08 V (4.32% at ff_hot, 1.32 V, printed) | the model against the search bench's transistor run |
| model_match (MATCH bits unlike the transistor run) | 0 | 0 | every corner, 0.9 and 1.08 V | as above |
| logic_bench (self-checking bench and reset test) | 0 failures | 0 | no corner | RTL and the model |
| logic_setup_slack, logic_hold_slack | at least 0 | 0.533 ns, 0.106 ns | slow and fast Liberty, 5% derate | routed |
| logic_route_violations | 0 | 0 | | routed |
| logic_setup_margin (plan) | at least 0.8 ns | 0.533 ns (missed, out of reach) | slow Liberty | routed |
| energy_function | 0 | 0 | tt | transistors |
| retention (stretch), sigma/mean and mean at 0.6 V | 1/6, above 0 | 0.0247, 0.234 V | tt, -40 C and 125 C | none |

The margins are over 30 samples of local mismatch at every corner and both temperatures.

Drawn core, from the same run (`signoff/cam_cell.toml` and `signoff/cam_array.toml`,
both `SIGNOFF PASS`, DRC and LVS clean):

| Row | Limit | Figure | Where |
| --- | --- | --- | --- |
| stack_current, weaker compare stack of the extracted cell | at least 20 uA | 22.51 uA | ss_cold, 0.9 V |
| matchline_capacitance, one entry of the extracted array | at most 45 fF | 41.38 fF | ff_hot |
| latchup_tie_distance (LU.b, own script on the array's GDS) | at most 20 um | 2.3 um | geometry |
| wide_metal_spacing (own script) | 0 violations | 0 | geometry |

Area: the cell is 4.14 x 3.49 um (14.74 um2 as signoff measures it, against 15 um2 in the
plan), and the 16 x 16 array with its ties and Metal4 straps is 66.24 x 55.84 um
(3,703 um2). The routed sequencer takes 2,165 um2 of cells at 52% utilization of a
4,195 um2 core (the flow's floorplan, build of commit be75023). The drivers, the sense and the write drivers are
not drawn, so there is no macro area yet. Pictures: doc/cam_cell.png and
doc/cam_array.png (`make layout-pictures`).

### Search timing at every corner

The search bench (benches/search.sh), from the same CI run. Every figure is read on
transistor nodes of the run. t_search runs from the searchline edge of the missed bit
at its driver to the later of VALID and MATCH of entry 15 at the port; t_evaluate from
the same edge to MISS of entry 15, both at VDD/2 and worst over the 16 one-bit misses of
0x0F0F and the slowest one-bit miss (doc/worst_miss.rst); the strobe slack is the
closing of the MATCH latches' gate less the latest MISS crossing of any entry before it
less the latches' setup, which a block run of the timing path measures at the same
corner. The search deck integrates by trap (doc/failures.rst, "Search run stopped at
ff_hot, 0.9 V").

| Corner | VDD | t_search ns | t_evaluate ns | strobe slack ns | errors |
| --- | --- | --- | --- | --- | --- |
| tt | 0.9 | 5.484 | 1.121 | 4.043 | 0 |
| tt | 1.08 | 1.684 | 0.644 | 0.862 | 0 |
| tt | 1.32 | 1.789 | 0.394 | 1.275 | 0 |
| ss_cold | 0.9 | 5.420 | 1.755 | 3.051 | 0 |
| ss_cold | 1.08 | 1.625 | 0.832 | 0.527 | 0 |
| ss_cold | 1.32 | 1.775 | 0.461 | 1.165 | 0 |
| sf_cold | 0.9 | 5.479 | 1.284 | 3.862 | 0 |
| sf_cold | 1.08 | 1.698 | 0.665 | 0.860 | 0 |
| sf_cold | 1.32 | 1.803 | 0.381 | 1.305 | 0 |
| ff_hot | 0.9 | 5.637 | 0.754 | 4.695 | 0 |
| ff_hot | 1.08 | 1.743 | 0.508 | 1.107 | 0 |
| ff_hot | 1.32 | 1.805 | 0.357 | 1.364 | 0 |
| fs_hot | 0.9 | 5.510 | 1.003 | 4.266 | 0 |
| fs_hot | 1.08 | 1.674 | 0.643 | 0.876 | 0 |
| fs_hot | 1.32 | 1.771 | 0.431 | 1.228 | 0 |

At 0.9 V the macro runs in the low range (three-cycle evaluate window), at 1.08 and
1.32 V in the fast range (one cycle). The crossing runs (doc/crossings.rst) add the low
range at 1.08 V.

### Standby and energy by block

Split-supply runs of the whole macro with the routed sequencer as transistors, one
supply per block kind (`signoff sim records/tobra_tag_records.toml blocks --corner ff_hot
--at vdd=0.9 --at temp=125` and `... --corner tt`, the record configuration outside CI,
run on the design of commit a0ba03c). The blocks bench runs the energy bench's program
on the macro with one supply for each block kind (benches/blocks.sp), and reads the idle
current at least 40 ns after the clock stops, as the standby bench does. Its cells start
from the energy bench's stored words rather than the standby bench's checkerboard, so
its totals differ a little from the rows above.

| Block | Standby, ff_hot, 125 C, 0.9 V | Search energy, tt, 1.2 V |
| --- | --- | --- |
| cells (256) | 0.975 uA | 0.00 pJ |
| wordline drivers (16) | 0.268 uA | 0.00 pJ |
| searchline drivers (16) | 0.481 uA | 1.074 pJ |
| matchline sense (16) | 0.960 uA | 1.385 pJ |
| write drivers (16) | 0.782 uA | 0.00 pJ |
| sequencer (routed, 99 cells) | 3.355 uA | 2.360 pJ |
| whole macro | 6.821 uA | 4.823 pJ |

Against the plan's budgets (cells 2.2 uA, core periphery 1.0 uA, sequencer 3.4 uA and
1.5 pJ a search): the cells and the sequencer's leakage are within theirs; the
periphery (wordline, searchline and write drivers and the sense) draws 2.49 uA, and the
sequencer 2.36 pJ a search, most of it the clock of its 11 flops over the three cycles
of a search (doc/failures.rst). Both are over their budgets, and the macro's rows hold
in the CI run (standby_current with 1.28 uA and search_energy with 0.19 pJ to spare).

### Routed sequencer

`make flow` runs the kit's OpenROAD flow on rtl/ (flow/run.sh, with ORFS at `$FLOW_HOME`
and the ihp-sg13g2 platform) into build/flow. It times the slow and fast Liberty corners
with a 5% derate, against the constraints in flow/tobra_tag_ctrl.sdc. The routed netlist
is what the array, energy and standby benches simulate as kit transistors, the search
bench's timing path is cut from it with its routed wire capacitance
(tools/timing_slice.py), and the static timing behind the launch delays of the search
bench's co-simulated controls reads it. `make synth` converts it and
fails the build above 48 storage elements or 16 flops (tools/sequencer_netlist.py). Yosys
still maps rtl/ on its own (synth/synth.tcl), which gives the subcircuit its port order
and a first cell count.

The flow builds no clock tree. CLK is a leaf of the chip's clock tree, and the load and
MATCH latch gates keep the buffers they were sized with, as do the five enable buffers
and the sl_en flop. The port loads are the ones that the port probe measures on the
core. The flow bench (tools/flow_report.py) prints the worst setup and hold slack over
both corners, each timed with its own library, and the violations that detailed routing
left.

sl_en raises the searchlines in the one-cycle evaluate window, so its path is the
shortest found: a dfrbpq_2 that drives only a buf_8, with the next-state
logic reading the buffered net. At commit d140d70 the flow bench gives 0.534 ns of
setup slack at the slow corner, set by the MATCH gate's half-cycle check, with sl_en at
0.541 ns and 0.103 ns of hold slack. The plan's 0.8 ns would need sl_en at the port 0.2
ns after the edge, sooner than any kit flop's output even unloaded (synth/least_launch.tcl),
so that row stands unmet with three attempts, whose records are in doc/attempts/ and
are listed as the row's out_of_reach (design failures, "Setup margin of the routed
sequencer").

The routed list, from build/synth/cells.md:

| Cell | Kind | Count |
| --- | --- | --- |
| sg13g2_dfrbpq_1, dfrbpq_2 (sl_en) | flop | 10, 1 |
| sg13g2_dlhq_1 (data and address register) | latch | 20 |
| sg13g2_dlhr_1 (MATCH register) | latch | 16 |
| sg13g2_lgcp_1 | clock gate | 1 |
| sg13g2_buf_8 (sl_en), buf_4, buf_2 (enable, load and MATCH gate buffers) | gate | 1, 2, 4 |
| sg13g2_nand2_1, inv_1, nand2_2, nand3_1, nor2_1, nor2b_1, a21oi_1, o21ai_1, nor2_2, a21o_1, inv_2, nand2b_1, nand3b_1, nor3_1 | gate | 8, 7, 4, 4, 4, 4, 3, 3, 2, 1, 1, 1, 1, 1 |

That is 11 flops, 36 latches, 1 clock gate and 51 other gates, 99 cells against 90 in the
Yosys mapping. The flow adds no buffer, but its ABC script maps the next-state logic into
44 gates where synth/synth.tcl maps 35.

### Model

model/tobra_tag_core.sv is a timed real-number model of the core, and
model/tobra_tag_model.sv wraps it with the sequencer RTL into a model of the macro. The
core model discharges a matchline through its mismatched stacks against the keeper,
integrating C_ML(V) / (n I_stack(V) - I_keeper(V)) from VDD to the sense trip, adds the
charge that the matching cells' stack nodes give back just above the trip, and adds the
searchline, stack turn-on, searchline kick and sense delays; it writes a word t_write
after the wordline rises. The macro model takes each sequencer delay of the search path
(CLK to sl_en, CLK to VALID, the MATCH gate's opening and closing, MISS and gate to
MATCH, and the latches' setup) from a block run of the routed timing path at the same
corner, never from the Liberty, and its parameter file says so. It drives X below
0.9 V, above 1.32 V, while RANGE and VDD disagree, for unwritten entries, and on a
strobe that closes while an edge is still on its way or within the latches' setup of a
MISS edge. The parameters are one set a corner and supply, and a file of several sets
is interpolated in VDD.

The search bench is the one critical-path bench. At each corner and supply it runs the
critical-path search as transistors in the background and, beside it, the block runs
that make the model's parameter set (port loads of the extracted cell, the searchline
and wordline drivers, one compare stack, the matchline charge, keeper and sense on a
slow ramp, precharge and a write; two real one-bit misses after 10 and 100 ns of
precharge for the kick, the stack-node charge and the sense delay; the routed timing
path alone, on a coarse and a fine grid of MISS offsets for the setup). It then runs the
model on the same program in Icarus, and prints errors, t_search_ns, t_evaluate_ns,
strobe_slack_ns, error_pct (the worse of the t_search and t_evaluate errors) and
vector_mismatches (every MATCH bit of every search) from its one transistor run.

From the same CI run:

| Corner | VDD | t_search model / transistors ns | t_evaluate model / transistors ns | error % | MATCH bits unlike |
| --- | --- | --- | --- | --- | --- |
| tt | 1.08 | 1.663 / 1.684 | 0.621 / 0.644 | 3.55 | 0 |
| tt | 0.9 | 5.462 / 5.484 | 1.114 / 1.121 | 0.60 | 0 |
| tt | 1.32 | 1.775 / 1.789 | 0.381 / 0.394 | 3.26 | 0 |
| ss_cold | 1.08 | 1.591 / 1.625 | 0.818 / 0.832 | 2.08 | 0 |
| ss_cold | 0.9 | 5.307 / 5.420 | 1.787 / 1.755 | 2.09 | 0 |
| ss_cold | 1.32 | 1.751 / 1.775 | 0.445 / 0.461 | 3.47 | 0 |
| sf_cold | 1.08 | 1.670 / 1.698 | 0.641 / 0.665 | 3.63 | 0 |
| sf_cold | 0.9 | 5.435 / 5.479 | 1.284 / 1.284 | 0.80 | 0 |
| sf_cold | 1.32 | 1.790 / 1.803 | 0.368 / 0.381 | 3.52 | 0 |
| ff_hot | 1.08 | 1.723 / 1.743 | 0.494 / 0.508 | 2.81 | 0 |
| ff_hot | 0.9 | 5.611 / 5.637 | 0.738 / 0.754 | 2.15 | 0 |
| ff_hot | 1.32 | 1.798 / 1.805 | 0.342 / 0.357 | 4.32 | 0 |
| fs_hot | 1.08 | 1.655 / 1.674 | 0.623 / 0.643 | 3.13 | 0 |
| fs_hot | 0.9 | 5.489 / 5.510 | 0.993 / 1.003 | 0.98 | 0 |
| fs_hot | 1.32 | 1.756 / 1.771 | 0.415 / 0.431 | 3.61 | 0 |

The stack-node charge was the missing term of the earlier model, which ran 2 to 8%
fast in t_evaluate (doc/failures.rst, "Model evaluation fast near the sense trip"; the test
tests/cases/evaluate_sf_cold_0v9.txt holds it at sf_cold, 0.9 V).

### Logic bench and reset test

benches/logic.sh runs two Icarus benches around the macro model with the typical-corner
parameter sets (tests/cases/core_parameters_tt.txt, written by
tools/model_parameters.sh): a self-checking bench (benches/logic/) with a reference of
the contents, the phases and the expected X (the test sequence in both ranges, 1,600
random back-to-back operations, requests while busy, RANGE changes while idle and busy,
supply steps across 1.08 V with RANGE early and late, resets in every cycle of a write
and a search), and a reset test that fails on any unknown output of the sequencer or
the model after a power-on or mid-operation reset. The data and address register loads
in every cycle of a reset, so at least one CLK edge during reset is needed.

### Planted faults

| Fault | Slip | Caught by |
| --- | --- | --- |
| searchline_stage_input | SLB output stage gated from the data inverse, not the enable gate | standby_current |
| keeper_width_length | matchline keeper drawn 1.50/0.15 um instead of 0.15/1.50 um; the search bench's block runs read the keeper from it, so the model's figures move too (16 model errors at tt, 1.08 V, recorded in the patch) | energy_function |
| range_every_edge | RANGE loaded at every edge instead of at the take | logic_bench |
| nwell_tie_implant (cam_cell) | NWell tie drawn with the wrong implant | LVS of the drawn cell |
| write_pulldown_length | BLB pull-down of the write driver drawn 1.30 um long instead of 0.13 um | not caught: the weak-cell write still flips (listed in signoff/pending) |

### Crossing runs

`make crossings` runs each block's shortest bench at the crossings of the corners, the
cap_cmim against the opposite transistor corner, and the whole macro with the transistor
sequencer at ss_cold and sf_cold at 0.9 V and in the fast range at 1.08 V, and in the low
range at 1.08 V, and the whole macro at every corner at 0.99 V in the low range and
27 C (0 errors and no stray pulse at each, on commit 0f02f4f, with the shunt that the
configurations now set on every node; doc/failures.rst, "Whole macro stopped at 0.99 V
without a shunt"). Outside CI; every result, the cases that failed first and their
fixes are in doc/crossings.rst.

### Slowest one-bit miss

The record bench worst_miss runs chosen stored words and keys on the critical-path
netlist without the sequencer (`signoff sim records/tobra_tag_records.toml worst_miss
--corner ss_cold --at vdd=1.08 --out build/worst/ss_1v08 -j 1`, and at sf_cold and
0.9 V). At all four points the slowest is entry 15 storing 0x0001 searched for 0x0000,
with entries 14, 1 and 0 storing 0xFFFF, after a full match and with ML15 not discharged
before: t_evaluate 0.837 ns at ss_cold, 1.08 V and 1.782 ns at 0.9 V (runs on the
tree of commit 4fb4013). The matchline's history moves the figure by 4 to 6%, and the
word and key by 2%. The test sequence ends with that search (write 0x0001 into entry 15,
search 0x0001, then 0x0000), so the search bench times it at every point and the array
bench runs it at tt. The analysis, the cases and every figure are in doc/worst_miss.rst.

## CPU

Measured on a clean clone with an empty HOME (`/usr/bin/time -v bash .ci/run`, 8 cores) at
commit be75023, alone on the machine: 280 CPU-minutes (16,689 s user and 118 s system)
and 42.4 minutes of wall time, exit 0. Earlier clean-clone runs, each exit 0: commit 80f1898 alone on the machine,
267 CPU-minutes and 47.5 minutes; commit bf1b58b beside two crossing runs, 288 and 60;
commit 95edc51 (before the model bench and the flow) alone, 189 and 42.5. Up to commit
05fbfbf every ngspice run that a bench script started itself (the array parts and the
search runs) ran two threads, which ngspice starts for its device models unless the deck
sets num_threads (doc/failures.rst, "ngspice ran two threads a run"); every deck now
sets one. The plan's aim is 150 CPU-minutes and its ceiling 200, and the specification
aims at 30 minutes, so both stand in signoff/pending.

| Bench | Netlist | In this run | Runs in CI |
| --- | --- | --- | --- |
| array | whole macro, core 3,408 transistors with the extracted cells, routed sequencer, five parts | 2,378 s and 2,359 s of CPU, the sum of its five parts' CPU at 0.9 and 1.2 V | 2 |
| search | critical path with the timing path as transistors, beside its block runs and the model | ngspice elapsed time 487 to 1,295 s for the transistor run and 114 to 336 s for the block runs, under the load of CI | 15 |

ngspice on this build reports elapsed time, not CPU, so the search bench's CPU in the run
is not known exactly. Alone, with three other runs on the 8 cores, its transistor run at
ff_hot, 0.9 V took 651 s of CPU (the longest program, 388 ns), and its block runs take
about 2 to 3 minutes more.

The search bench misses its aim of 3 CPU-minutes a run: its transistor search steps
through every clock edge of the timing path in transistors, and the 0.9 V program is
388 ns long. Levers not tried here are a shorter program (the critical path needs the
16 one-bit misses, the full matches and the slowest miss, but not the two checkerboard
passes), and running the 1.32 V points only outside CI.

The array bench runs its program in five parts side by side (benches/array.sh, one
ngspice process each). Each part resets the macro, starts its cells by .ic from the
words that the earlier parts wrote, runs its own operations, and compares every cell
at its end with the words that the next part starts from. tools/make_netlists.py places
the cuts so that the longest part holds the least share of the clock cycles in either
range. The two runs below were made at tt on the tree of commit 8ca4ca0, on this
8-core machine shared with other simulations, with at most four parts at once:

| Part | Operations | Cycles fast / low | CPU s, 1.2 V | CPU s, 0.9 V |
| --- | --- | --- | --- | --- |
| 1 | 12 checkerboard writes | 48 / 48 | 484.6 | 374.8 |
| 2 | 4 checkerboard writes, 2 searches, 6 inverse writes | 46 / 52 | 458.0 | 409.3 |
| 3 | 10 inverse writes, 2 searches | 46 / 52 | 482.7 | 422.5 |
| 4 | 0x0F0F into entry 15, its search, 8 one-bit misses | 31 / 58 | 373.1 | 450.8 |
| 5 | 8 one-bit misses, 0x0F0F into entry 0, its search | 31 / 58 | 367.0 | 445.5 |
| all | 34 writes, 22 searches | 202 / 268 | 2,165 | 2,103 |

Both runs gave 0 errors and no stray pulse, with 34 wordline and 22 searchline windows
(`signoff sim signoff/tobra_tag.toml array --corner tt --at vdd=1.2 -j 1`, then 0.9).
They shared four lanes and took 16.7 and 21.0 minutes of wall time, two rounds of
parts each. With every part started at once a run takes about its longest part, 8
minutes here. The parts add up to 36 and 35 CPU-minutes, against about 40 for the
single deck in earlier CI runs. These runs predate the slowest one-bit miss at the end
of the program, which part 5 now also runs, and ran ngspice with two threads. ngspice's rusage on this build prints elapsed seconds ("Total elapsed time",
"Total analysis time"; two runs pinned to one core each printed 25.5 s against 12.7 s
of CPU), so the bench takes each part's CPU from its shell and prints it as
partN_cpu_s. signoff counts a command bench as one job, so one run of the array bench
puts five processes on the machine.

## Commands

    make demo          # the array bench at the typical corner, with its figures
    make test          # builds everything, runs the unit tests and signoff, prints signoff/pending
    make sweep-boost   # boost capacitor sweep, about an hour (doc/boost_sweep.rst)
    make crossings     # crossing runs outside CI (doc/crossings.rst)
    make flow          # the kit's OpenROAD flow on the sequencer, about two minutes
    make datasheet RUN="CI run of commit abc1234"   # datasheet tables and plots from build/signoff
    make layout-pictures

`.ci/run` installs what is missing and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which
`make test` prints. The build also uses ngspice 45 with the XSPICE d_cosim code model
(`ivlng.so`), Icarus Verilog 13, Yosys with read_slang, OpenSTA (`sta`), the OpenROAD
flow scripts at `$FLOW_HOME` with OpenROAD and KLayout, Magic, the
klayout Python module, Python 3 with NumPy and Matplotlib (the datasheet's plots), GNU make and the IHP SG13G2 kit under
`$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice/ | one hand-written subcircuit per block, and the array, core, critical-path and macro netlists typed out by `tools/make_netlists.py` |
| rtl/ | the sequencer |
| model/ | the timed real-number model of the core and of the macro |
| flow/ | the OpenROAD flow's configuration, constraints and hooks, and the static timing of the flow bench |
| synth/ | the Yosys mapping script, the kit cells behind the clock gate, buffers, sl_en flop and reset latches, the static-timing scripts (launch delays, least sl_en arrival) and the port-load probe |
| layout/ | Magic Tcl of the bitcell and the 16 x 16 array |
| benches/ | ngspice decks and bench scripts (the search bench with the model's block runs and the model run), the co-simulation masters, the logic bench, and the bench includes typed out by `tools/make_netlists.py` |
| measure/ | noise-margin, search-time and pulse extraction, the search bench's model parameters and comparison, the slowest-miss measurement, and the cell-device lookup |
| tools/ | netlist generators, the sequencer netlist, the timing-path slice and launch-delay steps, the flow report, the model parameter sets, the layout-rule script, the layout renderer, the datasheet typesetter and the sweep drivers |
| tests/ | unit tests, their cases, and the planted faults |
| signoff/ | the locked limits, the project and layout configurations and the pending list |
| records/ | the record configuration of the benches outside CI (blocks, worst_miss) |
| doc/ | design review, design failures, the attempts' records of the row out of reach, boost sweep, crossing runs, slowest one-bit miss, datasheet and layout pictures |
