* a leaf of three devices
.subckt leaf A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XH Y A VSS VSS sg13_hv_pmos w=1u l=0.5u
.ends leaf
