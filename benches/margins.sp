* Write and hold margins on the boosted critical column
.param vdd=0.9
.param range_fast=-1
.param boost={range_fast == 1 ? 0 : (range_fast == 0 ? 1 : (vdd > 1.0 ? 0 : 1))}
.param t_we=1n t_ast=3n t_edge=50p
.csparam vdd_cs={vdd}
.csparam boost_cs={boost}
.csparam t_ast_cs={t_ast}

vdd vdd 0 {vdd}

* INPUTS
vd   d_in   0 0
vwe  we_in  0 pwl(0 0 {t_we} 0 {t_we+t_edge} {vdd})
vast ast_in 0 pwl(0 0 {t_ast} 0 {t_ast+t_edge} {boost*vdd})
xbd   d   d_in   vdd 0 sg13g2_buf_1
xbwe  we  we_in  vdd 0 sg13g2_buf_1
xbast ast ast_in vdd 0 sg13g2_buf_1

xdrv d we ast bl blb vdd 0 write_driver

* COLUMN
* Every cell stores Q high on BL, the state whose access devices leak most
* from the boosted bitline.
xc0  bl blb 0 0 0 vdd vdd 0 cam_cell
xc1  bl blb 0 0 0 vdd vdd 0 cam_cell
xc2  bl blb 0 0 0 vdd vdd 0 cam_cell
xc3  bl blb 0 0 0 vdd vdd 0 cam_cell
xc4  bl blb 0 0 0 vdd vdd 0 cam_cell
xc5  bl blb 0 0 0 vdd vdd 0 cam_cell
xc6  bl blb 0 0 0 vdd vdd 0 cam_cell
xc7  bl blb 0 0 0 vdd vdd 0 cam_cell
xc8  bl blb 0 0 0 vdd vdd 0 cam_cell
xc9  bl blb 0 0 0 vdd vdd 0 cam_cell
xc10 bl blb 0 0 0 vdd vdd 0 cam_cell
xc11 bl blb 0 0 0 vdd vdd 0 cam_cell
xc12 bl blb 0 0 0 vdd vdd 0 cam_cell
xc13 bl blb 0 0 0 vdd vdd 0 cam_cell
xc14 bl blb 0 0 0 vdd vdd 0 cam_cell
xc15 bl blb 0 0 0 vdd vdd 0 cam_cell
.nodeset v(xc0.q)={vdd}  v(xc1.q)={vdd}  v(xc2.q)={vdd}  v(xc3.q)={vdd}
.nodeset v(xc4.q)={vdd}  v(xc5.q)={vdd}  v(xc6.q)={vdd}  v(xc7.q)={vdd}
.nodeset v(xc8.q)={vdd}  v(xc9.q)={vdd}  v(xc10.q)={vdd} v(xc11.q)={vdd}
.nodeset v(xc12.q)={vdd} v(xc13.q)={vdd} v(xc14.q)={vdd} v(xc15.q)={vdd}
.nodeset v(xc0.qb)=0  v(xc1.qb)=0  v(xc2.qb)=0  v(xc3.qb)=0
.nodeset v(xc4.qb)=0  v(xc5.qb)=0  v(xc6.qb)=0  v(xc7.qb)=0
.nodeset v(xc8.qb)=0  v(xc9.qb)=0  v(xc10.qb)=0 v(xc11.qb)=0
.nodeset v(xc12.qb)=0 v(xc13.qb)=0 v(xc14.qb)=0 v(xc15.qb)=0

* CELL UNDER TEST
vblc  blc  0 {vdd}
vblbc blbc 0 {vdd}
vwlc  wlc  0 0
xcut blc blbc wlc 0 0 vdd vdd 0 cam_cell

* BUTTERFLY FORCING
* The forcing resistors are altered instead of the netlist, so both sweeps
* of a butterfly see the same mismatch sample.
vfq  fq  0 0
vfqb fqb 0 0
rfq  fq  xcut.q  1e15
rfqb fqb xcut.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BOOSTED BITLINE
tran 5p 4.5n
if boost_cs > 0.5
  let half = vdd_cs / 2
  meas tran t_plate when v(xdrv.plate)=half fall=1
else
  let t_plate = t_ast_cs
end
let t_sample = t_plate + 0.3n
meas tran vbl_far find v(bl) at=t_sample
let vbl_assist_v = vbl_far
print vbl_assist_v
set vbl_level = "$&vbl_far"

* WRITE 0
alter vwlc dc = vdd_cs
alter vblc dc = $vbl_level
alter vblbc dc = vdd_cs
alter rfq = 1
dc vfq 0 $&vdd_cs 5m
wrdata write0_q.txt v(xcut.qb)
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $&vdd_cs 5m
wrdata write0_qb.txt v(xcut.q)
alter rfqb = 1e15

* WRITE 1
alter vblc dc = vdd_cs
alter vblbc dc = $vbl_level
alter rfq = 1
dc vfq 0 $&vdd_cs 5m
wrdata write1_q.txt v(xcut.qb)
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $&vdd_cs 5m
wrdata write1_qb.txt v(xcut.q)
alter rfqb = 1e15

* HOLD
alter vwlc dc = 0
alter vblc dc = $vbl_level
alter vblbc dc = vdd_cs
alter rfq = 1
dc vfq 0 $&vdd_cs 5m
wrdata hold_q.txt v(xcut.qb)
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $&vdd_cs 5m
wrdata hold_qb.txt v(xcut.q)
.endc
