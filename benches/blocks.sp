Search energy and idle current of each block kind
.param vdd=1.2
.param range_fast=-1
.include range.inc
.param tstop={fast > 0.5 ? 120n : 140n}

.include ../spice/tobra_tag_split.sp
.include ../build/synth/tobra_tag_ctrl.sp
.model tobra_tag_master d_cosim simulation="ivlng" delay=250p sim_args=["$ROOT/build/cosim/energy.vvp"]
.include macro_split.inc
.include cells_one_bit_miss.inc

* Level of the probes, which error_count.inc reads from v(vdd)
vdd vdd 0 {vdd}

* The energy bench's program on a macro whose block kinds each have a supply
* of their own. The search window is the energy bench's, and the idle window
* the standby bench's, at least 40 ns after the clock has stopped.
.save v(vdd) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(step1)
.save i(vcells) i(vwordline) i(vsearchline) i(vsense) i(vwrite) i(vsequencer)
* The run starts from the cells' .ic states without an operating point.
.tran 0.25n {tstop} uic

.control
* One thread a run: ngspice starts two for the device models unless told,
* and the benches already run side by side on every core.
set num_threads=1
set xtrtol=7
run
.include error_count.inc
let cycles = 3 + 3 * (half lt 0.5)
meas tran search_start when v(step1)=$&half rise=1
let search_end = search_start + cycles * 2n
meas tran q_cells integ i(vcells) from=$&search_start to=$&search_end
let e_cells_pj = -q_cells * 2 * half * 1e12
meas tran q_wordline integ i(vwordline) from=$&search_start to=$&search_end
let e_wordline_pj = -q_wordline * 2 * half * 1e12
meas tran q_searchline integ i(vsearchline) from=$&search_start to=$&search_end
let e_searchline_pj = -q_searchline * 2 * half * 1e12
meas tran q_sense integ i(vsense) from=$&search_start to=$&search_end
let e_sense_pj = -q_sense * 2 * half * 1e12
meas tran q_write integ i(vwrite) from=$&search_start to=$&search_end
let e_write_pj = -q_write * 2 * half * 1e12
meas tran q_sequencer integ i(vsequencer) from=$&search_start to=$&search_end
let e_sequencer_pj = -q_sequencer * 2 * half * 1e12
let e_search_pj = e_cells_pj + e_wordline_pj + e_searchline_pj + e_sense_pj + e_write_pj + e_sequencer_pj
print e_cells_pj e_wordline_pj e_searchline_pj e_sense_pj e_write_pj e_sequencer_pj e_search_pj

let window_start = tend - 40n
meas tran idle_start when v(done)=$&half rise=1
let late = idle_start gt (tend - 80n)
meas tran c_cells avg i(vcells) from=$&window_start to=$&tend
let i_cells_ua = -c_cells * 1e6
meas tran c_wordline avg i(vwordline) from=$&window_start to=$&tend
let i_wordline_ua = -c_wordline * 1e6
meas tran c_searchline avg i(vsearchline) from=$&window_start to=$&tend
let i_searchline_ua = -c_searchline * 1e6
meas tran c_sense avg i(vsense) from=$&window_start to=$&tend
let i_sense_ua = -c_sense * 1e6
meas tran c_write avg i(vwrite) from=$&window_start to=$&tend
let i_write_ua = -c_write * 1e6
meas tran c_sequencer avg i(vsequencer) from=$&window_start to=$&tend
let i_sequencer_ua = -c_sequencer * 1e6
let i_standby_ua = i_cells_ua + i_wordline_ua + i_searchline_ua + i_sense_ua + i_write_ua + i_sequencer_ua
print i_cells_ua i_wordline_ua i_searchline_ua i_sense_ua i_write_ua i_sequencer_ua i_standby_ua
let errors = sequence_errors + 256 * late
print errors
.endc
.end
