power path into a charged output, duty changing every period, reverse inductor current
.param vdd=1.2 vin=3.3 fsel=0
.param period={100n/(1+fsel)}
.param tstop=10u tdcm=2u tload=6u
.include ../board.spice
.include ../recipe.spice

* run parameters, read back by the control block
VPERIOD par_period 0 {period}
VTSTOP par_tstop 0 {tstop}

.include power_path.spice

* Low side held off until tdcm, so the first periods run discontinuous on the clamp.
VLSEN lsensrc 0 pwl(0 0 {tdcm} 0 {tdcm+1n} {vdd})
RLSEN lsensrc lsen 1k

* Duties of 0.05, 0.45 and 0.1 in turn. Three pulse sources in series each pull QSRC low in their
* own period, and Q is the inverted QSRC as from a latch.
VQ0 qsrc qa {vdd}
VQ1 qa qb pulse(0 {-vdd} 62n 0.3n 0.3n {0.05*period-0.3n} {3*period})
VQ2 qb qc pulse(0 {-vdd} {62n+period} 0.3n 0.3n {0.45*period-0.3n} {3*period})
VQ3 qc 0 pulse(0 {-vdd} {62n+2*period} 0.3n 0.3n {0.1*period-0.3n} {3*period})

* Output precharged to 1.2 V with no current. A mean duty near 0.2 pulls the inductor current
* negative until the 150 mA load steps in at tload.
VISW sw swb 0
XBOARD swb vout 0 board il0=0 vout0=1.2
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {tload} 0 {tload+10n} 150m)

.tran 1n {tstop} 0 {tmax} uic
.save v(par_period) v(par_tstop) v(q) v(lsen) v(pg) v(ng) v(sw) v(vout) v(vin) i(visw)

.control
set num_threads=1
run
rusage all
let period = v(par_period)[0]
let tstop = v(par_tstop)[0]

* run length and accepted points
let tlast = time[length(time)-1]
let completes = tlast gt 0.999*tstop
let points_per_period = length(time)/(tlast/period)
print completes points_per_period

* reverse current and the switching-node excursions
meas tran il_min min i(visw)
meas tran il_max max i(visw)
meas tran sw_max max v(sw) from=100n
meas tran sw_min min v(sw) from=100n
meas tran vout_min min v(vout)
meas tran vin_max max v(vin)
.endc
.end
