* Compare-stack current of one cell
* Cell a stores Q low and searches with SL high, so its QB stack pulls on ML.
* Cell b stores Q high and searches with SLB high, so its Q stack pulls.
* Both matchlines are held at VDD and the stack current is read from their sources.
.param t_edge=50p

vdd vdd 0 {vdd}

* WRITE
vwl wl_source 0 pwl(0 0 0.2n 0 {0.2n+t_edge} {vdd} 1.2n {vdd} {1.2n+t_edge} 0)
vlow low_source 0 0
vhigh high_source 0 {vdd}
rwl wl_source wl 200
rlow low_source low 200
rhigh high_source high 200

* SEARCH
vsearch search_source 0 pwl(0 0 1.5n 0 {1.5n+t_edge} {vdd})
rsearch search_source search 200

vmla ml_a 0 {vdd}
vmlb ml_b 0 {vdd}

xa low high wl search 0 ml_a vdd 0 cam_cell
xb high low wl 0 search ml_b vdd 0 cam_cell

.tran 5p 3n
.meas tran i_a find i(vmla) at=2.8n
.meas tran i_b find i(vmlb) at=2.8n
.meas tran i_stack_ua param='-max(i_a, i_b) * 1e6'
