* nukphase start-up on the reference ramp

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice
.include recipe.spice

.param vdd=1.2 vin=3.3 fsel=0
* The run ends 3.5 us after the ramp, and 6 us after it at the slow corners (VDD 1.14 V) in the
* 10 MHz range, where the output peaks 15 mV above twice VREF at 15 us and is back within 12 mV of
* it from about 16.1 us (design notes, Run lengths). The post judges the last microsecond.
.param tref=1.5u tramp=10u
.param tstop={fsel > 0.5 ? 15u : (vdd < 1.17 ? 17.5u : 15u)}
.csparam tstop={tstop}

XBOARD sw vout 0 board
RLOAD vout 0 24

.tran 2n {tstop} 0 {tmax} uic
.save v(vout) v(vrefsrc) v(xdut.ckr) v(xdut.ckd) v(xdut.rstr) v(vin) v(sw) v(xdut.pg) v(xdut.ng)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let stop = 0*time + tstop
let vref = v(vrefsrc)
let ckr = v(xdut.ckr)
let ckd = v(xdut.ckd)
let rstr = v(xdut.rstr)
let pg = v(xdut.pg)
let ng = v(xdut.ng)
wrdata startup.dat stop vin sw pg ng vout vref ckr ckd rstr
rusage all
.endc
.end
