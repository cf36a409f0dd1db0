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

* IBV diode, copied eight times into the PMOS reference, 2.54 times that with RANGE.
* 4 um lengths and 1 um fingers throughout, so the copies keep their ratio, and ibv keeps
* the gate area of the earlier 8 um mirror (85 against 98 um2) while it copies four times
* the current.
XMI IBV IBV VSS VSS sg13_lv_nmos w=1u l=4u
XMA vbp IBV VSS VSS sg13_lv_nmos w=8u l=4u ng=8
* 12.3 rather than 12.4 units, so the 20 MHz range stays below 25 MHz at fast_cold
XMB rb IBV VSS VSS sg13_lv_nmos w=12.3u l=4u ng=12
XMS vbp RANGE rb VSS sg13_lv_nmos w=8u l=0.5u ng=4
* The reference diode is a full copy of a fixed-current source (1:1, not 1:4), so the
* large gate area on vbp is driven by four times the current and settles before the
* release at 1 us after power-up, also at slow_hot (design notes, Reference line still
* settling at the release).
XMP vbp vbp VDD VDD sg13_lv_pmos w=336u l=7u ng=168
XIR rangeb RANGE VDD VSS sg13g2_inv_1

* Power-up pull-down. While ibv is still low the weak inverter holds pup high and XUPD
* pulls vbp below its working level, so vbp then settles from below, where the diode
* answers with a large current, instead of slewing down from VDD on the mirror current.
* With the bias running (ibv 0.49 to 0.60 V over the four corners) the weak 0.15/10 um
* pull-up leaves pup within 5 mV of ground, so XUPD is off.
XUP pup IBV VSS VSS sg13_lv_nmos w=1u l=0.5u
XUPP pup VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
XUPD vbp pup VSS VSS sg13_lv_nmos w=2u l=0.5u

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
CW8 pup VSS 1f
.ends vcopair
