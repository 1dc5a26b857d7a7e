* Body of the block deck of the model bench
* The including deck gives the cell port loads (c_load_*), the core's wire
* loads (c_wire_*), the kit's stdcells and the routed timing path, whose
* file also gives the routed wire of entry 15's miss (c_route_miss15).
* Every MISS carries that wire and the data pin of a closed MATCH latch,
* as entry 15's does in the critical-path search. Every ramp from a source is 50 ps, as the co-simulation bridges give.
.param t_edge=50p
.param t_slow=5n

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* SENSE
* ML falls slowly from VDD to ground, so the keeper current and MISS follow
* it quasi-statically.
vml_sense ml_sense 0 pwl(0 {vdd} 1n {vdd} {1n+t_slow} 0)
xsense high ml_sense miss_sense vdd 0 ml_sense
xsense_load sense_q sense_q_n miss_sense 0 high vdd 0 sg13g2_dlhr_1
cwire_sense miss_sense 0 {c_wire_miss}
croute_sense miss_sense 0 {c_route_miss15}

* STACKS
* Cell a stores Q low and pulls ML through its QB stack with SL high, cell
* b stores Q high and pulls through its Q stack with SLB high. Both MLs
* follow the same slow ramp.
vml_a ml_a 0 pwl(0 {vdd} 1n {vdd} {1n+t_slow} 0)
vml_b ml_b 0 pwl(0 {vdd} 1n {vdd} {1n+t_slow} 0)
xstack_a 0 high 0 high 0 ml_a vdd 0 cam_cell
xstack_b high 0 0 0 high ml_b vdd 0 cam_cell
.ic v(xstack_a.q)=0 v(xstack_a.qb)={vdd} v(xstack_b.q)={vdd} v(xstack_b.qb)=0

* MATCHLINE CHARGE
* Every cell has its wordline high and both bitlines low, so Q and QB both
* sit near ground and neither data device conducts. The charge drawn as ML
* falls is then the line's own, and the stack nodes that matching cells give
* back near the trip are taken in the sense deck. The fall takes 0.5 ns, and
* the sense and keeper sit on it.
vml_row ml_row 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
xrow_sense high ml_row miss_row vdd 0 ml_sense
xrow_load row_q row_q_n miss_row 0 high vdd 0 sg13g2_dlhr_1
cwire_row miss_row 0 {c_wire_miss}
croute_row miss_row 0 {c_route_miss15}
xrow0  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow1  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow2  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow3  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow4  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow5  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow6  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow7  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow8  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow9  0 0 high 0 0 ml_row vdd 0 cam_cell
xrow10 0 0 high 0 0 ml_row vdd 0 cam_cell
xrow11 0 0 high 0 0 ml_row vdd 0 cam_cell
xrow12 0 0 high 0 0 ml_row vdd 0 cam_cell
xrow13 0 0 high 0 0 ml_row vdd 0 cam_cell
xrow14 0 0 high 0 0 ml_row vdd 0 cam_cell
xrow15 0 0 high 0 0 ml_row vdd 0 cam_cell

* SEARCHLINES
* sl_en rises through the kit buffer that drives it in the sequencer, into
* all 16 drivers. Even bits search for 1 and odd bits for 0, so both lines
* of a pair are timed. Each line carries 16 cells as their port loads.
vsl_en sl_en_seq 0 pwl(0 0 2n 0 {2n+t_edge} {vdd})
xsl_en_stage sl_en sl_en_seq vdd 0 sg13g2_buf_4
cwire_sl_en sl_en 0 {c_wire_sl_en}
xsl0  high sl_en sl0  slb0  vdd 0 sl_driver
xsl1  0    sl_en sl1  slb1  vdd 0 sl_driver
xsl2  high sl_en sl2  slb2  vdd 0 sl_driver
xsl3  0    sl_en sl3  slb3  vdd 0 sl_driver
xsl4  high sl_en sl4  slb4  vdd 0 sl_driver
xsl5  0    sl_en sl5  slb5  vdd 0 sl_driver
xsl6  high sl_en sl6  slb6  vdd 0 sl_driver
xsl7  0    sl_en sl7  slb7  vdd 0 sl_driver
xsl8  high sl_en sl8  slb8  vdd 0 sl_driver
xsl9  0    sl_en sl9  slb9  vdd 0 sl_driver
xsl10 high sl_en sl10 slb10 vdd 0 sl_driver
xsl11 0    sl_en sl11 slb11 vdd 0 sl_driver
xsl12 high sl_en sl12 slb12 vdd 0 sl_driver
xsl13 0    sl_en sl13 slb13 vdd 0 sl_driver
xsl14 high sl_en sl14 slb14 vdd 0 sl_driver
xsl15 0    sl_en sl15 slb15 vdd 0 sl_driver
csl0  sl0  0 {16 * c_load_sl}
cslb0 slb0 0 {16 * c_load_slb}
csl1  sl1  0 {16 * c_load_sl}
cslb1 slb1 0 {16 * c_load_slb}
csl2  sl2  0 {16 * c_load_sl}
cslb2 slb2 0 {16 * c_load_slb}
csl3  sl3  0 {16 * c_load_sl}
cslb3 slb3 0 {16 * c_load_slb}
csl4  sl4  0 {16 * c_load_sl}
cslb4 slb4 0 {16 * c_load_slb}
csl5  sl5  0 {16 * c_load_sl}
cslb5 slb5 0 {16 * c_load_slb}
csl6  sl6  0 {16 * c_load_sl}
cslb6 slb6 0 {16 * c_load_slb}
csl7  sl7  0 {16 * c_load_sl}
cslb7 slb7 0 {16 * c_load_slb}
csl8  sl8  0 {16 * c_load_sl}
cslb8 slb8 0 {16 * c_load_slb}
csl9  sl9  0 {16 * c_load_sl}
cslb9 slb9 0 {16 * c_load_slb}
csl10  sl10  0 {16 * c_load_sl}
cslb10 slb10 0 {16 * c_load_slb}
csl11  sl11  0 {16 * c_load_sl}
cslb11 slb11 0 {16 * c_load_slb}
csl12  sl12  0 {16 * c_load_sl}
cslb12 slb12 0 {16 * c_load_slb}
csl13  sl13  0 {16 * c_load_sl}
cslb13 slb13 0 {16 * c_load_slb}
csl14  sl14  0 {16 * c_load_sl}
cslb14 slb14 0 {16 * c_load_slb}
csl15  sl15  0 {16 * c_load_sl}
cslb15 slb15 0 {16 * c_load_slb}

* WORDLINE
* wl_en rises through its kit buffer into all 16 drivers, with the address
* of entry 0 settled. Each wordline carries 16 cells as their port loads.
vwl_en wl_en_seq 0 pwl(0 0 2n 0 {2n+t_edge} {vdd})
xwl_en_stage wl_en wl_en_seq vdd 0 sg13g2_buf_4
cwire_wl_en wl_en 0 {c_wire_wl_en}
xwl0  high high wl_en wl0  vdd 0 wl_driver
xwl1  0    high wl_en wl1  vdd 0 wl_driver
xwl2  0    high wl_en wl2  vdd 0 wl_driver
xwl3  0    high wl_en wl3  vdd 0 wl_driver
xwl4  high 0    wl_en wl4  vdd 0 wl_driver
xwl5  0    0    wl_en wl5  vdd 0 wl_driver
xwl6  0    0    wl_en wl6  vdd 0 wl_driver
xwl7  0    0    wl_en wl7  vdd 0 wl_driver
xwl8  high 0    wl_en wl8  vdd 0 wl_driver
xwl9  0    0    wl_en wl9  vdd 0 wl_driver
xwl10 0    0    wl_en wl10 vdd 0 wl_driver
xwl11 0    0    wl_en wl11 vdd 0 wl_driver
xwl12 high 0    wl_en wl12 vdd 0 wl_driver
xwl13 0    0    wl_en wl13 vdd 0 wl_driver
xwl14 0    0    wl_en wl14 vdd 0 wl_driver
xwl15 0    0    wl_en wl15 vdd 0 wl_driver
cwl0 wl0 0 {16 * c_load_wl}

* PRECHARGE
* pre_n falls through its kit buffer into all 16 sense blocks. The line
* under test starts discharged with MISS high and carries 16 cells.
vpre_n pre_n_seq 0 pwl(0 {vdd} 2n {vdd} {2n+t_edge} 0)
xpre_n_stage pre_n pre_n_seq vdd 0 sg13g2_buf_2
cwire_pre_n pre_n 0 {c_wire_pre_n}
xpre0  pre_n ml_pre0  miss_pre0  vdd 0 ml_sense
xpre1  pre_n ml_pre1  miss_pre1  vdd 0 ml_sense
xpre2  pre_n ml_pre2  miss_pre2  vdd 0 ml_sense
xpre3  pre_n ml_pre3  miss_pre3  vdd 0 ml_sense
xpre4  pre_n ml_pre4  miss_pre4  vdd 0 ml_sense
xpre5  pre_n ml_pre5  miss_pre5  vdd 0 ml_sense
xpre6  pre_n ml_pre6  miss_pre6  vdd 0 ml_sense
xpre7  pre_n ml_pre7  miss_pre7  vdd 0 ml_sense
xpre8  pre_n ml_pre8  miss_pre8  vdd 0 ml_sense
xpre9  pre_n ml_pre9  miss_pre9  vdd 0 ml_sense
xpre10 pre_n ml_pre10 miss_pre10 vdd 0 ml_sense
xpre11 pre_n ml_pre11 miss_pre11 vdd 0 ml_sense
xpre12 pre_n ml_pre12 miss_pre12 vdd 0 ml_sense
xpre13 pre_n ml_pre13 miss_pre13 vdd 0 ml_sense
xpre14 pre_n ml_pre14 miss_pre14 vdd 0 ml_sense
xpre15 pre_n ml_pre15 miss_pre15 vdd 0 ml_sense
xpre_load pre_q pre_q_n miss_pre0 0 high vdd 0 sg13g2_dlhr_1
cwire_pre miss_pre0 0 {c_wire_miss}
croute_pre miss_pre0 0 {c_route_miss15}
cml_pre0 ml_pre0 0 {16 * c_load_ml}
.ic v(ml_pre0)=0 v(miss_pre0)={vdd}

* WRITE
* A column writes 1 into a cell holding 0 through its write driver, with
* the word and WE settled before WL rises. The second column holds AST high
* from the start, so its low bitline is under-driven when WL rises. Each
* column carries 15 more cells as their port loads.
vwrite_wl wl_write_seq 0 pwl(0 0 3n 0 {3n+t_edge} {vdd})
vast ast_on 0 pwl(0 0 1n 0 {1n+t_edge} {vdd})
xwrite_wl_stage wl_write wl_write_seq vdd 0 sg13g2_buf_4
cwire_write_wl wl_write 0 {c_wire_wl_en}
xwrite_wl high high wl_write wl_write_line vdd 0 wl_driver
cwrite_wl wl_write_line 0 {14 * c_load_wl}
xwrite_driver high high 0 bl_write blb_write vdd 0 write_driver
xwrite_cell bl_write blb_write wl_write_line 0 0 high vdd 0 cam_cell
cwrite_bl bl_write 0 {15 * c_load_bl}
cwrite_blb blb_write 0 {15 * c_load_blb}
xboost_driver high high ast_on bl_boost blb_boost vdd 0 write_driver
xboost_cell bl_boost blb_boost wl_write_line 0 0 high vdd 0 cam_cell
cboost_bl bl_boost 0 {15 * c_load_bl}
cboost_blb blb_boost 0 {15 * c_load_blb}
.ic v(xwrite_cell.q)=0 v(xwrite_cell.qb)={vdd} v(xboost_cell.q)=0 v(xboost_cell.qb)={vdd}

* The operating point fails at ss, -40 C, 0.9 V and leaves latches
* unsettled, so the run starts from the .ic states.
.tran 10p {2n+t_slow} uic

.control
* One thread a run: ngspice starts two for the device models unless told,
* and the benches already run side by side on every core.
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata blocks_slow.txt v(ml_sense) v(miss_sense) i(vml_sense) v(ml_a) i(vml_a) v(ml_b) i(vml_b)
wrdata blocks_fast.txt v(ml_row) v(miss_row) i(vml_row) v(sl_en) v(sl0) v(slb1) v(wl_en_seq) v(wl0) v(pre_n_seq) v(miss_pre0) v(wl_write_seq) v(wl_write_line) v(xwrite_cell.q) v(xwrite_cell.qb) v(xboost_cell.q) v(xboost_cell.qb) v(bl_boost) v(blb_boost)
rusage all
.endc
