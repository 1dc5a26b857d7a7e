Boost capacitor sweep
=====================

In the low range the write driver drops the plate of a square cap_cmim by VDD, and the
floating NBL and the low bitline follow it below ground by about VDD x Cb / (Cb + C_NBL).
The capacitor must be large enough that the settled bitline with every wordline low
stays at or below -0.10 V at 0.9 V at every corner and both temperatures (row
assist_level), and small enough that it stays at or above -0.30 V at 1.08 V with RANGE
low (row assist_depth), with every margin row still met. Its area was swept to see where
it sits between the two and what it buys in write margin and costs in hold margin.

Sweep
-----

- Six square plates, from the kit's smallest (1.145 um side, 1.31 um2) to 2.1 um
  (4.41 um2), passed to the write driver as its boost_side parameter.
- Every point is the margins bench with RANGE low and 30 fixed-seed mismatch samples.
  The write side runs at sf_cold, 0.9 V, -40 C and 125 C. The hold side runs at ff_hot
  and fs_hot, 1.08 V, 125 C.
- The assist level is the bitline 0.3 ns after the plate edge with every wordline low.
  The write level is the same reading in a real write of the far cell, replayed in the
  sequencer's order. The hold butterflies take the first and the write butterflies the
  second.
- The netlist is the schematic, cam_cell with its wire-load estimates. Nothing is
  extracted yet.

The tables and the plot were made by ``make sweep-boost``, which runs
``python3 tools/sweep_boost.py run``. For every point it calls
``signoff sim signoff/tobra_tag.toml margins --corner C --at vdd=V --at temp=T
--at range_fast=R --at boost_side=S --samples 30 -j 2``, reads the figures that every
sample printed, and prints the tables and draws ``doc/boost_sweep.png``. The assist
column gives the worst sample (the shallowest at 0.9 V, the deepest at 1.08 V), and the
other columns give means over the 30 samples.

========  =======  =====  ======  =========  ==============  ========  ==============  =======  =============
Area um2  Corner   VDD V  Temp C  Assist mV  Write level mV  Write mV  Write mu/sigma  Hold mV  Hold mu/sigma
========  =======  =====  ======  =========  ==============  ========  ==============  =======  =============
1.31      sf_cold  0.9    -40     -94        -25             362       14              383      51
1.31      sf_cold  0.9    125     -92        -28             384       23              350      56
1.31      ff_hot   1.08   125     -123       -16             434       44              382      59
1.31      fs_hot   1.08   125     -126       -19             456       53              395      60
1.56      sf_cold  0.9    -40     -106       -29             367       15              383      51
1.56      sf_cold  0.9    125     -104       -32             389       24              350      56
1.56      ff_hot   1.08   125     -136       -19             437       45              382      58
1.56      fs_hot   1.08   125     -142       -21             458       52              395      60
1.82      sf_cold  0.9    -40     -119       -33             373       16              383      51
1.82      sf_cold  0.9    125     -116       -37             394       25              350      56
1.82      ff_hot   1.08   125     -149       -23             440       45              381      58
1.82      fs_hot   1.08   125     -156       -25             461       54              395      60
2.56      sf_cold  0.9    -40     -152       -43             389       17              383      51
2.56      sf_cold  0.9    125     -149       -49             406       26              350      56
2.56      ff_hot   1.08   125     -177       -34             450       45              381      58
2.56      fs_hot   1.08   125     -192       -36             471       56              395      59
3.42      sf_cold  0.9    -40     -188       -55             406       19              383      51
3.42      sf_cold  0.9    125     -182       -62             421       29              350      56
3.42      ff_hot   1.08   125     -196       -44             459       46              381      57
3.42      fs_hot   1.08   125     -217       -49             483       56              394      58
4.41      sf_cold  0.9    -40     -225       -70             429       22              383      51
4.41      sf_cold  0.9    125     -216       -79             439       31              349      56
4.41      ff_hot   1.08   125     -210       -56             470       44              380      56
4.41      fs_hot   1.08   125     -236       -62             495       55              393      55
========  =======  =====  ======  =========  ==============  ========  ==============  =======  =============

.. image:: boost_sweep.png
   :alt: Mean bitline levels and mean margins against the cap_cmim area

What it shows
-------------

- The minimum capacitor misses assist_level. At sf_cold the worst level crosses
  -0.10 V between 1.31 and 1.56 um2 (-94 mV at 1.31 um2, -40 C).
- The depth stays inside -0.30 V over the whole range, -236 mV at 4.41 um2 (fs_hot). At
  ff_hot the cells' leakage flattens it above about 3 um2.
- The hold margin does not move with the capacitor, at 0.9 V or at 1.08 V. Over the
  whole range it stays within 3 mV of 383 mV at sf_cold, -40 C and of 381 mV at ff_hot,
  1.08 V.
- The write margin grows with the capacitor (362 to 429 mV at sf_cold, -40 C, with
  mu/sigma 14 to 22), but much less than the assist level, because the write level is
  a third of it or less. In the sequencer's order the far cell flips in the
  first wordline cycle, before AST rises. When the plate then falls, the flipped cell's
  pull-down and access device conduct from VSS into the floating NBL and take the
  bitline most of the way back to ground within 0.3 ns.
- Every margin row holds at every size. The lowest mu/sigma is the write margin at
  sf_cold, -40 C, at 14 for the minimum capacitor against the limit of 6.

The design keeps the 1.6 um square (2.56 um2). Its worst levels are -149 mV at 0.9 V, 1.5 times
the -0.10 V floor, and -192 mV at 1.08 V, with the same relative room to -0.30 V, so
both level rows have about the same headroom. A larger plate adds 17 to 23 mV of write
margin a step and spends depth. A smaller one loses the floor first, and the extracted
bitline, when it lands, can only add load and make every level shallower.

Every corner at 2.56 um2
------------------------

The same command also runs every corner at 0.9 V and both temperatures, with the boost
off (range_fast = 1) and on (range_fast = 0), at the driver's own size. The unassisted
column is the write margin without the boost.

=======  ======  =============  ========  ===========  ========  =========  ==============  =======  =============
Corner   Temp C  Unassisted mV  mu/sigma  Assisted mV  mu/sigma  Assist mV  Write level mV  Hold mV  Hold mu/sigma
=======  ======  =============  ========  ===========  ========  =========  ==============  =======  =============
tt       -40     359            25        400          31        -165       -41             394      72
tt       125     364            38        409          42        -159       -48             351      61
ss_cold  -40     371            33        418          40        -154       -50             397      62
ss_cold  125     372            40        424          45        -149       -55             370      65
ff_hot   -40     360            28        393          32        -177       -32             375      61
ff_hot   125     356            36        395          40        -152       -43             328      53
sf_cold  -40     318            9         389          17        -152       -43             383      51
sf_cold  125     352            18        406          26        -149       -49             350      56
fs_hot   -40     361            38        403          39        -176       -38             370      51
fs_hot   125     367            34        413          47        -165       -49             336      51
=======  ======  =============  ========  ===========  ========  =========  ==============  =======  =============

- The boost raises the mean write margin by 33 to 71 mV at every corner, and most at
  sf_cold, -40 C, the worst corner, where it takes mu/sigma from 9 to 17.
- The shallowest assist level at 0.9 V is -149 mV (ss_cold and sf_cold, 125 C), so
  assist_level holds at every corner with 49 mV to spare.
- The lowest hold mu/sigma at 0.9 V is 51 (sf_cold, -40 C, and fs_hot at both
  temperatures).
