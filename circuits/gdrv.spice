* gate driver, tapered inverter chain from VIN
.subckt gdrv IN OUT VIN VSS
XMP1 N1 IN VIN VIN sg13_hv_pmos w=4u l=0.5u
XMN1 N1 IN VSS VSS sg13_hv_nmos w=2u l=0.6u
XMP2 N2 N1 VIN VIN sg13_hv_pmos w=16u l=0.5u ng=2
XMN2 N2 N1 VSS VSS sg13_hv_nmos w=8u l=0.6u
XMP3 N3 N2 VIN VIN sg13_hv_pmos w=64u l=0.5u ng=8
XMN3 N3 N2 VSS VSS sg13_hv_nmos w=32u l=0.6u ng=4
XMP4 OUT N3 VIN VIN sg13_hv_pmos w=256u l=0.5u ng=32
XMN4 OUT N3 VSS VSS sg13_hv_nmos w=128u l=0.6u ng=16

* wire estimate
CW1 N1 VSS 2f
CW2 N2 VSS 3f
CW3 N3 VSS 5f
.ends gdrv
