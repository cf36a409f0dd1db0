* Matched VCO pair: shared mirror, both rings with their buffers, and the dummy load

.include vco.spice

* Input stage of a delay line as a load: the VCDL1 inverter with its first node
.subckt vcdlin VDD VSS IN
XDP dout IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN dout IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDC dout VSS cap_cmim w=3u l=3u
CW1 dout VSS 1f
.ends vcdlin

.subckt vcopair VDD VSS VREF FB IBV RANGE RSTR RSTF HOLDR HOLDF CKR CKF

* IBV diode, copied twice into the PMOS reference, 2.5 times that with RANGE
XMI IBV IBV VSS VSS sg13_lv_nmos w=2u l=8u
XMA vbp IBV VSS VSS sg13_lv_nmos w=4u l=8u ng=2
XMB rb IBV VSS VSS sg13_lv_nmos w=6.2u l=8u ng=3
XMS vbp RANGE rb VSS sg13_lv_nmos w=2u l=0.5u
XMP vbp vbp VDD VDD sg13_lv_pmos w=84u l=7u ng=42
XIR rangeb RANGE VDD VSS sg13g2_inv_1

* The FVCO input sees the divider's Thevenin resistance, two of its 5 kohm units, so the
* RVCO input gets two units of the same rsil to cancel the drop of the V-to-I input current
XRM1 VREF vrm VSS rsil w=2u l=1434u
XRM2 vrm vrin VSS rsil w=2u l=1434u

* RVCO drives CKR and a dummy of the VCDL1 input, FVCO drives VCDL1 outside the pair
XR VDD VSS vrin vbp rangeb HOLDR RSTR VSS CKR vco
XF VDD VSS FB vbp rangeb HOLDF VSS RSTF CKF vco
XDUM VDD VSS CKR vcdlin

* wire estimate
CW1 vbp VSS 5f
CW2 vrin VSS 3f
CW3 CKF VSS 4f
CW4 CKR VSS 4f
CW5 rb VSS 1f
CW6 rangeb VSS 2f
CW7 vrm VSS 2f
.ends vcopair
