VCO reset release and ring hold
.param vdd=1.2 fsel=0 phaser=0.5 phasef=0.85 widthf=0.1
.param tp={100n/(1+fsel)}
.param trr={1.5*tp} trf={1*tp}
.param thr={100*tp} thf={100*tp} tlen={4*tp}
.csparam tfirst={7*tp}
.csparam tstop={17*tp}
.csparam vh={vdd/2}
.csparam vlo={0.2*vdd}
.csparam vhi={0.8*vdd}
.csparam phr={phaser}
.csparam phf={phasef}
.csparam wf={widthf}
.csparam tl={tlen}
.options method=gear

VSUP vdd 0 {vdd}
VRNG range 0 {fsel*vdd}
XB vdd 0 ibv ibd1 ibd2 bias

VREFS vrs 0 0.6
RREF vrs vref 100
VFBS vfs 0 0.6
XRF1 vfs vfm 0 rsil w=2u l=1434u
XRF2 vfm fb 0 rsil w=2u l=1434u
CFM vfm 0 2f

* Resets and holds from 1 kohm sources with 1 ns edges. FVCO leaves reset first,
* as in the converter. Each hold starts at a set phase of its own ring, which the
* first run finds: RVCO is held for four periods from mid-period, FVCO briefly while
* its output stage is already rising, so that its release falls within that edge.
VRSF srf 0 pwl(0 {vdd} {trf} {vdd} {trf+1n} 0)
RRSF srf rstf 1k
VRSR srr 0 pwl(0 {vdd} {trr} {vdd} {trr+1n} 0)
RRSR srr rstr 1k
VHR shr 0 pwl(0 0 {thr} 0 {thr+1n} {vdd} {thr+tlen} {vdd} {thr+tlen+1n} 0)
RHR shr holdr 1k
VHF shf 0 pwl(0 0 {thf} 0 {thf+1n} {vdd} {thf+widthf*tp} {vdd} {thf+widthf*tp+1n} 0)
RHF shf holdf 1k
CWR rstr 0 5f
CWF rstf 0 5f
CHR holdr 0 5f
CHF holdf 0 5f

.include circuits/vcopair.spice

XP vdd 0 vref fb ibv range rstr rstf holdr holdf ckr ckf vcopair
XL vdd 0 ckf vcdlin
CPR ckr 0 10f

.control
set num_threads=1
save ckr ckf rstr rstf holdr holdf
+ xp.xr.n1 xp.xr.n2 xp.xr.n3 xp.xr.n4 xp.xr.n5 xp.xr.vs
+ xp.xf.n1 xp.xf.n2 xp.xf.n3 xp.xf.n4 xp.xf.n5 xp.xf.vs

* reset release and free-running period of each ring
tran 0.5n $&tfirst 0 0.5n
meas tran ur when v(rstr)=$&vh fall=1
meas tran uf when v(rstf)=$&vh fall=1
meas tran a1 when v(ckr)=$&vh rise=1 td=$&ur
meas tran a2 when v(ckr)=$&vh rise=2 td=$&ur
meas tran a4 when v(ckr)=$&vh rise=4 td=$&ur
meas tran b1 when v(ckf)=$&vh rise=1 td=$&uf
meas tran b2 when v(ckf)=$&vh rise=2 td=$&uf
meas tran b4 when v(ckf)=$&vh rise=4 td=$&uf
let pr = (a4 - a2)/2
let pf = (b4 - b2)/2
let first_rise_r = (a1 - ur)/pr
let first_rise_f = (b1 - uf)/pf
let period_r_ns = pr*1e9
let period_f_ns = pf*1e9
echo "first_rise_r = $&first_rise_r"
echo "first_rise_f = $&first_rise_f"
echo "period_r_ns = $&period_r_ns"
echo "period_f_ns = $&period_f_ns"

* holds at their phases, the FVCO one counted back from its fourth edge
let thr = a4 + phr*pr
let thf = b4 - (1 - phf)*pf
alterparam thr = $&thr
alterparam thf = $&thf
reset
tran 0.5n $&tstop 0 0.5n

meas tran hr when v(holdr)=$&vh rise=1
meas tran hre when v(holdr)=$&vh fall=1
meas tran hf when v(holdf)=$&vh rise=1
meas tran hfe when v(holdf)=$&vh fall=1
let hold_phase_r = (hr - tran1.a4)/tran1.pr
let hold_phase_f = 1 + (hf - tran1.b4)/tran1.pf
echo "hold_phase_r = $&hold_phase_r"
echo "hold_phase_f = $&hold_phase_f"

* every ring node at VSS or at the ring supply just before the release, and still
let w = hre - 2n
let v = hre - 0.5*tl
let worst = 0
let drift = 0
foreach node n1 n2 n3 n4 n5
  meas tran x1 find v(xp.xr.$node) at=$&w
  meas tran x2 find v(xp.xr.$node) at=$&v
  meas tran s find v(xp.xr.vs) at=$&w
  let off = min(abs(x1), abs(s - x1))
  let worst = max(worst, off)
  let drift = max(drift, abs(x2 - x1))
end
let stall_off_r_mv = worst*1000
let stall_drift_r_mv = drift*1000
echo "stall_off_r_mv = $&stall_off_r_mv"
echo "stall_drift_r_mv = $&stall_drift_r_mv"

* edges after the hold took effect, and the first edge after the release
meas tran c1 when v(ckr)=$&vh rise=1 td=$&hr
meas tran c2 when v(ckr)=$&vh rise=2 td=$&hr
let edges_in_hold_r = c1 lt hre
let release_r = (c1 - hre)/tran1.pr
meas tran d1 when v(ckr)=$&vh rise=1 td=$&hre
meas tran d2 when v(ckr)=$&vh rise=2 td=$&hre
let next_period_r = (d2 - d1)/tran1.pr
echo "edges_in_hold_r = $&edges_in_hold_r"
echo "release_r = $&release_r"
echo "next_period_r = $&next_period_r"
meas tran e1 when v(ckf)=$&vh rise=1 td=$&hf
let edges_in_hold_f = e1 lt hfe
meas tran e2 when v(ckf)=$&vh rise=1 td=$&hfe
meas tran e3 when v(ckf)=$&vh rise=2 td=$&hfe
let release_f = (e2 - hfe)/tran1.pf
let next_period_f = (e3 - e2)/tran1.pf
echo "edges_in_hold_f = $&edges_in_hold_f"
echo "release_f = $&release_f"
echo "next_period_f = $&next_period_f"

* A runt crosses 20% of the supply without reaching 80%, or the other way round.
let runts = 0
foreach clock ckr ckf
  let above = v($clock) gt $&vhi
  let below = v($clock) lt $&vlo
  let n = length(above)
  let ups = (above[1,n-1] - above[0,n-2]) gt 0
  let outs = (below[0,n-2] - below[1,n-1]) gt 0
  let runts = runts + abs(mean(ups)*(n-1) - mean(outs)*(n-1))
end
echo "runts = $&runts"
rusage totcputime
.endc
.end
