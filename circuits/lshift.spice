* level shifter, VDD logic to VIN
.subckt lshift IN OUT OUTB VDD VIN VSS

* complement of the input
XMP1 INB IN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN1 INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u

* Pull-downs see only VDD on their gates, so they are wide against the latch.
XMN2 OUTB IN VSS VSS sg13_hv_nmos w=16u l=0.6u ng=2
XMN3 OUT INB VSS VSS sg13_hv_nmos w=16u l=0.6u ng=2

* cross-coupled loads
XMP2 OUTB OUT VIN VIN sg13_hv_pmos w=1u l=0.5u
XMP3 OUT OUTB VIN VIN sg13_hv_pmos w=1u l=0.5u

* wire estimate
CW1 INB VSS 1f
CW2 OUT VSS 2f
CW3 OUTB VSS 2f
.ends lshift
