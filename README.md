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
| CLK | in | 1 | clock, 500 MHz in both ranges |
| RST_N | in | 1 | asynchronous reset, active low |
| RANGE | in | 1 | 1 fast range, 0 low range, sampled when a request is taken |
| REQ, WRITE | in | 1, 1 | a request, and whether it is a write, sampled at the rising edge |
| ADDR, DATA | in | 4, 16 | entry to write, and write word or search key, held from the edge that takes the request to the next rising edge |
| READY | out | 1 | high while a request can be taken at the next rising edge |
| MATCH, VALID | out | 16, 1 | match vector (bit e for entry e), valid in the cycle that VALID is high; MATCH reads all ones from reset until the first search |

RANGE must change, and VDD may cross 1.08 V, only while the macro is idle.

RESULTS_PLACEHOLDER

## Commands

    make demo          # the array bench at the typical corner, with its figures
    make test          # builds everything, runs the unit tests and signoff, prints signoff/pending
    make sweep-boost   # boost capacitor sweep, about an hour (doc/boost_sweep.rst)
    make crossings     # crossing runs outside CI (doc/crossings.rst)
    make layout-pictures

`.ci/run` installs what is missing and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which
`make test` prints. The build also uses ngspice 45 with the XSPICE d_cosim code model
(`ivlng.so`), Icarus Verilog 13, Yosys with read_slang, OpenSTA (`sta`), Magic, the
klayout Python module, Python 3 with NumPy, GNU make and the IHP SG13G2 kit under
`$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice/ | one hand-written subcircuit per block, and the array, core, critical-path and macro netlists typed out by `tools/make_netlists.py` |
| rtl/ | the sequencer |
| synth/ | the Yosys mapping script, the kit cells behind the clock gate, buffers and reset latches, the static-timing script and the port-load probe |
| layout/ | Magic Tcl of the bitcell and the 16 x 16 array |
| benches/ | ngspice decks and bench scripts, the co-simulation masters, and the bench includes typed out by `tools/make_netlists.py` |
| measure/ | noise-margin, search-time and pulse extraction, and the cell-device lookup |
| tools/ | netlist generators, the sequencer netlist and launch-delay steps, the layout-rule script, the layout renderer and the sweep drivers |
| tests/ | unit tests, their cases, and the planted faults |
| signoff/ | the locked limits, the project and layout configurations and the pending list |
| doc/ | design review, design failures, boost sweep, crossing runs and layout pictures |
