phase detector duty against phase, the phase swept from before 0 to past 1 cycle
.param vdd=1.2 fsel=0
.param tp={100n/(1+fsel)} steps=106
.param tr0={5*tp} td0={tr0-0.03*tp} tpd={tp*(1+0.01)}
.csparam tp={tp}
.csparam tr0={tr0}
.csparam td0={td0}
.csparam tpd={tpd}
.csparam steps={steps}
.csparam vh={vdd/2}
.csparam tstop={tr0+(steps+6)*tp}

VSUP vdds 0 {vdd}
VIDD vdds vdd 0

* clocks with 0.1 ns edges through 100 ohm, CKD a little slower so the phase walks
VCKR ckrs 0 pulse(0 {vdd} {tr0-0.05n} 0.1n 0.1n {tp/2-0.1n} {tp})
RCKR ckrs ckr 100
VCKD ckds 0 pulse(0 {vdd} {td0-0.05n} 0.1n 0.1n {tpd/2-0.1n} {tpd})
RCKD ckds ckd 100
CWR ckr 0 4f
CWD ckd 0 4f

* armed after the first two periods
VARM arms 0 pwl(0 0 {2*tp} 0 {2*tp+1n} {vdd})
RARM arms arm 100

XPD ckr ckd arm q qb vdd 0 pd

* dead-time input and guard wiring
XLP ql q vdd vdd sg13_lv_pmos w=2u l=0.13u
XLN ql q 0 0 sg13_lv_nmos w=1u l=0.13u
CLQ q 0 6f
CLB qb 0 5f

.control
set num_threads=1
save q ckr ckd xpd.s xpd.r i(vidd)
tran 0.1n $&tstop 0 0.5n
rusage all

* one duty per reference period, against the phase set by the sources
let k = 0
let duty = vector(steps)
let phase = vector(steps)
while k < steps
  let ta = tr0 + k*tp
  let tb = ta + tp
  meas tran qavg avg v(q) from=$&ta to=$&tb
  let duty[k] = qavg/(2*vh)
  let phase[k] = (td0 - tr0 + k*(tpd - tp))/tp
  let k = k + 1
end
let err = duty - phase

* offset over the middle of the range, then the widest span around it within 0.01
let k = 0
let offsum = 0
let offcount = 0
while k < steps
  if phase[k] > 0.3 & phase[k] < 0.7
    let offsum = offsum + err[k]
    let offcount = offcount + 1
  end
  let k = k + 1
end
let duty_offset = offsum/offcount
let lin_low = 0.5
let lin_high = 0.5
let k = 0
let broken = 0
while k < steps
  if phase[k] >= 0.5
    if abs(err[k] - duty_offset) > 0.01 & broken = 0
      let broken = 1
    end
    if broken = 0
      let lin_high = phase[k]
    end
  end
  let k = k + 1
end
let k = steps - 1
let broken = 0
while k >= 0
  if phase[k] <= 0.5
    if abs(err[k] - duty_offset) > 0.01 & broken = 0
      let broken = 1
    end
    if broken = 0
      let lin_low = phase[k]
    end
  end
  let k = k - 1
end
let worst_mid = 0
let k = 0
while k < steps
  if phase[k] > 0.05 & phase[k] < 0.95
    if abs(err[k] - duty_offset) > worst_mid
      let worst_mid = abs(err[k] - duty_offset)
    end
  end
  let k = k + 1
end
echo "duty_offset = $&duty_offset"
echo "linear_low = $&lin_low"
echo "linear_high = $&lin_high"
echo "nonlinearity_mid = $&worst_mid"

* set and reset delays at mid-phase
let tm = tr0 + 49.5*tp
meas tran tcr when v(ckr)=$&vh rise=1 td=$&tm
meas tran tqr when v(q)=$&vh rise=1 td=$&tm
meas tran tcd when v(ckd)=$&vh rise=1 td=$&tm
meas tran tqf when v(q)=$&vh fall=1 td=$&tm
let set_delay_ns = (tqr - tcr)*1e9
let reset_delay_ns = (tqf - tcd)*1e9
echo "set_delay_ns = $&set_delay_ns"
echo "reset_delay_ns = $&reset_delay_ns"
meas tran ts1 when v(xpd.s)=$&vh rise=1 td=$&tm
meas tran ts2 when v(xpd.s)=$&vh fall=1 td=ts1
meas tran tr1 when v(xpd.r)=$&vh rise=1 td=$&tm
meas tran tr2 when v(xpd.r)=$&vh fall=1 td=tr1
let set_pulse_ns = (ts2 - ts1)*1e9
let reset_pulse_ns = (tr2 - tr1)*1e9
echo "set_pulse_ns = $&set_pulse_ns"
echo "reset_pulse_ns = $&reset_pulse_ns"

* supply current over the sweep
let tc = tr0 + steps*tp
meas tran isup avg i(vidd) from=$&tr0 to=$&tc
let ivdd_ua = isup*1e6
echo "ivdd_ua = $&ivdd_ua"
print phase duty err > pd_sweep.txt
.endc
.end
