supply order and enable of the power path
.param vdd=1.2 vin=3.3 fsel=0 order=1
.param period={100n/(1+fsel)} duty={1.32/vin}
.param running={(order == 3 || order >= 4) ? 1 : 0}
.param tstop={order == 1 ? 8u : (order == 2 ? 7u : 4u)}
.include ../board.spice
VPERIOD par_period 0 {period}

* order 1: VIN, then VDD, then EN
VVIN1 vin1 0 pwl(0 0 0.5u 0 2.5u {vin})
VVDD1 vdd1 0 pwl(0 0 4u 0 6u {vdd})
VEN1 en1 0 pwl(0 0 7u 0 7.001u {vdd})

* order 2: VDD, then VIN, then EN
VVIN2 vin2 0 pwl(0 0 3u 0 5u {vin})
VVDD2 vdd2 0 pwl(0 0 0.5u 0 2.5u {vdd})
VEN2 en2 0 pwl(0 0 6u 0 6.001u {vdd})

* order 3: VDD lost in the middle of a high-side pulse
VVIN3 vin3 0 {vin}
VVDD3 vdd3 0 pwl(0 {vdd} {2u+0.2*period} {vdd} {2u+0.2*period+10n} 0)
VEN3 en3 0 {vdd}

* order 4: VIN lost while running, then back
VVIN4 vin4 0 pwl(0 {vin} 1.5u {vin} 2u 0 2.5u 0 3u {vin})
VVDD4 vdd4 0 {vdd}
VEN4 en4 0 {vdd}

* order 5: EN low for 300 ns while running
VVIN5 vin5 0 {vin}
VVDD5 vdd5 0 {vdd}
VEN5 en5 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.3u 0 2.301u {vdd})

VORDER ord 0 {order}
BVIN vinb 0 v=v(ord) < 1.5 ? v(vin1) : (v(ord) < 2.5 ? v(vin2) : (v(ord) < 3.5 ? v(vin3) : (v(ord) < 4.5 ? v(vin4) : v(vin5))))
BVDD vdds 0 v=v(ord) < 1.5 ? v(vdd1) : (v(ord) < 2.5 ? v(vdd2) : (v(ord) < 3.5 ? v(vdd3) : (v(ord) < 4.5 ? v(vdd4) : v(vdd5))))
BEN ens 0 v=v(ord) < 1.5 ? v(en1) : (v(ord) < 2.5 ? v(en2) : (v(ord) < 3.5 ? v(en3) : (v(ord) < 4.5 ? v(en4) : v(en5))))

* supplies through their source impedance
VIIN vinb vins 0
RSUPIN vins vin 20m
RSUPDD vdds vdd 0.1
REN ens en 100
RLSEN ens lsen 1k

* Q from an inverter on VDD, fed through 1 kohm
VQ qsrc 0 pulse(1.2 0 62n 0.3n 0.3n {period*duty-0.3n} {period})
RQ qsrc qin 1k
XQP q qin vdd vdd sg13_lv_pmos w=1u l=0.13u
XQN q qin 0 0 sg13_lv_nmos w=0.5u l=0.13u

* power path, FET currents through ammeters
XDT q lsen hs ls vdd 0 deadtime
XLSH hs hin hinb vdd vin 0 lshift
XLSL ls lin linb vdd vin 0 lshift
XSUPV hin linb en vdd pg ng honb lon vin 0 supv
XDRVH honb pg vin 0 gdrv
XDRVL lon ng vin 0 gdrv
VIHS vin vinp 0
XPWR pg ng sw vinp vssp pstage
VILS vssp 0 0

* board and load
XBOARD sw vout 0 board il0={0.15*running} vout0={1.2*running}
RLOAD vout 0 8

* plain gear, which the power path alone runs through
.options method=gear
.tran 1n {tstop} 0 2n uic
.save v(ord) v(par_period) v(pg) v(ng) v(sw) v(vout) v(vdd) v(vin) v(en) i(viin) i(vihs) i(vils)

.control
set num_threads=1
run
rusage all
let order = v(ord)[0]
let period = v(par_period)[0]

* current through both FETs at once, VIN to SW and SW to VSS
let ihs = (i(vihs)+abs(i(vihs)))/2
let ils = (i(vils)+abs(i(vils)))/2
let shoot = (ihs+ils-abs(ihs-ils))/2
let hs_vgs = v(vin)-v(pg)
meas tran ist_max max shoot from=0.1u
let shoot_through_ma = ist_max*1e3
print shoot_through_ma

* both gates above 0.5 V of drive at once
let overlap = (hs_vgs+v(ng)-abs(hs_vgs-v(ng)))/2
meas tran gate_overlap_v max overlap from=0.1u
meas tran vout_max max v(vout)

* FETs while VDD is absent, and VIN current then
if order < 1.5
  meas tran iin avg i(viin) from=2.6u to=3.9u
  meas tran hs_vgs_max max hs_vgs from=0.6u to=6.9u
  meas tran ls_vgs_max max v(ng) from=0.6u to=6.9u
end
if order > 1.5 & order < 2.5
  meas tran iin avg i(viin) from=5.1u to=5.9u
  meas tran hs_vgs_max max hs_vgs from=3u to=5.9u
  meas tran ls_vgs_max max v(ng) from=3u to=5.9u
end
if order > 2.5 & order < 3.5
  let tloss = 2e-6+0.2*period+10e-9
  meas tran iin avg i(viin) from=3u to=4u
  meas tran hs_vgs_max max hs_vgs from=2.5u to=4u
  meas tran ls_vgs_max max v(ng) from=2.5u to=4u
  meas tran tpgoff when hs_vgs=0.7 fall=1 from=2u
  let off_after_loss_ns = (tpgoff-2e-6)*1e9
  print off_after_loss_ns
end
if order < 3.5
  let iin_ua = iin*1e6
  print iin_ua
end

* enable low for 300 ns: both FETs off within it
if order > 4.5
  meas tran hs_vgs_en max hs_vgs from=2.1u to=2.3u
  meas tran ls_vgs_en max v(ng) from=2.1u to=2.3u
end
.endc
.end
