* Macro on its pins, driven by the bench master
* The deck sets vdd and fast, and names the master's image on its
* tobra_tag_master model line. The pin buffers and loads run from a bench
* supply of their own, so i(vdd) is the macro's current alone.

* SUPPLIES AND RANGE
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange range_source 0 {fast * vdd}
rrange range_source range 1k

* MACRO
xmacro clk rst_n range req write addr0 addr1 addr2 addr3 data0 data1 data2 data3 data4 data5 data6
+ data7 data8 data9 data10 data11 data12 data13 data14 data15 ready match0 match1 match2 match3
+ match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 valid
+ vdd 0 tobra_tag

* MASTER
* Port order follows tobra_tag_pins, most significant bit first within
* each Verilog port, as the ivlng shim maps them.
amaster [ dig_match15 dig_match14 dig_match13 dig_match12 dig_match11 dig_match10 dig_match9
+ dig_match8 dig_match7 dig_match6 dig_match5 dig_match4 dig_match3 dig_match2 dig_match1 dig_match0
+ dig_valid dig_ready ]
+ [ dig_clk dig_rst_n dig_req dig_write dig_addr3 dig_addr2 dig_addr1 dig_addr0 dig_data15
+ dig_data14 dig_data13 dig_data12 dig_data11 dig_data10 dig_data9 dig_data8 dig_data7 dig_data6
+ dig_data5 dig_data4 dig_data3 dig_data2 dig_data1 dig_data0 dig_step1 dig_step0 dig_done dig_err7
+ dig_err6 dig_err5 dig_err4 dig_err3 dig_err2 dig_err1 dig_err0 ]
+ tobra_tag_master

* BRIDGE MODELS
* Every delay and ramp is set here, since the XSPICE defaults are 1 ns.
.model pin_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pin_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* INPUT PINS
ain_dac [ dig_clk dig_rst_n dig_req dig_write dig_addr0 dig_addr1 dig_addr2 dig_addr3 dig_data0
+ dig_data1 dig_data2 dig_data3 dig_data4 dig_data5 dig_data6 dig_data7 dig_data8 dig_data9
+ dig_data10 dig_data11 dig_data12 dig_data13 dig_data14 dig_data15 ]
+ [ clk_bench rst_n_bench req_bench write_bench addr0_bench addr1_bench addr2_bench addr3_bench
+ data0_bench data1_bench data2_bench data3_bench data4_bench data5_bench data6_bench data7_bench
+ data8_bench data9_bench data10_bench data11_bench data12_bench data13_bench data14_bench
+ data15_bench ]
+ pin_dac
xclk_driver clk clk_bench vbench 0 sg13g2_buf_1
xrst_n_driver rst_n rst_n_bench vbench 0 sg13g2_buf_1
xreq_driver req req_bench vbench 0 sg13g2_buf_1
xwrite_driver write write_bench vbench 0 sg13g2_buf_1
xaddr0_driver addr0 addr0_bench vbench 0 sg13g2_buf_1
xaddr1_driver addr1 addr1_bench vbench 0 sg13g2_buf_1
xaddr2_driver addr2 addr2_bench vbench 0 sg13g2_buf_1
xaddr3_driver addr3 addr3_bench vbench 0 sg13g2_buf_1
xdata0_driver data0 data0_bench vbench 0 sg13g2_buf_1
xdata1_driver data1 data1_bench vbench 0 sg13g2_buf_1
xdata2_driver data2 data2_bench vbench 0 sg13g2_buf_1
xdata3_driver data3 data3_bench vbench 0 sg13g2_buf_1
xdata4_driver data4 data4_bench vbench 0 sg13g2_buf_1
xdata5_driver data5 data5_bench vbench 0 sg13g2_buf_1
xdata6_driver data6 data6_bench vbench 0 sg13g2_buf_1
xdata7_driver data7 data7_bench vbench 0 sg13g2_buf_1
xdata8_driver data8 data8_bench vbench 0 sg13g2_buf_1
xdata9_driver data9 data9_bench vbench 0 sg13g2_buf_1
xdata10_driver data10 data10_bench vbench 0 sg13g2_buf_1
xdata11_driver data11 data11_bench vbench 0 sg13g2_buf_1
xdata12_driver data12 data12_bench vbench 0 sg13g2_buf_1
xdata13_driver data13 data13_bench vbench 0 sg13g2_buf_1
xdata14_driver data14 data14_bench vbench 0 sg13g2_buf_1
xdata15_driver data15 data15_bench vbench 0 sg13g2_buf_1

* OUTPUT PINS
xmatch0_load match0_seen match0 vbench 0 sg13g2_buf_1
xmatch1_load match1_seen match1 vbench 0 sg13g2_buf_1
xmatch2_load match2_seen match2 vbench 0 sg13g2_buf_1
xmatch3_load match3_seen match3 vbench 0 sg13g2_buf_1
xmatch4_load match4_seen match4 vbench 0 sg13g2_buf_1
xmatch5_load match5_seen match5 vbench 0 sg13g2_buf_1
xmatch6_load match6_seen match6 vbench 0 sg13g2_buf_1
xmatch7_load match7_seen match7 vbench 0 sg13g2_buf_1
xmatch8_load match8_seen match8 vbench 0 sg13g2_buf_1
xmatch9_load match9_seen match9 vbench 0 sg13g2_buf_1
xmatch10_load match10_seen match10 vbench 0 sg13g2_buf_1
xmatch11_load match11_seen match11 vbench 0 sg13g2_buf_1
xmatch12_load match12_seen match12 vbench 0 sg13g2_buf_1
xmatch13_load match13_seen match13 vbench 0 sg13g2_buf_1
xmatch14_load match14_seen match14 vbench 0 sg13g2_buf_1
xmatch15_load match15_seen match15 vbench 0 sg13g2_buf_1
xvalid_load valid_seen valid vbench 0 sg13g2_buf_1
xready_load ready_seen ready vbench 0 sg13g2_buf_1
aout_adc [ match0_seen match1_seen match2_seen match3_seen match4_seen match5_seen match6_seen
+ match7_seen match8_seen match9_seen match10_seen match11_seen match12_seen match13_seen
+ match14_seen match15_seen valid_seen ready_seen ]
+ [ dig_match0 dig_match1 dig_match2 dig_match3 dig_match4 dig_match5 dig_match6 dig_match7
+ dig_match8 dig_match9 dig_match10 dig_match11 dig_match12 dig_match13 dig_match14 dig_match15
+ dig_valid dig_ready ]
+ pin_adc

* PROBES
aprobe_dac [ dig_step0 dig_step1 dig_done dig_err0 dig_err1 dig_err2 dig_err3 dig_err4 dig_err5
+ dig_err6 dig_err7 ]
+ [ step0 step1 done err0 err1 err2 err3 err4 err5 err6 err7 ]
+ pin_dac
