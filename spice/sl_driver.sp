* Searchline driver pair
.subckt sl_driver S SB SL SLB VDD VSS
* Both lines rest low. Each drives 16 compare gates and 48 um of wire.

* SL CHAIN
xmps1 ns S  VDD VDD sg13_lv_pmos w=0.80u l=0.13u   $ sized to the buffer's drive
xmns1 ns S  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xmps2 SL ns VDD VDD sg13_lv_pmos w=2.00u l=0.13u   $ 0.15 ns far-entry edge at ss, 1.08 V
xmns2 SL ns VSS VSS sg13_lv_nmos w=1.00u l=0.13u

* SLB CHAIN
xmpb1 nb SB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xmnb1 nb SB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xmpb2 SLB nb VDD VDD sg13_lv_pmos w=2.00u l=0.13u
xmnb2 SLB nb VSS VSS sg13_lv_nmos w=1.00u l=0.13u
.ends sl_driver
