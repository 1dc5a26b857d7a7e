Design failures
===============

Each failure met while building the macro is kept here with its cause and its fix.

Compare stack short of its current
----------------------------------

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
