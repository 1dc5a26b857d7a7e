tobra-tag datasheet
===================

tobra-tag is a 16-entry by 16-bit binary CAM hard macro for the tag lookup of a
microcontroller instruction cache, on IHP SG13G2 with sg13_lv devices only. A search
compares a 16-bit key with all 16 entries at once and returns a 16-bit match vector. A
write stores one 16-bit word in the entry given by its address. One supply feeds the
macro, and the RANGE pin selects one of two operating ranges, both from -40 to 125 C.
RANGE high selects the fast range, from 1.08 to 1.32 V, with a one-cycle evaluate
window. RANGE low selects the low range, from 0.9 to 1.08 V, with a three-cycle evaluate
window and a write assist.

The core is a 16 x 16 array of 10T NOR cells (a 6T latch and two compare stacks on the
matchline) with wordline drivers and matchline sense on the east edge and searchline and
write drivers on the south edge. In the low range the write driver pulls the low bitline
below ground through a cap_cmim, so writes keep their margin at 0.9 V without a second
supply. A sequencer of kit stdcells times every operation from the clock. It holds the
key or write word and the address in one latch register, and MATCH in a second latch
register, both clocked only when they load.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Width
     - Function
   * - CLK
     - in
     - 1
     - Clock, 500 MHz in both ranges. It must come from a clock-tree leaf buffer. The
       testbenches use sg13g2_buf_8, because a buf_1 gave 1 ns edges at ss, -40 C, 0.9 V.
   * - RST_N
     - in
     - 1
     - Asynchronous reset, active low.
   * - RANGE
     - in
     - 1
     - 1 selects the fast range, 0 the low range. Sampled at the edge that takes a request.
   * - REQ
     - in
     - 1
     - Request, sampled at the rising edge of CLK. It is taken at an edge where READY is
       high.
   * - WRITE
     - in
     - 1
     - High makes the request a write, low a search. Sampled with REQ.
   * - ADDR
     - in
     - 4
     - Entry to write. Held from the edge that takes the request to the next rising edge.
   * - DATA
     - in
     - 16
     - Write word or search key. Held as ADDR.
   * - READY
     - out
     - 1
     - High while a request can be taken at the next rising edge.
   * - MATCH
     - out
     - 16
     - Match vector, bit e for entry e. It is valid in the cycle in which VALID is high and
       holds until the next search. It reads all ones from reset until the first search.
   * - VALID
     - out
     - 1
     - High for one cycle after each search.
   * - VDD, VSS
     - supply
     -
     - 0.9 to 1.32 V.

Operation and timing
--------------------

Every control edge is launched on a rising edge of CLK, so every logic path has a full
2 ns cycle. A request is taken at the rising edge where REQ is high and READY is high.
READY rises again in the last cycle of each operation, so back-to-back requests run
with no idle cycle between them.

.. list-table::
   :header-rows: 1

   * - Phase, in cycles of 2 ns
     - Fast range
     - Low range
   * - search: precharge, gap, evaluate
     - 1, 1, 1
     - 2, 1, 3
   * - write: data, WL high, release
     - 1, 2, 1
     - 1, 2 (AST from the second), 1 (AST still high)
   * - search, edge that takes it to MATCH valid
     - 3 cycles
     - 6 cycles
   * - write, edge that takes it to the next request
     - 4 cycles
     - 4 cycles

A search keeps every matchline precharged while the key loads, releases precharge, waits
one gap cycle, and then raises one line of each searchline pair (SL for a 1, SLB for a
0). A one-bit miss discharges its matchline through one compare stack against the
keeper. The MATCH latches are open in the low phase of the last evaluate cycle and close
at the edge that ends the search, where the searchlines fall and the next precharge
starts. VALID is high in the following cycle.

The diagrams below give the sequence from the request to the result. Edges are drawn
just after the clock edge that launches them. pre_n is the precharge enable (low:
precharge on), and the MATCH gate is the enable of the MATCH latches. Both are internal.

Search in the fast range::

                    -1      0       1       2       3       4
    CLK         |___|---|___|---|___|---|___|---|___|---|___
    REQ         _____/-------\______________________________
    WRITE       xxxxxX_______Xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
    DATA        xxxxxX===============Xxxxxxxxxxxxxxxxxxxxxxx
    READY       -------------\_______________/--------------
    pre_n       _____________________/---------------\______
    SL or SLB   _____________________________/-------\______
    MATCH gate  _________________________________/---\______
    MATCH       =================================XxxxX======
    VALID       _____________________________________/------
                            |  pre  |  gap  |  eval |

Search in the low range::

                    -1      0       1       2       3       4       5       6       7
    CLK         |___|---|___|---|___|---|___|---|___|---|___|---|___|---|___|---|___
    REQ         _____/-------\______________________________________________________
    WRITE       xxxxxX_______Xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
    DATA        xxxxxX===============Xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
    READY       -------------\_______________________________________/--------------
    pre_n       _____________________________/-------------------------------\______
    SL or SLB   _____________________________________/-----------------------\______
    MATCH gate  _________________________________________________________/---\______
    MATCH       =========================================================XxxxX======
    VALID       _____________________________________________________________/------
                            |   precharge   |  gap  |        evaluate       |

A write drives BL and BLB of every column from the stored word (WE), raises the
wordline of the addressed entry for two cycles, and releases. All 16 bits of the entry
are written together, so no cell is half-selected. In the low range AST rises one cycle
after WL and falls one cycle after it. The write driver then opens its NBL clamp and
drops the boost plate, so the boost acts on a bitline that the cell has already started
to pull. In the fast range AST stays low and the write is otherwise the same.

Write, low range::

                    -1      0       1       2       3       4       5
    CLK         |___|---|___|---|___|---|___|---|___|---|___|---|___
    REQ         _____/-------\______________________________________
    WRITE       xxxxxX-------Xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
    ADDR, DATA  xxxxxX===============Xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
    READY       -------------\_______________________/--------------
    WE          _____________/-------------------------------\______
    WL          _____________________/---------------\______________
    AST (low)   _____________________________/---------------\______
                            |  data |       WL      |release|

The address and data register is transparent in the high phase after the edge that
takes a request, which is why ADDR and DATA must hold until the next rising edge. The
register also loads at every clock edge while RST_N is low, so at least one rising edge
of CLK during reset leaves the row lines and the data to the core known. After reset,
precharge is on, WL, SL and AST are low, READY is high and VALID is low. The contents of
the array are undefined until written.

The macro has no Liberty view. Its timing view is the SystemVerilog model below, held to
the transistors by the model rows.

Supply and RANGE
----------------

RANGE must change, and VDD may cross 1.08 V, only while the macro is idle (no request in
progress). At exactly 1.08 V either range may be selected. The rule protects the cell
in both directions:

- With RANGE low at 1.32 V the boost would put 1.66 V across the access devices, over
  the 1.65 V that the kit allows at 125 C.
- With RANGE high below 1.08 V a write loses its assist.

The model drives X on every output while RANGE and VDD disagree, while RANGE is unknown,
and while VDD is outside 0.9 to 1.32 V. Note that it does not flag a RANGE change during
an operation as long as RANGE and VDD still agree, so the idle rule must be kept by the
system.

Model
-----

The timed model has two parts. The macro model (module tobra_tag_model) runs the
sequencer RTL and drives the real-number core model (module tobra_tag_core). The
sequencer's timing path takes its delays from a block run of the routed cells at the
corner: sl_en reaches the core t_clock_sl_en after CLK, VALID reaches its port
t_clock_valid after CLK, and the MATCH latches open t_clock_gate_open after the falling
edge of the strobe cycle and close t_clock_gate_close after the rising edge that ends it.
A MISS that lands while they are open reaches MATCH t_miss_match later, and one that was
there before they opened t_gate_match after the gate. Every other core control settles a
cycle before it is used and takes its launch delay from static timing of the routed
sequencer (times 1.5 below 1.0 V, where the library has no corner). The core model
returns the miss vector and its timing from the stored words, the key and the supply:

- A wordline rises t_wordline after wl_en, and a write completes t_write after it (the
  shorter t_write_boost with AST high in the low range).
- A searchline rises t_searchline after sl_en, and its stacks turn on t_stack_on later.
  The 16 rising searchlines first lift the matchline above VDD, which the stack takes
  off in t_kick.
- A matchline with n mismatched stacks falls from VDD to the sense trip in the integral
  of C_ML(V) dV / (n I_stack(V) - I_keeper(V)) over the line's own capacitance, taken by
  Simpson's rule over the levels near VDD, halfway and at the trip.
- The matching cells' stack nodes, charged while the line was precharged, give their
  charge back just above the trip. It is taken at the trip current and interpolated in
  the log of the time since the line's precharge began, from block runs after 10 and
  100 ns of precharge.
- MISS follows t_sense later. A line whose keeper wins never trips and reads as a match.
- Precharge returns MISS low t_precharge after pre_n falls.

Each parameter set belongs to one corner and temperature. The search bench makes it from
block runs at the corner under test: the port loads of one extracted cell, the searchline
and wordline drivers, one compare stack, the matchline charge with every data device off,
the keeper and the sense on a slow matchline ramp, precharge and a write, two real
one-bit misses after 10 and 100 ns of precharge for the kick, the stack-node charge and
the sense delay, and the routed timing path alone for the sequencer's delays and the
MATCH latches' setup. The same bench runs the model on the test sequence beside the
critical-path netlist as transistors (extracted cell, schematic periphery, the
sequencer's timing path as routed kit transistors), and the rows model_agreement and
model_match hold the two to each other. A file of several sets, each at its own supply,
is interpolated linearly in VDD.

Besides the supply and RANGE rule above, the model drives X where the transistors would
not give a defined result:

- A MATCH strobe whose closing comes while an edge is still on its way through the
  drivers and matchlines, or within the latches' setup of the last MISS edge, gives an
  unknown vector, which holds until the next strobe.
- A wordline that falls before the cell has flipped leaves the bits that were changing
  unknown.
- A searchline that rises while precharge is still on gives an unknown MISS.
- An entry that has not been written gives an unknown MISS.

Main figures
------------

Typed from the CI run of commit be75023 on a clean clone (26 December 2026). Every row at
every corner, from the same run, is in the tables at the end.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - search time, fast range
     - 3 ns
     - 1.743 ns (1.805 ns at 1.32 V)
     - ff_hot, 1.08 V
     - cell extracted, other blocks schematic, the sequencer's timing path as routed kit
       transistors
   * - search time, low range
     - 10 ns
     - 5.637 ns
     - ff_hot, 0.9 V
     - as above
   * - strobe slack
     - 0 ns or more
     - 0.527 ns
     - ss_cold, 1.08 V
     - as above
   * - search energy
     - 5 pJ
     - 4.810 pJ
     - tt, 27 C, 1.2 V
     - cell extracted, other blocks schematic, routed sequencer as transistors
   * - standby current
     - 8 uA
     - 6.716 uA
     - ff_hot, 125 C, 0.9 V
     - as above
   * - write margin with assist, mu/sigma
     - 6 or more
     - 16.7 (mean 0.389 V)
     - sf_cold, -40 C, 0.9 V
     - cell extracted, write driver schematic, 30 samples
   * - hold margin under the boost, mu/sigma
     - 6 or more
     - 46.4 (mean 0.328 V)
     - ff_hot, 125 C, 0.9 V
     - as above
   * - model search time against the transistors
     - 15%
     - 3.63% (4.32% at ff_hot, 1.32 V, printed)
     - sf_cold, 1.08 V
     - model against the search bench's transistor run at the same corner
   * - retention at 0.6 V (stretch), mu/sigma
     - 6 or more
     - 40.4 (mean 0.234 V)
     - tt, -40 C and 125 C
     - cell extracted, 30 samples

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Source
   * - cam_cell
     - 4.14 x 3.49 um
     - 14.74 um2 as signoff measures it (15 um2 budget)
     - drawn layout, CI run of commit be75023
   * - cam_array, 16 x 16 cells with ties and Metal4 straps
     - 66.24 x 55.84 um
     - 3,703 um2
     - drawn layout, same run
   * - tobra_tag_ctrl, routed (99 cells)
     - core 4,195 um2 by the floorplan
     - 2,165 um2 of cells, 52% utilization
     - the kit's OpenROAD flow, build of commit be75023
   * - macro
     - not assembled
     - none yet
     - the periphery is not drawn

The wordline and searchline drivers, the sense and the write drivers are schematics
with estimated wire loads and have no drawn area, so the macro has no area yet: it will
be the array, the routed sequencer and the periphery along the east and south edges.

Standby and energy by block
---------------------------

The blocks testbench runs the energy testbench's program on the whole macro, with the
routed sequencer as kit transistors and one supply for each block kind, and reads the
idle current at least 40 ns after the clock stops. These figures come from the record
configuration outside CI, run on the design of commit a0ba03c at ff_hot, 125 C, 0.9 V
and at tt, 1.2 V. Its cells start from the energy testbench's stored words rather than
the standby testbench's checkerboard, so its standby total differs a little from the
row.

.. list-table::
   :header-rows: 1

   * - Block
     - Standby, ff_hot, 125 C, 0.9 V
     - Search energy, tt, 1.2 V
     - Budget
   * - cells (256)
     - 0.975 uA
     - 0.00 pJ
     - 2.2 uA
   * - wordline drivers (16)
     - 0.268 uA
     - 0.00 pJ
     - periphery 1.0 uA
   * - searchline drivers (16)
     - 0.481 uA
     - 1.074 pJ
     - periphery
   * - matchline sense (16)
     - 0.960 uA
     - 1.385 pJ
     - periphery
   * - write drivers (16)
     - 0.782 uA
     - 0.00 pJ
     - periphery
   * - sequencer (routed, 99 cells)
     - 3.355 uA
     - 2.360 pJ
     - 3.4 uA, 1.5 pJ
   * - whole macro
     - 6.821 uA
     - 4.823 pJ
     - 8 uA, 5 pJ

Two design budgets are missed in that run, and both stand on the pending list. The
periphery leaks 2.49 uA against 1.0 uA, and the sequencer takes 2.36 pJ a search
against 1.5 pJ, most of it the clock of its 11 flops over the three cycles of a search.
The macro rows hold in the CI run of commit be75023, standby_current with 1.28 uA and
search_energy with 0.19 pJ to spare.

Boost capacitor
---------------

When AST rises the clamp opens first and the boost inverter then drops the plate by
VDD, so NBL and the low bitline fall by about VDD x Cb / (Cb + C_NBL). The macro uses a 1.6 um
square cap_cmim (2.56 um2). The boost capacitor sweep (make sweep-boost, on the
schematic cell before the layout was drawn, 30 samples a point) chose it:

- The kit's smallest plate (1.31 um2) misses the -0.10 V assist floor at sf_cold,
  0.9 V (-94 mV at -40 C).
- At 2.56 um2 the worst levels are -149 mV at 0.9 V and -192 mV at 1.08 V in the low
  range, so both level rows have about the same headroom to -0.10 V and -0.30 V.
- The hold margin does not move with the capacitor. The write margin grows with it,
  but by much less than the assist level, because the flipped cell drains the floating
  NBL back towards ground within 0.3 ns.
- With the boost on, the mean write margin at 0.9 V rises by 33 to 71 mV at every
  corner, most at sf_cold, -40 C, where mu/sigma goes from 9 to 17.

The sweep is kept, with its tables and plot, in the note "Boost capacitor sweep".

Corner crossings
----------------

The locked corners tie each process corner to one end of the supply and temperature
ranges, and move the cap_cmim with its transistors. Outside CI each block's
shortest testbench was run once at the crossings that the ranges allow (make crossings). The
runs were made at commits 0076927 and 1af503a on 25 December 2026.

- The whole macro with the transistor sequencer at ss_cold and sf_cold, -40 C, at 0.9 V
  and at 1.08 V in the fast range, at 1.08 V in the low range at ss_cold, ff_hot and
  fs_hot, and at ff_hot, 125 C, 0.9 V.
- The critical-path search at 1.08 V in the low range at four corners, and at ss_cold
  and ff_hot at 0.9 V.
- The margins and the weak-cell write with the cap_cmim against the opposite transistor
  corner, at both temperatures.
- The compare stack, the matchline and the split-supply blocks testbench.
- The whole macro at every corner at 0.99 V in the low range and 27 C, at commit
  0f02f4f, with the 1 TOhm shunt on every node that the configurations now set: 0
  errors and no stray wordline or searchline pulse at each. Without the shunt the run
  at sf had stopped with a time step too small.

Every case met the rows that apply to it. Two cases failed on their first run and were
mended:

- The whole macro at ss_cold, 0.9 V, -40 C wrote every word to entry 0, because the
  clock gate's own output could not drive the 20 latch gates of the data and address
  register in the 1 ns high phase. A buf_4 now drives them, and CLK comes from a buf_8.
- The critical-path search at ss_cold, 0.9 V, -40 C lost VALID between the RTL and the
  circuit in 4 of 22 searches. Every co-simulation output now lands on a 250 ps grid.

The retention testbench was left out of the crossings. Once the sequencer was routed,
the whole macro ran again on its routed netlist at ss_cold and sf_cold, -40 C, 0.9 V in
the low range, with 0 errors and no stray wordline or searchline pulse in either. Every case, its figures and the commands are in the note "Corner
crossings".

Figures at every corner
-----------------------

The rest of this datasheet is typeset from one signoff run by ``make datasheet
RUN="..."``, which names the run in its first line and in every plot.

.. include:: datasheet_figures.rst

Plots
-----

Search time and evaluate time at every corner, with the 3 ns and 10 ns limits:

.. image:: datasheet_search_time.png
   :alt: t_search and t_evaluate against corner at 0.9, 1.08 and 1.32 V

Matchline of entry 15 and its MISS output in the one-bit miss at bit 0, tt, 1.08 V:

.. image:: datasheet_discharge.png
   :alt: ML15, MISS15 and the searchline of bit 0 against time around one search

The slowest one-bit miss of the test sequence (bit 0 of entry 15, stored 0x0001,
searched for 0x0000) at ss_cold, 1.08 V, where the strobe slack is least:

.. image:: datasheet_worst_miss.png
   :alt: SLB0, ML15, MISS15, MATCH15 and VALID against time around the slowest one-bit miss

Model against transistors at every corner, 1.08 V and 0.9 V:

.. image:: datasheet_model.png
   :alt: t_search and t_evaluate of the model and of the transistors against corner
