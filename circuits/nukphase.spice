* nukphase top level
.subckt nukphase VIN VDD VSS VREF VOS SW EN RANGE

* bias and output sense
XBIAS VDD VSS IBV IBD1 IBD2 bias
XDIV VOS FB VSS divider
XHPF VOS VD VREF VSS hpf

* Matched core. The hold inputs are for the cycle-slip guard, which is not built yet, so
* they are tied inactive.
XCORE VDD VSS VREF FB VD IBV IBD1 IBD2 RANGE RSTR RSTF VSS VSS CKR CKD tcore

* phase detector, sequencer and dead time
XPD CKR CKD ARM Q QB VDD VSS pd
XSEQ EN CKD Q RSTR RSTF ARM LSEN VDD VSS seq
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
