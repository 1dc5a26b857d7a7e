* Body of a part deck of the array bench
.include $ROOT/benches/range.inc
.csparam vdd_cs={vdd}
.model tobra_tag_master d_cosim simulation="ivlng" delay=250p sim_args=["./array.vvp"]
.include $ROOT/benches/macro.inc

.save v(vdd) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
.save v(xmacro.wl_en) v(xmacro.sl_en)
.save v(xmacro.xcore.wl0) v(xmacro.xcore.wl1) v(xmacro.xcore.wl2) v(xmacro.xcore.wl3) v(xmacro.xcore.wl4) v(xmacro.xcore.wl5) v(xmacro.xcore.wl6) v(xmacro.xcore.wl7)
.save v(xmacro.xcore.wl8) v(xmacro.xcore.wl9) v(xmacro.xcore.wl10) v(xmacro.xcore.wl11) v(xmacro.xcore.wl12) v(xmacro.xcore.wl13) v(xmacro.xcore.wl14) v(xmacro.xcore.wl15)
.save v(xmacro.xcore.sl0) v(xmacro.xcore.sl1) v(xmacro.xcore.sl2) v(xmacro.xcore.sl3) v(xmacro.xcore.sl4) v(xmacro.xcore.sl5) v(xmacro.xcore.sl6) v(xmacro.xcore.sl7)
.save v(xmacro.xcore.sl8) v(xmacro.xcore.sl9) v(xmacro.xcore.sl10) v(xmacro.xcore.sl11) v(xmacro.xcore.sl12) v(xmacro.xcore.sl13) v(xmacro.xcore.sl14) v(xmacro.xcore.sl15)
.save v(xmacro.xcore.slb0) v(xmacro.xcore.slb1) v(xmacro.xcore.slb2) v(xmacro.xcore.slb3) v(xmacro.xcore.slb4) v(xmacro.xcore.slb5) v(xmacro.xcore.slb6) v(xmacro.xcore.slb7)
.save v(xmacro.xcore.slb8) v(xmacro.xcore.slb9) v(xmacro.xcore.slb10) v(xmacro.xcore.slb11) v(xmacro.xcore.slb12) v(xmacro.xcore.slb13) v(xmacro.xcore.slb14) v(xmacro.xcore.slb15)
* The run starts from the cells' .ic states without an operating point.
.tran 0.25n {tstop} uic

* XSPICE devices make ngspice cut the truncation tolerance from 7 to 1, which
* about doubled the time steps of the mapped sequencer's cells. xtrtol puts
* the default back. The run stops once done rises, and a program that never
* finishes runs to tstop and counts as 256 errors. Every cell whose state at
* the end is not what the next part starts from counts as one more.
.control
* One thread a run: ngspice starts two for the device models unless told,
* and the benches already run side by side on every core.
set num_threads=1
set xtrtol=7
let done_level = 0.75 * vdd_cs
stop when v(done) > $&done_level
run
.include $ROOT/benches/error_count.inc
.include $ROOT/benches/array_part${PART}_end.inc
let errors = sequence_errors + cells_wrong
print errors
set wr_singlescale
set wr_vecnames
wrdata pulses.txt v(xmacro.wl_en) v(xmacro.sl_en) v(xmacro.xcore.wl0) v(xmacro.xcore.wl1) v(xmacro.xcore.wl2) v(xmacro.xcore.wl3) v(xmacro.xcore.wl4) v(xmacro.xcore.wl5) v(xmacro.xcore.wl6) v(xmacro.xcore.wl7) v(xmacro.xcore.wl8) v(xmacro.xcore.wl9) v(xmacro.xcore.wl10) v(xmacro.xcore.wl11) v(xmacro.xcore.wl12) v(xmacro.xcore.wl13) v(xmacro.xcore.wl14) v(xmacro.xcore.wl15) v(xmacro.xcore.sl0) v(xmacro.xcore.sl1) v(xmacro.xcore.sl2) v(xmacro.xcore.sl3) v(xmacro.xcore.sl4) v(xmacro.xcore.sl5) v(xmacro.xcore.sl6) v(xmacro.xcore.sl7) v(xmacro.xcore.sl8) v(xmacro.xcore.sl9) v(xmacro.xcore.sl10) v(xmacro.xcore.sl11) v(xmacro.xcore.sl12) v(xmacro.xcore.sl13) v(xmacro.xcore.sl14) v(xmacro.xcore.sl15) v(xmacro.xcore.slb0) v(xmacro.xcore.slb1) v(xmacro.xcore.slb2) v(xmacro.xcore.slb3) v(xmacro.xcore.slb4) v(xmacro.xcore.slb5) v(xmacro.xcore.slb6) v(xmacro.xcore.slb7) v(xmacro.xcore.slb8) v(xmacro.xcore.slb9) v(xmacro.xcore.slb10) v(xmacro.xcore.slb11) v(xmacro.xcore.slb12) v(xmacro.xcore.slb13) v(xmacro.xcore.slb14) v(xmacro.xcore.slb15)
rusage all
.endc
.end
