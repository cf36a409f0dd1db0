* nukphase with EN low for 1 us while running at 150 mA

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../harness.spice

.param vdd=1.2 vin=3.3 fsel=0 iload=150m
.param kick=0.3 tkick=1u tenoff=10u tstop=20u

XBOARD sw vout 0 board vout0=1.2
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {ten} 0 {ten+100n} {iload})

.options method=gear reltol=1e-4
.tran 2n {tstop} 0 2n uic
.save v(vout) v(xdut.ckr) v(xdut.ckd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ckr = v(xdut.ckr)
let ckd = v(xdut.ckd)
let vout = v(vout)
wrdata phases.dat vout ckr ckd
rusage all
.endc
.end
