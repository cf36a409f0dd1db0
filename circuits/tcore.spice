* Matched time core: the VCO pair and both delay lines

.include vcopair.spice
.include vcdl.spice

.subckt tcore VDD VSS VREF FB VD IBV IBD1 IBD2 RANGE RSTR RSTF HOLDR HOLDF CKR CKD

XP VDD VSS VREF FB IBV RANGE RSTR RSTF HOLDR HOLDF CKR ckf vcopair

* Proportional and derivative delay lines. VCDL1 keeps its 10 MHz bias in both ranges
* (RANGE tied low), with 6.5 um stage capacitors and 20 um degeneration: 115 ns/V and
* 22 ns at tt, so that the proportional gain damps the compensator zeros in both ranges
* (design notes, Loop).
XD1 VDD VSS ckf dl1 FB VREF IBD1 VSS HOLDF vcdl itail=1.5 ifix=2 ldeg=20u cside=6.5u
XD2 VDD VSS dl1 CKD VD VREF IBD2 RANGE HOLDF vcdl itail=1.5 ifix=1.25 ldeg=0.5u cside=10u

* wire estimate
CW1 dl1 VSS 4f
.ends tcore
