VCO pair offset and gain
.param vdd=1.2 fsel=0
.param tp={100n/(1+fsel)}
.csparam tstop={6*tp}
.csparam vh={vdd/2}
.csparam tq={tp/4}
.options method=gear reltol=1e-4

VSUP vdd 0 {vdd}
VRNG range 0 {fsel*vdd}
XB vdd 0 ibv ibd1 ibd2 bias

* VREF with the closed-loop benches' source resistance, FB with the divider's Thevenin
* resistance: two of its rsil units, without mismatch, since the row is the pair's own
VREFS vrs 0 0.6
RREF vrs vref 100
VFBS vfs 0 0.6
XRF1 vfs vfm 0 rsil w=2u l=1434u mm_ok=0
XRF2 vfm fb 0 rsil w=2u l=1434u mm_ok=0
CFM vfm 0 2f

* the pair alone, FVCO loaded by a copy of the VCDL1 input in place of the delay lines
XP vdd 0 vref fb ibv range rst rst 0 0 ckr ckf vcopair
XL vdd 0 ckf vcdlin

* phase detector input
CPR ckr 0 10f

* Both rings start from their reset, released 1 ns into each run. Ring nodes forced by .ic
* left the operating point of the swing-replica bias to the transient stepping at several
* FB levels (2 min a run at slow_cold), while the held rings converge at once.
VRST rsts 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
RRST rsts rst 100

.control
set num_threads=1
save ckr ckf

* Two periods from the second rising edge, once with FB at VREF and once 20 mV above
* it. Two runs from the same start let every slow node settle at its own level, which a
* step within one run did not at slow_cold. The first run is long enough for the slowest
* corner, and the second stops just after its last edge.
tran 1n $&tstop 0 1n
meas tran r1 when v(ckr)=$&vh rise=2
meas tran r2 when v(ckr)=$&vh rise=4
let tdf = r1 - tq
meas tran f1 when v(ckf)=$&vh rise=1 td=$&tdf
meas tran f2 when v(ckf)=$&vh rise=3 td=$&tdf
let fr = 2/(r2 - r1)
let ff = 2/(f2 - f1)
let tend = r2 + 0.15*(r2 - r1)

alter vfbs dc=0.62
tran 1n $&tend 0 1n
meas tran s1 when v(ckr)=$&vh rise=2
meas tran s2 when v(ckr)=$&vh rise=4
let tdg = s1 - tq
meas tran g1 when v(ckf)=$&vh rise=1 td=$&tdg
meas tran g2 when v(ckf)=$&vh rise=3 td=$&tdg
let gr = 2/(s2 - s1)
let gf = 2/(g2 - g1)
let fr = tran1.fr
let ff = tran1.ff

* gain taken against RVCO, which shares the supply and the bias
let kvco = ((gf - gr) - (ff - fr))/0.02
let offset_mv = 2*(fr - ff)/kvco*1000
let f_mhz = ff/1e6
let kvco_mhz_per_v = kvco/1e6
let f_over_k_v = ff/kvco
echo "offset_mv = $&offset_mv"
echo "f_mhz = $&f_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "f_over_k_v = $&f_over_k_v"
rusage all
.endc
.end
