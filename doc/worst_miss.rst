Slowest one-bit miss
====================

A one-bit miss of entry 15 discharges its matchline through one compare stack against
the keeper, and the skewed sense raises MISS once ML has fallen far enough. The search
bench times this as t_evaluate, from the searchline edge of the missed bit at its driver
to MISS of entry 15, both at VDD/2, and takes the worst of the 16 one-bit misses of
0x0F0F. This note works out which stored word, key and history make the miss slowest on
the critical-path netlist; the candidates were run as transistors at ss_cold and sf_cold,
1.08 and 0.9 V.

The slowest case is the same at all four points. Entry 15 stores 0x0001 and is searched
for 0x0000, so bit 0 misses on SLB0, with entries 14, 1 and 0 holding 0xFFFF, right
after a full match of 0x0001 with ML15 not discharged for as long as possible before.

What sets the delay
-------------------

The critical-path netlist extracts each cell alone, with capacitance only, so the 16
cells of entry 15 hang on one ML node and reach the other entries only through the
bitlines, searchlines and supplies. The extracted cell that signoff simulates holds
these capacitances, per cell:

======================  =====  ======================  =====
Pair                    fF     Pair                    fF
======================  =====  ======================  =====
ML to SL                0.092  ML to SLB               0.095
ML to n_q               0.056  ML to n_qb              0.056
ML to Q                 0.059  ML to QB                0.006
SL to VSS               0.874  SLB to VSS              0.414
SL, all wire            1.420  SLB, all wire           1.072
n_q, all wire           0.201  n_qb, all wire          0.237
======================  =====  ======================  =====

The port probe that both benches run measures 2.03 fF on SL and 1.84 fF on SLB at
ss_cold, 1.08 V, gates included. The terms below are in order of size. The figures come
from the runs listed under Results, case zero_slb0 unless another is named.

- **The sense waits for an almost empty matchline.** MISS crosses VDD/2 only once ML is
  down to 0.23 V at ss_cold, 1.08 V and to 0.16 V at ss_cold, 0.9 V, which is 390 ps and
  874 ps after ML passed VDD/2, about half of t_evaluate. Any charge that reaches ML
  above that level lengthens the miss.
- **History of the matchline.** In each matching bit one data device is on (the Q side
  for a stored 1, the QB side for a stored 0), and its middle node follows ML up through
  it during the precharge. The node reaches about VDD less a threshold and then creeps
  higher in subthreshold for as long as ML stays high. The data device gives that charge
  back only when ML has fallen below about VDD less a threshold, which is the stretch
  that the sense waits through. The bench prints this node's level at the searchline
  edge (v_middle). It is 0.809 V at ss_cold, 1.08 V when ML15 was never discharged and
  0.652 V when it was discharged two searches earlier, and t_evaluate moves from 0.800
  to 0.837 ns with it. The fall to VDD/2 moves by 5 ps of that and the sense by 32 ps.
  This term is worth 4 to 6% and is by far the largest.
- **Stored value of the matching bits.** A stored 0 hangs n_qb on ML, which has 0.036 fF
  more wire than n_q (mostly its 0.049 fF to Q), and it raises SLB, which couples to ML
  3% more than SL does. The rising line in a matching bit also gates the stack that is
  off, and brings its floating middle node back to ground from about -0.21 V, where the
  falling line of the previous search left it. ML stands 3.7 mV higher at the
  searchline edge with 0 in the matching bits than with 1, and the miss is 5.3 ps
  slower (zero_sl8 against ones_sl8, ss_cold, 1.08 V).
- **Missed stack and its line.** The two stacks are drawn alike, but SL runs beside the
  VSS column and carries a third more wire than SLB. In a column of lumped loads SL8
  takes 105 ps from VDD/2 to 90% against 97 ps for SLB8 (166 and 153 ps at 0.9 V), so
  a stored 0 searched with a 1 (QB stack, SL) misses 5 ps later there.
- **Position of the missed bit.** Bits 1 to 15 have the same netlist and give the same
  figure (zero_sl8 and zero_sl15). Bit 0 holds a real cell in every entry, and the
  bit-0 cells of entries 2 to 13 are never written and hold Q high. They fire on SLB0
  with entry 15 and discharge their own matchlines, which slows SLB0 as much as the
  heavier wire slows SL0 (111 ps from VDD/2 to 90% for both at ss_cold, 1.08 V). Bit 0
  is the slowest position, by 4 ps on SL and 11 ps on SLB at ss_cold, 1.08 V, and there
  SLB0 is slower than SL0 by about 0.2% at every point.
- **Neighbouring entries.** Entries 14, 1 and 0 act through the shared lines only, since
  the extraction holds no coupling between matchlines and the layout puts a supply rail
  between them. Neighbours that fire on the missed line add their Miller charge to it,
  1.5 to 2.7 ps at ss_cold, 1.08 V against neighbours that do not. Neighbours that also
  discharge through other bits add 0.4 to 0.8 ps, so the slowest neighbours miss in all
  16 bits (0xFFFF).
- **Precharge length.** Idle cycles give the middle nodes longer to charge after a
  discharge. Back to back (zero_slb0_idle0) the node reaches 0.634 V instead of 0.652 V
  and the miss is 5 ps faster.

So the worst miss stores 1 in the missed bit 0 and 0 in every other bit, and has every
neighbour firing on SLB0 too. Word and key are worth about 2% between the best and worst
cases at one history, and 0x0F0F with its miss in bit 0 is within 0.4% of the worst.

Bench
-----

The record bench worst_miss (``benches/worst_miss.sh``, listed in
``records/tobra_tag_records.toml``, so CI never runs it) builds plain ngspice decks of
the critical-path netlist from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with the
cell port loads measured at the corner as the search bench measures them.

- The stored words of entries 15, 14, 1 and 0 are set by ``.ic``, and the bit-0 cells
  of entries 2 to 13 start with Q high, as in the search bench.
- pre_n, sl_en and the key reach the core through the kit stages that drive them in the
  routed sequencer (``build/sta/stages.inc``), from sources with 47.3 ps ramps
  (doc/failures.rst gives the reason for the odd value). Each search runs as the
  sequencer runs it (precharge, gap and evaluation of 1, 1 and 1 cycles of 2 ns at
  1.08 V and 2, 1 and 3 cycles at 0.9 V), with three idle cycles of precharge ahead of
  each, as the test sequence spaces its timed searches. The key moves 0.5 ns after the
  strobe edge, while sl_en is low.
- Each MISS output carries the kit buffer that reads it in the search bench.
- The first search of a case starts from the operating point and only sets the state.
  Every later one-bit miss of entry 15 is timed. MISS of entries 15, 14, 1 and 0 must
  read as the stored words say at every strobe, and the count that do not is printed as
  errors.
- The time step is held to 20 ps.
- ``measure/worst_miss.py`` writes the sources and measures each run, with tests in
  ``tests/test_worst_miss.py``. It prints t_evaluate and v_middle for every timed
  search, and ``ranking.txt`` in the run folder lists them from the slowest.

The cases are in ``tests/cases/worst_miss.txt``:

================  ========  ================  ===============================  ==========
Case              Entry 15  Entries 14, 1, 0  Searches                         Miss
================  ========  ================  ===============================  ==========
sequence          0F0F      5555 AAAA 5555    0F0F, then the 16 misses         every bit
zero_sl0          0000      same as 15        0000, 0001                       0, SL
zero_slb0         0001      same as 15        0001, 0000                       0, SLB
ones_sl0          FFFE      same as 15        FFFE, FFFF                       0, SL
ones_slb0         FFFF      same as 15        FFFF, FFFE                       0, SLB
zero_sl8          0000      same as 15        0000, 0100                       8, SL
zero_slb8         0100      same as 15        0100, 0000                       8, SLB
ones_sl8          FEFF      same as 15        FEFF, FFFF                       8, SL
ones_slb8         FFFF      same as 15        FFFF, FEFF                       8, SLB
zero_sl15         0000      same as 15        0000, 8000                       15, SL
zero_slb0_match   0001      0000              0001, 0000                       0, SLB
zero_slb0_far     0001      FFFF              0001, 0000                       0, SLB
zero_slb0_other   0001      FFFE              0001, 0000                       0, SLB
..._recent        as above  same as 15        complement, full match, miss     as above
zero_slb0_after3  0001      same as 15        FFFE, 0001 three times, 0000     0, SLB
zero_slb0_after7  0001      same as 15        FFFE, 0001 seven times, 0000     0, SLB
zero_slb0_idle0   0001      same as 15        FFFE, 0001, 0000, no idle cycle  0, SLB
================  ========  ================  ===============================  ==========

The cases without a suffix open with a full match straight from the operating point, so
ML15 has never been discharged and the middle nodes sit at their DC level, the limit of
a long idle (held). The recent cases search the complement first, which discharges ML15,
then the full match, then the miss.

Results
-------

The figures come from ``signoff sim records/tobra_tag_records.toml worst_miss --corner
ss_cold --at vdd=1.08 --out build/worst/ss_1v08 -j 1`` and the same command at sf_cold
and at 0.9 V, on the tree that commit 4fb4013 records. Every run gave errors = 0.

t_evaluate in ns:

=====================  =================  =================  =================  =================
Case                   ss_cold, 1.08 V    sf_cold, 1.08 V    ss_cold, 0.9 V     sf_cold, 0.9 V
=====================  =================  =================  =================  =================
zero_slb0_far          0.8369             0.6561             1.7820             1.2826
zero_slb0              0.8365             0.6558             1.7818             1.2824
zero_slb0_other        0.8350             0.6547             1.7790             1.2804
zero_sl0               0.8350             0.6544             1.7790             1.2803
zero_slb0_match        0.8342             0.6540             1.7776             1.2793
sequence, bit 0        0.8336             0.6540             1.7753             1.2795
ones_slb0              0.8311             0.6525             1.7700             1.2776
ones_sl0               0.8297             0.6511             1.7672             1.2756
zero_sl8               0.8306             0.6509             1.7715             1.2745
zero_sl15              0.8306             0.6509             1.7715             1.2745
zero_slb8              0.8253             0.6468             1.7622             1.2680
ones_sl8               0.8253             0.6477             1.7597             1.2698
ones_slb8              0.8199             0.6436             1.7504             1.2633
zero_slb0_after7       0.8076             0.6367             1.7093             1.2477
zero_slb0_after3       0.8038             0.6339             1.6991             1.2421
zero_slb0_recent       0.7995             0.6310             1.6875             1.2358
zero_sl0_recent        0.7970             0.6289             1.6831             1.2326
ones_slb0_recent       0.7955             0.6285             1.6797             1.2319
zero_sl8_recent        0.7955             0.6276             1.6815             1.2310
zero_slb0_idle0        0.7944             0.6274             1.6796             1.2314
ones_sl0_recent        0.7931             0.6264             1.6752             1.2285
ones_sl8_recent        0.7917             0.6251             1.6737             1.2269
zero_slb8_recent       0.7904             0.6237             1.6724             1.2247
ones_slb8_recent       0.7864             0.6213             1.6646             1.2207
sequence, bits 1-15    0.7829 to 0.7887   0.6187 to 0.6228   1.6533 to 1.6630   1.2137 to 1.2204
=====================  =================  =================  =================  =================

v_middle, the middle node on ML's side of a matching bit at the searchline edge, in V:

=================  ===============  ===============  ==============  ==============
History            ss_cold, 1.08 V  sf_cold, 1.08 V  ss_cold, 0.9 V  sf_cold, 0.9 V
=================  ===============  ===============  ==============  ==============
held               0.809            0.849            0.648           0.688
after7             0.685            0.720            0.528           0.563
after3             0.669            0.703            0.511           0.546
recent             0.652            0.686            0.493           0.527
sequence, bit 1    0.636            0.668            0.474           0.507
idle0              0.634            0.666            0.481           0.514
=================  ===============  ===============  ==============  ==============

The slowest two cases are the same at every point, and zero_slb0 is the slowest of the
recent cases at every point. zero_slb0_far and zero_slb0 differ by 0.4 ps or less.
Further down, cases within about 0.2% of each other change places between points. In the
sequence case bit 0 follows the full match and is held, while bits 1 to 15 each follow
another miss and are 4.6 to 6.9% faster.

Chosen case
-----------

The test sequence takes entry 15 storing 0x0001, searched for 0x0000 (bit 0
missed on SLB0), with entries 14, 1 and 0 storing 0xFFFF, and the miss searched right
after a full match of 0x0001 and as long after ML15 last fell as the program allows.

The miss is in bit 0 on SLB0, which also fires the never-written bit-0 cells of entries
2 to 13 and the three neighbours, so the missed line carries the most Miller charge.
Every other bit stores 0, so SLB rises there and couples most into ML, and n_qb, the
heavier middle node, hangs on ML. The middle nodes have charged since ML15 last fell,
and the slow sense waits for their charge, which makes the history worth more than the
word and key.

The sequence appends this search to its end (``run_array`` in
``benches/cosim/tobra_tag_program.svh``, and ``SLOWEST`` in ``tools/make_netlists.py``
for the array bench): it writes 0x0001 into entry 15, searches 0x0001 and then 0x0000.
It leaves the neighbours as the earlier operations wrote them: entry 14 holds 0x5555
and entry 0 holds 0x0F0F, which both fire on SLB0, and entry 1 holds 0xAAAA, which does
not. By the neighbour term above that is within about 3 ps of the 0xFFFF neighbours at
ss_cold, 1.08 V; no run here timed the sequence's own neighbours. ML15 last fell in the
miss of 0x0F0F in bit 15, four operations before (two writes and two full matches, 14
cycles in the fast range), so its history lies between the recent case and the after3
case, which precharges through three full matches with three idle cycles ahead of each,
rather than that of the held one.

Limits of these runs
--------------------

- The netlist is the critical path. Bit 0 comes first only because the bit-0 cells of
  entries 2 to 13 hold Q high. In the full array bit 0 is no different from the other
  bits unless those entries store 1 there too.
- The held cases start from the DC operating point, which the test sequence cannot
  reach once it has written and searched entry 15. In the search bench the miss of
  0x0F0F in bit 0 comes three operations after ML15 last fell, and it measured 0.802 ns
  at ss_cold, 1.08 V and 1.695 ns at 0.9 V (``signoff sim signoff/tobra_tag.toml search
  --corner ss_cold --at vdd=1.08`` and ``--at vdd=0.9``, on the tree that commit 4fb4013 records), close to the
  after3 figures for 0x0001 (0.804 and 1.699 ns).
- A copy of the sequence case's deck at ss_cold, 1.08 V run with the search bench's
  0.25 ns step gave 0.786 to 0.800 ns for bits 1 to 15, against 0.783 to 0.789 ns at
  20 ps. The search bench's own figures therefore scatter by about 1% from miss to miss,
  more than the 0.4% that separates 0x0F0F from the worst word and key.
- The strobe slack needs the sequencer's launch and capture and was not run here.
