* nukphase with EN low for 1 us while running at 150 mA

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../harness.spice
.include ../recipe.spice

.param vdd=1.2 vin=3.3 fsel=0 iload=150m
.param tenoff=14u tstop=24u
.csparam tstop={tstop}

XBOARD sw vout 0 board vout0=1.2
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {ten} 0 {ten+100n} {iload})

.tran 2n {tstop} 0 {tmax} uic
.save v(vout) v(xdut.ckr) v(xdut.ckd) v(xdut.rstr) v(vin) v(sw) v(xdut.pg) v(xdut.ng)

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
rusage all
.endc
.end
