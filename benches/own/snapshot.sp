* nukphase run from power-up to its working point at 150 mA, for the initial state of the closed-loop benches

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../harness.spice
.include ../recipe.spice

.param vdd=1.2 vin=3.3 fsel=0
.param tref=1.5u tramp=10u tstop=30u

XBOARD sw vout 0 board
RLOAD vout 0 8

* Only the last few nanoseconds are kept, with every node.
.tran 2n {tstop} {tstop-4n} {tmax} uic

.control
set num_threads=1
set filetype=binary
run
write snapshot.raw
rusage all
.endc
.end
