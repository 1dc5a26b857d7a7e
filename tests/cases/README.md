# Test cases

`search_cut_off.txt`, `clock_cut_off.txt`, `pulses_cut_off.txt` and `hold_cut_off/` are
written by `make_cut_off.py`. They are waveform, clock-event and butterfly files that
stop in the middle of a row, which the measurement code must refuse.

`core_parameters_tt.txt` holds the core parameter sets of the typical corner at 0.9, 1.08,
1.2 and 1.32 V that the logic bench feeds to the macro model. It is written by
`tools/model_parameters.sh`, which runs the search bench's block runs alone, and no figure
of the logic bench is tuned to it.

`evaluate_sf_cold_0v9.txt` holds the core parameter figures that the search bench's block
runs measured at sf_cold, 0.9 V, without the timing-path figures. They come from `signoff
sim` of the search bench of signoff/tobra_tag.toml with patience = 2, after the stack-node
term was added, and are typed with three results of the same run: the transistor
t_evaluate_ns, the model's t_evaluate_model_ns, and precharged_ns, the time from the start
of entry 15's last precharge to the searchline edge of the slowest one-bit miss, read from
the model's event log (the miss15 fall less t_precharge_ns).

`route_drc.rpt` is the detailed-route report of the sequencer with the router stopped after
its first pass, which left 11 violations. `route_drc_cut_off.rpt` is the same report cut off
in the middle of a violation, which the flow bench must refuse.

`worst_miss.txt` lists the searches of the worst-miss record bench (doc/worst_miss.rst).
Each line holds a case name, the idle cycles added to every precharge, the stored words of
entries 15, 14, 1 and 0, and the keys in order. The first key only sets the state that the
others start from, and every later key that misses entry 15 in one bit is timed.
