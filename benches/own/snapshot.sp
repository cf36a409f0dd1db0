* nukphase run from its release to its working point at 150 mA, for the initial state of the closed-loop benches

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../harness.spice
.include ../recipe.spice

* The reference is at 0.6 V and the output at 1.2 V before EN rises, so the loop starts near its working
* point and the run ends settled.
.param vdd=1.2 vin=3.3 fsel=0
.param tstop=14u

XBOARD sw vout 0 board il0=150m vout0=1.2
RLOAD vout 0 8

* Only the last few nanoseconds are kept, with every node.
.tran 2n {tstop} {tstop-4n} {tmax} uic

.control
set num_threads=1
run
write snapshot.raw
rusage all
.endc
.end
