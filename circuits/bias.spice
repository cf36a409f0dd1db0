* Swing-replica bias: ring swing over rppd, about 4.6 uA on each output at tt

.subckt bias VDD VSS IBV IBD1 IBD2

* Replica of a ring PMOS that pulls its node up with its gate at ground. The amplifier
* copies its source level onto the rppd, so the ring current follows v_s/R and the ring
* frequency follows 1/(R C) instead of the mobility.
* Bulk tied to its source in its own well. With the bulk at VDD the replica lost more
* threshold at VDD 1.14 than the rings do, and the 10 MHz range spread 1.56 instead of 1.46.
* narrow, so the overdrive and the threshold weigh as they do in the ring
XRP rep VSS nr rep sg13_lv_pmos w=0.3u l=0.5u
XRN nr nr VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMA rep pg VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMR res pg VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XRB res VSS VSS rppd w=0.5u l=331u

* Amplifier with its tail from the replica diode. The loads run at the current density of
* the mirror, so the output rests where the mirror gates need it and leaves no offset.
XMI1 d1 res tail VSS sg13_lv_nmos w=2u l=2u
XMI2 pg rep tail VSS sg13_lv_nmos w=2u l=2u
XML1 d1 d1 VDD VDD sg13_lv_pmos w=0.5u l=2u
XML2 pg d1 VDD VDD sg13_lv_pmos w=0.5u l=2u
XMT tail nr VSS VSS sg13_lv_nmos w=1u l=0.5u

* Start-up. A weak pull-up keeps kick high while the resistor carries no current, and the
* kick device then pulls the mirror gates down into the replica diode until the loop holds.
XMSP kick VSS VDD VDD sg13_lv_pmos w=0.15u l=5u
XMSN kick res VSS VSS sg13_lv_nmos w=1u l=1u
XMST pg kick nr VSS sg13_lv_nmos w=1u l=1u

* The amplifier output is the dominant pole of the loop. The same capacitor holds the
* mirror gates at VDD during the supply ramp.
XCG VDD pg cap_cmim w=45u l=45u

* outputs
XMOV IBV pg VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMO1 IBD1 pg VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMO2 IBD2 pg VDD VDD sg13_lv_pmos w=4u l=2u ng=2

* wire estimate
CW1 nr VSS 2f
CW2 pg VSS 3f
CW3 rep VSS 1f
CW4 res VSS 1f
CW5 d1 VSS 1f
CW6 tail VSS 1f
CW7 kick VSS 1f
.ends bias
