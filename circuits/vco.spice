* Current-fed ring VCO of the matched pair

.subckt vco VDD VSS VIN VBP RANGEB HOLD RSTA RSTB OUT csize=25.67u

* fixed current and input resistors into the ring supply; the source is 336/7 um so that it
* stays in saturation with the ring supply near 0.86 V at VDD 1.14 V (slow_hot, 20 MHz range)
XMS vs VBP VDD VDD sg13_lv_pmos w=336u l=7u ng=168
XRV1 VIN vs VSS rppd w=0.5u l=445u
XRV2 VIN rv2 VSS rppd w=0.5u l=253u
* rv2 sits within a few mV of vs, near 0.7 V, where a PMOS alone switches it well
XMT rv2 RANGEB vs VDD sg13_lv_pmos w=4u l=0.13u ng=2

* five stages, n5 closes the loop
XP1 n1 n5 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN1 n1 n5 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XP2 n2 n1 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN2 n2 n1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XP3 n3 n2 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN3 n3 n2 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XP4 n4 n3 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN4 n4 n3 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XP5 n5 n4 vs VDD sg13_lv_pmos w=8u l=0.5u ng=2
XN5 n5 n4 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XC1 n1 VSS cap_cmim w={csize} l={csize}
XC2 n2 VSS cap_cmim w={csize} l={csize}
XC3 n3 VSS cap_cmim w={csize} l={csize}
XC4 n4 VSS cap_cmim w={csize} l={csize}
XC5 n5 VSS cap_cmim w={csize} l={csize}

* Hold gate on the stage that makes the rising output edge. While HOLD is high, XNH
* holds n4 low against XP4, so the ring stops with every node at a rail and the ring
* current still flows, through XP4 and XNH, which keeps vs near its running level.
* The gate takes HOLD only while n4 is below about 0.2 V and keeps it until HOLD
* falls. A HOLD that comes later, in the last tenth of the period, lets the edge in
* flight complete, and the ring stops one period later, so no edge is ever cut short.
* wide enough to keep n4 within a few mV of VSS at the full current with its gate at vs
XNH n4 gate VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XHP holdb HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* set branch from vs, so a gate set in the stall follows vs
XGE gs holdb vs VDD sg13_lv_pmos w=0.5u l=0.13u
XGS gate n4 gs VDD sg13_lv_pmos w=0.5u l=0.13u
XGC gate holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Reset pulls n1 (RSTA) or n4 (RSTB) low. Each ring carries both switches and ties
* the unused one off, so the two rings load their nodes alike.
XMRA n1 RSTA VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRB n4 RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u

* Output buffer. The ring swings only up to vs, so the first stage is ratioed with
* a weak PMOS that the high level cannot fully turn off.
XBN b1 n4 VSS VSS sg13_lv_nmos w=1u l=0.13u
XBP b1 n4 VDD VDD sg13_lv_pmos w=0.5u l=1u
XON OUT b1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XOP OUT b1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2

* wire estimate
CW1 n1 VSS 3f
CW2 n2 VSS 3f
CW3 n3 VSS 3f
CW4 n4 VSS 4f
CW5 n5 VSS 3f
CW6 vs VSS 5f
CW7 rv2 VSS 1f
CW8 b1 VSS 1f
CW9 gate VSS 2f
CW10 holdb VSS 2f
CW11 gs VSS 1f
.ends vco
