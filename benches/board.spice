* Board parts outside the drawn core

* inductor 470 nH, 50 mOhm DCR, 890 Ohm across it (Q of 30 at 10 MHz)
* il0 and vout0 preset the inductor current and the capacitor voltage
.subckt board SW VOUT VSS il0=0 vout0=0
LMAIN SW NL 470n ic={il0}
RCORE SW NL 890
RDCR NL VOUT 50m

* output capacitor 1 uF, 10 mOhm ESR
RESR VOUT NC 10m
COUT NC VSS 1u ic={vout0}
.ends board
