* Port capacitances of one cell
* Each port of its own cell is ramped from its rest level while the other
* ports rest (bitlines and matchline high, wordline and searchlines low),
* and the charge drawn over the ramp gives the capacitance.
vdd vdd 0 {vdd}
.nodeset v(xbl.q)={vdd} v(xblb.q)={vdd} v(xwl.q)={vdd} v(xsl.q)={vdd} v(xslb.q)={vdd} v(xml.q)={vdd}
.nodeset v(xbl.qb)=0 v(xblb.qb)=0 v(xwl.qb)=0 v(xsl.qb)=0 v(xslb.qb)=0 v(xml.qb)=0

vbl  bl_port  0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vblb blb_port 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vwl  wl_port  0 pwl(0 0 1n 0 1.2n {vdd})
vsl  sl_port  0 pwl(0 0 1n 0 1.2n {vdd})
vslb slb_port 0 pwl(0 0 1n 0 1.2n {vdd})
vml  ml_port  0 pwl(0 {vdd} 1n {vdd} 1.2n 0)

xbl  bl_port vdd 0 0 0 vdd vdd 0 cam_cell
xblb vdd blb_port 0 0 0 vdd vdd 0 cam_cell
xwl  vdd vdd wl_port 0 0 vdd vdd 0 cam_cell
xsl  vdd vdd 0 sl_port 0 vdd vdd 0 cam_cell
xslb vdd vdd 0 0 slb_port vdd vdd 0 cam_cell
xml  vdd vdd 0 0 0 ml_port vdd 0 cam_cell

.tran 5p 2n
.meas tran q_bl   integ i(vbl)  from=0.9n to=2n
.meas tran q_blb  integ i(vblb) from=0.9n to=2n
.meas tran q_wl   integ i(vwl)  from=0.9n to=2n
.meas tran q_sl   integ i(vsl)  from=0.9n to=2n
.meas tran q_slb  integ i(vslb) from=0.9n to=2n
.meas tran q_ml   integ i(vml)  from=0.9n to=2n
.meas tran c_load_bl  param='abs(q_bl) / vdd'
.meas tran c_load_blb param='abs(q_blb) / vdd'
.meas tran c_load_wl  param='abs(q_wl) / vdd'
.meas tran c_load_sl  param='abs(q_sl) / vdd'
.meas tran c_load_slb param='abs(q_slb) / vdd'
.meas tran c_load_ml  param='abs(q_ml) / vdd'
