* Lumped cell load
* Port capacitances of one cell, measured by the search bench at its own
* corner and given as c_load_<port> parameters.
.subckt cam_load BL BLB WL SL SLB ML VDD VSS
cbl  BL  VSS {c_load_bl}
cblb BLB VSS {c_load_blb}
cwl  WL  VSS {c_load_wl}
csl  SL  VSS {c_load_sl}
cslb SLB VSS {c_load_slb}
cml  ML  VSS {c_load_ml}
.ends cam_load
