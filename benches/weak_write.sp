* Body of the weak-cell write deck
.include $ROOT/benches/range.inc
.param boost={1 - fast}
.param ast_cycles=1   $ WL rise to AST rise, 0 or 1
.param t_cycle=2n t_start=1n t_data=0.2n t_launch=0.4n t_edge=50p
.param t_ast={t_start+(1+ast_cycles)*t_cycle+t_launch}
.csparam t_cycle_cs={t_cycle}
.csparam t_start_cs={t_start}
.csparam ast_cycles_cs={ast_cycles}

* MISMATCH SHIFTS
* The kit's devices fix their threshold shift at zero, so the shifts are
* altered into the cell under test before the run. Sigma comes from the
* kit's mismatch constants at these sizes, 19.7 mV for the 0.30/0.13 NMOS
* and 15.8 mV for the 0.15/0.13 PMOS. The shifts are the linear
* most probable failure point of the static write-0 margin at sf, -40 C,
* 0.9 V with BL at -0.15 V: each device moves against its sensitivity in
* proportion to it, to a root sum square of 6 sigma. The access and the QB
* pull-up weaken, the Q pull-up and the QB pull-down grow stronger, and the
* Q pull-down and QB access, with no sensitivity there, stay at zero.
* benches/weak_write.sh names the devices in the braces from the cell's
* netlist, because an extracted cell numbers them in its own order.

vdd vdd 0 {vdd}

* SEQUENCE
* Two writes taken back to back at T0 = t_start and T4, the first writing 0
* and the second 1 back, in the sequencer's order. D moves a data delay after
* its edge and is never gated. WE rises one launch delay after T0 and stays
* high into the second write. WL rises one cycle after the write is taken
* and stays two cycles, and AST rises ast_cycles after WL and falls one cycle
* after it. The second word reaches D while AST of the first is still high.
vd   d_in   0 pwl(0 {vdd}
+ {t_start+t_data} {vdd} {t_start+t_data+t_edge} 0
+ {t_start+4*t_cycle+t_data} 0 {t_start+4*t_cycle+t_data+t_edge} {vdd})
vwe  we_in  0 pwl(0 0
+ {t_start+t_launch} 0 {t_start+t_launch+t_edge} {vdd}
+ {t_start+8*t_cycle+t_launch} {vdd} {t_start+8*t_cycle+t_launch+t_edge} 0)
vwl  wl_in  0 pwl(0 0
+ {t_start+t_cycle+t_launch} 0 {t_start+t_cycle+t_launch+t_edge} {vdd}
+ {t_start+3*t_cycle+t_launch} {vdd} {t_start+3*t_cycle+t_launch+t_edge} 0
+ {t_start+5*t_cycle+t_launch} 0 {t_start+5*t_cycle+t_launch+t_edge} {vdd}
+ {t_start+7*t_cycle+t_launch} {vdd} {t_start+7*t_cycle+t_launch+t_edge} 0)
vast ast_in 0 pwl(0 0
+ {t_ast} 0 {t_ast+t_edge} {boost*vdd}
+ {t_start+4*t_cycle+t_launch} {boost*vdd} {t_start+4*t_cycle+t_launch+t_edge} 0
+ {t_ast+4*t_cycle} 0 {t_ast+4*t_cycle+t_edge} {boost*vdd}
+ {t_start+8*t_cycle+t_launch} {boost*vdd} {t_start+8*t_cycle+t_launch+t_edge} 0)
xbd   d   d_in   vdd 0 sg13g2_buf_1
xbwe  we  we_in  vdd 0 sg13g2_buf_1
xbwl  wl_a wl_in vdd 0 sg13g2_buf_1
xbast ast ast_in vdd 0 sg13g2_buf_1
xwl  vdd vdd wl_a wl vdd 0 wl_driver

xdrv d we ast bl blb vdd 0 write_driver

* COLUMN
* The unselected cells store Q high on BL, where they leak most from the
* boosted bitline. The states are set by .ic, because nodesets are released
* at the operating point and leave the latches metastable.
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
xweak bl blb wl 0 0 vdd vdd 0 cam_cell
.ic v(xc0.q)={vdd}  v(xc1.q)={vdd}  v(xc2.q)={vdd}  v(xc3.q)={vdd}
.ic v(xc4.q)={vdd}  v(xc5.q)={vdd}  v(xc6.q)={vdd}  v(xc7.q)={vdd}
.ic v(xc8.q)={vdd}  v(xc9.q)={vdd}  v(xc10.q)={vdd} v(xc11.q)={vdd}
.ic v(xc12.q)={vdd} v(xc13.q)={vdd} v(xc14.q)={vdd} v(xweak.q)={vdd}
.ic v(xc0.qb)=0  v(xc1.qb)=0  v(xc2.qb)=0  v(xc3.qb)=0
.ic v(xc4.qb)=0  v(xc5.qb)=0  v(xc6.qb)=0  v(xc7.qb)=0
.ic v(xc8.qb)=0  v(xc9.qb)=0  v(xc10.qb)=0 v(xc11.qb)=0
.ic v(xc12.qb)=0 v(xc13.qb)=0 v(xc14.qb)=0 v(xweak.qb)=0

.control
set num_threads=1
alter @n.xweak.{pull_up_q}.nsg13_lv_pmos[delvto] = -33.4m    $ -2.12 sigma
alter @n.xweak.{pull_up_qb}.nsg13_lv_pmos[delvto] = 50.4m    $ +3.20 sigma
alter @n.xweak.{pull_down_qb}.nsg13_lv_nmos[delvto] = -82.4m $ -4.17 sigma
alter @n.xweak.{access_q}.nsg13_lv_nmos[delvto] = 38.8m      $ +1.96 sigma
let t_stop = t_start_cs + 9*t_cycle_cs
save v(xweak.q) v(xweak.qb) v(bl)
tran 20p $&t_stop 0 100p

* FLIP AFTER EACH WRITE
* Each result is read after AST of its write has fallen.
let t_zero = t_start_cs + 5*t_cycle_cs
let t_one = t_stop
meas tran q_zero find v(xweak.q) at=t_zero
meas tran qb_zero find v(xweak.qb) at=t_zero
meas tran q_one find v(xweak.q) at=t_one
meas tran qb_one find v(xweak.qb) at=t_one
let flip_zero = qb_zero - q_zero
let flip_one = q_one - qb_one
let flip_v = flip_zero
if flip_one lt flip_zero
  let flip_v = flip_one
end
print flip_zero flip_one flip_v

* BOOSTED BITLINE
let t_boost = t_start_cs + (1 + ast_cycles_cs)*t_cycle_cs
let t_release = t_start_cs + 4*t_cycle_cs
meas tran bl_low min v(bl) from=t_boost to=t_release
let nbl_low_v = bl_low
print nbl_low_v
.endc
