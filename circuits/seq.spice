* sequencer, enable deglitch, VCO release and low-side enable
*
* EN   first CKD   HOLDF   RSTF RSTR ARM  LSEN
* 0    -           -       1    1    0    0
* 1    not yet     -       0    1    0    0
* 1    seen        0       0    0    1    1 after eight CKR edges
* 1    seen        1       0    0    1    0, count restarts
.subckt seq EN CKR CKD HOLDF RSTR RSTF ARM LSEN VDD VSS
XTIE HI VDD VSS sg13g2_tiehi

* enable deglitch, both edges
XD1 END1 EN VDD VSS sg13g2_dlygate4sd3_1
XD2 END2 END1 VDD VSS sg13g2_dlygate4sd3_1
XD3 END3 END2 VDD VSS sg13g2_dlygate4sd3_1
XD4 END END3 VDD VSS sg13g2_dlygate4sd3_1
XC1 ENAND EN END VDD VSS sg13g2_nand2_1
XC2 ENOAI EN END ENF VDD VSS sg13g2_o21ai_1
XC3 ENF ENAND ENOAI VDD VSS sg13g2_nand2_1

* feedback VCO release
XRF RSTF ENF VDD VSS sg13g2_inv_2

* arm on the first feedback edge
XBD CKDB CKD VDD VSS sg13g2_buf_1
XARM ARMQ ARMN CKDB HI ENF VDD VSS sg13g2_dfrbp_1
XRR RSTR ARMQ VDD VSS sg13g2_inv_2

* Counter reset is released well after the arming edge, so that edge is not counted.
XAD ARM ARMQ VDD VSS sg13g2_dlygate4sd3_1

* low-side enable after eight clean reference cycles
XBR CKRB CKR VDD VSS sg13g2_buf_2
XCLR CLRB HOLDF ARMQ VDD VSS sg13g2_nor2b_1
XL1 LQ1 LN1 CKRB HI CLRB VDD VSS sg13g2_dfrbp_1
XL2 LQ2 LN2 CKRB LQ1 CLRB VDD VSS sg13g2_dfrbp_1
XL3 LQ3 LN3 CKRB LQ2 CLRB VDD VSS sg13g2_dfrbp_1
XL4 LQ4 LN4 CKRB LQ3 CLRB VDD VSS sg13g2_dfrbp_1
XL5 LQ5 LN5 CKRB LQ4 CLRB VDD VSS sg13g2_dfrbp_1
XL6 LQ6 LN6 CKRB LQ5 CLRB VDD VSS sg13g2_dfrbp_1
XL7 LQ7 LN7 CKRB LQ6 CLRB VDD VSS sg13g2_dfrbp_1
XL8 LSEN LN8 CKRB LQ7 CLRB VDD VSS sg13g2_dfrbp_1

* wire estimate
CW1 END VSS 1f
CW2 ENF VSS 2f
CW3 CKDB VSS 2f
CW4 CKRB VSS 5f
CW5 ARMQ VSS 2f
CW6 CLRB VSS 3f
.ends seq
