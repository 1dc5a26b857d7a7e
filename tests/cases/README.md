# Test cases

`search_cut_off.txt`, `clock_cut_off.txt`, `pulses_cut_off.txt` and `hold_cut_off/` are
written by `make_cut_off.py`. They are waveform, clock-event and butterfly files that
stop in the middle of a row, which the measurement code must refuse.
