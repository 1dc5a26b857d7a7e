* Body of the timing-path deck of the search bench
* The including deck gives the core's wire loads (c_wire_*), the cell port
* loads (c_load_*), the kit's stdcells and the routed timing path
* (tobra_tag_timing), and sets setup_start and setup_step. CLK has rising
* edges at odd nanoseconds, as in the critical-path search.
.param t_edge=50p
.param half={vdd/2}

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* CLOCK AND RESET
* CLK reaches the path through the clock-tree leaf of the search deck.
vclock clk_leaf 0 pulse(0 {vdd} {1n-t_edge/2} {t_edge} {t_edge} {1n-t_edge} 2n)
xclk_leaf clk clk_leaf vdd 0 sg13g2_buf_8
* Reset is released well before the first sl_en edge, because its buffer
* takes over 1 ns to lift the reset net at sf_cold, 0.9 V.
vreset rst_n_seq 0 pwl(0 0 0.5n 0 {0.5n+t_edge} {vdd})
xrst_n_stage rst_n rst_n_seq vdd 0 sg13g2_buf_1

* NEXT STATES
* sl_en rises at the edge of 3 ns and falls at 5 ns. The strobe is high
* from 5 to 7 ns and from 9 to 11 ns, so VALID rises at 7 and 11 ns and
* the MATCH latches are open from 6 to 7 ns and from 10 to 11 ns.
vsl_en_next sl_en_next_seq 0 pwl(0 0 2n 0 {2n+t_edge} {vdd} 4n {vdd} {4n+t_edge} 0)
xsl_en_next_stage sl_en_next sl_en_next_seq vdd 0 sg13g2_buf_1
vstrobe_next strobe_next_seq 0 pwl(0 0 4n 0 {4n+t_edge} {vdd} 6n {vdd} {6n+t_edge} 0
+ 8n 0 {8n+t_edge} {vdd} 10n {vdd} {10n+t_edge} 0)
xstrobe_next_stage strobe_next strobe_next_seq vdd 0 sg13g2_buf_1

* MISS
* In the first window miss14 is high before the latches open and miss15
* rises while they are open. Before the second window every miss falls,
* and then each rises at its own offset from the closing clock edge of
* 11 ns, setup_start plus setup_step for each entry, so that the latches
* tell how late a miss may come.
vmiss14 miss14_seq 0 pwl(0 0 4n 0 {4n+t_edge} {vdd} 8n {vdd} {8n+t_edge} 0
+ {11n+setup_start+14*setup_step} 0 {11n+setup_start+14*setup_step+t_edge} {vdd})
vmiss15 miss15_seq 0 pwl(0 0 6.5n 0 {6.5n+t_edge} {vdd} 8n {vdd} {8n+t_edge} 0
+ {11n+setup_start+15*setup_step} 0 {11n+setup_start+15*setup_step+t_edge} {vdd})
vmiss0  miss0_seq  0 pwl(0 0 {11n+setup_start+0*setup_step}  0 {11n+setup_start+0*setup_step+t_edge}  {vdd})
vmiss1  miss1_seq  0 pwl(0 0 {11n+setup_start+1*setup_step}  0 {11n+setup_start+1*setup_step+t_edge}  {vdd})
vmiss2  miss2_seq  0 pwl(0 0 {11n+setup_start+2*setup_step}  0 {11n+setup_start+2*setup_step+t_edge}  {vdd})
vmiss3  miss3_seq  0 pwl(0 0 {11n+setup_start+3*setup_step}  0 {11n+setup_start+3*setup_step+t_edge}  {vdd})
vmiss4  miss4_seq  0 pwl(0 0 {11n+setup_start+4*setup_step}  0 {11n+setup_start+4*setup_step+t_edge}  {vdd})
vmiss5  miss5_seq  0 pwl(0 0 {11n+setup_start+5*setup_step}  0 {11n+setup_start+5*setup_step+t_edge}  {vdd})
vmiss6  miss6_seq  0 pwl(0 0 {11n+setup_start+6*setup_step}  0 {11n+setup_start+6*setup_step+t_edge}  {vdd})
vmiss7  miss7_seq  0 pwl(0 0 {11n+setup_start+7*setup_step}  0 {11n+setup_start+7*setup_step+t_edge}  {vdd})
vmiss8  miss8_seq  0 pwl(0 0 {11n+setup_start+8*setup_step}  0 {11n+setup_start+8*setup_step+t_edge}  {vdd})
vmiss9  miss9_seq  0 pwl(0 0 {11n+setup_start+9*setup_step}  0 {11n+setup_start+9*setup_step+t_edge}  {vdd})
vmiss10 miss10_seq 0 pwl(0 0 {11n+setup_start+10*setup_step} 0 {11n+setup_start+10*setup_step+t_edge} {vdd})
vmiss11 miss11_seq 0 pwl(0 0 {11n+setup_start+11*setup_step} 0 {11n+setup_start+11*setup_step+t_edge} {vdd})
vmiss12 miss12_seq 0 pwl(0 0 {11n+setup_start+12*setup_step} 0 {11n+setup_start+12*setup_step+t_edge} {vdd})
vmiss13 miss13_seq 0 pwl(0 0 {11n+setup_start+13*setup_step} 0 {11n+setup_start+13*setup_step+t_edge} {vdd})

* Each miss comes through a kit stage, for an edge as steep as a sense
* output gives.
xmiss0_stage  miss0  miss0_seq  vdd 0 sg13g2_buf_1
xmiss1_stage  miss1  miss1_seq  vdd 0 sg13g2_buf_1
xmiss2_stage  miss2  miss2_seq  vdd 0 sg13g2_buf_1
xmiss3_stage  miss3  miss3_seq  vdd 0 sg13g2_buf_1
xmiss4_stage  miss4  miss4_seq  vdd 0 sg13g2_buf_1
xmiss5_stage  miss5  miss5_seq  vdd 0 sg13g2_buf_1
xmiss6_stage  miss6  miss6_seq  vdd 0 sg13g2_buf_1
xmiss7_stage  miss7  miss7_seq  vdd 0 sg13g2_buf_1
xmiss8_stage  miss8  miss8_seq  vdd 0 sg13g2_buf_1
xmiss9_stage  miss9  miss9_seq  vdd 0 sg13g2_buf_1
xmiss10_stage miss10 miss10_seq vdd 0 sg13g2_buf_1
xmiss11_stage miss11 miss11_seq vdd 0 sg13g2_buf_1
xmiss12_stage miss12 miss12_seq vdd 0 sg13g2_buf_1
xmiss13_stage miss13 miss13_seq vdd 0 sg13g2_buf_1
xmiss14_stage miss14 miss14_seq vdd 0 sg13g2_buf_1
xmiss15_stage miss15 miss15_seq vdd 0 sg13g2_buf_1

* TIMING PATH
xtiming clk rst_n miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 miss8 miss9 miss10 miss11
+ miss12 miss13 miss14 miss15 sl_en_next strobe_next sl_en valid match0 match1 match2 match3 match4
+ match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 match_gate
+ vdd 0 tobra_tag_timing

* LOADS
* sl_en drives the 16 searchline drivers over the core's wire, with even
* bits searching for 1 and odd bits for 0. VALID and MATCH carry the input
* of a kit buffer, as in the critical-path search.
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
csl1  slb1 0 {16 * c_load_slb}
csl2  sl2  0 {16 * c_load_sl}
csl3  slb3 0 {16 * c_load_slb}
csl4  sl4  0 {16 * c_load_sl}
csl5  slb5 0 {16 * c_load_slb}
csl6  sl6  0 {16 * c_load_sl}
csl7  slb7 0 {16 * c_load_slb}
csl8  sl8  0 {16 * c_load_sl}
csl9  slb9 0 {16 * c_load_slb}
csl10 sl10 0 {16 * c_load_sl}
csl11 slb11 0 {16 * c_load_slb}
csl12 sl12 0 {16 * c_load_sl}
csl13 slb13 0 {16 * c_load_slb}
csl14 sl14 0 {16 * c_load_sl}
csl15 slb15 0 {16 * c_load_slb}
xvalid_load valid_seen valid vdd 0 sg13g2_buf_1
xmatch0_load  match0_seen  match0  vdd 0 sg13g2_buf_1
xmatch1_load  match1_seen  match1  vdd 0 sg13g2_buf_1
xmatch2_load  match2_seen  match2  vdd 0 sg13g2_buf_1
xmatch3_load  match3_seen  match3  vdd 0 sg13g2_buf_1
xmatch4_load  match4_seen  match4  vdd 0 sg13g2_buf_1
xmatch5_load  match5_seen  match5  vdd 0 sg13g2_buf_1
xmatch6_load  match6_seen  match6  vdd 0 sg13g2_buf_1
xmatch7_load  match7_seen  match7  vdd 0 sg13g2_buf_1
xmatch8_load  match8_seen  match8  vdd 0 sg13g2_buf_1
xmatch9_load  match9_seen  match9  vdd 0 sg13g2_buf_1
xmatch10_load match10_seen match10 vdd 0 sg13g2_buf_1
xmatch11_load match11_seen match11 vdd 0 sg13g2_buf_1
xmatch12_load match12_seen match12 vdd 0 sg13g2_buf_1
xmatch13_load match13_seen match13 vdd 0 sg13g2_buf_1
xmatch14_load match14_seen match14 vdd 0 sg13g2_buf_1
xmatch15_load match15_seen match15 vdd 0 sg13g2_buf_1

* The flops and latches start from their reset. The latches settle 1.5 ns
* after the closing edge of 11 ns, which is late by the gate's own delay.
.tran 20p 14n

.control
* One thread a run: ngspice starts two for the device models unless told,
* and the benches already run side by side on every core.
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(clk_leaf) v(clk) v(sl_en) v(valid) v(match_gate) v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7) v(miss8) v(miss9) v(miss10) v(miss11) v(miss12) v(miss13) v(miss14) v(miss15) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
rusage all
.endc
