Standby current of the whole macro, clock stopped
.param vdd=1.2
.param range_fast=-1
.include range.inc
.param tstop={fast > 0.5 ? 100n : 120n}

.include ../spice/tobra_tag.sp
.include ../build/synth/tobra_tag_ctrl.sp
.model tobra_tag_master d_cosim simulation="ivlng" delay=250p sim_args=["$ROOT/build/cosim/standby.vvp"]
.include macro.inc
.include cells_checkerboard.inc

.save v(vdd) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) i(vdd)
* The run starts from the cells' .ic states without an operating point.
.tran 0.25n {tstop} uic

* STANDBY WINDOW
* The last 40 ns of the run, at least 40 ns after the clock stopped.
.control
* One thread a run: ngspice starts two for the device models unless told,
* and the benches already run side by side on every core.
set num_threads=1
set xtrtol=7
run
.include error_count.inc
let window_start = tend - 40n
meas tran idle_start when v(done)=$&half rise=1
let late = idle_start gt (tend - 80n)
meas tran supply_current avg i(vdd) from=$&window_start to=$&tend
let i_standby_ua = -supply_current * 1e6
print i_standby_ua
let errors = sequence_errors + 256 * late
print errors
.endc
.end
