* nukphase start-up with the output still charged to 1.2 V and the reference at zero

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../harness.spice
.include ../recipe.spice

.param vdd=1.2 vin=3.3 fsel=0
.param tref=4u tramp=10u tstop=18u
.csparam tstop={tstop}

VISW sw swl 0
XBOARD swl vout 0 board vout0=1.2
RLOAD vout 0 120

.tran 2n {tstop} 0 {tmax} uic
.save v(vout) v(xdut.ckr) v(xdut.ckd) v(xdut.rstr) i(visw) v(vin) v(sw) v(xdut.pg) v(xdut.ng)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let stop = 0*time + tstop
let ckr = v(xdut.ckr)
let ckd = v(xdut.ckd)
let rstr = v(xdut.rstr)
let pg = v(xdut.pg)
let ng = v(xdut.ng)
wrdata phases.dat stop vin sw pg ng vout ckr ckd rstr
meas tran il_min_a min i(visw)
rusage all
.endc
.end
