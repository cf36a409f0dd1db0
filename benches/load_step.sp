* nukphase load step from 50 to 200 mA with a 100 ns edge

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice
.include recipe.spice

* Started near the working point, as the steady bench is, with 50 mA from EN. The step comes
* 3.2 us after the longest quiet time measured (slow_hot), and the run ends 10 us after it,
* because the output creeps on after its recovery and the post needs it quiet over the last
* 2 us. One step time serves every corner: at tt a step at 12.3 us, 3.2 us after the quiet time
* of a longer copy, came before the output was quiet, because the release at the start of the
* run goes differently with the run length (design notes, Run lengths).
.param vdd=1.2 vin=3.0 fsel=0
.param tstep=17.7u
.param tstop={tstep + 10u}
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
