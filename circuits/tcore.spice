* Matched time core: both VCOs, their shared mirror, the delay lines and a dummy load

.include vco.spice
.include vcdl.spice

.subckt tcore VDD VSS VREF FB VD IBV IBD1 IBD2 RANGE RSTR RSTF HOLDR HOLDF CKR CKD

* IBV diode, copied twice into the PMOS reference, 2.5 times that with RANGE
XMI IBV IBV VSS VSS sg13_lv_nmos w=2u l=8u
XMA vbp IBV VSS VSS sg13_lv_nmos w=4u l=8u ng=2
XMB rb IBV VSS VSS sg13_lv_nmos w=6u l=8u ng=3
XMS vbp RANGE rb VSS sg13_lv_nmos w=2u l=0.5u
XMP vbp vbp VDD VDD sg13_lv_pmos w=42u l=7u ng=21
XIR rangeb RANGE VDD VSS sg13g2_inv_1

* The FVCO input sees the divider's Thevenin resistance, so the RVCO input gets an
* rsil of the same value to cancel the drop of the V-to-I input current.
XRM VREF vrin VSS rsil w=1u l=1260u

* RVCO drives CKR and a dummy of the VCDL1 input, FVCO drives VCDL1
XR VDD VSS vrin vbp RANGE rangeb HOLDR RSTR VSS CKR vco
XF VDD VSS FB vbp RANGE rangeb HOLDF VSS RSTF ckf vco

* dummy of the VCDL1 input stage
XDP dout CKR VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN dout CKR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDC dout VSS cap_cmim w=3u l=3u

* proportional and derivative delay lines
XD1 VDD VSS ckf dl1 FB VREF IBD1 RANGE HOLDF vcdl itail=1.5 ifix=2 ldeg=60u cside=3.6u
XD2 VDD VSS dl1 CKD VD VREF IBD2 RANGE HOLDF vcdl itail=1.5 ifix=1.25 ldeg=0.5u cside=10u

* wire estimate
CW1 vbp VSS 5f
CW2 vrin VSS 3f
CW3 ckf VSS 4f
CW4 dl1 VSS 4f
CW5 CKR VSS 4f
CW6 dout VSS 1f
CW7 rb VSS 1f
CW8 rangeb VSS 2f
.ends tcore
