* Write and hold margins on the boosted critical column
.param vdd=0.9
.param range_fast=-1
.include range.inc
.param boost={1 - fast}
.param boost_side=1.6u   $ the write driver's own size unless a sweep sets it
.param t_cycle=2n t_start=1n t_data=0.2n t_launch=0.4n t_edge=50p
.param t_stop={t_start+7*t_cycle}
.param dc_step=10m   $ 5 mV steps move the margins by about 2 mV at most
.csparam vdd_cs={vdd}
.csparam boost_cs={boost}
.csparam t_cycle_cs={t_cycle}
.csparam t_start_cs={t_start}
.csparam t_launch_cs={t_launch}
.csparam t_stop_cs={t_stop}
.csparam dc_step_cs={dc_step}

vdd vdd 0 {vdd}

* SEQUENCE
* Two writes of 0 into bit 0, taken back to back at T0 = t_start and at T4, in
* the sequencer's order: D a data delay after its edge, WE one launch delay
* after T0, WL one cycle later, AST one cycle after WL. The first write raises
* no WL, so the boost meets only unselected cells and leaves its deepest level.
* The second selects the far cell, which flips.
vd   d_in   0 pwl(0 {vdd} {t_start+t_data} {vdd} {t_start+t_data+t_edge} 0)
vwe  we_in  0 pwl(0 0 {t_start+t_launch} 0 {t_start+t_launch+t_edge} {vdd})
vwl  wl_in  0 pwl(0 0 {t_start+5*t_cycle+t_launch} 0 {t_start+5*t_cycle+t_launch+t_edge} {vdd})
vast ast_in 0 pwl(0 0
+ {t_start+2*t_cycle+t_launch} 0 {t_start+2*t_cycle+t_launch+t_edge} {boost*vdd}
+ {t_start+4*t_cycle+t_launch} {boost*vdd} {t_start+4*t_cycle+t_launch+t_edge} 0
+ {t_start+6*t_cycle+t_launch} 0 {t_start+6*t_cycle+t_launch+t_edge} {boost*vdd})
xbd   d    d_in   vdd 0 sg13g2_buf_1
xbwe  we   we_in  vdd 0 sg13g2_buf_1
xbwl  wl_a wl_in  vdd 0 sg13g2_buf_1
xbast ast  ast_in vdd 0 sg13g2_buf_1
xwl   vdd vdd wl_a wl vdd 0 wl_driver

xdrv d we ast bl blb vdd 0 write_driver boost_side={boost_side}

* COLUMN
* Every cell stores Q high on BL, the state whose access devices leak most
* from the boosted bitline. The states are set by .ic, because nodesets are
* released at the operating point and leave the latches metastable.
xc0  bl blb 0  0 0 vdd vdd 0 cam_cell
xc1  bl blb 0  0 0 vdd vdd 0 cam_cell
xc2  bl blb 0  0 0 vdd vdd 0 cam_cell
xc3  bl blb 0  0 0 vdd vdd 0 cam_cell
xc4  bl blb 0  0 0 vdd vdd 0 cam_cell
xc5  bl blb 0  0 0 vdd vdd 0 cam_cell
xc6  bl blb 0  0 0 vdd vdd 0 cam_cell
xc7  bl blb 0  0 0 vdd vdd 0 cam_cell
xc8  bl blb 0  0 0 vdd vdd 0 cam_cell
xc9  bl blb 0  0 0 vdd vdd 0 cam_cell
xc10 bl blb 0  0 0 vdd vdd 0 cam_cell
xc11 bl blb 0  0 0 vdd vdd 0 cam_cell
xc12 bl blb 0  0 0 vdd vdd 0 cam_cell
xc13 bl blb 0  0 0 vdd vdd 0 cam_cell
xc14 bl blb 0  0 0 vdd vdd 0 cam_cell
xc15 bl blb wl 0 0 vdd vdd 0 cam_cell   $ far cell, written by the second write
.ic v(xc0.q)={vdd}  v(xc1.q)={vdd}  v(xc2.q)={vdd}  v(xc3.q)={vdd}
.ic v(xc4.q)={vdd}  v(xc5.q)={vdd}  v(xc6.q)={vdd}  v(xc7.q)={vdd}
.ic v(xc8.q)={vdd}  v(xc9.q)={vdd}  v(xc10.q)={vdd} v(xc11.q)={vdd}
.ic v(xc12.q)={vdd} v(xc13.q)={vdd} v(xc14.q)={vdd} v(xc15.q)={vdd}
.ic v(xc0.qb)=0  v(xc1.qb)=0  v(xc2.qb)=0  v(xc3.qb)=0
.ic v(xc4.qb)=0  v(xc5.qb)=0  v(xc6.qb)=0  v(xc7.qb)=0
.ic v(xc8.qb)=0  v(xc9.qb)=0  v(xc10.qb)=0 v(xc11.qb)=0
.ic v(xc12.qb)=0 v(xc13.qb)=0 v(xc14.qb)=0 v(xc15.qb)=0

* CELL UNDER TEST
* The cell has its own supply, so that the column can be switched off during
* the sweeps. A live column costs a full operating point with gmin stepping at
* the start of every sweep.
vddc  vddc 0 {vdd}
vblc  blc  0 {vdd}
vblbc blbc 0 {vdd}
vwlc  wlc  0 0
xcut blc blbc wlc 0 0 vddc vddc 0 cam_cell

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
save v(bl) v(xdrv.plate) v(xc15.q) v(xcut.q) v(xcut.qb)
tran 20p $&t_stop_cs 0 200p

* BITLINE LEVELS
* Each level is read 0.3 ns after its plate edge. The write level waits for
* the far cell to flip if it flips only under the boost.
let half = vdd_cs / 2
if boost_cs gt 0.5
  meas tran t_plate when v(xdrv.plate)=half fall=1
  meas tran t_plate_write when v(xdrv.plate)=half fall=2
else
  let t_plate = t_start_cs + 2*t_cycle_cs + t_launch_cs
  let t_plate_write = t_plate + 4*t_cycle_cs
end
let t_selected = t_start_cs + 5*t_cycle_cs
meas tran t_flip when v(xc15.q)=half fall=1 from=$&t_selected
let t_assist = t_plate + 0.3n
let t_write = t_plate_write + 0.3n
if t_flip gt t_plate_write
  let t_write = t_flip + 0.3n
end
meas tran vbl_assist_v find v(bl) at=$&t_assist
meas tran vbl_write_v find v(bl) at=$&t_write
set hold_level = "$&vbl_assist_v"
set write_level = "$&vbl_write_v"
alter vdd dc = 0

* WRITE 0
alter vwlc dc = vdd_cs
alter vblc dc = $write_level
alter vblbc dc = vdd_cs
alter rfq = 1
dc vfq 0 $&vdd_cs $&dc_step_cs
wrdata write0_q.txt v(xcut.qb)
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $&vdd_cs $&dc_step_cs
wrdata write0_qb.txt v(xcut.q)
alter rfqb = 1e15

* WRITE 1
alter vblc dc = vdd_cs
alter vblbc dc = $write_level
alter rfq = 1
dc vfq 0 $&vdd_cs $&dc_step_cs
wrdata write1_q.txt v(xcut.qb)
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $&vdd_cs $&dc_step_cs
wrdata write1_qb.txt v(xcut.q)
alter rfqb = 1e15

* HOLD
alter vwlc dc = 0
alter vblc dc = $hold_level
alter vblbc dc = vdd_cs
alter rfq = 1
dc vfq 0 $&vdd_cs $&dc_step_cs
wrdata hold_q.txt v(xcut.qb)
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $&vdd_cs $&dc_step_cs
wrdata hold_qb.txt v(xcut.q)
.endc
