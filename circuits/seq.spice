* Sequencer: enable filter, VCO release and low-side enable

.subckt seq EN CKD Q RSTR RSTF ARM LSEN VDD VSS

* enable filter, 5 ns RC into an inverting Schmitt trigger, RSTF = not(EN)
XRE EN enrc VSS rppd w=0.5u l=38u
XCE enrc VSS cap_cmim w=13u l=13u
XMSN1 sn enrc VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMSN2 RSTF enrc sn VSS sg13_lv_nmos w=0.5u l=0.5u
XMSN3 sn RSTF VDD VSS sg13_lv_nmos w=0.3u l=0.13u
XMSP1 sp enrc VDD VDD sg13_lv_pmos w=1u l=0.5u
XMSP2 RSTF enrc sp VDD sg13_lv_pmos w=1u l=0.5u
XMSP3 sp RSTF VSS VDD sg13_lv_pmos w=0.5u l=0.13u

* Restart hold. Each RSTF rise kicks tmr up through XCT, and XMH then holds enrc low until
* tmr has decayed below its threshold, about 280 ns later. So every EN low that passes the
* filter keeps FVCO reset until both delay lines have emptied (136 ns at slow_cold), and the
* release that follows never sees an edge launched before it. After a long EN low the hold
* has run out, so the normal release is not delayed.
XCT RSTF tmr cap_cmim w=11.5u l=11.5u
XRT tmr VSS VSS rhigh w=0.5u l=765u
XMH enrc tmr VSS VSS sg13_lv_nmos w=2u l=0.13u

* CKD seen low since the release. The node floats for at most half a period, while CKD is high.
XMAP1 ap CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMAP2 ckdlow RSTF ap VDD sg13_lv_pmos w=0.5u l=0.13u
XMAN ckdlow RSTF VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reference release latch, RSTR pulled low directly by the next rising CKD edge
XMRN1 RSTR CKD rs VSS sg13_lv_nmos w=1u l=0.13u
XMRN2 rs ckdlow VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRC ARM RSTF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMAP ARM RSTR VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMAN2 ARM RSTR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMKP RSTR ARM VDD VDD sg13_lv_pmos w=0.3u l=1u        ; keeper, weaker than the set stack
XMKN RSTR ARM VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* Q seen high since the release, precharged while ARM is low
XMHP qhigh ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMHN qhigh Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* low-side enable latch, set when Q falls after its first pulse
XMLP1 ls qhigh VDD VDD sg13_lv_pmos w=1u l=0.13u
XMLP2 LSEN Q ls VDD sg13_lv_pmos w=1u l=0.13u
XMLC LSEN RSTF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMBP lsenb LSEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMBN lsenb LSEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMJP LSEN lsenb VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMJN LSEN lsenb VSS VSS sg13_lv_nmos w=0.3u l=1u      ; keeper, weaker than the set stack

* wire estimate
CW1 enrc VSS 1f
CW2 ckdlow VSS 1f
CW3 rs VSS 1f
CW4 qhigh VSS 1f
CW5 ls VSS 1f
CW6 lsenb VSS 1f
CW7 sn VSS 1f
CW8 sp VSS 1f
CW13 tmr VSS 1f
CW9 RSTF VSS 2f
CW10 RSTR VSS 2f
CW11 ARM VSS 2f
CW12 LSEN VSS 2f
.ends seq
