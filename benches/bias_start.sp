bias start-up from a VDD ramp
.param vdd=1.2
.options method=gear reltol=1e-4

* supply ramp from zero over 10 us through a small source resistance
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup vdd 1
XB vdd 0 ibv ibd1 ibd2 bias

* loads like the consumers' diodes, IBV through a current probe
VMV ibv ibvl 0
XLV ibvl ibvl 0 0 sg13_lv_nmos w=2u l=8u
XL1 ibd1 ibd1 0 0 sg13_lv_nmos w=8u l=1u ng=4
XL2 ibd2 ibd2 0 0 sg13_lv_nmos w=8u l=1u ng=4

.control
set num_threads=1
save i(VMV) i(VSUP)
tran 10n 40u
meas tran ifin avg i(VMV) from=36u to=40u
meas tran itot avg i(VSUP) from=36u to=40u

* last time outside the 5% band, counted from the end of the ramp
let iv = i(VMV)
let outside = abs(iv - ifin) gt 0.05*abs(ifin)
let tlast = vecmax(time*outside)
let started = abs(ifin) gt 1u
let late = tlast - 10u
let ready = started*(late gt 0)*late*1e6 + (1 - started)*30
echo "ready_us = $&ready"
let ibv_ua = ifin*1e6
let itot_ua = -itot*1e6
echo "ibv_ua = $&ibv_ua"
echo "itot_ua = $&itot_ua"
rusage all
.endc
.end
