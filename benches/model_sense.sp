* Body of the sense deck of the model bench
* The including deck gives v_trip, the sense trip that the block deck
* finds (sense_levels.inc), the cell port loads, the core's wire loads, the
* kit's stdcells and the routed wire of entry 15's miss.
.param t_edge=50p
vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* ONE-BIT MISSES
* Two rows storing 0x0F0F are searched for 0x0F0E at 100 ns, one after 10 ns
* of precharge and one after 100 ns. Each searchline carries 14 more cells as
* their port loads, and each MISS the data pin of a closed MATCH latch and
* the routed wire of entry 15. All 16 searchline drivers switch, so that
* their lines kick ML over VDD as in a search. The 15 matching cells of a row
* reach ML through a source of their own, which takes the charge they give
* the line.
vpre_short pre_short_seq 0 pwl(0 {vdd} 90n {vdd} {90n+t_edge} 0 98n 0 {98n+t_edge} {vdd})
vpre_long  pre_long_seq  0 pwl(0 0 98n 0 {98n+t_edge} {vdd})
xpre_short_stage pre_short pre_short_seq vdd 0 sg13g2_buf_2
xpre_long_stage  pre_long  pre_long_seq  vdd 0 sg13g2_buf_2
cwire_pre_short pre_short 0 {c_wire_pre_n}
cwire_pre_long  pre_long  0 {c_wire_pre_n}
xsense_short pre_short ml_short miss_short vdd 0 ml_sense
xsense_long  pre_long  ml_long  miss_long  vdd 0 ml_sense
xload_short short_q short_q_n miss_short 0 high vdd 0 sg13g2_dlhr_1
xload_long  long_q  long_q_n  miss_long  0 high vdd 0 sg13g2_dlhr_1
cwire_short miss_short 0 {c_wire_miss}
cwire_long  miss_long  0 {c_wire_miss}
croute_short miss_short 0 {c_route_miss15}
croute_long  miss_long  0 {c_route_miss15}
vmatch_short ml_short matching_short 0
vmatch_long  ml_long  matching_long  0

vsl_en sl_en_seq 0 pwl(0 0 100n 0 {100n+t_edge} {vdd})
xsl_en_stage sl_en sl_en_seq vdd 0 sg13g2_buf_4
cwire_sl_en sl_en 0 {c_wire_sl_en}
xsl0  0    sl_en sl0  slb0  vdd 0 sl_driver
xsl1  high sl_en sl1  slb1  vdd 0 sl_driver
xsl2  high sl_en sl2  slb2  vdd 0 sl_driver
xsl3  high sl_en sl3  slb3  vdd 0 sl_driver
xsl4  0    sl_en sl4  slb4  vdd 0 sl_driver
xsl5  0    sl_en sl5  slb5  vdd 0 sl_driver
xsl6  0    sl_en sl6  slb6  vdd 0 sl_driver
xsl7  0    sl_en sl7  slb7  vdd 0 sl_driver
xsl8  high sl_en sl8  slb8  vdd 0 sl_driver
xsl9  high sl_en sl9  slb9  vdd 0 sl_driver
xsl10 high sl_en sl10 slb10 vdd 0 sl_driver
xsl11 high sl_en sl11 slb11 vdd 0 sl_driver
xsl12 0    sl_en sl12 slb12 vdd 0 sl_driver
xsl13 0    sl_en sl13 slb13 vdd 0 sl_driver
xsl14 0    sl_en sl14 slb14 vdd 0 sl_driver
xsl15 0    sl_en sl15 slb15 vdd 0 sl_driver
xshort0  0 0 0 sl0  slb0  ml_short vdd 0 cam_cell
xshort1  0 0 0 sl1  slb1  matching_short vdd 0 cam_cell
xshort2  0 0 0 sl2  slb2  matching_short vdd 0 cam_cell
xshort3  0 0 0 sl3  slb3  matching_short vdd 0 cam_cell
xshort4  0 0 0 sl4  slb4  matching_short vdd 0 cam_cell
xshort5  0 0 0 sl5  slb5  matching_short vdd 0 cam_cell
xshort6  0 0 0 sl6  slb6  matching_short vdd 0 cam_cell
xshort7  0 0 0 sl7  slb7  matching_short vdd 0 cam_cell
xshort8  0 0 0 sl8  slb8  matching_short vdd 0 cam_cell
xshort9  0 0 0 sl9  slb9  matching_short vdd 0 cam_cell
xshort10 0 0 0 sl10 slb10 matching_short vdd 0 cam_cell
xshort11 0 0 0 sl11 slb11 matching_short vdd 0 cam_cell
xshort12 0 0 0 sl12 slb12 matching_short vdd 0 cam_cell
xshort13 0 0 0 sl13 slb13 matching_short vdd 0 cam_cell
xshort14 0 0 0 sl14 slb14 matching_short vdd 0 cam_cell
xshort15 0 0 0 sl15 slb15 matching_short vdd 0 cam_cell
xlong0  0 0 0 sl0  slb0  ml_long vdd 0 cam_cell
xlong1  0 0 0 sl1  slb1  matching_long vdd 0 cam_cell
xlong2  0 0 0 sl2  slb2  matching_long vdd 0 cam_cell
xlong3  0 0 0 sl3  slb3  matching_long vdd 0 cam_cell
xlong4  0 0 0 sl4  slb4  matching_long vdd 0 cam_cell
xlong5  0 0 0 sl5  slb5  matching_long vdd 0 cam_cell
xlong6  0 0 0 sl6  slb6  matching_long vdd 0 cam_cell
xlong7  0 0 0 sl7  slb7  matching_long vdd 0 cam_cell
xlong8  0 0 0 sl8  slb8  matching_long vdd 0 cam_cell
xlong9  0 0 0 sl9  slb9  matching_long vdd 0 cam_cell
xlong10 0 0 0 sl10 slb10 matching_long vdd 0 cam_cell
xlong11 0 0 0 sl11 slb11 matching_long vdd 0 cam_cell
xlong12 0 0 0 sl12 slb12 matching_long vdd 0 cam_cell
xlong13 0 0 0 sl13 slb13 matching_long vdd 0 cam_cell
xlong14 0 0 0 sl14 slb14 matching_long vdd 0 cam_cell
xlong15 0 0 0 sl15 slb15 matching_long vdd 0 cam_cell
.ic v(xshort0.q)={vdd} v(xshort0.qb)=0 v(xshort1.q)={vdd} v(xshort1.qb)=0 v(xshort2.q)={vdd} v(xshort2.qb)=0 v(xshort3.q)={vdd} v(xshort3.qb)=0
.ic v(xshort4.q)=0 v(xshort4.qb)={vdd} v(xshort5.q)=0 v(xshort5.qb)={vdd} v(xshort6.q)=0 v(xshort6.qb)={vdd} v(xshort7.q)=0 v(xshort7.qb)={vdd}
.ic v(xshort8.q)={vdd} v(xshort8.qb)=0 v(xshort9.q)={vdd} v(xshort9.qb)=0 v(xshort10.q)={vdd} v(xshort10.qb)=0 v(xshort11.q)={vdd} v(xshort11.qb)=0
.ic v(xshort12.q)=0 v(xshort12.qb)={vdd} v(xshort13.q)=0 v(xshort13.qb)={vdd} v(xshort14.q)=0 v(xshort14.qb)={vdd} v(xshort15.q)=0 v(xshort15.qb)={vdd}
.ic v(xlong0.q)={vdd} v(xlong0.qb)=0 v(xlong1.q)={vdd} v(xlong1.qb)=0 v(xlong2.q)={vdd} v(xlong2.qb)=0 v(xlong3.q)={vdd} v(xlong3.qb)=0
.ic v(xlong4.q)=0 v(xlong4.qb)={vdd} v(xlong5.q)=0 v(xlong5.qb)={vdd} v(xlong6.q)=0 v(xlong6.qb)={vdd} v(xlong7.q)=0 v(xlong7.qb)={vdd}
.ic v(xlong8.q)={vdd} v(xlong8.qb)=0 v(xlong9.q)={vdd} v(xlong9.qb)=0 v(xlong10.q)={vdd} v(xlong10.qb)=0 v(xlong11.q)={vdd} v(xlong11.qb)=0
.ic v(xlong12.q)=0 v(xlong12.qb)={vdd} v(xlong13.q)=0 v(xlong13.qb)={vdd} v(xlong14.q)=0 v(xlong14.qb)={vdd} v(xlong15.q)=0 v(xlong15.qb)={vdd}
csl0   sl0   0 {14 * c_load_sl}
cslb0  slb0  0 {14 * c_load_slb}
csl1   sl1   0 {14 * c_load_sl}
cslb1  slb1  0 {14 * c_load_slb}
csl2   sl2   0 {14 * c_load_sl}
cslb2  slb2  0 {14 * c_load_slb}
csl3   sl3   0 {14 * c_load_sl}
cslb3  slb3  0 {14 * c_load_slb}
csl4   sl4   0 {14 * c_load_sl}
cslb4  slb4  0 {14 * c_load_slb}
csl5   sl5   0 {14 * c_load_sl}
cslb5  slb5  0 {14 * c_load_slb}
csl6   sl6   0 {14 * c_load_sl}
cslb6  slb6  0 {14 * c_load_slb}
csl7   sl7   0 {14 * c_load_sl}
cslb7  slb7  0 {14 * c_load_slb}
csl8   sl8   0 {14 * c_load_sl}
cslb8  slb8  0 {14 * c_load_slb}
csl9   sl9   0 {14 * c_load_sl}
cslb9  slb9  0 {14 * c_load_slb}
csl10  sl10  0 {14 * c_load_sl}
cslb10 slb10 0 {14 * c_load_slb}
csl11  sl11  0 {14 * c_load_sl}
cslb11 slb11 0 {14 * c_load_slb}
csl12  sl12  0 {14 * c_load_sl}
cslb12 slb12 0 {14 * c_load_slb}
csl13  sl13  0 {14 * c_load_sl}
cslb13 slb13 0 {14 * c_load_slb}
csl14  sl14  0 {14 * c_load_sl}
cslb14 slb14 0 {14 * c_load_slb}
csl15  sl15  0 {14 * c_load_sl}
cslb15 slb15 0 {14 * c_load_slb}

* LINE
* The same 15 cells as a line alone. The wordline is high and both bitlines
* low, so neither data device conducts.
vml_line ml_line 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
xline1  0 0 high 0 0 ml_line vdd 0 cam_cell
xline2  0 0 high 0 0 ml_line vdd 0 cam_cell
xline3  0 0 high 0 0 ml_line vdd 0 cam_cell
xline4  0 0 high 0 0 ml_line vdd 0 cam_cell
xline5  0 0 high 0 0 ml_line vdd 0 cam_cell
xline6  0 0 high 0 0 ml_line vdd 0 cam_cell
xline7  0 0 high 0 0 ml_line vdd 0 cam_cell
xline8  0 0 high 0 0 ml_line vdd 0 cam_cell
xline9  0 0 high 0 0 ml_line vdd 0 cam_cell
xline10 0 0 high 0 0 ml_line vdd 0 cam_cell
xline11 0 0 high 0 0 ml_line vdd 0 cam_cell
xline12 0 0 high 0 0 ml_line vdd 0 cam_cell
xline13 0 0 high 0 0 ml_line vdd 0 cam_cell
xline14 0 0 high 0 0 ml_line vdd 0 cam_cell
xline15 0 0 high 0 0 ml_line vdd 0 cam_cell

* Every node starts at ground, as after a discharge.
.tran 5p 103n 0 20p uic

.control
* One thread a run: ngspice starts two for the device models unless told,
* and the benches already run side by side on every core.
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata sense_short.txt v(ml_short) v(miss_short) i(vmatch_short) v(sl_en) v(slb0)
wrdata sense_long.txt v(ml_long) v(miss_long) i(vmatch_long) v(sl_en) v(slb0)
wrdata sense_line.txt v(ml_line) i(vml_line)
rusage all
.endc
