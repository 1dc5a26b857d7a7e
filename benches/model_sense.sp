* Body of the sense deck of the model bench
* ML follows the one-bit-miss discharge that the block deck predicts
* (sense_ramp.inc) through the trip of a sense whose MISS carries the
* data pin of a closed MATCH latch and the routed wire of entry 15.
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xsense high ml_ramp miss_ramp vdd 0 ml_sense
xload ramp_q ramp_q_n miss_ramp 0 high vdd 0 sg13g2_dlhr_1
cwire miss_ramp 0 {c_wire_miss}
croute miss_ramp 0 {c_route_miss15}

.tran 5p {2n+t_ramp}

.control
run
set wr_singlescale
set wr_vecnames
wrdata sense_ramp.txt v(ml_ramp) v(miss_ramp)
.endc
