* two devices, one of them with fingers, and a kit inverter
.subckt one A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
XN Y A VSS VSS sg13_lv_nmos
+ w=2u l=0.13u
XI Y2 Y VDD VSS sg13g2_inv_1
CW Y VSS 1f
.ends one
