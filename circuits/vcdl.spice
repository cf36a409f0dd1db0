* vcdl parameters itail ifix ldeg cside: VCDL1 itail=1.5 ifix=2 ldeg=20u cside=6.5u (RANGE tied low), VCDL2 itail=1.5 ifix=1.25 ldeg=0.5u cside=10u

* Junction areas are left to the kit MOS subcircuits. The models give a current per width
* that grows with the finger width, so mirrors use 2 um fingers. The exceptions are the line
* diode XMPL with its tail copy XMTP (0.46 um fingers) and the nline diode XMNL with the
* stage sinks (1 um). The stage sources (2 um) copy XMPL at a ratio set by simulation.
.subckt vcdl VDD VSS IN OUT CTRL VREF IB RANGE HOLD itail=1.5 ifix=1.25 ldeg=0.5u cside=10u

* bias diode, one half dropped at RANGE = 1
XRI rangeb RANGE VDD VSS sg13g2_inv_1
XMB1 IB IB VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMB2 ibh IB VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMBS IB rangeb ibh VSS sg13_lv_nmos w=2u l=0.13u

* NMOS pair with split tails. Only the difference of the two drain currents reaches
* the line, so the delay at CTRL = VREF does not depend on the common mode. Below
* about 0.3 V it is off and the PMOS pair below carries the gain.
XMT1 nt1 IB VSS VSS sg13_lv_nmos w={4e-6*itail} l=1u ng={2*itail}
XMT2 nt2 IB VSS VSS sg13_lv_nmos w={4e-6*itail} l=1u ng={2*itail}
XMN1 pline CTRL nt1 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XMN2 pref VREF nt2 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XRD1 nt1 ntm VSS rppd w=1u l={ldeg/2}
XRD2 ntm nt2 VSS rppd w=1u l={ldeg/2}
XMRD ntm RANGE nt2 VSS sg13_lv_nmos w=4u l=0.13u

* PMOS pair for the low common mode. Its tail XMTP is three quarters of the pline
* diode, and the tail current comes back to pline through XMSW, or through the CTRL
* side mirrored twice over into pref, so only the difference of the two drain
* currents is left in the line. XMSW takes the tail once the common mode passes
* about 0.45 V, because its gate follows the NMOS bias diode.
* same finger width as XMPL, so the split holds
XMTP ptail pline VDD VDD sg13_lv_pmos w=1.38u l=0.5u ng=3
XMP1 pz CTRL ps1 VDD sg13_lv_pmos w=40u l=0.5u ng=8
XMP2 VSS VREF ps2 VDD sg13_lv_pmos w=40u l=0.5u ng=8
XRP1 ptail ps1 VSS rppd w=1u l={ldeg/2}
XRP2 ptail ps2 VSS rppd w=1u l={ldeg/2}
* wide, so the hand-over follows the NMOS turn-on closely
XMSW pline IB ptail VDD sg13_lv_pmos w=16u l=0.5u ng=8
* Ratio 7 to 4, not 2 to 1. The output sits about 0.4 V above the diode, and the
* models give it about 20% more current for that even at L = 2 um.
XMPZ pz pz VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XMPM pref pz VSS VSS sg13_lv_nmos w=14u l=2u ng=7

* Line sum: fixed current plus CTRL side minus VREF side. XMPL and XMTP together
* carry the line current that the stages copy.
XMF pline IB VSS VSS sg13_lv_nmos w={8e-6*ifix} l=1u ng={4*ifix}
XMQR pref pref VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XMQS pline pref VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* with XMTP, sets the stage current
XMPL pline pline VDD VDD sg13_lv_pmos w=0.46u l=0.5u
XMPN nline pline VDD VDD sg13_lv_pmos w=2u l=0.5u
XMNL nline nline VSS VSS sg13_lv_nmos w=1u l=0.5u

* Starved stages. HOLD opens the switches in the middle of each stack, so an edge
* in flight stops on its node capacitance while the gate lines keep their bias.
* Switching the gate lines instead saves devices but their recharge after the
* release added up to 9 ns at slow_cold.
XHI holdb HOLD VDD VSS sg13g2_inv_1

XSP1 sp1 pline VDD VDD sg13_lv_pmos w=2u l=0.5u
XHP1 hp1 HOLD sp1 VDD sg13_lv_pmos w=1u l=0.13u
XIP1 o1 IN hp1 VDD sg13_lv_pmos w=1u l=0.13u
XIN1 o1 IN hn1 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN1 hn1 holdb sn1 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN1 sn1 nline VSS VSS sg13_lv_nmos w=1u l=0.5u
XC1 o1 VSS cap_cmim w={cside} l={cside}

XSP2 sp2 pline VDD VDD sg13_lv_pmos w=2u l=0.5u
XHP2 hp2 HOLD sp2 VDD sg13_lv_pmos w=1u l=0.13u
XIP2 o2 o1 hp2 VDD sg13_lv_pmos w=1u l=0.13u
XIN2 o2 o1 hn2 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN2 hn2 holdb sn2 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN2 sn2 nline VSS VSS sg13_lv_nmos w=1u l=0.5u
XC2 o2 VSS cap_cmim w={cside} l={cside}

XSP3 sp3 pline VDD VDD sg13_lv_pmos w=2u l=0.5u
XHP3 hp3 HOLD sp3 VDD sg13_lv_pmos w=1u l=0.13u
XIP3 o3 o2 hp3 VDD sg13_lv_pmos w=1u l=0.13u
XIN3 o3 o2 hn3 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN3 hn3 holdb sn3 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN3 sn3 nline VSS VSS sg13_lv_nmos w=1u l=0.5u
XC3 o3 VSS cap_cmim w={cside} l={cside}

XSP4 sp4 pline VDD VDD sg13_lv_pmos w=2u l=0.5u
XHP4 hp4 HOLD sp4 VDD sg13_lv_pmos w=1u l=0.13u
XIP4 o4 o3 hp4 VDD sg13_lv_pmos w=1u l=0.13u
XIN4 o4 o3 hn4 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN4 hn4 holdb sn4 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN4 sn4 nline VSS VSS sg13_lv_nmos w=1u l=0.5u
XC4 o4 VSS cap_cmim w={cside} l={cside}

XSP5 sp5 pline VDD VDD sg13_lv_pmos w=2u l=0.5u
XHP5 hp5 HOLD sp5 VDD sg13_lv_pmos w=1u l=0.13u
XIP5 o5 o4 hp5 VDD sg13_lv_pmos w=1u l=0.13u
XIN5 o5 o4 hn5 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN5 hn5 holdb sn5 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN5 sn5 nline VSS VSS sg13_lv_nmos w=1u l=0.5u
XC5 o5 VSS cap_cmim w={cside} l={cside}

* output buffer
XBO OUT o5 VDD VSS sg13g2_inv_1

* wire estimate
CW1 o1 VSS 2f
CW2 o2 VSS 2f
CW3 o3 VSS 2f
CW4 o4 VSS 2f
CW5 o5 VSS 2f
CWT1 nt1 VSS 2f
CWT2 nt2 VSS 2f
CWPT ptail VSS 2f
CWPZ pz VSS 2f
CWPR pref VSS 2f
CWPL pline VSS 3f
CWNL nline VSS 2f
CWHB holdb VSS 3f
CWRB rangeb VSS 2f
.ends vcdl
