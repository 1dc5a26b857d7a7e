logic_setup_margin, third attempt
=================================

Row: logic_setup_margin, at least 0.8 ns of setup slack at the slow library corner.

Design: a faster sl_en path. The sl_en flop drives its buffer alone and the next-state
logic reads the buffered net. Each step was routed and timed with the flow bench
(``signoff sim signoff/tobra_tag.toml flow --corner tt``), from commit f8b4582 to commit
d140d70, which holds the last:

=================================================  =============  ===========  ===========
Design                                             sl_en arrival  sl_en slack  Worst slack
=================================================  =============  ===========  ===========
dfrbpq_1 into buf_4 and the next-state gates       0.654 ns       0.346 ns     0.346 ns
dfrbpq_1 into buf_4 alone                          0.530 ns       0.470 ns     0.470 ns
dfrbpq_1 into buf_8 alone                          0.470 ns       0.530 ns     0.530 ns
dfrbpq_2 into buf_8 alone (taken)                  0.459 ns       0.541 ns     0.534 ns
=================================================  =============  ===========  ===========

Figure: 0.534 ns of worst setup slack at the slow corner, set by the MATCH gate's
half-cycle check, with sl_en at 0.541 ns.

Out of reach: 0.8 ns needs sl_en at the port 0.2 ns after the clock edge, derate
included. synth/least_launch.tcl times every kit flop of the slow Liberty with an ideal
clock edge and the 5% derate: into 1 fF the fastest flop output arrives at 0.219 ns, and
into the core's 78.9 fF through any one or two stages at 0.418 ns at the least. The
searchlines are not launched earlier, since t_search runs from the searchline edge and
would grow to about 2.65 ns of its 3.0 ns. The design failures note "Setup margin of the
routed sequencer" holds the analysis.
