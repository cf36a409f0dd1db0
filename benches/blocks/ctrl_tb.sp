controller without the power path: bias, matched core, phase detector and sequencer
.param vdd=1.2 fsel=0 toggle=0
.param ten=2u tstep=7u dfb=-20m
.param tstop={ten+10.01u}
.param toff={ten+4u} ton={ten+4.5u}
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam toff={toff}
.csparam ton={ton}
.csparam toggle={toggle}
.csparam vh={vdd/2}

* always-on rail, ramped at power-up
VVDD vdds 0 pwl(0 0 200n {vdd})
VIDD vdds vddm 0
RVDD vddm vdd 0.1

* reference, feedback with its step, and the HPF resistor
VVREF vrefs 0 0.6
RVREF vrefs vref 100
VFB fbs 0 pwl(0 0.6 {tstep} 0.6 {tstep+10n} {0.6+dfb})
RFB fbs fb 10k
RHPF vd vref 4k

* pins, EN low for 0.5 us in the toggle run
VEN ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} {vdd*(1-toggle)} {ton} {vdd*(1-toggle)} {ton+1n} {vdd})
REN ens en 100
VRANGE ranges 0 {fsel*vdd}
RRANGE ranges range 100

XBIAS vdd 0 ibv ibd1 ibd2 bias
XCORE vdd 0 vref fb vd ibv ibd1 ibd2 range rstr rstf 0 0 ckr ckd tcore
XPD ckr ckd arm q qb vdd 0 pd
XSEQ en ckd q rstr rstf arm lsen vdd 0 seq

* dead-time inputs on Q and LSEN, guard wiring on QB
XQP qd q vdd vdd sg13_lv_pmos w=2u l=0.13u
XQN qd q 0 0 sg13_lv_nmos w=1u l=0.13u
CQ q 0 6f
XLP lsd lsen vdd vdd sg13_lv_pmos w=1u l=0.13u
XLN lsd lsen 0 0 sg13_lv_nmos w=0.5u l=0.13u
CL lsen 0 3f
CQB qb 0 5f

* reset lines into the core
CRR rstr 0 10f
CRF rstf 0 10f

.control
set num_threads=1
save q qb ckr ckd rstr rstf arm lsen en i(vidd)
tran 1n $&tstop 0 1n
rusage all

let tend = time[length(time)-1]
let reached_end = tend gt 0.999*tstop
echo "reached_end = $&reached_end"

* first release
meas tran trel when v(rstf)=$&vh fall=1
meas tran tck1 when v(ckd)=$&vh rise=1 td=trel
meas tran trr when v(rstr)=$&vh fall=1 td=trel
meas tran tarm when v(arm)=$&vh rise=1 td=trel
let rstr_latency_ns = (trr - tck1)*1e9
echo "rstr_latency_ns = $&rstr_latency_ns"

* switching period from 20 reference periods after 1 us
let tw = trel + 1u
meas tran tc1 when v(ckr)=$&vh rise=1 td=tw
meas tran tc2 when v(ckr)=$&vh rise=21 td=tw
let period = (tc2 - tc1)/20
let f_mhz = 1e-6/period
echo "f_mhz = $&f_mhz"

* first high-side pulse and the low-side enable
meas tran tq1 when v(q)=$&vh rise=1 td=trel
meas tran tq2 when v(q)=$&vh fall=1 td=tq1
meas tran tls when v(lsen)=$&vh rise=1 td=trel
let first_pulse_periods = (tq2 - tq1)/period
let lsen_after_q_ns = (tls - tq2)*1e9
echo "first_pulse_periods = $&first_pulse_periods"
echo "lsen_after_q_ns = $&lsen_after_q_ns"

* duty over ten periods before the step, right after it and at the end
let tb0 = tstep - 10*period
meas tran tb1 when v(ckr)=$&vh rise=1 td=tb0
let tb2 = tb1 + 10*period
meas tran qb1 avg v(q) from=tb1 to=tb2
let duty_before = qb1/(2*vh)
meas tran ta1 when v(ckr)=$&vh rise=1 td=tstep
let ta2 = ta1 + 10*period
meas tran qa1 avg v(q) from=ta1 to=ta2
let duty_after_step = qa1/(2*vh)
let te0 = tstop - 11*period
meas tran te1 when v(ckr)=$&vh rise=1 td=te0
let te2 = te1 + 10*period
meas tran qe1 avg v(q) from=te1 to=te2
let duty_end = qe1/(2*vh)
echo "duty_before = $&duty_before"
echo "duty_after_step = $&duty_after_step"
echo "duty_end = $&duty_end"

* time points after the release per switching period, and controller current
let after = mean(time gt trel)*length(time)
let points_per_period = after*period/(tend - trel)
echo "points_per_period = $&points_per_period"
meas tran ivdd avg i(vidd) from=tc1 to=tc2
let ivdd_ua = -ivdd*1e6
echo "ivdd_ua = $&ivdd_ua"

* EN low for 0.5 us: every output back to reset, then a second release
if toggle > 0.5
  let tl = ton - 10n
  meas tran rstr_low find v(rstr) at=tl
  meas tran rstf_low find v(rstf) at=tl
  meas tran arm_low find v(arm) at=tl
  meas tran lsen_low find v(lsen) at=tl
  meas tran q_low max v(q) from=toff to=ton
  let reset_ok = (rstr_low gt vh) & (rstf_low gt vh) & (arm_low lt vh) & (lsen_low lt vh) & (q_low lt vh)
  echo "reset_ok = $&reset_ok"
  meas tran trel2 when v(rstf)=$&vh fall=1 td=ton
  meas tran tck2 when v(ckd)=$&vh rise=1 td=trel2
  meas tran trr2 when v(rstr)=$&vh fall=1 td=trel2
  meas tran tr2q1 when v(q)=$&vh rise=1 td=trel2
  meas tran tr2q2 when v(q)=$&vh fall=1 td=tr2q1
  meas tran tls2 when v(lsen)=$&vh rise=1 td=trel2
  let second_pulse_periods = (tr2q2 - tr2q1)/period
  let second_lsen_after_q_ns = (tls2 - tr2q2)*1e9
  let second_rstr_latency_ns = (trr2 - tck2)*1e9
  echo "second_pulse_periods = $&second_pulse_periods"
  echo "second_lsen_after_q_ns = $&second_lsen_after_q_ns"
  echo "second_rstr_latency_ns = $&second_rstr_latency_ns"
end
.endc
.end
