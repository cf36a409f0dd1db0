VCO frequency and gain at one input level
.param vdd=1.2 fsel=0 vctl=0.6
.param tp={100n/(1+fsel)}
.csparam tstop={8*tp}
.csparam vh={vdd/2}
.csparam tq={tp/4}
.csparam vstep={vctl+0.02}
.options method=gear reltol=1e-4

VSUP vdd 0 {vdd}
VRNG range 0 {fsel*vdd}
XB vdd 0 ibv ibd1 ibd2 bias

* both inputs at vctl through the source resistances of the converter
VREFS vrs 0 {vctl}
RREF vrs vref 100
VFBS vfs 0 {vctl}
XRF1 vfs vfm 0 rsil w=2u l=1434u
XRF2 vfm fb 0 rsil w=2u l=1434u
CFM vfm 0 2f

.include circuits/vcopair.spice

* the pair alone, FVCO loaded by a copy of the VCDL1 input in place of the delay lines
XP vdd 0 vref fb ibv range rst rst 0 0 ckr ckf vcopair
XL vdd 0 ckf vcdlin

* phase detector input
CPR ckr 0 10f

* both rings start from their reset, as in vco_pair
VRST rsts 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
RRST rsts rst 100

.control
set num_threads=1
save ckr ckf

* Two periods from the second rising edge, once with FB at VREF and once 20 mV above
* it. Two runs from the same start let every slow node settle at its own level, which a
* step within one run did not at slow_cold. The first run is long enough for the slowest
* corner and input, and the second stops just after its last edge.
tran 1n $&tstop 0 1n
meas tran r1 when v(ckr)=$&vh rise=2
meas tran r2 when v(ckr)=$&vh rise=4
let tdf = r1 - tq
meas tran f1 when v(ckf)=$&vh rise=1 td=$&tdf
meas tran f2 when v(ckf)=$&vh rise=3 td=$&tdf
let fr = 2/(r2 - r1)
let ff = 2/(f2 - f1)
let tend = r2 + 0.15*(r2 - r1)

alter vfbs dc=$&vstep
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
let fr_mhz = fr/1e6
let f_mhz = ff/1e6
let kvco_mhz_per_v = kvco/1e6
let f_over_k_v = ff/kvco
echo "fr_mhz = $&fr_mhz"
echo "f_mhz = $&f_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "f_over_k_v = $&f_over_k_v"
rusage totcputime
.endc
.end
