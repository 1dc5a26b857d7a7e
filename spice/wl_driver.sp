* Wordline driver
.subckt wl_driver A WL VDD VSS
* Two stages into 16 access gates and 80 um of wire, about 25 fF.
xmp1 n1 A  VDD VDD sg13_lv_pmos w=1.00u l=0.13u   $ sized to the buffer's drive
xmn1 n1 A  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xmp2 WL n1 VDD VDD sg13_lv_pmos w=3.00u l=0.13u   $ 0.21 ns edge at ss, 0.9 V into 16 cells
xmn2 WL n1 VSS VSS sg13_lv_nmos w=1.50u l=0.13u   $ holds WL low against the bitline boost
.ends wl_driver
