bias settling after a fast supply ramp
.param vdd=1.2
.options method=gear reltol=1e-4

* the 200 ns ramp of the closed-loop benches, through the same source resistance
VSUP sup 0 pwl(0 0 200n {vdd})
RSUP sup vdd 0.1
XB vdd 0 ibv ibd1 ibd2 bias

* loads like the consumers' diodes, IBV through a current probe
VMV ibv ibvl 0
XLV ibvl ibvl 0 0 sg13_lv_nmos w=2u l=8u
XL1 ibd1 ibd1 0 0 sg13_lv_nmos w=8u l=1u ng=4
XL2 ibd2 ibd2 0 0 sg13_lv_nmos w=8u l=1u ng=4

.control
set num_threads=1
save i(VMV)
tran 2n 12u 0 10n uic
let iv = i(VMV)
meas tran ifin find iv at=12u
meas tran iat1 find iv at=1u

* last time outside the 1% band, and the share of the final current at 1 us (the EN time of start-up)
let outside = abs(iv - ifin) gt 0.01*abs(ifin)
let settle_us = vecmax(time*outside)*1e6
let at_1us_pct = iat1/ifin*100
let ibv_ua = ifin*1e6
echo "settle_us = $&settle_us"
echo "at_1us_pct = $&at_1us_pct"
echo "ibv_ua = $&ibv_ua"
.endc
.end
