* nukphase start-up on the reference ramp

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice
.include recipe.spice

.param vdd=1.2 vin=3.3 fsel=0
.param tref=1.5u tramp=10u tstop=15u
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
