Design failures
===============

Each failure met while building the macro is kept here with its cause and its fix.

Compare stack short of its current
----------------------------------

The figures in this note and the next come from short block decks run by hand during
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
when they were instantiated as M elements inside our own subcircuits. Every device is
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
