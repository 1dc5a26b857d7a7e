Input capacitance of the core's control ports at the slow library corner
* Each control port of the critical-path core is ramped in turn while the
* others rest, and the charge drawn over its ramp gives its load. The
* estimated control wiring of the core is part of it.
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
.option klu method=gear
.param vdd=1.08 c_load_bl=1f c_load_blb=1f c_load_wl=1f c_load_sl=1f c_load_slb=1f c_load_ml=1f
.include ../../spice/cam_cell.sp
.include ../../spice/wl_driver.sp
.include ../../spice/sl_driver.sp
.include ../../spice/ml_sense.sp
.include ../../spice/write_driver.sp
.include ../../spice/cam_critical.sp

vdd vdd 0 {vdd}

* RAMPS
* One port a nanosecond, rising but for d0, which starts high.
vrow_low  row_low0  0 pwl(0 0 1n 0 1.2n {vdd})
vrow_high row_high0 0 pwl(0 0 2n 0 2.2n {vdd})
vwl_en    wl_en     0 pwl(0 0 3n 0 3.2n {vdd})
vpre_n    pre_n     0 pwl(0 0 4n 0 4.2n {vdd})
vsl_en    sl_en     0 pwl(0 0 5n 0 5.2n {vdd})
vwe       we        0 pwl(0 0 6n 0 6.2n {vdd})
vast      ast       0 pwl(0 0 7n 0 7.2n {vdd})
vd        d0        0 pwl(0 {vdd} 8n {vdd} 8.2n 0)

xcore row_low0 0 0 0 row_high0 0 0 0 wl_en
+ d0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sl_en pre_n we ast
+ miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 miss8 miss9 miss10 miss11 miss12 miss13 miss14 miss15
+ vdd 0 cam_critical

.control
set num_threads=1
tran 20p 9n
meas tran q_row   integ i(vrow_low)  from=0.9n to=1.9n
meas tran q_wl_en integ i(vwl_en)    from=2.9n to=3.9n
meas tran q_pre_n integ i(vpre_n)    from=3.9n to=4.9n
meas tran q_sl_en integ i(vsl_en)    from=4.9n to=5.9n
meas tran q_we    integ i(vwe)       from=5.9n to=6.9n
meas tran q_ast   integ i(vast)      from=6.9n to=7.9n
meas tran q_d     integ i(vd)        from=7.9n to=8.9n
let vdd_level = v(vdd)[0]
let c_row_pf   = abs(q_row) / vdd_level * 1e12
let c_wl_en_pf = abs(q_wl_en) / vdd_level * 1e12
let c_pre_n_pf = abs(q_pre_n) / vdd_level * 1e12
let c_sl_en_pf = abs(q_sl_en) / vdd_level * 1e12
let c_we_pf    = abs(q_we) / vdd_level * 1e12
let c_ast_pf   = abs(q_ast) / vdd_level * 1e12
let c_d_pf     = abs(q_d) / vdd_level * 1e12
print c_row_pf c_wl_en_pf c_pre_n_pf c_sl_en_pf c_we_pf c_ast_pf c_d_pf
.endc
.end
