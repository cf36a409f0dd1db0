* nukphase start-up on the reference ramp

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice

.param vdd=1.2 vin=3.3 fsel=0
.param tref=2.5u tramp=10u tstop=28u

XBOARD sw vout 0 board
RLOAD vout 0 24

.options method=gear reltol=1e-4
.tran 2n {tstop} 0 2n uic
.save v(vout) v(vrefsrc) v(xdut.ckr) v(xdut.ckd) v(vin) v(sw) v(xdut.pg) v(xdut.ng)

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

* stress on the power devices
let pmos_vds = abs(v(vin) - v(sw))
let pmos_vgs = abs(v(vin) - v(xdut.pg))
let pmos_vgd = abs(v(sw) - v(xdut.pg))
let nmos_vds = abs(v(sw))
let nmos_vgs = abs(v(xdut.ng))
let nmos_vgd = abs(v(xdut.ng) - v(sw))
meas tran pmos_vds_max max pmos_vds
meas tran pmos_vgs_max max pmos_vgs
meas tran pmos_vgd_max max pmos_vgd
meas tran nmos_vds_max max nmos_vds
meas tran nmos_vgs_max max nmos_vgs
meas tran nmos_vgd_max max nmos_vgd
rusage all
.endc
.end
