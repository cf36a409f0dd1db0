* Power path from Q to SW with its supplies, shared by the power-path benches. The bench drives
* qsrc and lsen and connects the board to sw.

* supplies through their source impedance
VVIN vinsrc 0 pwl(0 0 50n {vin})
RVIN vinsrc vin 20m
VVDD vddsrc 0 pwl(0 0 50n {vdd})
RVDD vddsrc vdd 0.1
VEN ensrc 0 pwl(0 0 60n 0 61n {vdd})
REN ensrc en 100

* Q from an inverter fed through 1 kohm, as a latch output
RQ qsrc qin 1k
XQP q qin vdd vdd sg13_lv_pmos w=1u l=0.13u
XQN q qin 0 0 sg13_lv_nmos w=0.5u l=0.13u

* power path
XDT q lsen hs ls vdd 0 deadtime
XLSH hs hin hinb vdd vin 0 lshift
XLSL ls lin linb vdd vin 0 lshift
XSUPV hin linb en vdd pg ng honb lon vin 0 supv
XDRVH honb pg vin 0 gdrv
XDRVL lon ng vin 0 gdrv
XPWR pg ng sw vin 0 pstage
