* gate driver, two HV inverters from VIN
.subckt gdrv IN OUT VIN VSS

* Two stages of taper near 12 instead of four near 4, because every stage edge
* costs the solver its own time points.
XMP1 N1 IN VIN VIN sg13_hv_pmos w=32u l=0.5u ng=4
XMN1 N1 IN VSS VSS sg13_hv_nmos w=24u l=0.6u ng=3
XMP2 OUT N1 VIN VIN sg13_hv_pmos w=320u l=0.5u ng=40
XMN2 OUT N1 VSS VSS sg13_hv_nmos w=160u l=0.6u ng=20

* wire estimate
CW1 N1 VSS 5f
.ends gdrv
