* an included leaf and thick-oxide devices
.include leaf.spice
.subckt two A Y VDD VSS
XL1 A B VDD VSS leaf
XL2 B Y VDD VSS leaf
XH Y A VSS VSS sg13_hv_nmos w=1u l=0.6u
XR A Y VSS rsil w=1u l=10u
.ends two
