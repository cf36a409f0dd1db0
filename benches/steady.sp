* nukphase steady state at a fixed load

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice
.include recipe.spice
.include initial.spice

.param vdd=1.2 vin=3.3 fsel=0 iload=150m powered=1
.param tstop=8u
.csparam tstop={tstop}

XBOARD sw vout 0 board il0={il_start} vout0={vout_start}
VLOAD vout load 0
ILOAD load 0 {iload}

.tran 2n {tstop} 0 {tmax} uic
.save v(vout) v(vrefsrc) v(xdut.ckr) i(vvin) i(vvdd) i(vload) v(vin) v(vdd) v(sw) v(xdut.pg) v(xdut.ng)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let stop = 0*time + tstop
let vref = v(vrefsrc)
let ckr = v(xdut.ckr)
let pg = v(xdut.pg)
let ng = v(xdut.ng)
let pin = -v(vin)*i(vvin)
let pvdd = -v(vdd)*i(vvdd)
let ivdd = -i(vvdd)
let pout = v(vout)*i(vload)
wrdata steady.dat stop vin sw pg ng vout vref ckr pin pvdd pout ivdd
rusage all
.endc
.end
