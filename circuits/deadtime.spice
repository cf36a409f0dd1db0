* dead time, pulse filter and break-before-make
.subckt deadtime Q LSEN HS LS VDD VSS

* Q must hold for about 1 ns before either command follows it, so decode glitches and runt pulses are dropped.
XD1 QD1 Q VDD VSS sg13g2_dlygate4sd3_1
XD2 QD2 QD1 VDD VSS sg13g2_dlygate4sd3_1
XD3 QD QD2 VDD VSS sg13g2_dlygate4sd3_1
XC1 QNAND Q QD VDD VSS sg13g2_nand2_1
XC2 QOAI Q QD QF VDD VSS sg13g2_o21ai_1
XC3 QF QNAND QOAI VDD VSS sg13g2_nand2_1
XQB QFB QF VDD VSS sg13g2_inv_1
XLB LSENB LSEN VDD VSS sg13g2_inv_1

* each side waits for the delayed fall of the other
XHS HS QFB LSD VDD VSS sg13g2_nor2_1
XLS LS QF LSENB HSD VDD VSS sg13g2_nor3_1
XHD1 HSD1 HS VDD VSS sg13g2_dlygate4sd3_1
XHD2 HSD HSD1 VDD VSS sg13g2_dlygate4sd3_1
XLD1 LSD1 LS VDD VSS sg13g2_dlygate4sd3_1
XLD2 LSD LSD1 VDD VSS sg13g2_dlygate4sd3_1

* wire estimate
CW1 QD VSS 1f
CW2 QF VSS 2f
CW3 QFB VSS 1f
CW4 HSD VSS 1f
CW5 LSD VSS 1f
.ends deadtime
