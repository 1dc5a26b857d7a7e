* Body of the worst one-bit-miss decks
vdd vdd 0 {vdd}

* CORE
xcore row_low0 row_low1 row_low2 row_low3 row_high0 row_high1 row_high2 row_high3 wl_en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sl_en pre_n we ast
+ miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 miss8 miss9 miss10 miss11 miss12 miss13 miss14 miss15
+ vdd 0 cam_critical

* IDLE CONTROLS
* No write runs, so the address, wordline, write and assist stages rest low.
vrow_low0 row_low0_seq 0 0
vrow_low1 row_low1_seq 0 0
vrow_low2 row_low2_seq 0 0
vrow_low3 row_low3_seq 0 0
vrow_high0 row_high0_seq 0 0
vrow_high1 row_high1_seq 0 0
vrow_high2 row_high2_seq 0 0
vrow_high3 row_high3_seq 0 0
vwl_en wl_en_seq 0 0
vwe we_seq 0 0
vast ast_seq 0 0
vvalid valid_seq 0 0
vmatch15 match15_seq 0 0

* MISS INPUTS
* Each sense output carries the kit cell that reads it in the search bench.
xmiss_buf0 missin0 miss0 vdd 0 sg13g2_buf_1
xmiss_buf1 missin1 miss1 vdd 0 sg13g2_buf_1
xmiss_buf2 missin2 miss2 vdd 0 sg13g2_buf_1
xmiss_buf3 missin3 miss3 vdd 0 sg13g2_buf_1
xmiss_buf4 missin4 miss4 vdd 0 sg13g2_buf_1
xmiss_buf5 missin5 miss5 vdd 0 sg13g2_buf_1
xmiss_buf6 missin6 miss6 vdd 0 sg13g2_buf_1
xmiss_buf7 missin7 miss7 vdd 0 sg13g2_buf_1
xmiss_buf8 missin8 miss8 vdd 0 sg13g2_buf_1
xmiss_buf9 missin9 miss9 vdd 0 sg13g2_buf_1
xmiss_buf10 missin10 miss10 vdd 0 sg13g2_buf_1
xmiss_buf11 missin11 miss11 vdd 0 sg13g2_buf_1
xmiss_buf12 missin12 miss12 vdd 0 sg13g2_buf_1
xmiss_buf13 missin13 miss13 vdd 0 sg13g2_buf_1
xmiss_buf14 missin14 miss14 vdd 0 sg13g2_buf_1
xmiss_buf15 missin15 miss15 vdd 0 sg13g2_buf_1

.save v(miss0) v(miss1) v(miss14) v(miss15) v(xcore.ml15) v(xcore.ml14)
.save v(xcore.xcell_15_1.n_q) v(xcore.xcell_15_1.n_qb) v(xcore.xcell_15_2.n_q) v(xcore.xcell_15_2.n_qb)
.save v(xcore.sl0) v(xcore.sl1) v(xcore.sl2) v(xcore.sl3) v(xcore.sl4) v(xcore.sl5) v(xcore.sl6) v(xcore.sl7) v(xcore.sl8) v(xcore.sl9) v(xcore.sl10) v(xcore.sl11) v(xcore.sl12) v(xcore.sl13) v(xcore.sl14) v(xcore.sl15)
.save v(xcore.slb0) v(xcore.slb1) v(xcore.slb2) v(xcore.slb3) v(xcore.slb4) v(xcore.slb5) v(xcore.slb6) v(xcore.slb7) v(xcore.slb8) v(xcore.slb9) v(xcore.slb10) v(xcore.slb11) v(xcore.slb12) v(xcore.slb13) v(xcore.slb14) v(xcore.slb15)

* The delays compared here differ by a few percent, so the step is held to
* 20 ps rather than left to the error control alone.
.tran 20p {tstop}

.control
* One thread a run: ngspice starts two for the device models unless told,
* and the benches already run side by side on every core.
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(miss0) v(miss1) v(miss14) v(miss15) v(xcore.ml15) v(xcore.ml14) v(xcore.xcell_15_1.n_q) v(xcore.xcell_15_1.n_qb) v(xcore.xcell_15_2.n_q) v(xcore.xcell_15_2.n_qb) v(xcore.sl0) v(xcore.sl1) v(xcore.sl2) v(xcore.sl3) v(xcore.sl4) v(xcore.sl5) v(xcore.sl6) v(xcore.sl7) v(xcore.sl8) v(xcore.sl9) v(xcore.sl10) v(xcore.sl11) v(xcore.sl12) v(xcore.sl13) v(xcore.sl14) v(xcore.sl15) v(xcore.slb0) v(xcore.slb1) v(xcore.slb2) v(xcore.slb3) v(xcore.slb4) v(xcore.slb5) v(xcore.slb6) v(xcore.slb7) v(xcore.slb8) v(xcore.slb9) v(xcore.slb10) v(xcore.slb11) v(xcore.slb12) v(xcore.slb13) v(xcore.slb14) v(xcore.slb15)
rusage all
.endc
