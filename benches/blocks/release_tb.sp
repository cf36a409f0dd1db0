controller release at the start of the reference ramp: first duty and the settling of the ring reference line
* The controller of ctrl_tb.sp with both loop inputs at 0 V, as at the release of the start-up
* bench, EN 0.8 us after the 200 ns supply ramp as in the closed-loop harness, and the recipe of
* the closed-loop decks. Prints the first duty after the release and how far the fixed-current
* reference line vbp of the VCO pair still had to move at the release.
.param vdd=1.2 fsel=0
.param ten=1u tstop=4u
.csparam tstop={tstop}
.csparam vh={vdd/2}
.include ../recipe.spice

* always-on rail, ramped at power-up
VVDD vdds 0 pwl(0 0 200n {vdd})
RVDD vdds vdd 0.1

* reference and feedback at 0 V through the source resistances of the closed loop, HPF resistor
VVREF vrefs 0 0
RVREF vrefs vref 100
VFB fbs 0 0
RFB fbs fb 10k
RHPF vd vref 4k

* pins
VEN ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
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

.tran 2n {tstop} 0 {tmax}

.control
set num_threads=1
save ckr ckd rstr rstf xcore.xp.vbp
run
rusage all

let tend = time[length(time)-1]
let reached_end = tend gt 0.999*tstop
echo "reached_end = $&reached_end"

* release of FVCO, release of RVCO by the first delayed FVCO edge, first RVCO edge
meas tran trel when v(rstf)=$&vh fall=1
meas tran trr when v(rstr)=$&vh fall=1 td=trel
meas tran tc1 when v(ckr)=$&vh rise=1 td=trr
meas tran td1 when v(ckd)=$&vh rise=1 td=tc1
meas tran tc11 when v(ckr)=$&vh rise=11 td=trr
let period = (tc11 - tc1)/10
let rstr_after_rstf_ns = (trr - trel)*1e9
let f_mhz = 1e-6/period
let first_duty = (td1 - tc1)/period
echo "rstr_after_rstf_ns = $&rstr_after_rstf_ns"
echo "f_mhz = $&f_mhz"
echo "first_duty = $&first_duty"

* the reference line at the release against its value at the end of the run
let tlast = tstop - 10n
meas tran vbp_rel find v(xcore.xp.vbp) at=trel
meas tran vbp_end find v(xcore.xp.vbp) at=tlast
let vbp_left_mv = (vbp_rel - vbp_end)*1e3
echo "vbp_left_mv = $&vbp_left_mv"
.endc
.end
