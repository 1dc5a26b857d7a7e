Corner crossings
================

The locked corners tie each process corner to one end of the supply and of the
temperature range, and they move the cap_cmim with its transistors (ss and sf with the
small capacitor, ff and fs with the large one). The ranges in the specification allow
more than that. Before the corners count as closed, each block's shortest bench is run
once at the crossings: slow and cold at the bottom of the low range, fast and hot at low
supply, the low range at its 1.08 V top, the fast range at its 1.08 V bottom with the
transistor sequencer, and the boost capacitor against the opposite transistor corner.
These runs are outside CI, and their results are kept here, failures too.

How the runs are made
---------------------

``make crossings`` builds everything and runs ``python3 tools/crossings.py run``. Every
case is one ``signoff sim`` of one bench at one corner, with vdd and temp set by
``--at`` and range_fast set wherever the bench has it, on one core. The driver runs two
cases at once, longest first, writes each one's output to ``build/crossings/NAME.log``
and prints the table. ``python3 tools/crossings.py list`` prints every command, and
``collect`` prints the table again from the logs. A finished case is not run again
unless ``--again`` is given. The whole-macro runs at 125 C and at 1.08 V in the low range
outlasted the array bench's one-hour time-out when four ran beside CI, so the crossing
configuration doubles every time-out (``patience = 2``).

The crossed capacitor corners are in ``crossings/tobra_tag_crossings.toml``, which
includes the record configuration (the project configuration and the split-supply blocks bench) and adds four corners and one row:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - cap_cmim
     - res, hbt
   * - ss_cold_cap_wcs
     - ss
     - wcs (large)
     - wcs
   * - sf_cold_cap_wcs
     - sf
     - wcs (large)
     - wcs
   * - ff_hot_cap_bcs
     - ff
     - bcs (small)
     - bcs
   * - fs_hot_cap_bcs
     - fs
     - bcs (small)
     - bcs

The added row, blocks_function, holds the split-supply bench's error count to 0. The
file sits outside ``signoff/``, so CI never runs it, and ``signoff validate`` accepts
it. The macro has no kit resistor, so the res corner moves nothing.

A case is judged by the rows of the configurations that apply to it, as signoff sim
printed them. signoff sim judges every row of a bench at the forced conditions, so a
row that does not apply there (search_time_fast in the low range, for instance) is
printed as missed and is not taken. A case that printed no figures failed to run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows taken
   * - array (whole macro, mapped sequencer as kit transistors)
     - function_typical, quiet_wordlines, quiet_searchlines
   * - search (critical path, sequencer as RTL)
     - function, search_time_low, strobe_slack
   * - margins at 0.9 V, RANGE low, 30 samples
     - write_margin, write_margin_mean, hold_margin, hold_margin_mean, assist_level
   * - margins at 1.08 V, RANGE low, 30 samples
     - assist_depth, hold_margin_top, hold_margin_top_mean
   * - weak_write
     - weak_write
   * - stack (cam_cell configuration)
     - stack_current
   * - matchline (cam_array configuration)
     - matchline_capacitance
   * - blocks
     - blocks_function

Results
-------

RESULTS_TABLE

Failures
--------

Two crossing cases failed on their first run and were mended; both are in the design
failures as well.

- array at ss_cold, 0.9 V, -40 C, low range: 255 errors at commit d23d069. Every write
  went to entry 0, because the kit clock gate drove the 20 data and address latch gates
  itself and rose to only 0.64 V in the 1 ns high phase, and the bench's buf_1 on CLK
  gave 1 ns edges. A buf_4 now drives the latch gates from the clock gate, and the macro
  benches drive CLK from a buf_8. The case is kept in this list, so ``make crossings``
  runs it again.
- search at ss_cold, 0.9 V, -40 C: once the latch buffer moved the data and row launches,
  VALID went missing between Icarus and ngspice in 4 of 22 searches. Every co-simulation
  output now lands on a 250 ps grid of absolute time. This case also runs in CI.
- The blocks case first named a bench that only the record configuration holds; the
  crossing configuration now includes that one.

The search cases at 1.08 V first broke on an output that needed a negative delay in the
co-simulation (fixed before these runs, see the design failures).

Not run
-------

Every case of the list above ran. Left out of the list: the retention bench, which holds
no capacitor, driver or sequencer and which CI runs at -40 C and 125 C; and the margins
bench at the locked corners, which CI runs at every corner and both temperatures. The
search cases run the critical path with the RTL sequencer; the routed sequencer and its
crossing runs come with the next issue.
