logic_setup_margin, first attempt
=================================

Row: logic_setup_margin, setup slack of the routed sequencer at the slow library corner,
at least 0.8 ns (the plan's figure, to cover the 1.5 times slower cells expected at
0.9 V).

Design: the stock OpenROAD flow of the kit with its own synthesis and no clock tree
(a three-buffer tree made every launch 0.35 ns later, and the untuned step built 21
buffers). sl_en is constrained with a 1.0 ns output delay, the core's part of the
one-cycle fast evaluate window (flow/tobra_tag_ctrl.sdc). The sl_en flop, a dfrbpq_1,
drove a buf_4 and five next-state gates, 23.2 fF with their wire.

Run: ``signoff sim signoff/tobra_tag.toml flow --corner tt``, and the CI run of commit
bf1b58b.

Figure: 0.346 ns of worst setup slack at the slow corner, on sl_en (arrival 0.654 ns).
The MATCH gate's half-cycle clock-gating check kept 0.52 ns, addr and data into their
latches 0.64 ns at the fast corner, and the register-to-register paths 0.92 ns.

Unmet by 0.454 ns. The design failures note "Setup margin of the routed sequencer"
holds the analysis.
