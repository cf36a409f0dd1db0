* Current-fed ring VCO of the matched pair

.subckt vco VDD VSS VIN VBP RANGE RANGEB HOLD RSTA RSTB OUT csize=25.7u

* fixed current and input resistors into the source node
XMS src VBP VDD VDD sg13_lv_pmos w=168u l=7u ng=84
XRV1 VIN src VSS rppd w=0.5u l=445u
XRV2 VIN rv2 VSS rppd w=0.5u l=253u
XMTN rv2 RANGE src VSS sg13_lv_nmos w=2u l=0.13u
XMTP rv2 RANGEB src VDD sg13_lv_pmos w=2u l=0.13u

* HOLD opens the ring supply and the common NMOS source, so the edge in flight stops
* on the node capacitance. The source node rises to VDD meanwhile and returns its
* charge on release, which advances the ring by a few percent of a period.
XMH vs HOLD src VDD sg13_lv_pmos w=20u l=0.13u ng=4
XIH holdb HOLD VDD VSS sg13g2_inv_1
XMHN ns holdb VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* five plain stages, n5 closes the loop
XP1 n1 n5 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN1 n1 n5 ns VSS sg13_lv_nmos w=4u l=0.5u ng=2
XP2 n2 n1 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN2 n2 n1 ns VSS sg13_lv_nmos w=4u l=0.5u ng=2
XP3 n3 n2 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN3 n3 n2 ns VSS sg13_lv_nmos w=4u l=0.5u ng=2
XP4 n4 n3 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN4 n4 n3 ns VSS sg13_lv_nmos w=4u l=0.5u ng=2
XP5 n5 n4 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN5 n5 n4 ns VSS sg13_lv_nmos w=4u l=0.5u ng=2
XC1 n1 VSS cap_cmim w={csize} l={csize}
XC2 n2 VSS cap_cmim w={csize} l={csize}
XC3 n3 VSS cap_cmim w={csize} l={csize}
XC4 n4 VSS cap_cmim w={csize} l={csize}
XC5 n5 VSS cap_cmim w={csize} l={csize}

* Reset pulls n1 (RSTA) or n4 (RSTB) low. Each ring carries both switches and ties
* the unused one off, so the two rings load their nodes alike.
XMRA n1 RSTA VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRB n4 RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u

* Output buffer. The ring swings only up to the source node, so the first stage is
* ratioed with a weak PMOS that the high level cannot fully turn off.
XBN b1 n4 VSS VSS sg13_lv_nmos w=1u l=0.13u
XBP b1 n4 VDD VDD sg13_lv_pmos w=0.5u l=1u
XB2 OUT b1 VDD VSS sg13g2_inv_2

* wire estimate
CW1 n1 VSS 3f
CW2 n2 VSS 3f
CW3 n3 VSS 3f
CW4 n4 VSS 3f
CW5 n5 VSS 3f
CW6 vs VSS 3f
CW7 src VSS 3f
CW8 rv2 VSS 1f
CW9 b1 VSS 1f
CW10 ns VSS 3f
CW11 holdb VSS 1f
.ends vco
