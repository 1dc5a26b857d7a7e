Standby current after writes, clock stopped
.param vdd=1.2
.param range_fast=-1
.param fast={range_fast < 0 ? (vdd > 1.0 ? 1 : 0) : range_fast}
.param tstop={fast > 0.5 ? 240n : 300n}

.include ../spice/cam_core.sp
.include sequencer.inc
.model tobra_tag_seq d_cosim simulation="ivlng" delay=250p sim_args=["$ROOT/build/cosim/standby.vvp"]

* The sequencer runs as RTL and draws nothing, so i_standby_ua covers the core
* and its interface cells only. The synthesised sequencer, idle as kit
* transistors at the same corner, is to be added before the figure is held to
* its limit.

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vrange range_source 0 {fast * vdd}
rrange range_source range_pin 1k
vslow slow_ctl 0 {vdd < 1.0 ? vdd : 0}

* CORE
xcore wl_in0 wl_in1 wl_in2 wl_in3 wl_in4 wl_in5 wl_in6 wl_in7 wl_in8 wl_in9 wl_in10 wl_in11 wl_in12 wl_in13 wl_in14 wl_in15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ pre_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we ast
+ miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 miss8 miss9 miss10 miss11 miss12 miss13 miss14 miss15
+ vdd 0 cam_core

.save v(vdd) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) i(vdd)
.tran 0.25n {tstop}

* STANDBY WINDOW
* The last 40 ns of the run, at least 40 ns after the clock stopped.
.control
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
