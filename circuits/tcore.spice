* Matched time core: the VCO pair and both delay lines

.include vcopair.spice
.include vcdl.spice

.subckt tcore VDD VSS VREF FB VD IBV IBD1 IBD2 RANGE RSTR RSTF HOLDR HOLDF CKR CKD

XP VDD VSS VREF FB IBV RANGE RSTR RSTF HOLDR HOLDF CKR ckf vcopair

* proportional and derivative delay lines
XD1 VDD VSS ckf dl1 FB VREF IBD1 RANGE HOLDF vcdl itail=1.5 ifix=2 ldeg=60u cside=3.6u
XD2 VDD VSS dl1 CKD VD VREF IBD2 RANGE HOLDF vcdl itail=1.5 ifix=1.25 ldeg=0.5u cside=10u

* wire estimate
CW1 dl1 VSS 4f
.ends tcore
