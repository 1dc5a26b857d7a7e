* SEQUENCER
* Port order follows tobra_tag_cosim, most significant bit first within
* each Verilog port, as the ivlng shim maps them. The deck's model line
* sets delay=250p, the CosimDelay that tobra_tag_cosim takes off every
* output. With the default of 1 ns every edge would reach the core 0.75 ns
* late while miss is still sampled on time.
aseq [ dig_miss15 dig_miss14 dig_miss13 dig_miss12 dig_miss11 dig_miss10 dig_miss9 dig_miss8 dig_miss7 dig_miss6 dig_miss5 dig_miss4 dig_miss3 dig_miss2 dig_miss1 dig_miss0
+ dig_range
+ dig_slow ]
+ [ dig_wl_in15 dig_wl_in14 dig_wl_in13 dig_wl_in12 dig_wl_in11 dig_wl_in10 dig_wl_in9 dig_wl_in8 dig_wl_in7 dig_wl_in6 dig_wl_in5 dig_wl_in4 dig_wl_in3 dig_wl_in2 dig_wl_in1 dig_wl_in0
+ dig_s15 dig_s14 dig_s13 dig_s12 dig_s11 dig_s10 dig_s9 dig_s8 dig_s7 dig_s6 dig_s5 dig_s4 dig_s3 dig_s2 dig_s1 dig_s0
+ dig_sb15 dig_sb14 dig_sb13 dig_sb12 dig_sb11 dig_sb10 dig_sb9 dig_sb8 dig_sb7 dig_sb6 dig_sb5 dig_sb4 dig_sb3 dig_sb2 dig_sb1 dig_sb0
+ dig_pre_n
+ dig_d15 dig_d14 dig_d13 dig_d12 dig_d11 dig_d10 dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_we
+ dig_ast
+ dig_match15 dig_match14 dig_match13 dig_match12 dig_match11 dig_match10 dig_match9 dig_match8 dig_match7 dig_match6 dig_match5 dig_match4 dig_match3 dig_match2 dig_match1 dig_match0
+ dig_valid
+ dig_ready
+ dig_clk
+ dig_step1 dig_step0
+ dig_done
+ dig_err7 dig_err6 dig_err5 dig_err4 dig_err3 dig_err2 dig_err1 dig_err0 ]
+ tobra_tag_seq

* BRIDGE MODELS
* Every delay and ramp is set here, since the XSPICE defaults are 1 ns.
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* MISS INPUTS
amiss_adc [ missin15 missin14 missin13 missin12 missin11 missin10 missin9 missin8 missin7 missin6 missin5 missin4 missin3 missin2 missin1 missin0 ]
+ [ dig_miss15 dig_miss14 dig_miss13 dig_miss12 dig_miss11 dig_miss10 dig_miss9 dig_miss8 dig_miss7 dig_miss6 dig_miss5 dig_miss4 dig_miss3 dig_miss2 dig_miss1 dig_miss0 ]
+ seq_adc
xmiss_buf0 missin0 miss0 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf1 missin1 miss1 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf2 missin2 miss2 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf3 missin3 miss3 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf4 missin4 miss4 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf5 missin5 miss5 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf6 missin6 miss6 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf7 missin7 miss7 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf8 missin8 miss8 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf9 missin9 miss9 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf10 missin10 miss10 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf11 missin11 miss11 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf12 missin12 miss12 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf13 missin13 miss13 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf14 missin14 miss14 vdd 0 sg13g2_buf_1 $ light load on the sense output
xmiss_buf15 missin15 miss15 vdd 0 sg13g2_buf_1 $ light load on the sense output

* RANGE AND SUPPLY FLAG
xrange_buf range_in range_pin vdd 0 sg13g2_buf_1 $ pin input cell
aflag_adc [ range_in slow_ctl ] [ dig_range dig_slow ] seq_adc

* WORDLINE INPUTS
awl_in_dac [ dig_wl_in15 dig_wl_in14 dig_wl_in13 dig_wl_in12 dig_wl_in11 dig_wl_in10 dig_wl_in9 dig_wl_in8 dig_wl_in7 dig_wl_in6 dig_wl_in5 dig_wl_in4 dig_wl_in3 dig_wl_in2 dig_wl_in1 dig_wl_in0 ]
+ [ wl_in15_seq wl_in14_seq wl_in13_seq wl_in12_seq wl_in11_seq wl_in10_seq wl_in9_seq wl_in8_seq wl_in7_seq wl_in6_seq wl_in5_seq wl_in4_seq wl_in3_seq wl_in2_seq wl_in1_seq wl_in0_seq ]
+ seq_dac
xwl_in_buf0 wl_in0 wl_in0_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf1 wl_in1 wl_in1_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf2 wl_in2 wl_in2_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf3 wl_in3 wl_in3_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf4 wl_in4 wl_in4_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf5 wl_in5 wl_in5_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf6 wl_in6 wl_in6_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf7 wl_in7 wl_in7_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf8 wl_in8 wl_in8_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf9 wl_in9 wl_in9_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf10 wl_in10 wl_in10_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf11 wl_in11 wl_in11_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf12 wl_in12 wl_in12_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf13 wl_in13 wl_in13_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf14 wl_in14 wl_in14_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwl_in_buf15 wl_in15 wl_in15_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop

* SEARCHLINE INPUTS
as_dac [ dig_s15 dig_s14 dig_s13 dig_s12 dig_s11 dig_s10 dig_s9 dig_s8 dig_s7 dig_s6 dig_s5 dig_s4 dig_s3 dig_s2 dig_s1 dig_s0 ]
+ [ s15_seq s14_seq s13_seq s12_seq s11_seq s10_seq s9_seq s8_seq s7_seq s6_seq s5_seq s4_seq s3_seq s2_seq s1_seq s0_seq ]
+ seq_dac
xs_buf0 s0 s0_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf1 s1 s1_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf2 s2 s2_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf3 s3 s3_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf4 s4 s4_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf5 s5 s5_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf6 s6 s6_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf7 s7 s7_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf8 s8 s8_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf9 s9 s9_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf10 s10 s10_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf11 s11 s11_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf12 s12 s12_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf13 s13 s13_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf14 s14 s14_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xs_buf15 s15 s15_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop

* COMPLEMENT SEARCHLINE INPUTS
asb_dac [ dig_sb15 dig_sb14 dig_sb13 dig_sb12 dig_sb11 dig_sb10 dig_sb9 dig_sb8 dig_sb7 dig_sb6 dig_sb5 dig_sb4 dig_sb3 dig_sb2 dig_sb1 dig_sb0 ]
+ [ sb15_seq sb14_seq sb13_seq sb12_seq sb11_seq sb10_seq sb9_seq sb8_seq sb7_seq sb6_seq sb5_seq sb4_seq sb3_seq sb2_seq sb1_seq sb0_seq ]
+ seq_dac
xsb_buf0 sb0 sb0_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf1 sb1 sb1_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf2 sb2 sb2_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf3 sb3 sb3_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf4 sb4 sb4_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf5 sb5 sb5_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf6 sb6 sb6_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf7 sb7 sb7_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf8 sb8 sb8_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf9 sb9 sb9_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf10 sb10 sb10_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf11 sb11 sb11_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf12 sb12 sb12_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf13 sb13 sb13_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf14 sb14 sb14_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xsb_buf15 sb15 sb15_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop

* WRITE DATA
ad_dac [ dig_d15 dig_d14 dig_d13 dig_d12 dig_d11 dig_d10 dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0 ]
+ [ d15_seq d14_seq d13_seq d12_seq d11_seq d10_seq d9_seq d8_seq d7_seq d6_seq d5_seq d4_seq d3_seq d2_seq d1_seq d0_seq ]
+ seq_dac
xd_buf0 d0 d0_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf1 d1 d1_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf2 d2 d2_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf3 d3 d3_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf4 d4 d4_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf5 d5 d5_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf6 d6 d6_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf7 d7 d7_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf8 d8 d8_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf9 d9 d9_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf10 d10 d10_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf11 d11 d11_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf12 d12 d12_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf13 d13 d13_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf14 d14 d14_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xd_buf15 d15 d15_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop

* SINGLE CONTROLS
actrl_dac [ dig_pre_n dig_we dig_ast ] [ pre_n_seq we_seq ast_seq ] seq_dac
xpre_n_buf pre_n pre_n_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xwe_buf we we_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xast_buf ast ast_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop

* MACRO OUTPUTS
aout_dac [ dig_valid dig_match15 ] [ valid_seq match15_seq ] seq_dac
xvalid_buf valid valid_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop
xmatch15_buf match15 match15_seq vdd 0 sg13g2_buf_1 $ drive of a unit flop

* PROBES
aprobe_dac [ dig_clk dig_step0 dig_step1 dig_done dig_err0 dig_err1 dig_err2 dig_err3 dig_err4 dig_err5 dig_err6 dig_err7 ]
+ [ clk step0 step1 done err0 err1 err2 err3 err4 err5 err6 err7 ]
+ seq_dac
