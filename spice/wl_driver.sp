* Wordline driver
.subckt wl_driver A B EN WL VDD VSS
* A and B are predecoded address lines and EN the wordline enable. WL drives
* 16 access gate pairs and 80 um of wire, about 25 fF.

* DECODE
xmpa n1 A  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xmpb n1 B  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xmpe n1 EN VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xmne n1 EN s1  VSS sg13_lv_nmos w=1.50u l=0.13u   $ enable on the output, it moves last
xmnb s1 B  s2  VSS sg13_lv_nmos w=1.50u l=0.13u   $ stack of three, wide for the WL rise
xmna s2 A  VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* OUTPUT
xmp2 WL n1 VDD VDD sg13_lv_pmos w=4.00u l=0.18u   $ long for idle leakage, 0.23 ns rise at ss, 0.9 V
xmn2 WL n1 VSS VSS sg13_lv_nmos w=1.50u l=0.13u   $ holds WL low against the bitline boost
.ends wl_driver
