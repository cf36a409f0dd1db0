* nukphase top level
.subckt nukphase VIN VDD VSS VREF VOS SW EN RANGE

* bias and output sense
XBIAS VDD VSS IBV IBD1 IBD2 bias
XDIV VOS FB VSS divider
XHPF VOS VD VREF VSS hpf

* matched core: both VCOs and both delay lines
XCORE VDD VSS VREF FB VD IBV IBD1 IBD2 RANGE RSTR RSTF HOLDR HOLDF CKR CKD tcore

* phase detector, guard and sequencer
XPD CKR CKD ARM Q E1 E0 LAG VDD VSS pd
XGUARD E1 E0 LAG HOLDR HOLDF VDD VSS guard
XSEQ EN CKR CKD HOLDF RSTR RSTF ARM LSEN VDD VSS seq
XDT Q LSEN HS LS VDD VSS deadtime

* level shifters, supervisor and drivers
XLSH HS HIN HINB VDD VIN VSS lshift
XLSL LS LIN LINB VDD VIN VSS lshift
XSUPV HIN LINB EN VDD PG NG HONB LON VIN VSS supv
XDRVH HONB PG VIN VSS gdrv
XDRVL LON NG VIN VSS gdrv

* power stage
XPWR PG NG SW VIN VSS pstage
.ends nukphase
