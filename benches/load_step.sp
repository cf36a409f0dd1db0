* nukphase load step from 50 to 200 mA with a 100 ns edge

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice

.param vdd=1.2 vin=3.0 fsel=0 vout0=1.2
.param tstep=25u tstop=37u

XBOARD sw vout 0 board vout0={vout0}
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {ten} 0 {ten+100n} 50m {tstep} 50m {tstep+100n} 200m)

.options method=gear reltol=1e-4
.tran 2n {tstop} 0 2n uic
.save v(vout) v(xdut.ckr) i(vload) v(vin) v(sw) v(xdut.pg) v(xdut.ng)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ckr = v(xdut.ckr)
let vout = v(vout)
let iload = i(vload)
wrdata load_step.dat vout ckr iload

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
