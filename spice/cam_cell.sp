* 10T NOR CAM cell
.subckt cam_cell BL BLB WL SL SLB ML VDD VSS

* LATCH
* The 6T stays near minimum width for leakage. No read goes through the
* bitlines, so the access devices may match the pull-downs.
xmpu_q  Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ weakest pull-up, eases the write
xmpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xmpu_qb QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xmpg_q  BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u   $ equal to pull-down, no read constraint
xmpg_qb BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u

* COMPARE STACKS
* Data device on ML, searchline device on VSS, so a searchline edge never
* shares a floating node with ML.
xmml_q   ML  Q   n_q  VSS sg13_lv_nmos w=0.50u l=0.13u   $ 20 uA per stack at ss, -40 C, 0.9 V
xmsl_q   n_q SLB VSS  VSS sg13_lv_nmos w=0.50u l=0.13u
xmml_qb  ML  QB  n_qb VSS sg13_lv_nmos w=0.50u l=0.13u
xmsl_qb  n_qb SL VSS  VSS sg13_lv_nmos w=0.50u l=0.13u

.ends cam_cell
