* Body of the critical-path search deck
.include $ROOT/benches/range.inc
.param tstop={fast > 0.5 ? 560n : 700n}
.csparam vdd_cs={vdd}
.model tobra_tag_seq d_cosim simulation="ivlng" delay=250p sim_args=["./search.vvp"]

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vrange range_source 0 {fast * vdd}
rrange range_source range_pin 1k
vslow slow_ctl 0 {vdd < 1.0 ? vdd : 0}

* CORE
xcore row_low0 row_low1 row_low2 row_low3 row_high0 row_high1 row_high2 row_high3 wl_en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sl_en pre_n we ast
+ miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 miss8 miss9 miss10 miss11 miss12 miss13 miss14 miss15
+ vdd 0 cam_critical

.save v(vdd) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
.save v(valid) v(match15) v(match_gate) v(xcore.ml15)
.save v(xcore.sl0) v(xcore.sl1) v(xcore.sl2) v(xcore.sl3) v(xcore.sl4) v(xcore.sl5) v(xcore.sl6) v(xcore.sl7) v(xcore.sl8) v(xcore.sl9) v(xcore.sl10) v(xcore.sl11) v(xcore.sl12) v(xcore.sl13) v(xcore.sl14) v(xcore.sl15)
.save v(xcore.slb0) v(xcore.slb1) v(xcore.slb2) v(xcore.slb3) v(xcore.slb4) v(xcore.slb5) v(xcore.slb6) v(xcore.slb7) v(xcore.slb8) v(xcore.slb9) v(xcore.slb10) v(xcore.slb11) v(xcore.slb12) v(xcore.slb13) v(xcore.slb14) v(xcore.slb15)
.save v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7) v(miss8) v(miss9) v(miss10) v(miss11) v(miss12) v(miss13) v(miss14) v(miss15)
* Trapezoidal integration for this deck alone. Under gear the run at ff_hot,
* 125 C, 0.9 V stopped with a time step too small at 114.5 ns, as the MISS
* outputs of the twelve lumped entries switched together. Trap ran through
* it, and took 1.7 s of CPU a nanosecond against 2.4 s for gear up to its
* stop (note "Search run stopped at ff_hot, 0.9 V").
.option method=trap
.tran 0.25n {tstop}

.control
* One thread a run: ngspice starts two for the device models unless told,
* and the benches already run side by side on every core.
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present, which costs
* this deck about 1.7 times the CPU. xtrtol restores the default of 7.
set xtrtol=7

* The clock keeps stepping the idle core after the program ends, so the run
* stops once done rises. A program that never finishes runs to tstop and
* counts as 256 errors.
let done_level = 0.75 * vdd_cs
stop when v(done) > $&done_level
run

.include $ROOT/benches/error_count.inc
let errors = sequence_errors
print errors
set wr_singlescale
set wr_vecnames
wrdata search_wave.txt v(valid) v(match15) v(match_gate) v(xcore.ml15) v(xcore.sl0) v(xcore.sl1) v(xcore.sl2) v(xcore.sl3) v(xcore.sl4) v(xcore.sl5) v(xcore.sl6) v(xcore.sl7) v(xcore.sl8) v(xcore.sl9) v(xcore.sl10) v(xcore.sl11) v(xcore.sl12) v(xcore.sl13) v(xcore.sl14) v(xcore.sl15) v(xcore.slb0) v(xcore.slb1) v(xcore.slb2) v(xcore.slb3) v(xcore.slb4) v(xcore.slb5) v(xcore.slb6) v(xcore.slb7) v(xcore.slb8) v(xcore.slb9) v(xcore.slb10) v(xcore.slb11) v(xcore.slb12) v(xcore.slb13) v(xcore.slb14) v(xcore.slb15) v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7) v(miss8) v(miss9) v(miss10) v(miss11) v(miss12) v(miss13) v(miss14) v(miss15)
eprint dig_clk > search_clock.txt
rusage all
.endc
