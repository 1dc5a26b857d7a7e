Search energy, every entry a one-bit miss
.param vdd=1.2
.param range_fast=-1
.param fast={range_fast < 0 ? (vdd > 1.0 ? 1 : 0) : range_fast}
.param tstop={fast > 0.5 ? 200n : 280n}

.include ../spice/cam_core.sp
.include sequencer.inc
.model tobra_tag_seq d_cosim simulation="ivlng" delay=250p sim_args=["$ROOT/build/cosim/energy.vvp"]

* The sequencer runs as RTL and draws nothing, so e_search_pj covers the core
* and its interface cells only. The synthesised sequencer, running the same search as kit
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

.save v(vdd) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(step1) i(vdd)
.save v(xcore.ml0)
.save v(xcore.ml1)
.save v(xcore.ml2)
.save v(xcore.ml3)
.save v(xcore.ml4)
.save v(xcore.ml5)
.save v(xcore.ml6)
.save v(xcore.ml7)
.save v(xcore.ml8)
.save v(xcore.ml9)
.save v(xcore.ml10)
.save v(xcore.ml11)
.save v(xcore.ml12)
.save v(xcore.ml13)
.save v(xcore.ml14)
.save v(xcore.ml15)
.tran 0.25n {tstop}

* MEASURED SEARCH
* The window opens with the precharge that restores the previous search's
* matchlines and spans exactly one search period, three cycles in the fast
* range and six in the low range.
.control
run
.include error_count.inc
let cycles = 3 + 3 * (half lt 0.5)
meas tran search_start when v(step1)=$&half rise=1
let search_end = search_start + cycles * 2n
meas tran supply_charge integ i(vdd) from=$&search_start to=$&search_end
let e_search_pj = -supply_charge * 2 * half * 1e12
print e_search_pj

* EVERY MATCHLINE DISCHARGED
let held = 0
meas tran ml0_low min v(xcore.ml0) from=$&search_start to=$&search_end
meas tran ml1_low min v(xcore.ml1) from=$&search_start to=$&search_end
meas tran ml2_low min v(xcore.ml2) from=$&search_start to=$&search_end
meas tran ml3_low min v(xcore.ml3) from=$&search_start to=$&search_end
meas tran ml4_low min v(xcore.ml4) from=$&search_start to=$&search_end
meas tran ml5_low min v(xcore.ml5) from=$&search_start to=$&search_end
meas tran ml6_low min v(xcore.ml6) from=$&search_start to=$&search_end
meas tran ml7_low min v(xcore.ml7) from=$&search_start to=$&search_end
meas tran ml8_low min v(xcore.ml8) from=$&search_start to=$&search_end
meas tran ml9_low min v(xcore.ml9) from=$&search_start to=$&search_end
meas tran ml10_low min v(xcore.ml10) from=$&search_start to=$&search_end
meas tran ml11_low min v(xcore.ml11) from=$&search_start to=$&search_end
meas tran ml12_low min v(xcore.ml12) from=$&search_start to=$&search_end
meas tran ml13_low min v(xcore.ml13) from=$&search_start to=$&search_end
meas tran ml14_low min v(xcore.ml14) from=$&search_start to=$&search_end
meas tran ml15_low min v(xcore.ml15) from=$&search_start to=$&search_end
let held = held + (ml0_low gt half)
let held = held + (ml1_low gt half)
let held = held + (ml2_low gt half)
let held = held + (ml3_low gt half)
let held = held + (ml4_low gt half)
let held = held + (ml5_low gt half)
let held = held + (ml6_low gt half)
let held = held + (ml7_low gt half)
let held = held + (ml8_low gt half)
let held = held + (ml9_low gt half)
let held = held + (ml10_low gt half)
let held = held + (ml11_low gt half)
let held = held + (ml12_low gt half)
let held = held + (ml13_low gt half)
let held = held + (ml14_low gt half)
let held = held + (ml15_low gt half)
let errors = sequence_errors + held
print errors
.endc
.end
