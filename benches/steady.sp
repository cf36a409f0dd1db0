* nukphase steady state at a fixed load

.include ../circuits/nukphase.spice
.include board.spice
.include harness.spice
.include recipe.spice

* The reference is at 0.6 V and the output at 1.2 V before EN rises, so the run starts near the
* working point. The load comes on with EN over 100 ns, because a load on the idle output
* took it down to 1.0 V by the release. A saved state cannot serve here: with uic the gate
* charge of every MOS sits on an inner node of the model that .ic cannot set (design notes,
* Initial state from a saved run).
.param vdd=1.2 vin=3.3 fsel=0 iload=150m
* The run outlasts the longest quiet time measured in its range and corner group by at least
* 3.1 us, which leaves the 2 us window of the post (design notes, Run lengths). The slow corners
* (VDD 1.14 V) go quiet up to 4 us later than tt and fast_cold, so they run longer; a corner
* that goes quiet later than its length allows fails the post, it is not cut short.
.param tstop={fsel > 0.5 ? (vdd < 1.17 ? 12.8u : 9.7u) : (vdd < 1.17 ? 17u : 13.6u)}
.csparam tstop={tstop}

XBOARD sw vout 0 board vout0=1.2
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {ten} 0 {ten+100n} {iload})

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
