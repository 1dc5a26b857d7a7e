Search energy, every entry a one-bit miss
.param vdd=1.2
.param range_fast=-1
.include range.inc
.param tstop={fast > 0.5 ? 40n : 60n}

.include ../spice/tobra_tag.sp
.include ../build/synth/tobra_tag_ctrl.sp
.model tobra_tag_master d_cosim simulation="ivlng" delay=250p sim_args=["$ROOT/build/cosim/energy.vvp"]
.include macro.inc
.include cells_one_bit_miss.inc

.save v(vdd) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(step1) i(vdd)
.save v(xmacro.xcore.ml0)
.save v(xmacro.xcore.ml1)
.save v(xmacro.xcore.ml2)
.save v(xmacro.xcore.ml3)
.save v(xmacro.xcore.ml4)
.save v(xmacro.xcore.ml5)
.save v(xmacro.xcore.ml6)
.save v(xmacro.xcore.ml7)
.save v(xmacro.xcore.ml8)
.save v(xmacro.xcore.ml9)
.save v(xmacro.xcore.ml10)
.save v(xmacro.xcore.ml11)
.save v(xmacro.xcore.ml12)
.save v(xmacro.xcore.ml13)
.save v(xmacro.xcore.ml14)
.save v(xmacro.xcore.ml15)
* The run starts from the cells' .ic states without an operating point.
.tran 0.25n {tstop} uic

* MEASURED SEARCH
* The window opens with the precharge that restores the previous search's
* matchlines and spans exactly one search period, three cycles in the fast
* range and six in the low range. i(vdd) is the whole macro, sequencer
* included, and nothing of the bench.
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
meas tran supply_charge integ i(vdd) from=$&search_start to=$&search_end
let e_search_pj = -supply_charge * 2 * half * 1e12
print e_search_pj

* EVERY MATCHLINE DISCHARGED
let held = 0
meas tran ml0_low min v(xmacro.xcore.ml0) from=$&search_start to=$&search_end
meas tran ml1_low min v(xmacro.xcore.ml1) from=$&search_start to=$&search_end
meas tran ml2_low min v(xmacro.xcore.ml2) from=$&search_start to=$&search_end
meas tran ml3_low min v(xmacro.xcore.ml3) from=$&search_start to=$&search_end
meas tran ml4_low min v(xmacro.xcore.ml4) from=$&search_start to=$&search_end
meas tran ml5_low min v(xmacro.xcore.ml5) from=$&search_start to=$&search_end
meas tran ml6_low min v(xmacro.xcore.ml6) from=$&search_start to=$&search_end
meas tran ml7_low min v(xmacro.xcore.ml7) from=$&search_start to=$&search_end
meas tran ml8_low min v(xmacro.xcore.ml8) from=$&search_start to=$&search_end
meas tran ml9_low min v(xmacro.xcore.ml9) from=$&search_start to=$&search_end
meas tran ml10_low min v(xmacro.xcore.ml10) from=$&search_start to=$&search_end
meas tran ml11_low min v(xmacro.xcore.ml11) from=$&search_start to=$&search_end
meas tran ml12_low min v(xmacro.xcore.ml12) from=$&search_start to=$&search_end
meas tran ml13_low min v(xmacro.xcore.ml13) from=$&search_start to=$&search_end
meas tran ml14_low min v(xmacro.xcore.ml14) from=$&search_start to=$&search_end
meas tran ml15_low min v(xmacro.xcore.ml15) from=$&search_start to=$&search_end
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
