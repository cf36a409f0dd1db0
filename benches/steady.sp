* nukphase steady state at a fixed load

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice

.param vdd=1.2 vin=3.3 fsel=0 iload=150m vout0=1.2
.param tstop=16u

XBOARD sw vout 0 board vout0={vout0}
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {ten} 0 {ten+100n} {iload})

.options method=gear reltol=1e-4
.tran 2n {tstop} 0 2n uic
.save v(vout) v(vrefsrc) v(xdut.ckr) i(vvin) i(vvdd) i(vload) v(vinsrc) v(vddsrc) v(vin) v(sw) v(xdut.pg) v(xdut.ng)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vref = v(vrefsrc)
let ckr = v(xdut.ckr)
let vout = v(vout)
let pin = -v(vinsrc)*i(vvin)
let pvdd = -v(vddsrc)*i(vvdd)
let ivdd = -i(vvdd)
let pout = v(vout)*i(vload)
wrdata steady.dat vout vref ckr pin pvdd pout ivdd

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
