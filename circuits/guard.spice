* cycle-slip guard, hold decode from the count comparison
.subckt guard E1 E0 LAG HOLDR HOLDF VDD VSS

* reference two edges ahead: both count bits differ
XHR hr E1 E0 VDD VSS sg13g2_nor2_1
XBR HOLDR hr VDD VSS sg13g2_buf_2

* feedback one edge ahead
XBF HOLDF LAG VDD VSS sg13g2_buf_2

* wire estimate
CW1 hr VSS 1f
.ends guard
