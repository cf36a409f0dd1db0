* level shifter, VDD logic to VIN
.subckt lshift IN OUT OUTB VDD VIN VSS
XI INB IN VDD VSS sg13g2_inv_1

* pull-downs from the core supply logic
XMN1 NB IN VSS VSS sg13_hv_nmos w=4u l=0.6u
XMN2 NA INB VSS VSS sg13_hv_nmos w=4u l=0.6u

* cross-coupled loads
XMP1 NB NA VIN VIN sg13_hv_pmos w=0.6u l=0.5u
XMP2 NA NB VIN VIN sg13_hv_pmos w=0.6u l=0.5u

* NA rises late and falls early, so turn-off leads turn-on
XMP3 OUTB NA VIN VIN sg13_hv_pmos w=2u l=0.5u
XMN3 OUTB NA VSS VSS sg13_hv_nmos w=1u l=0.6u
XMP4 OUT OUTB VIN VIN sg13_hv_pmos w=2u l=0.5u
XMN4 OUT OUTB VSS VSS sg13_hv_nmos w=1u l=0.6u

* dummy load on NB
XMP5 VIN NB VIN VIN sg13_hv_pmos w=2u l=0.5u
XMN5 VSS NB VSS VSS sg13_hv_nmos w=1u l=0.6u

* wire estimate
CW1 INB VSS 1f
CW2 NA VSS 2f
CW3 NB VSS 2f
CW4 OUTB VSS 2f
.ends lshift
