* nukphase load step from 50 to 200 mA with a 100 ns edge

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice
.include recipe.spice

* Started near the working point at 50 mA, as the steady bench is. The step comes 13 us after the
* release, because at fast_cold the output still creeps 1.3 mV over the 2 us before 12 us, and the
* run ends 11 us after the step.
.param vdd=1.2 vin=3.0 fsel=0
.param tstep=14u tstop=25u
.csparam tstop={tstop}

XBOARD sw vout 0 board il0=50m vout0=1.2
VLOAD vout load 0
ILOAD load 0 pwl(0 50m {tstep} 50m {tstep+100n} 200m)

.tran 2n {tstop} 0 {tmax} uic
.save v(vout) v(xdut.ckr) i(vload) v(vin) v(sw) v(xdut.pg) v(xdut.ng)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let stop = 0*time + tstop
let ckr = v(xdut.ckr)
let pg = v(xdut.pg)
let ng = v(xdut.ng)
let iload = i(vload)
wrdata load_step.dat stop vin sw pg ng vout ckr iload
rusage all
.endc
.end
