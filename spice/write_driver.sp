* Write driver with negative-bitline boost
.subckt write_driver D WE AST BL BLB VDD VSS

* DATA DECODE
xmpd  dn D   VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum logic, drives two gates
xmnd  dn D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmpa1 n_bl WE  VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum NAND, leaks through a stack
xmpa2 n_bl dn  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xmna1 n_bl WE  sa  VSS sg13_lv_nmos w=0.30u l=0.13u
xmna2 sa   dn  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xmpb1 n_blb WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xmpb2 n_blb D  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xmnb1 n_blb WE sb  VSS sg13_lv_nmos w=0.30u l=0.13u
xmnb2 sb    D  VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* PREDRIVERS
* The low level of these gates is NBL, so the off pull-down of the high
* bitline keeps zero gate-source voltage while NBL is below ground.
xmpg  g_bl  n_bl  VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ one output gate pair, about 2 fF
xmng  g_bl  n_bl  nbl VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum, leaks into NBL during the boost
xmpgb g_blb n_blb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xmngb g_blb n_blb nbl VSS sg13_lv_nmos w=0.15u l=0.13u

* BITLINE DRIVERS
xmpbl  BL  g_bl  VDD VDD sg13_lv_pmos w=0.80u l=0.13u   $ restores 16 fF from the boost level in 0.5 ns at ss
xmnbl  BL  g_bl  nbl VSS sg13_lv_nmos w=0.60u l=0.13u   $ bitline fall in series with the clamp, standby leakage
xmpblb BLB g_blb VDD VDD sg13_lv_pmos w=0.80u l=0.13u
xmnblb BLB g_blb nbl VSS sg13_lv_nmos w=0.60u l=0.13u

* NBL CLAMP
* The clamp gate inverter has its NMOS source on NBL, so the open clamp
* sits at zero gate-source voltage and does not drain the boost.
xmpc cg AST VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ closes the clamp one stage after AST falls
xmnc cg AST nbl VSS sg13_lv_nmos w=0.30u l=0.13u   $ opens the clamp one stage after AST rises
xmcl nbl cg VSS VSS sg13_lv_nmos w=1.20u l=0.13u   $ carries the bitline fall with the pull-down

* BOOST CHAIN
* Three stages put the plate edge two gate delays after the clamp edge,
* in both directions.
xmp1 a1 AST VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum delay stage
xmn1 a1 AST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp2 a2 a1  VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum delay stage
xmn2 a2 a1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp3 plate a2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u   $ plate rise is not timed
xmn3 plate a2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u   $ plate fall well inside 0.3 ns
xcb  plate nbl cap_cmim w=1.60u l=1.60u   $ 2.56 um2, 3.8 fF against about 22 fF on NBL
.ends write_driver
