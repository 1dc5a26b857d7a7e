* Hold margin of an idle cell at the retention supply
.param vdd=0.6
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}

xcut vdd vdd 0 0 0 vdd vdd 0 cam_cell

* BUTTERFLY FORCING
* The forcing resistors are altered instead of the netlist, so both sweeps
* of the butterfly see the same mismatch sample.
vfq  fq  0 0
vfqb fqb 0 0
rfq  fq  xcut.q  1e15
rfqb fqb xcut.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter rfq = 1
dc vfq 0 $&vdd_cs 5m
wrdata hold_q.txt v(xcut.qb)
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $&vdd_cs 5m
wrdata hold_qb.txt v(xcut.q)
.endc
