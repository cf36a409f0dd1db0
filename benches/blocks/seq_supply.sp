supply order and enable sequencing of the chain
.param vdd=1.2 vin=3.3 order=1
.param f0=10e6 phf0=0.6
.param running={(order == 3 || order == 5) ? 1 : 0}
.param tstop={order == 1 ? 9u : (order == 2 ? 8u : (order == 3 ? 3.5u : 5u))}
.include ../board.spice
.options method=gear rshunt=1e9 vntol=1e-4 abstol=1e-8

* supply and enable waveforms for each order
VVIN1 vin1 0 pwl(0 0 0.5u 0 2.5u {vin})
VVDD1 vdd1 0 pwl(0 0 4u 0 6u {vdd})
VEN1 en1 0 pwl(0 0 7u 0 7.0002u {vdd})
VVIN2 vin2 0 pwl(0 0 3u 0 5u {vin})
VVDD2 vdd2 0 pwl(0 0 0.5u 0 2.5u {vdd})
VEN2 en2 0 pwl(0 0 6u 0 6.0002u {vdd})
VVIN3 vin3 0 {vin}
VVDD3 vdd3 0 pwl(0 {vdd} 2.045u {vdd} 2.055u 0)
VEN3 en3 0 pwl(0 0 0.1u 0 0.1002u {vdd})
VVIN4 vin4 0 pwl(0 0 1u 0 3u {vin})
VVDD4 vdd4 0 {vdd}
VEN4 en4 0 pwl(0 0 0.1u 0 0.1002u {vdd})
VVIN5 vin5 0 {vin}
VVDD5 vdd5 0 {vdd}
VEN5 en5 0 pwl(0 0 0.1u 0 0.1002u {vdd} 2.5u {vdd} 2.5002u 0 2.8u 0 2.8002u {vdd})
VORDER ord 0 {order}
BVIN vinb 0 v=v(ord) < 1.5 ? v(vin1) : (v(ord) < 2.5 ? v(vin2) : (v(ord) < 3.5 ? v(vin3) : (v(ord) < 4.5 ? v(vin4) : v(vin5))))
BVDD vdds 0 v=v(ord) < 1.5 ? v(vdd1) : (v(ord) < 2.5 ? v(vdd2) : (v(ord) < 3.5 ? v(vdd3) : (v(ord) < 4.5 ? v(vdd4) : v(vdd5))))
BEN ens 0 v=v(ord) < 1.5 ? v(en1) : (v(ord) < 2.5 ? v(en2) : (v(ord) < 3.5 ? v(en3) : (v(ord) < 4.5 ? v(en4) : v(en5))))

* supplies through their source impedance
VIIN vinb vins 0
RSUPIN vins vinc 20m

* board bypass at VIN
CBYP vinc nbyp 1u
RBYP nbyp 0 10m
VIPWR vinc vinp 0
VIDRV vinc vind 0
RSUPDD vdds vdd 0.1
REN ens en 100

* VCO models: phase in cycles, held by HOLD and set by RST
BHR hr 0 v=0.5+0.5*tanh(30*(v(holdr)/{vdd}-0.5))
BRR rr 0 v=0.5+0.5*tanh(30*(v(rstr)/{vdd}-0.5))
BHF hf 0 v=0.5+0.5*tanh(30*(v(holdf)/{vdd}-0.5))
BRF rf 0 v=0.5+0.5*tanh(30*(v(rstf)/{vdd}-0.5))
BIR 0 phr i=1e-9*{f0}*(1-v(hr))*(1-v(rr))-v(rr)*(v(phr)-0.1)
CPR phr 0 1n
VPR0 phr0 0 0.1
RPR phr phr0 1e9
BIF 0 phf i=1e-9*{f0}*(1-v(hf))*(1-v(rf))-v(rf)*(v(phf)-{phf0})
CPF phf 0 1n
VPF0 phf0 0 {phf0}
RPF phf phf0 1e9

* delay-line stand-in, phase 0.4 once running
VPP pset 0 pwl(0 0 1.0u 0 1.5u 0.3)

* clock edges through 100 Ohm, scaled to the present VDD
BCR ckrs 0 v=v(vdd)*(0.5+0.5*tanh(300*sin(2*pi*v(phr))))
RCR ckrs ckr 100
BCD ckds 0 v=v(vdd)*(0.5+0.5*tanh(300*sin(2*pi*(v(phf)-v(pset)))))
RCD ckds ckd 100

* controller
XPD ckr ckd arm q e1 e0 lag vdd 0 pd
XGUARD e1 e0 lag holdr holdf vdd 0 guard
XSEQ en ckr ckd holdf rstr rstf arm lsen vdd 0 seq
XDT q lsen hs ls vdd 0 deadtime

* VIN side, power stage ground through an ammeter
XLSH hs hin hinb vdd vind 0 lshift
XLSL ls lin linb vdd vind 0 lshift
XSUPV hin linb en vdd pg ng honb lon vind 0 supv
XDRVH honb pg vind 0 gdrv
XDRVL lon ng vind 0 gdrv
XPWR pg ng sw vinp vssp pstage
VISS vssp 0 0

* core inputs
CLR1 holdr 0 20f
CLR2 holdf 0 20f
CLR3 rstr 0 20f
CLR4 rstf 0 20f
CLK1 ckr 0 10f
CLK2 ckd 0 10f

* board and load
XBOARD sw vout 0 board il0={0.15*running} vout0={1.2*running}
RLOAD vout 0 8

* current through both FETs at once, VIN to SW and SW to VSS
BST shoot 0 v=min(max(i(vipwr),0),max(i(viss),0))
BHSV hsvgs 0 v=v(vinp)-v(pg)

.tran 0.2n {tstop}
.control
set num_threads=1
save v(pg) v(ng) v(sw) v(vout) v(shoot) v(hsvgs) v(vdd) v(vinc) v(ord) i(viin) v(rstr) v(en)
run
rusage all
let order = v(ord)[0]
let vfin = v(vinc)[length(v(vinc))-1]
let pgth = vfin-0.5
let pgmid = vfin/2

* both FETs at once, whole run
meas tran ist_max max v(shoot)
let shoot_through_ma = ist_max*1e3
echo "shoot_through_ma = $&shoot_through_ma"
meas tran vout_max max v(vout)

* VDD absent with VIN up, or EN low
if order < 1.5 | (order > 1.5 & order < 3.5)
  if order < 1.5
    meas tran iin avg i(viin) from=2.6u to=3.9u
    meas tran hs_vgs_max max v(hsvgs) from=0.6u to=4.0u
    meas tran ls_vgs_max max v(ng) from=0.6u to=4.0u
  end
  if order > 1.5 & order < 2.5
    meas tran iin avg i(viin) from=5.1u to=5.9u
    meas tran hs_vgs_max max v(hsvgs) from=3u to=6u
    meas tran ls_vgs_max max v(ng) from=3u to=6u
  end
  if order > 2.5
    meas tran iin avg i(viin) from=2.5u to=3.5u
    meas tran hs_vgs_max max v(hsvgs) from=2.3u to=3.5u
    meas tran ls_vgs_max max v(ng) from=2.3u to=3.5u
    meas tran pg_at_loss find v(pg) at=2.045u
    meas tran tpgoff when v(pg)=$&pgth rise=1 from=2.045u
    let off_after_loss_ns = (tpgoff-2.045e-6)*1e9
    echo "off_after_loss_ns = $&off_after_loss_ns"
  end
  let iin_ua = -iin*1e6
  echo "iin_ua = $&iin_ua"
  let fets_off = (hs_vgs_max < 0.5) & (ls_vgs_max < 0.5)
  echo "fets_off = $&fets_off"
end

* first pulse after EN returns
if order > 4.5
  meas tran t1on when v(pg)=$&pgmid fall=1 from=2.8u
  meas tran t1off when v(pg)=$&pgmid rise=1 from=2.8u
  let first_duty = (t1off-t1on)*1e7
  echo "first_duty = $&first_duty"
end
.endc
.end
