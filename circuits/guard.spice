* cycle-slip guard, hold decode from the edge counts
.subckt guard S1 S0 R1 R0 HOLDR HOLDF VDD VSS

* reference two edges ahead
XA1 A1 S1 R1 VDD VSS sg13g2_xor2_1
XA0 A0 S0 R0 VDD VSS sg13g2_xor2_1
XHR HOLDR A1 A0 VDD VSS sg13g2_and2_2

* feedback one edge ahead
XF1 F1 R0 S1 VDD VSS sg13g2_xor2_1
XF0 F0 R1 S0 VDD VSS sg13g2_xnor2_1
XHF HOLDF F1 F0 VDD VSS sg13g2_and2_2

* wire estimate
CW1 A1 VSS 1f
CW2 A0 VSS 1f
CW3 F1 VSS 1f
CW4 F0 VSS 1f
.ends guard
