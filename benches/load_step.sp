* nukphase load step from 50 to 200 mA with a 100 ns edge

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice
.include recipe.spice

* Started near the working point, as the steady bench is, with 50 mA from EN. The step comes 2.5 us
* after the corner's quiet time, and the run goes on until the output has been quiet for 2 us after
* the recovery (design notes, Run lengths). The slow corners share one length, because only their
* temperature differs, and slow_cold still moves until 9 us after its step.
.param vdd=1.2 vin=3.0 fsel=0
.param tstep={vdd < 1.17 ? 14.5u : (vdd > 1.23 ? 12.6u : 10.5u)}
.param tstop={tstep + (vdd < 1.17 ? 10u : (vdd > 1.23 ? 5u : 6u))}
.csparam tstop={tstop}

XBOARD sw vout 0 board vout0=1.2
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {ten} 0 {ten+100n} 50m {tstep} 50m {tstep+100n} 200m)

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
