* nukphase start-up with EN high 10 us before the reference ramp

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../harness.spice

.param vdd=1.2 vin=3.3 fsel=0
.param tref=12u tramp=10u tstop=34u

XBOARD sw vout 0 board
RLOAD vout 0 24

.options method=gear reltol=1e-4
.tran 2n {tstop} 0 2n uic
.save v(vout) v(vrefsrc) v(xdut.ckr) v(xdut.ckd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vref = v(vrefsrc)
let ckr = v(xdut.ckr)
let ckd = v(xdut.ckd)
let vout = v(vout)
wrdata startup.dat vout vref ckr ckd
rusage all
.endc
.end
