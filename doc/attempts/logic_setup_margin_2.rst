logic_setup_margin, second attempt
==================================

Row: logic_setup_margin, at least 0.8 ns of setup slack at the slow library corner.

Design: the same flow on the Yosys netlist of rtl/ (synth/synth.tcl, given to the flow
as SYNTH_NETLIST_FILES), 90 cells against the flow's 99, with the constraints of the
first attempt.

Run: ``signoff sim signoff/tobra_tag.toml flow --corner tt`` on that netlist.

Figure: 0.40 ns of worst setup slack at the slow corner, with the register-to-register
paths down to 0.52 ns, so that netlist was not taken.

Unmet by 0.40 ns. The design failures note "Setup margin of the routed sequencer" holds
the analysis.
