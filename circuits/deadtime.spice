* dead time, break-before-make of the high- and low-side commands
.subckt deadtime Q LSEN HS LS VDD VSS

* input inverters
XMP1 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN1 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP2 LSENB LSEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN2 LSENB LSEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* HS = NOR(QB, LS)
XMP3 HP QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMP4 HS LS HP VDD sg13_lv_pmos w=2u l=0.13u
XMN3 HS QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN4 HS LS VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* LS = NOR(Q, LSENB, HS)
XMP5 LP1 Q VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP6 LP2 LSENB LP1 VDD sg13_lv_pmos w=3u l=0.13u
XMP7 LS HS LP2 VDD sg13_lv_pmos w=3u l=0.13u
XMN5 LS Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN6 LS LSENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN7 LS HS VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* wire estimate
CW1 QB VSS 1f
CW2 HS VSS 2f
CW3 LS VSS 2f
.ends deadtime
