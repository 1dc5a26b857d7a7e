* SEQUENCER
* Port order follows tobra_tag_rtl, most significant bit first within
* each Verilog port, as the ivlng shim maps them. The deck's model line
* sets delay=250p, the CosimDelay that tobra_tag_rtl takes off every
* output. With the default of 1 ns every edge would reach the core 0.75 ns
* late.
aseq [ dig_match15 dig_match14 dig_match13 dig_match12 dig_match11 dig_match10 dig_match9
+ dig_match8 dig_match7 dig_match6 dig_match5 dig_match4 dig_match3 dig_match2 dig_match1 dig_match0
+ dig_valid dig_range dig_slow ]
+ [ dig_row_low3 dig_row_low2 dig_row_low1 dig_row_low0 dig_row_high3 dig_row_high2 dig_row_high1
+ dig_row_high0 dig_wl_en dig_d15 dig_d14 dig_d13 dig_d12 dig_d11 dig_d10 dig_d9 dig_d8 dig_d7
+ dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0 dig_pre_n dig_we dig_ast dig_sl_en_next
+ dig_strobe_next dig_rst_n dig_clk dig_step1 dig_step0 dig_done dig_err7 dig_err6 dig_err5 dig_err4
+ dig_err3 dig_err2 dig_err1 dig_err0 ]
+ tobra_tag_seq

* BRIDGE MODELS
* Every delay and ramp is set here, since the XSPICE defaults are 1 ns.
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* RANGE AND SUPPLY FLAG
xrange_buf range_in range_pin vdd 0 sg13g2_buf_1
aflag_adc [ range_in slow_ctl ] [ dig_range dig_slow ] seq_adc

* SEQUENCER OUTPUTS
* Each reaches the core through the last stage that drives it in the
* routed sequencer (build/sta/stages.inc).
aout_dac [ dig_row_low3 dig_row_low2 dig_row_low1 dig_row_low0 dig_row_high3 dig_row_high2
+ dig_row_high1 dig_row_high0 dig_wl_en dig_d15 dig_d14 dig_d13 dig_d12 dig_d11 dig_d10 dig_d9
+ dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0 dig_pre_n dig_we dig_ast ]
+ [ row_low3_seq row_low2_seq row_low1_seq row_low0_seq row_high3_seq row_high2_seq row_high1_seq
+ row_high0_seq wl_en_seq d15_seq d14_seq d13_seq d12_seq d11_seq d10_seq d9_seq d8_seq d7_seq
+ d6_seq d5_seq d4_seq d3_seq d2_seq d1_seq d0_seq pre_n_seq we_seq ast_seq ]
+ seq_dac

* TIMING PATH
* The sl_en, strobe and VALID flops, the MATCH latches and their gate run
* as transistors of the routed sequencer, with every cell that loads their
* nets and the routed wires (build/synth/tobra_tag_timing.sp). CLK comes
* through a clock-tree leaf as on the macro pin. The flops' data inputs
* settle a cycle before the edge that takes them.
aclock_dac [ dig_clk dig_rst_n dig_sl_en_next dig_strobe_next ]
+ [ clk_leaf rst_n_seq sl_en_next_seq strobe_next_seq ] seq_dac
xclk_leaf clk clk_leaf vdd 0 sg13g2_buf_8
xrst_n_stage rst_n rst_n_seq vdd 0 sg13g2_buf_1
xsl_en_next_stage sl_en_next sl_en_next_seq vdd 0 sg13g2_buf_1
xstrobe_next_stage strobe_next strobe_next_seq vdd 0 sg13g2_buf_1
xtiming clk rst_n miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 miss8 miss9 miss10 miss11
+ miss12 miss13 miss14 miss15 sl_en_next strobe_next sl_en valid match0 match1 match2 match3 match4
+ match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 match_gate
+ vdd 0 tobra_tag_timing

* MATCH AND VALID PORTS
* Each port carries the input of a kit buffer, as on the whole macro.
xvalid_load valid_seen valid vdd 0 sg13g2_buf_1
xmatch0_load match0_seen match0 vdd 0 sg13g2_buf_1
xmatch1_load match1_seen match1 vdd 0 sg13g2_buf_1
xmatch2_load match2_seen match2 vdd 0 sg13g2_buf_1
xmatch3_load match3_seen match3 vdd 0 sg13g2_buf_1
xmatch4_load match4_seen match4 vdd 0 sg13g2_buf_1
xmatch5_load match5_seen match5 vdd 0 sg13g2_buf_1
xmatch6_load match6_seen match6 vdd 0 sg13g2_buf_1
xmatch7_load match7_seen match7 vdd 0 sg13g2_buf_1
xmatch8_load match8_seen match8 vdd 0 sg13g2_buf_1
xmatch9_load match9_seen match9 vdd 0 sg13g2_buf_1
xmatch10_load match10_seen match10 vdd 0 sg13g2_buf_1
xmatch11_load match11_seen match11 vdd 0 sg13g2_buf_1
xmatch12_load match12_seen match12 vdd 0 sg13g2_buf_1
xmatch13_load match13_seen match13 vdd 0 sg13g2_buf_1
xmatch14_load match14_seen match14 vdd 0 sg13g2_buf_1
xmatch15_load match15_seen match15 vdd 0 sg13g2_buf_1
amatch_adc [ match15_seen match14_seen match13_seen match12_seen match11_seen match10_seen
+ match9_seen match8_seen match7_seen match6_seen match5_seen match4_seen match3_seen match2_seen
+ match1_seen match0_seen valid_seen ]
+ [ dig_match15 dig_match14 dig_match13 dig_match12 dig_match11 dig_match10 dig_match9 dig_match8
+ dig_match7 dig_match6 dig_match5 dig_match4 dig_match3 dig_match2 dig_match1 dig_match0
+ dig_valid ]
+ seq_adc

* PROBES
* The clock probe is read from eprint, so it needs no bridge of its own.
aprobe_dac [ dig_step0 dig_step1 dig_done dig_err0 dig_err1 dig_err2 dig_err3 dig_err4
+ dig_err5 dig_err6 dig_err7 ]
+ [ step0 step1 done err0 err1 err2 err3 err4 err5 err6 err7 ]
+ seq_dac
