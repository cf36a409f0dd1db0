* sequencer, enable filter, VCO release and low-side enable
*
* EN  first CKD  HOLDF  RSTF  RSTR  ARM  LSEN
* 0   -          -      1     1     0    0
* 1   not yet    -      0     1     0    0
* 1   seen       0      0     0     1    1 once low for about 150 ns
* 1   seen       1      0     0     1    0, timer restarts
.subckt seq EN CKR CKD HOLDF RSTR RSTF ARM LSEN VDD VSS

* enable filter, 5 ns RC into a Schmitt trigger
XRE EN enrc VSS rppd w=0.5u l=38u
XCE enrc VSS cap_cmim w=13u l=13u
XSE enb enrc VDD VSS schmitt
XIE enf enb VDD VSS sg13g2_inv_1

* feedback VCO release
XRF RSTF enf VDD VSS sg13g2_inv_2

* arm on the first feedback edge
XBD ckdb CKD VDD VSS sg13g2_buf_1
XARM armq ckdb VDD enf VDD VSS sg13g2_dfrbpq_1
XRR RSTR armq VDD VSS sg13g2_inv_2

* Counter reset is released well after the arming edge, so that edge is not counted.
XAD ARM armq VDD VSS sg13g2_dlygate4sd3_1

* Low-side enable timer. An rhigh charges the timer node for about 150 ns before the
* Schmitt trigger flips, and a low clamp or the reset discharges it. A charged output at
* restart holds the phase at its low clamp every cycle, so the low side stays off until
* the reference passes the divided output.
XRT VDD timer VSS rhigh w=0.5u l=54u
XCT timer VSS cap_cmim w=28u l=28u
XMC1 timer HOLDF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMC2 timer RSTR VSS VSS sg13_lv_nmos w=1u l=0.13u
XST lsenb timer VDD VSS schmitt
XIL LSEN lsenb VDD VSS sg13g2_inv_1

* wire estimate
CW1 enf VSS 2f
CW2 ckdb VSS 2f
CW3 armq VSS 2f
CW4 lsenb VSS 1f
.ends seq

* inverting Schmitt trigger
.subckt schmitt Y A VDD VSS
XMN1 nm A VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMN2 Y A nm VSS sg13_lv_nmos w=0.5u l=0.5u
XMN3 nm Y VDD VSS sg13_lv_nmos w=0.3u l=0.13u
XMP1 pm A VDD VDD sg13_lv_pmos w=1u l=0.5u
XMP2 Y A pm VDD sg13_lv_pmos w=1u l=0.5u
XMP3 pm Y VSS VDD sg13_lv_pmos w=0.5u l=0.13u
.ends schmitt
