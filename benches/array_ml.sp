* Matchline capacitance of one entry of the drawn array
* Every entry is written with a checkerboard, then ml8 is ramped from VDD to
* ground with every searchline low, and the charge drawn over the ramp gives
* its capacitance. The wordlines start high so that the operating point
* already holds the written data and no latch starts metastable.
.param t_edge=50p

vdd vdd 0 {vdd}

* WRITE
vwl wl_source 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+t_edge} 0)
vlow low_source 0 0
vhigh high_source 0 {vdd}
rwl wl_source wl 50
rlow low_source low 50
rhigh high_source high 50

* MATCHLINES
vml ml_ramp 0 pwl(0 {vdd} 1.0n {vdd} 1.4n 0)
vrest ml_rest 0 {vdd}

xarray wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ ml_rest ml_rest ml_rest ml_rest ml_rest ml_rest ml_rest ml_rest ml_ramp ml_rest ml_rest ml_rest ml_rest ml_rest ml_rest ml_rest
+ low high low high low high low high low high low high low high low high
+ high low high low high low high low high low high low high low high low
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 cam_array

.tran 10p 2n
.meas tran q_ml integ i(vml) from=0.9n to=2n
.meas tran c_ml_ff param='abs(q_ml) / vdd * 1e15'
