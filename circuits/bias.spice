* Constant-gm bias generator, about 4.6 uA on each output at tt

.subckt bias VDD VSS IBV IBD1 IBD2

* core: MN2 is sixteen units of MN1 in weak inversion. The rsil tracks
* absolute temperature closely, so the current stays nearly flat from -40 to 85 C.
XMP1 n1 pg VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMP2 pg pg VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMN1 n1 n1 VSS VSS sg13_lv_nmos w=10u l=10u
XMN2 pg n1 s2 VSS sg13_lv_nmos w=160u l=10u ng=16
XR s2 VSS VSS rsil w=0.5u l=2540u

* Start-up. A weak pull-up keeps kick high while n1 sits at ground, and the kick device
* then draws current from the PMOS diode into the NMOS diode until the loop holds itself.
XMSP kick VSS ksp VDD sg13_lv_pmos w=0.15u l=10u
XMSQ ksp VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
XMSN kick n1 VSS VSS sg13_lv_nmos w=4u l=0.5u
XMST pg kick n1 VSS sg13_lv_nmos w=1u l=1u

* Leakage sink. MN2 leaks at zero gate voltage and the loop gain is sixteen at low
* current, so the core would start on leakage alone within the supply ramp. An off device
* four times as wide as MN2 absorbs most of that leakage, so a start needs the kick.
XMB n1 VSS VSS VSS sg13_lv_nmos w=640u l=10u ng=64

* PMOS gates held to VDD during the supply ramp
XCG VDD pg cap_cmim w=32u l=32u

* outputs, 1.1 times the core current each
XMOV IBV pg VDD VDD sg13_lv_pmos w=4.4u l=2u ng=2
XMO1 IBD1 pg VDD VDD sg13_lv_pmos w=4.4u l=2u ng=2
XMO2 IBD2 pg VDD VDD sg13_lv_pmos w=4.4u l=2u ng=2

* wire estimate
CW1 n1 VSS 2f
CW2 pg VSS 3f
CW3 s2 VSS 1f
CW4 kick VSS 1f
.ends bias
