Design failures
===============

Each failure met while building the macro is kept here with its cause and its fix.

Compare stack short of its current
----------------------------------

The figures in this note and the next come from short block decks run outside the benches during
the design (an operating point of one stack, one cell and one sense, and a transient
of each driver into 16 cells), which were not kept as benches.

A single compare stack of two 0.40 um NMOS devices sank 17.5 uA at ss, -40 C, 0.9 V,
below the 20 uA that the one-bit-miss discharge against the keeper is budgeted on.
The stack devices were widened to 0.50 um, which gives 22.5 uA at the same corner.

Wordline and searchline edges too slow
--------------------------------------

The first drivers (0.6/0.3 um then 1.5/0.8 um) gave a 0.35 ns wordline edge into
16 cells at ss, 0.9 V, and a 0.23 ns far-entry searchline edge at ss, 1.08 V, against
0.2 ns budgets. The output stages were doubled (3.0/1.5 um for the wordline,
2.0/1.0 um for the searchlines), which gives 0.21 ns and 0.15 ns. The wordline edge is
still 10 ps over its budget, which costs only timing margin inside the 4 ns WL pulse.

Kit devices instantiated with an M prefix
-----------------------------------------

The kit's sg13_lv devices are subcircuits, and ngspice could not find a model for them
when they were instantiated as M elements inside the project's own subcircuits. Every device is
now an X instance.

NBL clamp gate on NBL lost a third of the boost
-----------------------------------------------

The first write driver returned the clamp's gate to NBL through an inverter whose NMOS
source sat on NBL, so that the clamp could not conduct while NBL was below ground. As
the clamp opened, its own gate charge landed on NBL, and the assist level at tt, 0.9 V
was -0.109 V instead of -0.164 V. The clamp's gate inverter now returns to VSS, and the
clamp stays at 0.6 um, where it leaks 49 nA at an NBL of -0.15 V (ff, 125 C) against
1.09 uA for the 16 unselected cells. The predrivers of the bitline pull-downs still have
their low level on NBL.

Co-simulation step too small for the CPU budget
-----------------------------------------------

The first decks ran `.tran 20p`, and ngspice took the 20 ps print step as its largest
time step, so every clock cycle cost 110 to 117 steps and a fast-range array run 34 CPU
minutes. A larger step let ngspice step past outputs that d_cosim had just scheduled,
and Icarus then reported time reversals. The d_cosim delay is now 250 ps, the wrapper
launches its outputs 250 ps early so that they still reach the core one clock-to-output
delay after the edge, and the largest step is 250 ps. The search bench then takes about
31 steps a cycle with no time reversal.

Comparisons in control blocks taken as redirections
---------------------------------------------------

In an ngspice control block, `let x = a > b` writes the vector `a` into a file named
`b`, so the first error counts were never formed. The control blocks now use `gt` and
`lt`.

Boosted write curves rejected as non-monotonic
----------------------------------------------

With the bitline below ground, the low node of a write butterfly follows it below VSS
and climbs back as the sweep turns its pull-down on, which the noise-margin extraction
read as a non-monotonic curve. Each response is now clipped to the rails before it is
judged, since the other curve only spans the rails. A test with such a dip was added.

Search runs at ss_cold timed out, and the 0.9 V array run aborted
-----------------------------------------------------------------

The first whole sign-off run lost every search run at ss_cold to the 40-minute limit,
and the full array at 0.9 V stopped at 3.17 ns with a time step too small. At ss_cold
the time steps were no more numerous than at tt, but ngspice's default sparse solver
spent 64 of 84 seconds factoring the matrix (a 12 ns run of the critical path). With
the KLU solver (`klu` in the sign-off options) the same run factors in 0.2 seconds and
takes 6.8 seconds in all, with the same iteration count, and the 0.9 V array run goes
past the point where it stopped. KLU is not used for `.noise`, which no bench runs.

Low-range search time set by its evaluate window
------------------------------------------------

Once the search time was measured to the MATCH port, the low range gave 9.7 to 9.8 ns
against the 10 ns limit, because MATCH changes only at the strobe and the evaluate
window was five cycles. The matchlines had settled long before, with at least 6.8 ns
of strobe slack (ss_cold, 0.9 V). The window was cut to three cycles, which gives
5.7 to 5.8 ns and 2.8 ns of slack at worst.

Planted standby fault that lowered the current
----------------------------------------------

The first planted fault widened the wordline driver's output PMOS from 3 um to 30 um.
Standby fell from 5.17 uA to 5.05 uA instead of rising, since 30 um lies outside the
kit's 10 um device range, where its leakage no longer scales with width. The fault now
miswires the output stage of the SLB chain, so SLB rests high, and standby at ff_hot
rises to 1174 uA.

Sequencer clock gate lost a request at ss, -40 C, 0.9 V
-------------------------------------------------------

The first mapped sequencer clocked its control flops through a kit clock gate
that stopped them between operations. Its enable came from those gated flops,
which launched about 0.4 ns late behind the gate and took 0.93 ns from clock to
output at ss, -40 C, 0.9 V, and the enable reached the gate 90 ps before the edge.
The gate missed that edge, so the precharge came a cycle late and the search that
followed went wrong. A run of the mapped sequencer alone on a clock at that corner
showed it. The control flops now run on the clock itself. The data and MATCH
registers, 36 of the 47 storage elements, are still clocked only when they load.

MATCH clock gate missed its strobe
----------------------------------

The MATCH latches were opened by a clock gate on the inverted clock, whose latch
samples its enable in the high phase. The strobe was decoded from the gated
control flops and arrived at about the falling edge at ff, 125 C, 0.9 V, so the
gate never opened and MATCH stayed at its reset value (8 errors in the first
standby run). The strobe is now a flop of its own, and a plain gate (~clk and
strobe) opens the latches, since a late strobe can only shorten the open time.

Sequencer logic too deep for the low range
------------------------------------------

With a binary phase and a cycle counter, the worst path from flop to flop was
seven gates, 1.54 ns at the slow library corner (1.08 V, 125 C), and a kit
inverter is 1.9 times slower at ss, -40 C, 0.9 V than at that corner. The
sequencer took its requests a cycle late and dropped its searchline enable at
that corner. The state is now carried by the core controls themselves, with three
more flops, so each next state is one or two gates away. The worst path is now
1.06 ns at the slow library corner, and the mapped sequencer works at ss and sf,
-40 C, 0.9 V in both ranges.

Bare MATCH gate too weak for 16 latches
---------------------------------------

A nor2b cell drove the 16 MATCH latch gates directly and reached only 0.63 V of
0.9 V within the half cycle at ss, -40 C, so no latch opened. A kit buffer now
drives them.

Yosys recoded the phase one-hot
-------------------------------

Once the control flops ran on the clock itself, Yosys's FSM pass recoded the
phase one-hot, which gave 17 flops against the budget of 16. The mapping runs
with `-nofsm`.

Full-macro runs slowed by metastable cells and a cut tolerance
--------------------------------------------------------------

The first standby run of the whole macro took 27 CPU minutes for 300 ns. The
operating point needed gmin stepping, which left the 256 cells at their
metastable point, and they settled during the transient at up to 63 Newton
iterations a time step. ngspice also cuts trtol from 7 to 1 whenever XSPICE
devices are present. The full-macro decks now set the cells by .ic
(benches/cells_*.inc) and restore trtol with `set xtrtol=7`, which gave 183
instead of 580 time steps over the first 10 ns at tt. The energy and standby
decks start from stored words instead of writing them, and the standby run now
takes 5 CPU minutes.

Weak-cell write addressed devices by their schematic names
----------------------------------------------------------

The weak-write bench altered the thresholds of devices named xmpu_q and so on.
The extracted cell names its devices X0 to X9, and every run failed with no such
device. measure/cell_devices.py now finds each device of the cell by its type,
gate and channel ends, in whatever netlist signoff simulates.

Search energy over its limit with the sequencer in
--------------------------------------------------

With the mapped sequencer as transistors the search energy came to 5.07 pJ at tt
against 5 pJ: 2.52 pJ for the sequencer, 1.41 pJ for the matchline sense and
1.12 pJ for the searchlines (`signoff sim signoff/tobra_tag.toml blocks --corner
tt`). Of the sequencer's share, 0.64 pJ is the clock of its 11 flops over the
three cycles of a search, which no gate can save while searches follow back to
back. The MATCH latches now hold miss and drive MATCH from their inverted
outputs, so no inverter switches on miss, the searchline enable drives smaller
enable devices in the searchline drivers through a buf_4 instead of a buf_8, and
the search energy is 4.84 pJ.

Bitline beside a VSS strap
--------------------------

The first drawn cell ran a Metal2 VSS line along its edge, 0.21 um from BL. The
bitline came to 21.7 fF a column against the 9.6 fF estimate, and the assist
level at 0.9 V fell to -0.114 V (tt, 27 C) and -0.106 V (sf_cold, -40 C), close to
the -0.10 V row. VSS now joins the rails through a short Metal2 column beside SL,
and the array has Metal4 supply straps. The bitline is 14.2 fF and the assist
level -0.142 V at sf_cold, -40 C.

Floating stack nodes in the drawn array
---------------------------------------

At ss, -40 C the node between the two off devices of each compare stack floats,
and the array's matchline bench took about 4 s a time step until it was stopped
after 12 minutes. The array configuration runs ngspice with rshunt=1e12, about
1 pA a node.

Column latches released at the operating point
----------------------------------------------

The margins and weak-write columns set their cells by .nodeset, which is let go
at the operating point, so Q and QB started near 0.43 V and settled by their
mismatch. They are set by .ic now.

Margin runs dominated by start-up and small steps
-------------------------------------------------

A margin sample took about 12 s of ngspice time: the transient's largest step
was its 5 ps print step, each of the six sweeps restarted the whole column's
operating point with gmin stepping, and two post-processing processes each
started NumPy with its full thread pool. The transient now steps at up to 200 ps,
the column is switched off during the sweeps, the sweeps step 10 mV (wsnm_v moved
by 0.6 mV and hold_snm_v by 2.1 mV at most on 10 samples), and one post-processing
process runs with one BLAS thread. A sample takes about 6 s.

A real write leaves the bitline near ground
-------------------------------------------

The write level from a real write of the far cell is about -0.04 V, against
-0.15 V with every WL low (sf_cold, -40 C, 0.9 V), not a third shallower as the
plan expected. The far cell flips in the first WL cycle, before AST, and once the
plate falls its pull-down and access device pull the floating NBL back towards
ground within about 0.3 ns. The write butterflies take this level, and the
assisted write margin falls from 0.44 to 0.40 V at tt. Not mended, because the
write margin rows still hold with a wide margin; the boost sweep in
doc/boost_sweep.rst records it.

Search bench over its CPU budget
--------------------------------

The first search bench on the critical path took about 9 CPU minutes a run. Two
causes were found by reading ngspice's statistics: ngspice drops trtol to 1 as
soon as XSPICE devices are present, and the clock kept stepping the idle core
for the rest of the transient after the last search. The deck now restores the
default with `set xtrtol=7` and stops when the program raises done, and the
cells start from .ic states instead of writes to entries that hold no real cell.
A run now takes about 4.3 to 5.4 CPU minutes, still over the 3-minute aim; the
README's CPU table keeps the figure.

Strobe slack read after the bench's buffers
-------------------------------------------

The first strobe slack was taken at the bench's buffered copies of the sense
outputs. The capture setup from static timing starts at the sequencer's miss pins
and already holds the inverter that reads them, so the bench's buffer delay was
taken off the slack as well. The slack is now taken at the sense outputs
themselves, less that setup.

Co-simulation launches lost at ss, -40 C, 0.9 V
-----------------------------------------------

With launch delays from static timing, the search bench at ss, -40 C, 0.9 V
reported every search wrong in the first CI run. Two edges were lost between
Icarus and ngspice: pre_n and sl_en were launched 9 ps apart and d_cosim
carried only one of them, which left pre_n high through a whole search, and
VALID, whose launch is shorter than the 250 ps d_cosim delay, needed a negative
delay, which Icarus never carries out. The launches are now rounded up to a
50 ps grid and kept at zero or more, so they are up to 50 ps late, on the
pessimistic side of the strobe slack. The same run then gave 0 errors,
t_search 5.27 ns and strobe slack 2.91 ns.

Once the data latches had their buffer, the data and row launches moved, and the
crossing run of the search bench at ss, -40 C, 0.9 V lost VALID in 4 of its 22
searches: the Icarus log showed VALID rising at 265.15 ns, and SPICE never saw
it. As d_cosim's source reads, it stops Icarus at each output time and lets it
run on only at the next SPICE step, so outputs 50 ps apart put Icarus a step
further behind at each, and past the d_cosim delay it cuts the step back. Every
output now lands on a 250 ps grid of absolute time, as fine as the largest time
step, so that one step never holds two output times. The launches are up to
250 ps late: at ss, -40 C, 0.9 V the search then gave 0 errors, t_search
5.33 ns and strobe slack 2.87 ns, and at tt, 1.08 V t_search 1.46 ns and strobe
slack 0.48 ns, against 0.68 ns before (`signoff sim signoff/tobra_tag.toml search
--corner tt --at vdd=1.08`).

The searchline enable, VALID and MATCH now run as transistors of the routed sequencer in
that bench, so none of the edges that t_search and the strobe slack contain is on the
grid any more. Only the outputs that settle a cycle before they are used still are.

Data and address latches never opened at ss, -40 C, 0.9 V
---------------------------------------------------------

The first crossing run of the whole macro at ss, -40 C, 0.9 V in the low range
(`make crossings`) counted 255 errors: every write went to entry 0 and every
search compared the reset key. The 20 data and address latches never loaded.
The kit clock gate (lgcp_1) drove their gates directly and rose to only 0.64 V
of 0.9 V in the 1 ns high phase, and the bench's buf_1 on the 40 fF CLK pin
added about 1 ns edges. With a buf_8 on CLK the gate still peaked at 0.69 V. A
buf_4 now drives the 20 latch gates from the clock gate, and the macro benches
drive CLK from a buf_8, as a clock-tree leaf would. The same case then ran with 0
errors and no stray wordline or searchline pulse (`python3 tools/crossings.py run
--only 'array_ss_cold_0.9V*'`), and the search energy at tt fell from 4.84 to
4.76 pJ; which of the two changes saved it was not measured.

Model evaluation 39% fast
-------------------------

The first model took one matchline capacitance (charge from VDD to the trip over that
swing), timed the sense on a straight ramp, and left out the core's wire loads. At
tt, 1.08 V it gave t_evaluate 0.371 ns against 0.608 ns on the transistors. The
transistor matchline fell at half the predicted rate near the trip, because below
VDD less a threshold the data devices of the 15 matching cells turn on and their
stack nodes join the line (the capacitance at the trip is 50 fF against 28 fF near
VDD), and MISS carries 4.8 fF of wire beside its buffer. The block runs now give the
capacitance at the three levels of the discharge integral, time the sense on the
discharge that the block runs predict, and load every net with the wire estimates of
the core netlist (benches/wire_loads.inc, typed out with the netlists). At the same
corner the error fell to 12.9%, then to 1.4% with the wire loads (`signoff sim
signoff/tobra_tag.toml model`). In the CI run of commit bf1b58b it is 0.8 to 8.1% at
nine points and 15.4% at ss_cold, 1.08 V, where the transistor MATCH comes one grid step
later (signoff/pending).

Unsettled latches in the model's block runs
-------------------------------------------

At ss, -40 C, 0.9 V the block deck's operating point failed (gmin and source
stepping), and the transient that ngspice falls back on left the row's cells
conducting: the matchline source drew 180 uA before its ramp, and the capacitance came
out negative. The deck now starts from its .ic states with uic, as the whole-macro
decks do.

Icarus miscounted a one-bit miss
--------------------------------

Compiled beside the real-number core, the test program's ``$countones(stored[15] ^ key)``
returned 2 for 0x0001, so no one-bit miss was marked in the model run and the search
measurement found no window. The program and the core count the bits in a loop.

Unknown miss landing after a known level
----------------------------------------

In the model bench's top, each miss reaches the master through its kit buffer, with the
rise delay for any level but 0. At sf_cold the buffer rises slower than it falls, so
the unknown of time zero landed after the 0 that followed it and stayed, and the first
search read unknown in 14 entries. An unknown now takes the shorter delay.

Co-simulation lost miss edges just ahead of the strobe
------------------------------------------------------

The model bench found 36 MATCH bits that differed from the transistor run at ss,
-40 C, 1.08 V. In the transistor run the lumped entries discharged 0.18 ns before the
strobe edge and still read as matches. The bridges hand a miss edge to Icarus only at
SPICE's next time point, up to a 0.25 ns step later, so the edge reached the MATCH
latch after it had closed. The search bench counts errors only on the four whole
entries and took its strobe slack from the analog crossings, so it saw neither. A
probe toggled by Icarus 10 ps before every clock edge, without a bridge, did not help,
since an event on an unbridged node sets no time point. The master now raises
strobe_mark 20 ps before each strobe edge through a bridge, one edge a search, which
puts a time point there: the same search then read the right vector at no cost in CPU
(64.6 s against 65.4 s for the first 62 ns).
Since the MATCH latches now run as transistors in the critical-path search, miss
reaches them without a bridge, and the strobe mark is gone.

Address and data unknown after reset
------------------------------------

The reset test found row_low, row_high and d unknown after a power-on reset until the
first request, because the data and address latches have no reset. A reset on the
latches would clear the address asynchronously while wl_en may still be high, which
can pulse another entry's wordline. The clock gate's enable is now ``taken | ~rst_n``,
so the register loads from ADDR and DATA in every cycle of a reset, and only in the
high phase after an edge, when wl_en has long been low. The logic bench and the reset
test then gave 0 failures.

Setup margin of the routed sequencer
------------------------------------

The plan keeps 0.8 ns of setup slack at the slow library corner (logic_setup_margin),
to cover the 1.5 times slower cells expected at 0.9 V. Three attempts are recorded, and
the third shows the figure out of reach inside the one-cycle fast window.

1. The stock flow with its own synthesis, no clock tree (a three-buffer tree made every
   launch 0.35 ns later, and the untuned step built 21 buffers), and sl_en constrained
   with a 1.0 ns output delay, the core's part of the one-cycle fast evaluate window.
   Worst slack 0.35 ns on sl_en at the slow corner (`signoff sim signoff/tobra_tag.toml
   flow --corner tt`); the MATCH gate's half-cycle clock-gating check keeps 0.52 ns,
   addr and data into their latches 0.64 ns at the fast corner, register-to-register
   paths 0.92 ns.
2. The same flow on the Yosys netlist (SYNTH_NETLIST_FILES), 90 cells against 99: worst
   slack 0.40 ns, with the register-to-register paths at 0.52 ns, so that netlist was
   not taken.
3. A faster sl_en path. In the first design the sl_en flop drove its buf_4 and five
   next-state gates, 23.2 fF with their wire, so its clock to Q took 0.350 ns and the
   port saw sl_en at 0.654 ns. The flop now drives its buffer alone and the next-state
   logic reads the buffered net. Each step was routed and timed with the flow bench
   (`signoff sim signoff/tobra_tag.toml flow --corner tt`), from commit f8b4582 to
   commit d140d70, which holds the last:

   .. list-table::
      :header-rows: 1

      * - Design
        - sl_en arrival
        - sl_en slack
        - Worst slack
      * - dfrbpq_1 into buf_4 and the next-state gates (attempt 1)
        - 0.654 ns
        - 0.346 ns
        - 0.346 ns
      * - dfrbpq_1 into buf_4 alone
        - 0.530 ns
        - 0.470 ns
        - 0.470 ns
      * - dfrbpq_1 into buf_8 alone
        - 0.470 ns
        - 0.530 ns
        - 0.530 ns
      * - dfrbpq_2 into buf_8 alone (taken)
        - 0.459 ns
        - 0.541 ns
        - 0.534 ns

   The worst path is now the MATCH gate's half-cycle check (strobe flop, inverter and
   nor2 against the falling edge) at 0.534 ns. A buf_16 in place of the buf_8 made the
   path 37 ps longer after a dfrbpq_1 and 5 ps longer after a dfrbpq_2 in OpenSTA on the
   same routed netlist, because its input loads the flop, so it was not routed. The buffer
   sits about 20 um from the sl_en pin and that wire adds 8 ps, so pin placement was left to the flow. The design taken costs no met
   row. Against commit f8b4582, search_energy is 4.815 pJ against 4.870 (tt, 1.2 V),
   standby_current 6.715 uA against 6.646 (ff_hot, 125 C, 0.9 V), and at ss_cold,
   1.08 V the strobe slack is 0.360 ns against 0.239 with 0 errors (`signoff sim` of the
   energy, standby and search benches on both commits). The buf_8 in the search bench's
   transistor stage brings the searchlines up 0.12 ns sooner, so t_search, which runs
   from the searchline edge, grows from 1.646 to 1.748 ns of its 3.0 ns.

The figure cannot reach 0.8 ns inside the one-cycle window. The output delay leaves sl_en
1.0 ns of the 2.0 ns cycle, so 0.8 ns of slack needs sl_en at the port 0.2 ns after the
clock edge, derate included. synth/least_launch.tcl times every kit flop of the slow
Liberty (1.08 V, 125 C) with an ideal clock edge and the 5% derate:

- Into 1 fF, with nothing after it, the fastest flop output is the Q_N of sg13g2_sdfrbp_1
  at 0.219 ns (its earlier edge 0.206 ns), then dfrbp_1 Q_N at 0.226 ns and dfrbpq_1 Q
  at 0.243 ns. Not even a flop alone arrives within 0.2 ns.
- Into the 78.9 fF of the core, with no wire, every flop on its own, through one buffer
  or one inverter of each size, and through two inverters (354 paths), the least
  arrival is 0.418 ns (dfrbpq_2 into an inv_8, which inverts sl_en, and 0.391 ns on
  the earlier edge of sdfrbp_2 Q_N into an inv_4). With sl_en kept high-active it is
  0.434 ns (dfrbpq_2, inv_4, inv_8), and 0.438 ns through a buf_8. So the path can keep
  at most 0.58 ns, and the routed 0.541 ns is within 41 ps of that.

The MATCH gate's check has the same 1.0 ns and starts at a flop, so the same bound holds
for it. The 0.8 ns could come only from launching sl_en before the edge, from a latch in
the gap cycle, which would lengthen t_search one for one to about 2.65 ns of its 3.0 ns at
ss_cold, 1.08 V, or from a two-cycle fast window, which puts t_search near 3.8 ns (design
review, finding 19). Neither is taken. At 0.9 V the evaluate window is three cycles and
the path has more than 4 ns, and the routed netlist runs at 0.9 V as transistors in the
crossing runs. The row stands unmet with its three attempts.

Array parts lost their last write
---------------------------------

The array program is cut into parts where the cycle balance puts the cuts, and two
parts end on a write. The program stops the clock once no search waits for valid,
which is as soon as the last request has been taken, so the last write of such a part
never reached its wordline cycles. No search of the part follows that write, and the
next part starts from .ic states that already hold it, so no MATCH bit shows the loss.
An Icarus run of the part programs on the RTL sequencer ended the first part at 96 ns,
before the wordline of its twelfth write. A part that ends on a write now waits for
READY, which comes back in the write's release cycle, before it stops the clock.

Every part also compares each cell's Q at its end with the words that the next part
starts from, and counts each cell that differs as an error, since a write whose search
falls in a later part is checked nowhere else. The first tt, 1.2 V run of the bench
used part images built before the fix, and this check counted 8 cells in the first part
(the 0x5555 of entry 11) and 16 in the second (entry 5 going from 0x5555 to 0xAAAA),
while the pulse count found 11 of 12 and 9 of 10 wordline windows.

Whole macro stopped at 0.99 V without a shunt
---------------------------------------------

The node between the two off devices of a compare stack has no DC path. At sf,
27 C, 0.99 V in the low range the whole macro with the routed sequencer stopped at
524.7 ns with a time step too small, right after the strobe edge of the search that
comes before the last write. The program never finished, so the run counted 256
errors. The project configuration had no shunt, while the array configuration
already gave every node one. Since commit f8b4582 the project configuration runs
ngspice with rshunt=1e12 too (about 1 pA a node at 1 V), and the record and crossing
configurations include it.

The runs that show it, at sf_cold with vdd=0.99, temp=27 and range_fast=0:

- The single-deck array bench of commit f8b4582 on a scratch copy of its
  configuration without the shunt stopped at 524.694 ns (time step 3.1e-22 s) after
  2,337 s of ngspice's elapsed time, with 20 of the 22 MATCH vectors read and 256
  errors.
- The split array bench of commit 8ca4ca0 on a scratch copy of its configuration
  without the shunt finished every part with 0 errors and no stray pulse, in 39.6
  CPU-minutes. Each part starts from .ic states and runs for at most 130 ns, so none
  reaches the state that the single deck had reached after 525 ns, and the split bench
  alone would not have shown this failure.
- The split array bench of commit 0f02f4f with the shunt, as a crossing case (Corner
  crossings, section Whole macro at 0.99 V, RANGE low), gave 0 errors and no stray
  pulse in 43.3 CPU-minutes.

Worst-miss series stopped with a time step too small
----------------------------------------------------

The first long series of the worst-miss record bench (17 searches in the low range,
ss_cold and sf_cold at 0.9 V) stopped at a precharge release with "timestep too small"
on the supply's branch current, each time at another release as the edges were moved.
With XSPICE built in, ngspice merges a time point into a breakpoint only within 10 times
its least step (2e-21 s at a 20 ps step). The stimulus edges all sat on whole multiples
of 50 ps, so the 20 ps steps laid from one breakpoint ran almost exactly onto the next.
The likely cause is that rounding left a time point just short of it, and that the supply
current, which sums every capacitor's current, cannot converge in the step forced from
there. Raising abstol to 100 pA only moved the stop to a later release. The source ramps
are now 47.3 ps, so no gap between breakpoints is a whole number of steps, and both
series run to the end. Breakpoints were also written with four significant digits at
first, which merged the two corners of a ramp past 100 ns; they are now written to 0.1
ps and checked to rise.

Timing-path deck stopped at sf_cold, 0.9 V
------------------------------------------

The search bench's timing-path deck released reset at 2 ns, 1.1 ns before the first
sl_en edge. At sf_cold, 0.9 V its buf_1 took longer than that to lift the reset net
(0.75 V at the edge), so the sl_en flop stayed reset and the bench stopped with "sl_en
does not follow". The run also ended 1.46 ns after the last closing edge, where the
latches are given 1.5 ns to settle. Reset is now released at 0.5 ns and the run goes to
14 ns.

Model evaluation fast near the sense trip
-----------------------------------------

The model was fast in t_evaluate at every point, most at 0.9 V and at sf_cold. In the
search bench at sf_cold, 0.9 V (`signoff sim signoff/tobra_tag.toml search --corner
sf_cold --at vdd=0.9`) the slowest one-bit miss (bit 0) took 1.284 ns on the
transistors against 1.208 ns in the model, 5.9%. Figures not printed by the bench come
from its waveforms or from short decks run beside its block runs, which were not
kept. The miss is split at the searchline's 90% point, at ML falling back through VDD and
at the sense trip (0.283 V):

.. list-table::
   :header-rows: 1

   * - Term
     - Transistors
     - Model before
     - Model after
   * - SL 50% to 90%
     - 0.130 ns
     - 0.115 ns
     - 0.115 ns
   * - SL 90% to ML back through VDD
     - 0.043 ns
     - none
     - 0.043 ns
   * - ML from VDD to the trip
     - 0.936 ns
     - 0.876 ns
     - 0.942 ns
   * - Trip to MISS at half swing
     - 0.175 ns
     - 0.217 ns
     - 0.187 ns
   * - t_evaluate
     - 1.284 ns
     - 1.208 ns
     - 1.287 ns

The sense delay was not short but 0.04 ns long. ML followed the model's predicted fall to
within 15 ps down to 0.40 V, and then took 0.28 ns for the last 0.12 V to the trip against
0.19 ns. The old sense deck driven with the transistor run's ML waveform gives 0.183 ns,
so the sense itself was right and the predicted ramp was too steep at the trip.

The missing charge is that of the matching cells' stack nodes. Each matching cell keeps
one stack node on ML through its data device. While ML is precharged the node charges
through that device below threshold, at sf_cold, 0.9 V to 0.46 V after 2 ns, 0.50 V after
12 ns and 0.61 V after 1 us, about 55 mV for every tenfold time. It gives the charge back
only once ML is a threshold below the data device's gate, here between 0.35 and 0.28 V,
just above the trip. On a one-bit miss after 10 ns of precharge the 15 nodes return
2.3 fC above the trip, 0.11 ns at 20.5 uA. The block deck's 0.5 ns ramp crossed that
region about six times faster than a one-bit miss, so its data devices lagged and it saw
only part of the charge (43.6 fF at the trip, against 64 fF on a one-bit miss and 31 fF
for the line alone), and Simpson's rule on three levels could not follow the bump in any
case. The test sequence searches bit 0 56 ns after entry 15's line was last restored and
every other bit after 12.5 ns, which is why bit 0 is the slowest.

A second term was missing as well. The 16 rising searchlines couple about 1.3 fC into ML
(0.09 fF a line in the extracted cell) and lift it 43 mV over VDD. At sf_cold, 0.9 V the
stack takes 0.043 ns after its line's 90% point to bring ML back to VDD. At tt, 0.9 V it
conducts earlier and takes 0.006 ns.

The block runs now take the line and the stack nodes apart. The block deck's matchline
row holds every data device off (wordline high, both bitlines low), so its three
capacitances are the line's own. The sense deck searches two rows for a one-bit miss,
after 10 and 100 ns of precharge. From them it takes the charge that the 15 matching cells
give ML above the trip, less the same cells' charge as a line alone
(q_stack_nodes_10ns_fc, q_stack_nodes_100ns_fc), the kick (t_kick_ns, SL at 90% to ML back
through VDD) and the sense delay on that discharge (t_sense_ns). The model adds the kick
and q_nodes / (I_stack - I_keeper at the trip), with the charge interpolated in the log of
the time since the line's precharge began.

After the change the search bench was run at six points (`signoff sim` of the search
bench of signoff/tobra_tag.toml with patience = 2, since its transistor run alone takes
14.5 of the bench's 15 minutes). Before it, the bench ran at sf_cold and tt, 0.9 V, and at
the other points the earlier block runs and model were run separately on the transistor
waveforms of the later runs.

.. list-table::
   :header-rows: 1

   * - Corner, VDD
     - t_evaluate transistors
     - Model before
     - Model after
     - error_pct before
     - error_pct after
   * - sf_cold, 0.9 V
     - 1.284 ns
     - 1.208 ns
     - 1.287 ns
     - 5.9%
     - 0.7%
   * - tt, 0.9 V
     - 1.116 ns
     - 1.075 ns
     - 1.116 ns
     - 3.6%
     - 0.7%
   * - ss_cold, 1.08 V
     - 0.838 ns
     - 0.814 ns
     - 0.820 ns
     - 2.8%
     - 2.2%
   * - sf_cold, 1.08 V
     - 0.670 ns
     - 0.632 ns
     - 0.642 ns
     - 5.6%
     - 4.1%
   * - tt, 1.08 V
     - 0.647 ns
     - 0.629 ns
     - 0.623 ns
     - 2.7%
     - 3.6%
   * - ff_hot, 1.32 V
     - 0.358 ns
     - 0.356 ns
     - 0.343 ns
     - 0.6%
     - 4.2%

At 1.08 and 1.32 V most of what is left is the searchline edge. From half swing to 90% it
takes 0.101 ns on bit 0 of the transistor run at sf_cold, 1.08 V against 0.079 ns in the
block run, 0.129 against 0.098 ns at ss_cold, 0.110 against 0.094 ns at tt, and 0.078
against 0.068 ns at ff_hot, 1.32 V. At these supplies the discharge starts during the
searchline's last 10%, so the slower edge slows it as well: at tt, 1.08 V ML takes
0.405 ns from VDD to the trip on the transistors against 0.379 ns in the sense deck's
row. Part of the slower edge is load, since 16 cells whose stacks turn on slowed the edge
by 0.013 ns at ss_cold, 1.08 V against the block deck's port loads, which are taken with
the data device off. Part is that the critical-path run samples the searchlines only
every 60 to 85 ps across their edge. The old model met tt, 1.08 V and ff_hot, 1.32 V more
closely because its long sense delay covered the same shortfall.

Critical-path search slowed by its transistor clock
---------------------------------------------------

Once the sequencer's timing path ran as transistors in the critical-path search (the CLK
leaf buffer, 11 flop clock pins, the MATCH gate and latches), every clock edge became a
switching event that ngspice has to resolve, where the RTL bench had let it step across
idle cycles. At tt, 1.08 V the first 120 ns took 257 s, 15,226 Newton iterations and
3,815 time points, against 79 s, 5,415 and 1,441 for the RTL bench on the same machine at
the same time, and the whole run 700 s. These were tried, on the first 60 ns (7,597 iterations):

- the clock source held still with the leaf buffer left running: 5,399, so the leaf and
  the bridge's breakpoints cost about as much as the path itself;
- a clock ramp of 200 ps in place of 50 ps: 7,315; a sine source into the leaf, with no
  breakpoint: 8,287;
- the 17 cells that only load the path's nets left out: the same iterations, 11% less
  time each;
- `itl4=40` and no shunt: the same iterations;
- `method=trap`: 5,915, not taken, since every bench of the macro runs gear;
- trtol 20: 5,371, and chgtol 1e-13: 4,171. The latter, over a whole run at tt, 1.08 V,
  moved t_search by 2.1% and t_evaluate by 1.9%, more than the model is to be judged by,
  so neither tolerance was taken.

What was taken is fewer cycles. The searches of the test sequence now follow back to
back, as in the array bench, and the master logs every search it takes (its clock edge,
its code and its missed bit) to search_log.txt, from which the measurement finds each
search's window. The marked searches had waited for the previous VALID and held the
program until their own, about two idle cycles each. The program of the critical path
went from 344 to 224 ns at 1.08 V, and the same run from 700 to 533 s, with t_search,
t_evaluate and the strobe slack within 0.2% of the run with marked searches (1.696,
0.645 and 0.874 ns against 1.693, 0.647 and 0.872 ns).

Setup grid of the timing path
-----------------------------

The search bench finds the MATCH latches' setup in two block runs of the routed timing
path alone. Sixteen misses, one an entry, rise at offsets 0.1 ns apart from the closing
clock edge, and a second run repeats them on a finer grid between the last offset that
was captured and the first that was missed. In the CI run of commit 05fbfbf the bench
stopped at ss_cold, 0.9 V: the coarse run captured up to the 0.1 ns offset (entry 7) and
missed from 0.2 ns (entry 8), and the fine run, from 0.1 to 0.2 ns, captured all 16.
Each entry's MISS net carries its own routed load, so one offset reaches the latches up
to about 10 ps sooner or later from entry to entry. The coarse run's entry 8 crossed
VDD/2 289 ps before the gate closed and was missed, while the fine run's entry 15
crossed 300 ps before and was captured, so the boundary lay between the two grids' last
points. The fine grid now runs from one coarse step before the last captured offset to
one after the first missed, 16 offsets 20 ps apart, and a unit test holds the offsets
that it writes.

ngspice ran two threads a run
-----------------------------

While the search run above was repeated outside signoff, ps showed two threads of its
ngspice process at about 98% of a core each, and gdb showed the second in the PSP
model's evaluation under OpenMP. ngspice evaluates the device models on num_threads
threads, two unless the deck sets it, whatever OMP_NUM_THREADS says. The benches that
start ngspice from their own scripts (the array parts, the search run and its block
runs) ran that way, so the CPU figures of the CI runs up to commit 05fbfbf count a
second thread in each of them; the runs that signoff starts itself showed one thread in
ps. Every deck of the project with a control section now sets num_threads=1, as the
margin, retention and weak-write decks already did. The CI run of commit be75023, with
one thread a run and the search deck on trap (next note), took 280 CPU-minutes
and 42.4 minutes, against 275 CPU-minutes (16,491 s of user time) and 39.4 minutes for
the run of commit 05fbfbf, which lost two search runs part way. The second thread had
done device-model evaluation rather than waited, so one thread a run saved little CPU,
if any; it keeps each run on its own core. A copy of the search deck at ff_hot, 0.9 V took 279 s of CPU
with one thread to the stop described in the next note.

Search run stopped at ff_hot, 0.9 V
-----------------------------------

In the CI run of commit 05fbfbf the critical-path search at ff_hot, 125 C, 0.9 V stopped
with "timestep too small, cause unrecorded" at 114.53 ns, so the program never finished
and the run counted 256 errors. A copy of its deck run outside signoff stopped at the
same point with two threads, and at 114.4 ns with one. SLB0 had just risen in the
search of 0xAAAA that the test sequence runs after the inverse checkerboard, and the
never-written bit-0 cells of the twelve lumped entries pulled
their matchlines down together: their MISS outputs stood between 0.39 and 0.45 V, each
sense's keeper turning off under its own output, and no bridge input was near its
threshold. The same deck with one change each ran through it with 0 errors:

.. list-table::
   :header-rows: 1

   * - Change
     - CPU to the end (388 ns)
     - t_search
     - t_evaluate
     - strobe slack
   * - gear with a 20 ps largest step
     - 1,229 s
     - 5.644 ns
     - 0.7554 ns
     - 4.712 ns
   * - trapezoidal integration (taken)
     - 651 s
     - 5.637 ns
     - 0.7542 ns
     - 4.697 ns

Gear with trtol 1 and gear with reltol 1e-4 also ran past 114.5 ns, slower than both,
and were stopped before their end. Gear as before reached the stop in 279 s. Trap at the bench's
0.25 ns step agrees with gear at 20 ps within 0.16% in both times, and costs about half
as much, so the search deck alone now integrates by trap (the earlier note "Critical-path
search slowed by its transistor clock" had left trap out only to keep every bench on
gear). At ss_cold, 1.08 V the bench with trap gave t_search 1.625 ns, t_evaluate 0.832
ns and error_pct 2.08%, against 1.627 ns, 0.837 ns and 2.31% with gear in the CI run of
commit 05fbfbf (`signoff sim signoff/tobra_tag.toml search --corner ss_cold --at
vdd=1.08 -j 1`).

Model strobe check at ss_cold, 0.9 V
------------------------------------

Once the setup grid above was mended, the search bench at ss_cold, 0.9 V ran, and its
transistor search gave 0 errors, but the model gave an unknown MATCH vector at every
search: 96 errors and 384 MATCH bits unlike the transistors (`signoff sim
signoff/tobra_tag.toml search --corner ss_cold --at vdd=0.9 -j 1`). The model calls a
strobe late when an edge on its way through the core lands after the closing less the
latches' setup. The edge that tripped it was the next precharge, which the closing
clock edge itself launches. At this corner the MATCH gate closes 0.502 ns after the
clock edge (from the timing path's block run at -40 C), later than pre_n's launch, and
the matchlines' precharge takes 1.709 ns to bring MISS low, so the precharge was on its
way when the gate closed. At the other points the gate closed before pre_n moved. The
check now takes the edges on their way at the closing clock edge, and still calls the
strobe late for any MISS edge that lands within the setup of the closing, which covers
a precharge fast enough to reach the latches. On the same run's waveforms the mended
model gives 0 errors, no MATCH bit unlike the transistors, and error_pct 2.09%
(t_search 5.307 ns against 5.420 ns, t_evaluate 1.787 ns against 1.755 ns). The logic
bench still gives 0 failures.
