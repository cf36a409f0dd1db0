* nukphase input current in standby, EN low and then VDD absent

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../recipe.spice

* The load stays on the output, so SW sits near 0 V and the high-side clamp array sees the
* whole of VIN in reverse, which is the worst case for its leakage.
* vdd and vin come from the corner, so the deck sets neither
.param tvddoff=3u tstop=6u

* VIN and VDD rise together, EN stays low, VDD goes away at tvddoff
VVIN vinsrc 0 pwl(0 0 200n {vin})
RVIN vinsrc vin 20m
VVDD vddsrc 0 pwl(0 0 200n {vdd} {tvddoff} {vdd} {tvddoff+200n} 0)
RVDD vddsrc vdd 0.1
VVREF vrefsrc 0 0.6
RVREF vrefsrc vref 100
VEN ensrc 0 0
REN ensrc en 100
RRANGE range 0 100

XDUT vin vdd 0 vref vout sw en range nukphase
XBOARD sw vout 0 board
RLOAD vout 0 8

* windows well after each supply step, read back by the control block
VWIN1 par_win1 0 {tvddoff-1u}
VWIN2 par_win2 0 {tvddoff}
VWIN3 par_win3 0 {tstop-1u}
VWIN4 par_win4 0 {tstop}

.tran 2n {tstop} 0 {tmax} uic
.save v(par_win1) v(par_win2) v(par_win3) v(par_win4) i(vvin) i(vvdd) v(sw) v(vout) v(xdut.pg) v(xdut.ng) v(vin)

.control
set num_threads=1
run
rusage all
let win1 = v(par_win1)[0]
let win2 = v(par_win2)[0]
let win3 = v(par_win3)[0]
let win4 = v(par_win4)[0]

* run length
let tlast = time[length(time)-1]
let completes = tlast gt 0.999*win4
print completes

* EN low with VDD up
let iin = -i(vvin)
let idd = -i(vvdd)
meas tran iin_off avg iin from=$&win1 to=$&win2
meas tran idd_off avg idd from=$&win1 to=$&win2
meas tran sw_off avg v(sw) from=$&win1 to=$&win2
let iin_en_low_ua = iin_off*1e6
let idd_en_low_ua = idd_off*1e6

* VDD absent
meas tran iin_novdd avg iin from=$&win3 to=$&win4
meas tran sw_novdd avg v(sw) from=$&win3 to=$&win4
let iin_vdd_absent_ua = iin_novdd*1e6

* both FETs must stay off
let hs_vgs = v(vin)-v(xdut.pg)
meas tran hs_vgs_max max hs_vgs from=0.5u to=$&win4
meas tran ls_vgs_max max v(xdut.ng) from=0.5u to=$&win4
let vin_v = v(vin)[length(time)-1]
print vin_v iin_en_low_ua idd_en_low_ua iin_vdd_absent_ua sw_off sw_novdd hs_vgs_max ls_vgs_max
.endc
.end
