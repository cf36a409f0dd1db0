phase detector to power stage chain with the board
.param vdd=1.2 vin=3.3 mode=0
.param f0=10e6 period={1/f0}
.param ratio={mode == 1 ? 1.01 : (mode == 2 ? 0.99 : 1)}
.param phf0=0.6
.param pgth={vin-0.5}
.include ../board.spice
.options method=gear rshunt=1e9 vntol=1e-4 abstol=1e-8

* supplies, VIN through 20 mOhm
VSUPIN vins 0 {vin}
RSUPIN vins vinc 20m

* board bypass at VIN
CBYP vinc nbyp 1u
RBYP nbyp 0 10m
VIPWR vinc vinp 0
VIDRV vinc vind 0
VSUPDD vdds 0 {vdd}
RSUPDD vdds vdd 0.1
VMODE mode 0 {mode}

* enable
VEN ens 0 pwl(0 0 100n 0 100.2n {vdd})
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
BIF 0 phf i=1e-9*{f0*ratio}*(1-v(hf))*(1-v(rf))-v(rf)*(v(phf)-{phf0})
CPF phf 0 1n
VPF0 phf0 0 {phf0}
RPF phf phf0 1e9

* delay-line stand-in, phase added to the feedback edge
VPP pp 0 pwl(0 0 0.9u 0 1.1u 0.28 2.4u 0.28 2.45u 0.3 2.7u 0.3 2.9u 0.8 4u 0.8)
VPPC ppc 0 pwl(0 0 0.5u 0 0.9u 0.75 4u 0.75)
BPS pset 0 v=(v(mode) > 1.5) ? v(ppc) : ((v(mode) > 0.5) ? 0 : v(pp))

* clock edges through 100 Ohm
BCR ckrs 0 v={vdd}*(0.5+0.5*tanh(300*sin(2*pi*v(phr))))
RCR ckrs ckr 100
BCD ckds 0 v={vdd}*(0.5+0.5*tanh(300*sin(2*pi*(v(phf)-v(pset)))))
RCD ckds ckd 100
BPH phase 0 v=v(phr)-v(phf)+v(pset)+1

* controller
XPD ckr ckd arm q e1 e0 lag vdd 0 pd
XGUARD e1 e0 lag holdr holdf vdd 0 guard
XSEQ en ckr ckd holdf rstr rstf arm lsen vdd 0 seq
XDT q lsen hs ls vdd 0 deadtime

* VIN side
XLSH hs hin hinb vdd vind 0 lshift
XLSL ls lin linb vdd vind 0 lshift
XSUPV hin linb en vdd pg ng honb lon vind 0 supv
XDRVH honb pg vind 0 gdrv
XDRVL lon ng vind 0 gdrv
XPWR pg ng sw vinp 0 pstage

* core inputs
CLR1 holdr 0 20f
CLR2 holdf 0 20f
CLR3 rstr 0 20f
CLR4 rstf 0 20f
CLK1 ckr 0 10f
CLK2 ckd 0 10f

* board and 150 mA load
VISW sw swb 0
XBOARD swb vout 0 board il0=0.15 vout0=1.2
RLOAD vout 0 8

* high-side on flag
BON hson 0 v=(v(pg) < {vin/2}) ? 1 : 0

.control
set num_threads=1
save v(pg) v(ng) v(sw) v(vout) v(hson) v(phase) v(holdr) v(holdf) v(rstr) v(ckr) v(ckd) v(mode) v(vinc) i(vsupin) i(vsupdd) i(vipwr) i(vidrv) i(visw) v(lsen)
let md = 0
if v(mode)[0] > 0.5
  tran 0.2n 2.5u
else
  tran 0.2n 3.25u
end
let md = v(mode)[0]
rusage all
let pgth = v(vinc)[0]-0.5
let pgmid = v(vinc)[0]/2
let vddv = v(vdd)[0]

meas tran trel when v(rstr)=0.6 fall=1
meas tran phase_min min v(phase) from=0.4u
meas tran phase_max max v(phase) from=0.4u

if md < 0.5
  * first high-side pulse after release
  meas tran t1on when v(pg)=$&pgmid fall=1
  meas tran t1off when v(pg)=$&pgmid rise=1
  let first_duty = (t1off-t1on)*1e7
  echo "first_duty = $&first_duty"

  * duty against phase
  meas tran duty_p1 avg v(hson) from=0.5u to=0.9u
  meas tran phase_p1 avg v(phase) from=0.5u to=0.9u
  meas tran duty_p38 avg v(hson) from=1.6u to=2.4u
  meas tran phase_p38 avg v(phase) from=1.6u to=2.4u
  meas tran duty_p4 avg v(hson) from=2.5u to=2.7u
  meas tran phase_p4 avg v(phase) from=2.5u to=2.7u
  meas tran duty_p9 avg v(hson) from=2.95u to=3.25u
  meas tran phase_p9 avg v(phase) from=2.95u to=3.25u

  * dead times at the power gates
  meas tran tngf when v(ng)=0.5 fall=1 from=2.0u
  meas tran tpgf when v(pg)=$&pgth fall=1 from=2.0u
  meas tran tpgr when v(pg)=$&pgth rise=1 from=2.0u
  meas tran tngr when v(ng)=0.5 rise=1 from=2.0u
  let dead_hs_ns = (tpgf-tngf)*1e9
  let dead_ls_ns = (tngr-tpgr)*1e9
  echo "dead_hs_ns = $&dead_hs_ns"
  echo "dead_ls_ns = $&dead_ls_ns"

  * efficiency over 20 cycles, stored energy change included
  let vin_pin = v(vinc)
  let pin_t = v(vinc)*(-i(vsupin))
  let pout_t = v(vout)*v(vout)/8
  meas tran pin avg pin_t from=1.6u to=2.4u
  meas tran pout avg pout_t from=1.6u to=2.4u
  meas tran il_a find i(visw) at=1.6u
  meas tran il_b find i(visw) at=2.4u
  meas tran vo_a find v(vout) at=1.6u
  meas tran vo_b find v(vout) at=2.4u
  let dstore = (0.5*470e-9*(il_b^2-il_a^2)+0.5*1e-6*(vo_b^2-vo_a^2))/0.8e-6
  let eff_pct = 100*(pout+dstore)/pin
  echo "eff_pct = $&eff_pct"
  meas tran idrv avg i(vidrv) from=1.6u to=2.4u
  meas tran ivdd avg i(vsupdd) from=1.6u to=2.4u
  let idrv_ma = idrv*1e3
  let ictrl_ua = -ivdd*1e6
  let pdrv_mw = idrv*v(vinc)[0]*1e3
  echo "idrv_ma = $&idrv_ma"
  echo "pdrv_mw = $&pdrv_mw"
  echo "ictrl_ua = $&ictrl_ua"
  meas tran vout_avg avg v(vout) from=1.6u to=2.4u
else
  meas tran duty_last avg v(hson) from=1.7u to=2.5u
  meas tran holdf_frac avg v(holdf) from=1.7u to=2.5u
  meas tran holdr_frac avg v(holdr) from=1.7u to=2.5u
  let holdf_frac = holdf_frac/vddv
  let holdr_frac = holdr_frac/vddv
  echo "holdf_frac = $&holdf_frac"
  echo "holdr_frac = $&holdr_frac"
end
.endc
.end
