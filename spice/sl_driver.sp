* Searchline driver pair
.subckt sl_driver D EN SL SLB VDD VSS
* Both lines rest low while EN is low. Each drives 16 compare gates and
* 48 um of wire. D must hold still while EN is high.

* DATA INVERSE
xmpi db D VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ static while EN is high
xmni db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SL CHAIN
xmps1 ns D  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xmpe1 ns EN VDD VDD sg13_lv_pmos w=0.50u l=0.13u   $ enable side small, sl_en reaches 32 of them
xmne1 ns EN sa  VSS sg13_lv_nmos w=0.80u l=0.13u   $ enable on the output, it moves last
xmns1 sa D  VSS VSS sg13_lv_nmos w=1.20u l=0.13u
xmps2 SL ns VDD VDD sg13_lv_pmos w=3.00u l=0.18u   $ long for idle leakage, 0.16 ns rise at ss, 1.08 V
xmns2 SL ns VSS VSS sg13_lv_nmos w=1.00u l=0.13u

* SLB CHAIN
xmpb1 nb db VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xmpf1 nb EN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xmnf1 nb EN sb  VSS sg13_lv_nmos w=0.80u l=0.13u
xmnb1 sb db VSS VSS sg13_lv_nmos w=1.20u l=0.13u
xmpb2 SLB nb VDD VDD sg13_lv_pmos w=3.00u l=0.18u
xmnb2 SLB nb VSS VSS sg13_lv_nmos w=1.00u l=0.13u
.ends sl_driver
