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
``--at`` and range_fast set wherever the bench has it. The driver writes each case's
output to ``build/crossings/NAME.log``, longest cases first, and prints the table.
``python3 tools/crossings.py list`` prints every command, and ``collect`` prints the
table again from the logs. A finished case is not run again unless ``--again`` is given.

Every ngspice run of the driver holds a lane, a lock file in
``build/crossings/lanesN``, so that ``--lanes N`` (two unless given, at most four)
bounds the runs at once. The driver holds the lane of a case that is one run. The array
bench runs its program in five parts side by side, and each part takes a lane of its
own (``ARRAY_LANES``), so with two lanes an array case runs two parts at a time, and
parts of several cases share the lanes. The whole-macro runs at 125 C and at 1.08 V in
the low range outlasted the array bench's one-hour time-out when four ran beside CI, and
a part may now wait for a lane, so the crossing configuration doubles every time-out
(``patience = 2``).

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

Every case of the list met the rows taken. The table is the output of ``python3
tools/crossings.py collect`` on 25 December 2026. The array, margins, weak_write, stack
and matchline cases ran at commit 0076927; the search and blocks cases, and the three
low-range arrays at 1.08 V (run again with the doubled time-out), ran at commit 1af503a.
The design is the same in both: the commits between change only the search bench's
co-simulation wrapper, the crossing driver and documents. Figures with two values are
the least and greatest over the 30 samples. ml_low_v is the lowest level that the
matchline of entry 15 reaches in a full-match search, from the searchline edge to the
strobe, so a value near VDD means no droop.

==========  ===============  =====  ======  =====  =======  =====  ============================================================================================================  ======
Bench       Corner           VDD V  Temp C  RANGE  Samples  In CI  Figures                                                                                                       Result
==========  ===============  =====  ======  =====  =======  =====  ============================================================================================================  ======
array       ss_cold          0.9    -40     low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0                                                                  met
array       sf_cold          0.9    -40     low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0                                                                  met
array       ss_cold          1.08   -40     fast   1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0                                                                  met
array       sf_cold          1.08   -40     fast   1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0                                                                  met
array       ff_hot           1.08   125     low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0                                                                  met
array       fs_hot           1.08   125     low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0                                                                  met
array       ss_cold          1.08   -40     low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0                                                                  met
array       ff_hot           0.9    125     low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0                                                                  met
search      ss_cold          0.9    -40     low    1        yes    errors=0 t_search_ns=5.331 t_evaluate_ns=1.697 strobe_slack_ns=2.872 ml_low_v=0.9073                          met
search      ff_hot           0.9    125     low    1        yes    errors=0 t_search_ns=5.636 t_evaluate_ns=0.7232 strobe_slack_ns=4.323 ml_low_v=0.9015                         met
search      ss_cold          1.08   -40     low    1        no     errors=0 t_search_ns=5.407 t_evaluate_ns=0.8179 strobe_slack_ns=4.193 ml_low_v=1.085                          met
search      sf_cold          1.08   -40     low    1        no     errors=0 t_search_ns=5.48 t_evaluate_ns=0.6355 strobe_slack_ns=4.448 ml_low_v=1.084                           met
search      ff_hot           1.08   125     low    1        no     errors=0 t_search_ns=5.498 t_evaluate_ns=0.4878 strobe_slack_ns=4.684 ml_low_v=1.081                          met
search      fs_hot           1.08   125     low    1        no     errors=0 t_search_ns=5.449 t_evaluate_ns=0.6169 strobe_slack_ns=4.495 ml_low_v=1.087                          met
margins     ss_cold_cap_wcs  0.9    -40     low    30       no     vbl_assist_v=-0.1695..-0.1646 vbl_write_v=-0.06554..-0.05234 wsnm_v=0.4065..0.4484 hold_snm_v=0.3854..0.4082  met
margins     ss_cold_cap_wcs  1.08   -40     low    30       no     vbl_assist_v=-0.2006..-0.1948 vbl_write_v=-0.03616..-0.02562 wsnm_v=0.4563..0.4981 hold_snm_v=0.4655..0.491   met
margins     ss_cold_cap_wcs  0.9    125     low    30       no     vbl_assist_v=-0.163..-0.1591 vbl_write_v=-0.06841..-0.05861 wsnm_v=0.4121..0.4534 hold_snm_v=0.3561..0.3808   met
margins     ss_cold_cap_wcs  1.08   125     low    30       no     vbl_assist_v=-0.1955..-0.1905 vbl_write_v=-0.05159..-0.04296 wsnm_v=0.4649..0.5112 hold_snm_v=0.4176..0.447   met
margins     sf_cold_cap_wcs  0.9    -40     low    30       no     vbl_assist_v=-0.1672..-0.1632 vbl_write_v=-0.05795..-0.04522 wsnm_v=0.3594..0.4409 hold_snm_v=0.3512..0.3898  met
margins     sf_cold_cap_wcs  1.08   -40     low    30       no     vbl_assist_v=-0.1983..-0.1936 vbl_write_v=-0.03148..-0.02217 wsnm_v=0.4475..0.5007 hold_snm_v=0.4283..0.4637  met
margins     sf_cold_cap_wcs  0.9    125     low    30       no     vbl_assist_v=-0.1633..-0.159 vbl_write_v=-0.0615..-0.05185 wsnm_v=0.3858..0.4447 hold_snm_v=0.3293..0.36      met
margins     sf_cold_cap_wcs  1.08   125     low    30       no     vbl_assist_v=-0.192..-0.187 vbl_write_v=-0.04698..-0.03919 wsnm_v=0.4552..0.5024 hold_snm_v=0.3961..0.4227    met
margins     ff_hot_cap_bcs   0.9    -40     low    30       no     vbl_assist_v=-0.1476..-0.143 vbl_write_v=-0.03187..-0.02319 wsnm_v=0.3654..0.413 hold_snm_v=0.3579..0.3854    met
margins     ff_hot_cap_bcs   1.08   -40     low    30       no     vbl_assist_v=-0.1768..-0.1716 vbl_write_v=-0.01808..-0.01301 wsnm_v=0.4376..0.4821 hold_snm_v=0.4176..0.4455  met
margins     ff_hot_cap_bcs   0.9    125     low    30       no     vbl_assist_v=-0.1349..-0.1297 vbl_write_v=-0.03954..-0.03304 wsnm_v=0.3682..0.4118 hold_snm_v=0.3116..0.3397  met
margins     ff_hot_cap_bcs   1.08   125     low    30       no     vbl_assist_v=-0.1546..-0.1479 vbl_write_v=-0.03145..-0.026 wsnm_v=0.4236..0.4762 hold_snm_v=0.363..0.3937     met
margins     fs_hot_cap_bcs   0.9    -40     low    30       no     vbl_assist_v=-0.147..-0.1428 vbl_write_v=-0.03839..-0.02952 wsnm_v=0.3802..0.4287 hold_snm_v=0.358..0.3877    met
margins     fs_hot_cap_bcs   1.08   -40     low    30       no     vbl_assist_v=-0.1737..-0.1697 vbl_write_v=-0.02095..-0.01534 wsnm_v=0.4308..0.4871 hold_snm_v=0.4289..0.4621  met
margins     fs_hot_cap_bcs   0.9    125     low    30       no     vbl_assist_v=-0.1417..-0.136 vbl_write_v=-0.04561..-0.03803 wsnm_v=0.3857..0.4331 hold_snm_v=0.3202..0.3512   met
margins     fs_hot_cap_bcs   1.08   125     low    30       no     vbl_assist_v=-0.1618..-0.1566 vbl_write_v=-0.03312..-0.02745 wsnm_v=0.4424..0.4928 hold_snm_v=0.3764..0.411   met
weak_write  ss_cold          0.9    -40     low    1        yes    flip_v=0.9 nbl_low_v=-0.07904                                                                                 met
weak_write  ff_hot           0.9    125     low    1        yes    flip_v=0.8999 nbl_low_v=-0.09845                                                                              met
weak_write  ss_cold_cap_wcs  0.9    -40     low    1        no     flip_v=0.9 nbl_low_v=-0.09019                                                                                 met
weak_write  sf_cold_cap_wcs  0.9    -40     low    1        no     flip_v=0.9 nbl_low_v=-0.09543                                                                                 met
weak_write  ff_hot_cap_bcs   0.9    125     low    1        no     flip_v=0.8999 nbl_low_v=-0.08503                                                                              met
weak_write  fs_hot_cap_bcs   0.9    125     low    1        no     flip_v=0.8999 nbl_low_v=-0.08022                                                                              met
stack       ss_cold          0.9    -40     -      1        yes    i_stack_ua=22.51                                                                                              met
stack       ff_hot           0.9    125     -      1        yes    i_stack_ua=46.26                                                                                              met
matchline   ss_cold          0.9    -40     -      1        no     c_ml_ff=38.92                                                                                                 met
matchline   ff_hot           0.9    125     -      1        no     c_ml_ff=40.9                                                                                                  met
blocks      ss_cold          0.9    -40     low    1        no     errors=0 e_search_pj=3.127 i_standby_ua=0.05881                                                               met
==========  ===============  =====  ======  =====  =======  =====  ============================================================================================================  ======

Routed sequencer
----------------

Once the sequencer came from the kit's OpenROAD flow, the two whole-macro cases at 0.9 V
in the low range were run again on its routed netlist as kit transistors (commit
8316a61, whose design is that of the CI run of commit bf1b58b), with ``python3
tools/crossings.py run --again --lanes 2 --only
'array_ss_cold_0.9V_-40C_low,array_sf_cold_0.9V_-40C_low'``:

=====  =======  =====  ======  =====  =======  =====  ============================================  ======
Bench  Corner   VDD V  Temp C  RANGE  Samples  In CI  Figures                                       Result
=====  =======  =====  ======  =====  =======  =====  ============================================  ======
array  ss_cold  0.9    -40     low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0  met
array  sf_cold  0.9    -40     low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0  met
=====  =======  =====  ======  =====  =======  =====  ============================================  ======

At ss_cold the run saw 34 wordline windows and 22 searchline windows, each with exactly
its own pulse. The table above this section holds the earlier runs on the Yosys netlist;
the other cases were not run again on the routed one.

Whole macro at 0.99 V, RANGE low
--------------------------------

Just below the fast range the low range runs at nearly its top supply. Without a shunt
the whole macro stopped there at sf, 27 C (Design failures, section Whole macro stopped
at 0.99 V without a shunt), so the array bench was run
at every corner at 0.99 V with RANGE low and 27 C, on commit 0f02f4f, where the
project configuration gives every node rshunt=1e12. The command was ``python3
tools/crossings.py run --only 'array_*0.99V*' --lanes 3``. The bench runs its program in
five parts, and the parts shared the three lanes with the two runs without the shunt
that the same note records, so the wall times hold waits for a lane:

=====  =======  =====  ======  =====  =======  =====  ============================================  ======
Bench  Corner   VDD V  Temp C  RANGE  Samples  In CI  Figures                                       Result
=====  =======  =====  ======  =====  =======  =====  ============================================  ======
array  tt       0.99   27      low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0  met
array  ss_cold  0.99   27      low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0  met
array  ff_hot   0.99   27      low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0  met
array  sf_cold  0.99   27      low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0  met
array  fs_hot   0.99   27      low    1        no     errors=0 stray_wl_pulses=0 stray_sl_pulses=0  met
=====  =======  =====  ======  =====  =======  =====  ============================================  ======

Every case saw 34 wordline and 22 searchline windows. The CPU of each part comes from
its shell (partN_cpu_s), in seconds:

.. list-table::
   :header-rows: 1

   * - Corner
     - Part 1
     - Part 2
     - Part 3
     - Part 4
     - Part 5
     - CPU-minutes
     - Wall minutes
   * - tt
     - 451.5
     - 513.0
     - 475.5
     - 553.6
     - 523.1
     - 41.9
     - 47.6
   * - ss_cold
     - 405.2
     - 434.2
     - 454.4
     - 455.3
     - 492.9
     - 37.4
     - 48.7
   * - ff_hot
     - 498.3
     - 501.7
     - 528.3
     - 550.7
     - 558.4
     - 44.0
     - 91.8
   * - sf_cold
     - 473.9
     - 500.8
     - 503.9
     - 542.7
     - 579.3
     - 43.3
     - 44.4
   * - fs_hot
     - 446.5
     - 475.9
     - 523.9
     - 563.9
     - 570.8
     - 43.0
     - 50.5

The longest part took 9.7 CPU-minutes (part 5 at sf_cold). A part takes a lane by
polling, not in the order that the parts began to wait, so the parts of the ff_hot case
ran last and the case took 92 of the 120 minutes that ``patience = 2`` gives it. The
driver's whole run took 99 minutes.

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

Every case of the list above ran. The eight earlier whole-macro cases ran the single
deck without the shunt and were not run again on the split bench. Left out of the list: the retention bench, which holds
no capacitor, driver or sequencer and which CI runs at -40 C and 125 C; and the margins
bench at the locked corners, which CI runs at every corner and both temperatures. The
search cases run the critical path with the RTL sequencer, whose launch delays come
from the routed netlist's static timing.
