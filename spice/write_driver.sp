* Write driver with negative-bitline boost
.subckt write_driver D WE AST BL BLB VDD VSS boost_side=1.6u

* DATA DECODE
xmpd  dn D   VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum, drives two gates
xmnd  dn D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum
xmpa1 n_bl WE  VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum NAND
xmpa2 n_bl dn  VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum NAND
xmna1 n_bl WE  sa  VSS sg13_lv_nmos w=0.30u l=0.13u   $ stacked pair, leaks little in standby
xmna2 sa   dn  VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ stacked pair
xmpb1 n_blb WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum NAND
xmpb2 n_blb D  VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum NAND
xmnb1 n_blb WE sb  VSS sg13_lv_nmos w=0.30u l=0.13u   $ stacked pair, leaks little in standby
xmnb2 sb    D  VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ stacked pair

* PREDRIVERS
* The low level of these gates is NBL, so the off pull-down of the high
* bitline keeps zero gate-source voltage while NBL is below ground.
xmpg  g_bl  n_bl  VDD VDD sg13_lv_pmos w=0.30u l=0.18u   $ long for standby leakage, one 2 fF gate pair
xmng  g_bl  n_bl  nbl VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum, leaks into NBL during the boost
xmpgb g_blb n_blb VDD VDD sg13_lv_pmos w=0.30u l=0.18u   $ long for standby leakage, one 2 fF gate pair
xmngb g_blb n_blb nbl VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum, leaks into NBL during the boost

* BITLINE DRIVERS
xmpbl  BL  g_bl  VDD VDD sg13_lv_pmos w=0.80u l=0.13u   $ bitline rise 0.35 ns at ss, -40 C
xmnbl  BL  g_bl  nbl VSS sg13_lv_nmos w=0.60u l=0.13u   $ bitline fall 0.5 ns at ss, -40 C through the clamp
xmpblb BLB g_blb VDD VDD sg13_lv_pmos w=0.80u l=0.13u   $ bitline rise 0.35 ns at ss, -40 C
xmnblb BLB g_blb nbl VSS sg13_lv_nmos w=0.60u l=0.13u   $ bitline fall 0.5 ns at ss, -40 C through the clamp

* NBL CLAMP
* The clamp gate returns to VSS, not to NBL. On NBL it would dump its own
* charge into NBL as the clamp opens and lose a third of the boost, while the
* small clamp at VSS leaks a twentieth of what the column's cells do at ff, 125 C.
xmpc cg AST VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ closes the clamp one stage after AST falls
xmnc cg AST VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum, opens the clamp one stage after AST rises
xmcl nbl cg VSS VSS sg13_lv_nmos w=0.60u l=0.13u   $ small for its boost leakage, carries the bitline fall

* BOOST CHAIN
* Three stages put the plate edge two gate delays after the clamp edge,
* in both directions.
xmp1 a1 AST VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum delay stage
xmn1 a1 AST VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum delay stage
xmp2 a2 a1  VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum delay stage
xmn2 a2 a1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum delay stage
xmp3 plate a2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u   $ plate rise is not timed
xmn3 plate a2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u   $ plate fall well inside 0.3 ns
xcb  plate nbl cap_cmim w={boost_side} l={boost_side}   $ 2.56 um2 from the boost sweep, -0.15 V at sf_cold, 0.9 V and -0.19 V at fs_hot, 1.08 V
.ends write_driver
