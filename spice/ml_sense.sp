* Matchline precharge, keeper and sense
.subckt ml_sense PRE_N ML MISS VDD VSS
xmpre ML PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u   $ 27 fF in well under a cycle at ss, 0.9 V
xmkeep ML MISS VDD VDD sg13_lv_pmos w=0.15u l=1.50u   $ 2 uA at most at ss, 0.9 V, below one stack

* SKEWED SENSE
* Strong pull-up puts the trip near 0.6 VDD, so a one-bit miss is seen early.
xmps MISS ML VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xmns MISS ML VSS VSS sg13_lv_nmos w=0.20u l=0.13u
.ends ml_sense
