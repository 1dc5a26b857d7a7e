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

RESULTS_TABLE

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

CPU_TABLE
