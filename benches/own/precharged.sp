* nukphase start-up with the output still charged to 1.2 V and the reference at zero

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../harness.spice

.param vdd=1.2 vin=3.3 fsel=0
.param tref=4u tramp=10u tstop=18u

VISW sw swl 0
XBOARD swl vout 0 board vout0=1.2
RLOAD vout 0 120

.options method=gear reltol=1e-4
.tran 2n {tstop} 0 2n uic
.save v(vout) v(xdut.ckr) v(xdut.ckd) i(visw)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ckr = v(xdut.ckr)
let ckd = v(xdut.ckd)
let vout = v(vout)
wrdata phases.dat vout ckr ckd
meas tran il_min_a min i(visw)
rusage all
.endc
.end
