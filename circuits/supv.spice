* supervisor, VIN domain
.subckt supv HIN LINB EN VDD PG NG HONB LON VIN VSS

* supply and enable sense: fault high while VDD is absent or EN is low. VDD drives one thick-oxide
* gate, so the fault clears below the VDD range.
XMS1 FLT VDD NS VSS sg13_hv_nmos w=2u l=1u
XMS2 NS EN VSS VSS sg13_hv_nmos w=2u l=1u
XMW FLT VSS VIN VIN sg13_hv_pmos w=0.3u l=30u
XCF FLT VIN cap_cmim w=3u l=3u

* fault buffers
XMP1 OK FLT VIN VIN sg13_hv_pmos w=1u l=0.5u
XMN1 OK FLT VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP2 FLTB OK VIN VIN sg13_hv_pmos w=1u l=0.5u
XMN2 FLTB OK VSS VSS sg13_hv_nmos w=0.5u l=0.6u

* Gate senses with equal widths, which trip a little below mid-rail. PG and NG are the channel
* gates of the unit power FETs with no hidden series resistance, and senses skewed toward the
* rails added 0.45 ns of dead time there.

* low-side gate sense
XMP3 NGL NG VIN VIN sg13_hv_pmos w=4u l=0.5u
XMN3 NGL NG VSS VSS sg13_hv_nmos w=4u l=0.6u

* high-side gate sense
XMP4 PGL PG VIN VIN sg13_hv_pmos w=4u l=0.5u
XMN4 PGL PG VSS VSS sg13_hv_nmos w=4u l=0.6u

* high-side command, active low
XMP5 HONB HIN VIN VIN sg13_hv_pmos w=8u l=0.5u
XMP6 HONB OK VIN VIN sg13_hv_pmos w=8u l=0.5u
XMP7 HONB NGL VIN VIN sg13_hv_pmos w=8u l=0.5u
XMN5 HONB HIN NH1 VSS sg13_hv_nmos w=4u l=0.6u
XMN6 NH1 OK NH2 VSS sg13_hv_nmos w=4u l=0.6u
XMN7 NH2 NGL VSS VSS sg13_hv_nmos w=4u l=0.6u

* low-side command
XMP8 LON LINB NL1 VIN sg13_hv_pmos w=8u l=0.5u
XMP9 NL1 FLTB NL2 VIN sg13_hv_pmos w=8u l=0.5u
XMP10 NL2 PGL VIN VIN sg13_hv_pmos w=8u l=0.5u
XMN8 LON LINB VSS VSS sg13_hv_nmos w=2u l=0.6u
XMN9 LON FLTB VSS VSS sg13_hv_nmos w=2u l=0.6u
XMN10 LON PGL VSS VSS sg13_hv_nmos w=2u l=0.6u

* wire estimate
CW1 FLT VSS 1f
CW2 OK VSS 1f
CW3 FLTB VSS 1f
CW4 NGL VSS 2f
CW5 PGL VSS 2f
.ends supv
