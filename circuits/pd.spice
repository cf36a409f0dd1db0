* Edge-triggered set-reset phase detector

.subckt pd CKR CKD ARM Q QB VDD VSS

* set pulse from each rising CKR edge
* The pulse must outlast the longest time step of the closed-loop runs, or a step can
* jump over it and the latch never sees it.
XMRP1 ckrb CKR VDD VDD sg13_lv_pmos w=1u l=0.13u
XMRN1 ckrb CKR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRP2 ckrd ckrb VDD VDD sg13_lv_pmos w=0.3u l=4u    ; slow rise sets the pulse width
XMRN2 ckrd ckrb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRP3 sp ckrb VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMRP4 S ckrd sp VDD sg13_lv_pmos w=1.5u l=0.13u
XMRN3 S ckrb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRN4 S ckrd VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reset pulse from each rising CKD edge, a copy of the set side so both clocks see one load
XMDP1 ckdb CKD VDD VDD sg13_lv_pmos w=1u l=0.13u
XMDN1 ckdb CKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMDP2 ckdd ckdb VDD VDD sg13_lv_pmos w=0.3u l=4u
XMDN2 ckdd ckdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMDP3 rp ckdb VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMDP4 R ckdd rp VDD sg13_lv_pmos w=1.5u l=0.13u
XMDN3 R ckdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMDN4 R ckdd VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* latch, QB = not(ARM and (S or Q)), Q = not(R or QB)
* While both pulses are high Q is low, and the pulse that ends last decides the state.
XMLN1 QB S la VSS sg13_lv_nmos w=1u l=0.13u
XMLN2 QB Q la VSS sg13_lv_nmos w=0.5u l=0.13u
XMLN3 la ARM VSS VSS sg13_lv_nmos w=1u l=0.13u
XMLP1 QB ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMLP2 lb S VDD VDD sg13_lv_pmos w=1u l=0.13u
XMLP3 QB Q lb VDD sg13_lv_pmos w=1u l=0.13u
XMQN1 Q R VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQN2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMQP1 lq R VDD VDD sg13_lv_pmos w=2u l=0.13u
XMQP2 Q QB lq VDD sg13_lv_pmos w=2u l=0.13u

* wire estimate
CW1 ckrb VSS 1f
CW2 ckrd VSS 1f
CW3 ckdb VSS 1f
CW4 ckdd VSS 1f
CW5 S VSS 2f
CW6 R VSS 2f
CW7 QB VSS 2f
CW8 Q VSS 2f
.ends pd
