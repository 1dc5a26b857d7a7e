Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it
analytically. A second reading of the plan and the specification added four cases (R1 to R4
below). After the first cut ran at every corner, its netlists, benches and figures
were reviewed against the revised plan (findings 12 to 20). Once every part of the
specification was built, its netlists, runs and CI were read again, and the plan's later
stages were given to one reviewer with no part in them (findings 21 to 30). Each finding
is kept here
with the case that failed, its severity, the fix and the test or run that now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Low-range write at sf_cold, 0.9 V. A flipped or leaking cell drains NBL to near
       VSS, so a settled assist level taken from a full write is about 0 V and the
       margin rows measure an unassisted write with the boost dead.
     - high
     - The assist level is taken with every WL low, 0.3 ns after the plate edge, printed,
       and applied as a DC bitline bias.
     - margins bench, rows assist_level and assist_depth
   * - 2
     - One-bit miss at ss_cold. Searchlines launched on a falling edge leave a half-cycle
       path, and zero-delay RTL hides launch and capture.
     - high
     - Every control edge on a rising edge, one gap cycle after precharge, sequencer
       outputs delayed by the library's slow clock-to-output delay (1.5 times at 0.9 V).
     - search bench, row strobe_slack
   * - 3
     - Full-array run in the low range at 10 ps steps takes 28 to 42 minutes, and the
       whole CI 200 to 270 CPU-minutes.
     - high
     - Clock made inside the co-simulation, no forced step, only needed nodes saved, no
       idle cycle between requests, array bench listed first with 60 minutes.
     - CPU report in the README
   * - 4
     - Standby at ff, 125 C, 0.9 V was budgeted from typical leakage.
     - high
     - Budget by off width at 5.5 and 11 nA/um, 6T near minimum width.
     - standby bench, row standby_current
   * - 5
     - Energy and standby with the sequencer as RTL draw nothing for the logic, and an idle
       MATCH of 0x0000 looks like an all-miss search.
     - high
     - Key and MATCH registers clock gated, both figures labelled core only, and the
       energy bench counts VALID, discharged matchlines and MATCH as errors.
     - energy bench, row energy_function, pending item for the logic share
   * - 6
     - Range edges (1.08 V in both ranges, 1.32 V) never simulated.
     - medium
     - Function at 1.32 V, rows write_margin_fast and hold_margin_top.
     - search bench at 1.32 V, margins rows
   * - 7
     - RANGE lowered before VDD falls from 1.32 V puts 1.66 V across the access devices.
     - medium
     - RANGE and VDD change only while idle, the model drives X when they disagree.
     - logic bench (supply steps across 1.08 V with RANGE early and late, X expected),
       row logic_bench
   * - 8
     - Neither checkerboard word is searched, so the 1-to-0 write of the critical cell is
       never checked.
     - medium
     - Both words searched after each phase, 0x5555 in odd entries.
     - array and search benches, row function
   * - 9
     - Coupling from a discharging entry 14 onto the full-match entry 15 is not simulated.
     - medium
     - Entries 15, 14, 1 and 0 are cells in the critical path, and the bench prints the
       lowest full-match matchline before the strobe.
     - search bench (ml_low_v), layout (not drawn yet)
   * - 10
     - Minimum cap_cmim gives -0.086 V, and NMOS devices with a source on NBL drain the
       boost at ff, 125 C.
     - medium
     - Cb of 2.56 um2. The predrivers of the pull-downs have their low level on NBL. The
       clamp's gate stays at VSS and the clamp is kept at 0.6 um, since a gate on NBL lost
       a third of the boost (see the design failures).
     - row assist_level
   * - 11
     - Nothing times the sequencer at 0.9 V.
     - medium
     - Setup margin of 0.8 ns at the slow library corner, and a transistor run of the
       routed netlist at 0.9 V. The routed sequencer keeps 0.534 ns (commit d140d70),
       set by the MATCH gate's half-cycle check, and sl_en into the core's share of the
       one-cycle fast window keeps 0.541 ns. That window is not used at 0.9 V, and no kit
       flop's output comes within the 0.2 ns that 0.8 ns needs there, so the row is out
       of reach. Register-to-register paths keep 0.95 ns.
     - flow bench, row logic_setup_margin (missed and out of reach after three
       attempts, on the pending list); crossing runs
       of the routed netlist at ss_cold and sf_cold, 0.9 V (doc/crossings.rst)
   * - R1
     - Low range, sf_cold, 0.9 V. With AST rising together with WL, the clamp opens while
       WL is still rising, and the cell being written recharges the floating bitline
       before the plate falls, so the boost is used up before it can help a weak cell.
       No row would see it, because the assist level is taken with every WL low and the
       function runs only nominal cells.
     - high
     - AST rises one cycle after WL, so the clamp holds NBL at VSS until the boost starts.
       At sf_cold, 125 C, 0.9 V the weak-write bench gives a lowest bitline of -0.100 V
       with AST one cycle late and -0.053 V with AST together with WL
       (`signoff sim signoff/tobra_tag.toml weak_write --corner sf_cold`, the second with
       `--at ast_cycles=0`). The 6-sigma cell was written in both cases, so at these sizes
       the case costs boost, not function.
     - row weak_write (transient write, with the driver, of a cell skewed to its 6-sigma
       weak case)
   * - R2
     - Fast range, 1.08 V. MISS was strobed two cycles after launch, so MATCH at the port
       came more than 3 ns after the searchline edge, while the bench measured only to
       MISS.
     - high
     - Search time is measured to the MATCH port, and the fast evaluate window is one
       cycle. The low-range window was then cut from five cycles to three from its
       measured strobe slack (6.8 ns at ss_cold), since the MATCH-port figure is set by
       the window itself.
     - search bench, rows search_time_fast and strobe_slack
   * - R3
     - Standby with the sequencer as RTL leaves out the leakage of about 40 registers and
       their gates, several uA at ff, 125 C.
     - high
     - The standby bench runs the mapped sequencer as kit transistors, so its leakage
       is in i_standby_ua (finding 12).
     - standby bench, row standby_current; blocks bench for the sequencer's share
   * - R4
     - wsnm_v was undefined, and taking the larger lobe counts an unwritable cell, whose old
       state survives, as a good write.
     - high
     - wsnm_v is the signed smallest square on the old state's side, negative while that
       state survives.
     - measurement tests with writable and unwritable butterflies in both directions
   * - 12
     - Standby at ff, 125 C, 0.9 V with the sequencer as transistors. Mapped as it was,
       the first-cut sequencer (114 flops, 153 gates) would add about 10 uA to the core's
       5.2 uA, against 8 uA.
     - high
     - One data register for key and word, data and MATCH in latches clocked only when
       they load, enables in the drivers' first stages, long output PMOS in the idle
       drivers. The standby bench runs the whole macro with the mapped sequencer as kit
       transistors: 6.57 uA in the CI run of commit 1af503a, of which the sequencer draws
       3.21 uA in the blocks bench at the same corner.
     - standby bench, row standby_current; blocks bench for the share of each block
   * - 13
     - Search time at 1.08 V is set by the clock edge that launches MATCH, so the row
       measures the clock and not the circuit.
     - medium
     - The search bench prints t_evaluate_ns (searchline edge to MISS of entry 15) beside
       t_search_ns, for every corner in the README. The model predicts both, and its
       error is the worse of the two.
     - search bench, measure/search.py and its tests; model bench, row
       model_agreement
   * - 14
     - Nothing showed why the cap_cmim has its size, and the boost is not needed for the
       write margin at the drawn sizes.
     - medium
     - ``make sweep-boost`` runs the margins and both assist levels against the
       capacitor's area and the unassisted write margin at every corner. 2.56 um2 is
       kept, because the minimum misses the -0.10 V assist level at sf_cold.
     - doc/boost_sweep.rst
   * - 15
     - CI took 171 to 186 CPU-minutes, and the extracted cell and the transistor sequencer
       add to every full-array run.
     - high
     - Search bench writes only its four full entries, margin runs halved, energy and
       standby benches start from stored words, full-macro decks restore trtol.
     - CPU table in the README, from clean-clone CI runs: 189 CPU-minutes alone on the
       machine, within the 200-minute ceiling and over the 150 aim; the search bench
       takes 5 CPU-minutes a run, not 3. The aim is not met.
   * - 16
     - A sequencer of 48 flops still misses standby by 0.4 to 1.3 uA.
     - high
     - The mapped cell list is held to 48 storage elements with at most 16 flops before
       any simulation (tools/sequencer_netlist.py fails the build otherwise). It maps
       to 11 flops, 36 latches, 1 clock gate and 42 other gates.
     - build step, README cell list, row standby_current
   * - 17
     - Search energy with the sequencer: kit flops take about 20 fJ of clock energy a
       cycle, and the macro would land near 5.3 pJ.
     - high
     - Latches for the two 16-bit registers, clocked once a search. The control flops
       are not clock gated: searches follow back to back, so a gate saves nothing in a
       search, and at ss, -40 C, 0.9 V its delay lost a request (see the design
       failures). The MATCH latches hold miss, so no inverter switches on it. 4.76 pJ in
       the CI run of commit 1af503a.
     - energy bench with the mapped sequencer, row search_energy; blocks bench
   * - 18
     - d gated with wl_en dumps the high bitline's charge into the floating NBL before
       the plate falls.
     - high
     - d is never gated. The margins bench takes the write level from a replayed write of
       the far cell (vbl_write_v) and the hold level with every WL low (vbl_assist_v);
       the weak-write bench replays the same order.
     - margins and weak_write benches, array bench at 0.9 V
   * - 19
     - Fast window at ss_cold, 1.08 V. sl_en into 32 gates through an and2 would leave
       negative strobe slack, hidden by launch delays typed into the co-simulation.
     - high
     - Enable gates inside the drivers, a kit buffer on each enable, the searchline enable
       and strobe flops on the clock itself, and launch delays and the MATCH setup from
       static timing of the mapped netlist into the core's measured port loads, written at
       build time (tools/launch_delays.py). The co-simulation rounds each launch up to
       a 250 ps grid, so the slack is pessimistic by up to 250 ps: 0.19 ns at ss_cold,
       1.08 V. The launch delays now come from the routed netlist and its parasitics,
       and the flow constrains sl_en with the core's 1.0 ns of the window.
     - search bench, row strobe_slack; flow bench; crossing runs of the transistor
       sequencer (doc/crossings.rst)
   * - 20
     - CPU with the transistor sequencer, about 2,300 more transistors in each full-array
       run.
     - medium
     - As 15. The mapped sequencer has 1,336 transistors. The planted standby fault runs
       on the standby deck, which now idles after a single search.
     - CPU table in the README
   * - 21
     - model_agreement at ss_cold, 1.08 V, 15.4% against 15: MATCH was RTL and every
       co-simulated output was rounded up to a 250 ps grid, so the miss edge reached MATCH
       a grid step late, inside t_search and the strobe slack at every corner.
     - high
     - In the critical-path search the sequencer's timing path runs as routed kit
       transistors: the CLK leaf buffer, the sl_en flop and its buffer, the strobe and
       VALID flops, the MATCH gate, its buffer and all 16 latches, with every cell that
       loads their nets and the routed wires (tools/timing_slice.py). Only the outputs
       that settle a cycle before use stay co-simulated. t_search and the strobe slack
       are read on those transistors' nodes.
     - search bench, rows model_agreement, search_time_fast and strobe_slack
   * - 22
     - The co-simulation and the model both took the sequencer's delays from the slow
       Liberty at every SPICE corner, so they agreed by construction.
     - medium
     - The search bench runs the timing path alone at the corner (benches/model_timing.sp)
       and gives the model its CLK to sl_en, CLK to VALID, gate and latch delays and the
       latches' setup, which the strobe slack uses as well. The parameter file says where
       they come from.
     - search bench block runs, measure/model.py and its tests
   * - 23
     - CI took 45 minutes alone on 8 cores, set by the two array runs, and the model bench
       repeated the search bench's transistor search at ten points.
     - medium
     - One critical-path bench prints the search and model figures from one transistor
       run, and the model bench is gone. The array program runs in five parts side by
       side, balanced by cycles, from .ic states of the words written before each.
     - CPU table in the README
   * - 24
     - The stage's CPU plan left out the cost of the MATCH path, and a split of the array
       program by phase leaves one part with most of the run.
     - high
     - Parts balanced by cycles (at most 66 a part). The transistor clock turned out to
       cost more than its transistors, about 2.3 times the RTL bench's time points,
       since every edge is a switching event (design failures). The searches of the test
       sequence now follow back to back with a search log, which took a third of the
       critical path's cycles.
     - CPU table in the README, rows ci_cpu and search_cpu in signoff/pending
   * - 25
     - Ternary variant, double match at ss_cold, 0.9 V: with the binary MATCH timing the
       encoder's HIT_ADDR comes after VALID.
     - high
     - In the plan of the variant, VALID one cycle later and a gate buffer for 64
       latches. The variant is not built yet.
     - not yet: the variant is not built
   * - 26
     - The plan's own edges around the array give 6,566 um2 against a 5,800 um2 core
       budget.
     - medium
     - Core outline at most 82.3 by 79.9 um, 6,600 um2, in the plan of the drawn
       periphery. The periphery is not drawn yet.
     - not yet: the core is not drawn
   * - 27
     - The model was 2 to 8% fast in t_evaluate, most at 0.9 V and at sf_cold.
     - medium
     - The matching cells' stack nodes, charged on a logarithmic tail while ML is
       precharged, give their charge back just above the sense trip, and the rising
       searchlines lift ML above VDD (the kick). The sense deck times two real one-bit
       misses after 10 and 100 ns of precharge and gives both, the model adds them, and
       the block deck's matchline row gives the line's own capacitance. At sf_cold,
       0.9 V the model came within 0.3% against 10.3% fast without the term.
     - tests/test_model.py with the figures of tests/cases/evaluate_sf_cold_0v9.txt;
       search bench, row model_agreement
   * - 28
     - An earlier searchline launch would give logic_setup_margin about 1 ns but lengthen
       t_search to about 2.65 of its 3.0 ns.
     - medium
     - Not taken. The third attempt made the sl_en path itself faster (a dfrbpq_2 driving
       a buf_8 alone): 0.534 ns, and the Liberty shows that no kit flop reaches the
       0.2 ns that 0.8 ns needs, so the row is out of reach with its three attempts.
     - flow bench, row logic_setup_margin (out of reach, on the pending list)
   * - 29
     - The whole macro stopped with a time step too small at sf, 27 C, 0.99 V in the low
       range, since the compare-stack nodes between two off devices float.
     - high
     - Every configuration that simulates the core or the cell runs with the 1 TOhm
       shunt. The whole macro runs at every corner at 0.99 V, RANGE low, 27 C as crossing
       cases: 0 errors and no stray pulse in each.
     - crossing record (Corner crossings), design failures
   * - 30
     - The test sequence's one-bit misses were not the slowest over stored words and keys.
     - medium
     - The record bench worst_miss ranks 24 cases at ss_cold and sf_cold, 1.08 and 0.9 V
       (Slowest one-bit miss). Entry 15 holding 0x0001 and searched for 0x0000 after a
       full match is the slowest at every point, and it ends the test sequence. How long
       the line has been precharged moves the figure by 4 to 6%, more than the word.
     - search bench, record bench worst_miss
