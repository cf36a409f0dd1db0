* vcdl parameters itail ifix ldeg cside: VCDL1 itail=2 ifix=0.25 ldeg=90u cside=1.9u, VCDL2 itail=2 ifix=0.125 ldeg=0.5u cside=6.3u

* Junction areas are left to the kit MOS subcircuits, which compute them from w and ng.
* Mirrors scale by fingers of 2 um because the models give a current per width that
* grows with the finger width.
.subckt vcdl VDD VSS IN OUT CTRL VREF IB RANGE HOLD itail=2 ifix=0.125 ldeg=0.5u cside=6.3u

* bias diode and hold inverter
XMB IB IB VSS VSS sg13_lv_nmos w=14u l=1u ng=7
XHI holdb HOLD VDD VSS sg13g2_inv_1

* PMOS reference, doubled by RANGE
XMR0 pb IB VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMR1 pb RANGE r1 VSS sg13_lv_nmos w=1u l=0.13u
XMR2 r1 IB VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMRP pb pb VDD VDD sg13_lv_pmos w=8u l=2u ng=4

* PMOS tail and fixed current, scaled by itail and ifix
XMT ptail pb VDD VDD sg13_lv_pmos w={16e-6*itail} l=2u ng={8*itail}
XMF nline pb VDD VDD sg13_lv_pmos w={16e-6*ifix} l=2u ng={8*ifix}

* Changeover level. A replica of the NMOS input device sits on top of an rhigh drop,
* so the tail moves to the NMOS pair only once its sinks have some headroom. Its current
* is the same in both ranges because RANGE also switches in a matching sink.
XMWP vsw pb VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMWS1 vsw RANGE r2 VSS sg13_lv_nmos w=1u l=0.13u
XMWS2 r2 IB VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMWR vsw vsw vswr VSS sg13_lv_nmos w=40u l=0.5u ng=8
XRW vswr VSS VSS rhigh w=1u l=30u

* Complementary input. The PMOS pair steers the tail at low common mode, and above the
* changeover the switch device hands the whole tail to the NMOS pair. Each pair splits
* equally at balance and both feed the line diode nline, so the line current at
* CTRL = VREF does not depend on the common mode. A plain NMOS pair would leave the
* line without its steered half below about 0.4 V.
XMP1 nd1 CTRL ptail ptail sg13_lv_pmos w=40u l=0.5u ng=8
XMP2 nline VREF ptail ptail sg13_lv_pmos w=40u l=0.5u ng=8
XMPS nsw vsw ptail ptail sg13_lv_pmos w=40u l=0.5u ng=8
XMD1 nd1 nd1 VSS VSS sg13_lv_nmos w={4e-6*itail} l=1u ng={2*itail}

* NMOS pair with split tails and degeneration
XMNS nsw nsw VSS VSS sg13_lv_nmos w={8e-6*itail} l=1u ng={4*itail}
XMT1 nt1 nsw VSS VSS sg13_lv_nmos w={4e-6*itail} l=1u ng={2*itail}
XMT2 nt2 nsw VSS VSS sg13_lv_nmos w={4e-6*itail} l=1u ng={2*itail}
XMN1 pn1 CTRL nt1 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XMN2 pn2 VREF nt2 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XRD1 nt1 ntm VSS rppd w=1u l={ldeg/2}
XRD2 ntm nt2 VSS rppd w=1u l={ldeg/2}
XMRD ntm RANGE nt2 VSS sg13_lv_nmos w=4u l=0.13u
XMQ1 pn1 pn1 VDD VDD sg13_lv_pmos w={4e-6*itail} l=1u ng={2*itail}
XMQ2 pn2 pn2 VDD VDD sg13_lv_pmos w={4e-6*itail} l=1u ng={2*itail}
XMQN nline pn1 VDD VDD sg13_lv_pmos w={4e-6*itail} l=1u ng={2*itail}

* line current diodes
XMNL nline nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XMNP pline nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XMPL pline pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}

* Starved stages. The starving devices sit at the rails, so the switches above them
* add no source degeneration. HOLD opens the middle switches, so an edge in flight
* stops on its node capacitance. Twelve loaded stages keep each ramp well inside half
* a period at slow_cold, where fewer and slower stages swallowed the pulses.
XSP1 sp1 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP1 hp1 HOLD sp1 VDD sg13_lv_pmos w=1u l=0.13u
XIP1 o1 IN hp1 VDD sg13_lv_pmos w=1u l=0.13u
XIN1 o1 IN hn1 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN1 hn1 holdb sn1 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN1 sn1 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC1 o1 VSS cap_cmim w={cside} l={cside}

XSP2 sp2 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP2 hp2 HOLD sp2 VDD sg13_lv_pmos w=1u l=0.13u
XIP2 o2 o1 hp2 VDD sg13_lv_pmos w=1u l=0.13u
XIN2 o2 o1 hn2 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN2 hn2 holdb sn2 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN2 sn2 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC2 o2 VSS cap_cmim w={cside} l={cside}

XSP3 sp3 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP3 hp3 HOLD sp3 VDD sg13_lv_pmos w=1u l=0.13u
XIP3 o3 o2 hp3 VDD sg13_lv_pmos w=1u l=0.13u
XIN3 o3 o2 hn3 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN3 hn3 holdb sn3 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN3 sn3 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC3 o3 VSS cap_cmim w={cside} l={cside}

XSP4 sp4 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP4 hp4 HOLD sp4 VDD sg13_lv_pmos w=1u l=0.13u
XIP4 o4 o3 hp4 VDD sg13_lv_pmos w=1u l=0.13u
XIN4 o4 o3 hn4 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN4 hn4 holdb sn4 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN4 sn4 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC4 o4 VSS cap_cmim w={cside} l={cside}

XSP5 sp5 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP5 hp5 HOLD sp5 VDD sg13_lv_pmos w=1u l=0.13u
XIP5 o5 o4 hp5 VDD sg13_lv_pmos w=1u l=0.13u
XIN5 o5 o4 hn5 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN5 hn5 holdb sn5 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN5 sn5 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC5 o5 VSS cap_cmim w={cside} l={cside}

XSP6 sp6 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP6 hp6 HOLD sp6 VDD sg13_lv_pmos w=1u l=0.13u
XIP6 o6 o5 hp6 VDD sg13_lv_pmos w=1u l=0.13u
XIN6 o6 o5 hn6 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN6 hn6 holdb sn6 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN6 sn6 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC6 o6 VSS cap_cmim w={cside} l={cside}

XSP7 sp7 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP7 hp7 HOLD sp7 VDD sg13_lv_pmos w=1u l=0.13u
XIP7 o7 o6 hp7 VDD sg13_lv_pmos w=1u l=0.13u
XIN7 o7 o6 hn7 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN7 hn7 holdb sn7 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN7 sn7 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC7 o7 VSS cap_cmim w={cside} l={cside}

XSP8 sp8 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP8 hp8 HOLD sp8 VDD sg13_lv_pmos w=1u l=0.13u
XIP8 o8 o7 hp8 VDD sg13_lv_pmos w=1u l=0.13u
XIN8 o8 o7 hn8 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN8 hn8 holdb sn8 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN8 sn8 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC8 o8 VSS cap_cmim w={cside} l={cside}

XSP9 sp9 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP9 hp9 HOLD sp9 VDD sg13_lv_pmos w=1u l=0.13u
XIP9 o9 o8 hp9 VDD sg13_lv_pmos w=1u l=0.13u
XIN9 o9 o8 hn9 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN9 hn9 holdb sn9 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN9 sn9 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC9 o9 VSS cap_cmim w={cside} l={cside}

XSP10 sp10 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP10 hp10 HOLD sp10 VDD sg13_lv_pmos w=1u l=0.13u
XIP10 o10 o9 hp10 VDD sg13_lv_pmos w=1u l=0.13u
XIN10 o10 o9 hn10 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN10 hn10 holdb sn10 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN10 sn10 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC10 o10 VSS cap_cmim w={cside} l={cside}

XSP11 sp11 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP11 hp11 HOLD sp11 VDD sg13_lv_pmos w=1u l=0.13u
XIP11 o11 o10 hp11 VDD sg13_lv_pmos w=1u l=0.13u
XIN11 o11 o10 hn11 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN11 hn11 holdb sn11 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN11 sn11 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC11 o11 VSS cap_cmim w={cside} l={cside}

XSP12 sp12 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP12 hp12 HOLD sp12 VDD sg13_lv_pmos w=1u l=0.13u
XIP12 o12 o11 hp12 VDD sg13_lv_pmos w=1u l=0.13u
XIN12 o12 o11 hn12 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN12 hn12 holdb sn12 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN12 sn12 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XC12 o12 VSS cap_cmim w={cside} l={cside}

* Two unloaded starved stages sharpen the edge before the output inverters.
XSP13 sp13 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP13 hp13 HOLD sp13 VDD sg13_lv_pmos w=1u l=0.13u
XIP13 o13 o12 hp13 VDD sg13_lv_pmos w=1u l=0.13u
XIN13 o13 o12 hn13 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN13 hn13 holdb sn13 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN13 sn13 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}

XSP14 sp14 pline VDD VDD sg13_lv_pmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}
XHP14 hp14 HOLD sp14 VDD sg13_lv_pmos w=1u l=0.13u
XIP14 o14 o13 hp14 VDD sg13_lv_pmos w=1u l=0.13u
XIN14 o14 o13 hn14 VSS sg13_lv_nmos w=0.5u l=0.13u
XHN14 hn14 holdb sn14 VSS sg13_lv_nmos w=0.5u l=0.13u
XSN14 sn14 nline VSS VSS sg13_lv_nmos w={4e-6*itail+2e-6} l=1u ng={2*itail+1}

* output buffer
XBO1 ob o14 VDD VSS sg13g2_inv_1
XBO2 OUT ob VDD VSS sg13g2_inv_1

* wire estimate
CW1 o1 VSS 2f
CW2 o2 VSS 2f
CW3 o3 VSS 2f
CW4 o4 VSS 2f
CW5 o5 VSS 2f
CW6 o6 VSS 2f
CW7 o7 VSS 2f
CW8 o8 VSS 2f
CW9 o9 VSS 2f
CW10 o10 VSS 2f
CW11 o11 VSS 2f
CW12 o12 VSS 2f
CW13 o13 VSS 2f
CW14 o14 VSS 2f
CWOB ob VSS 1f
CWPB pb VSS 2f
CWPT ptail VSS 3f
CWSW vsw VSS 2f
CWNS nsw VSS 2f
CWT1 nt1 VSS 2f
CWT2 nt2 VSS 2f
CWD1 nd1 VSS 2f
CWQ1 pn1 VSS 2f
CWQ2 pn2 VSS 2f
CWPL pline VSS 5f
CWNL nline VSS 5f
CWHB holdb VSS 3f
.ends vcdl
