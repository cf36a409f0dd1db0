* phase detector, edge counters and duty decode
.subckt pd CKR CKD ARM Q E1 E0 LAG VDD VSS

* clock buffers, equal loads
XBR CKRB CKR VDD VSS sg13g2_buf_1
XBD CKDB CKD VDD VSS sg13g2_buf_1

* reference edge count, two-bit Johnson
XS0 S0 S0N CKRB S1N ARM VDD VSS sg13g2_dfrbp_1
XS1 S1 S1N CKRB S0 ARM VDD VSS sg13g2_dfrbp_1

* feedback edge count, two-bit Johnson
XR0 R0 R0N CKDB R1N ARM VDD VSS sg13g2_dfrbp_1
XR1 R1 R1N CKDB R0 ARM VDD VSS sg13g2_dfrbp_1

* count difference zero
XE1 E1 S1 R1 VDD VSS sg13g2_xnor2_1
XE0 E0 S0 R0 VDD VSS sg13g2_xnor2_1
XEQ EQ E1 E0 VDD VSS sg13g2_and2_1

* count difference minus one
XL1 L1 R0 S1 VDD VSS sg13g2_xor2_1
XL0 L0 R1 S0 VDD VSS sg13g2_xnor2_1
XLG LAG L1 L0 VDD VSS sg13g2_and2_1

* high-side command for a difference of one or two
XQ Q EQ LAG VDD VSS sg13g2_nor2_1

* wire estimate
CW1 CKRB VSS 3f
CW2 CKDB VSS 3f
CW3 E1 VSS 1f
CW4 E0 VSS 1f
CW5 EQ VSS 1f
CW6 L1 VSS 1f
CW7 L0 VSS 1f
CW8 LAG VSS 1f
.ends pd
