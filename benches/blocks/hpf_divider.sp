hpf time constant and divider ratio
.param vdd=1.2 fsel=0 vin=3.3
.param vout=1.2
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VRANGE range 0 {fsel*vdd}
VHOLD hold 0 0
VCK in 0 0

* reference through its source impedance
VREFS refs 0 0.6
RREF refs vref 100

* Output sense, stepped by 10 mV with a 1 ns edge. The output capacitor and its ESR
* make the source impedance.
VOSS voss 0 pwl(0 {vout} 100n {vout} 101n {vout+10m})
RESR voss vos 10m

* blocks under test
XH vos vd vref 0 hpf
XD vos fb 0 divider

* The VCDL2 control input loads VD and the VCDL1 control input loads FB.
IB1 vdd ib1 5u
IB2 vdd ib2 5u
XL1 vdd 0 in out1 fb vref ib1 range hold vcdl itail=2 ifix=0.25 ldeg=90u cside=1.9u
XL2 vdd 0 in out2 vd vref ib2 range hold vcdl itail=2 ifix=0.125 ldeg=0.5u cside=6.3u

.control
set num_threads=1
save v(vd) v(vref) v(vos) v(fb) i(voss)
op
let ratio = v(fb)/v(vos)
let ratio_err_ppm = (ratio - 0.5)*1e6
let idiv_ua = -i(voss)*1e6
echo "div_ratio = $&ratio"
echo "div_ratio_err_ppm = $&ratio_err_ppm"
echo "div_current_ua = $&idiv_ua"

* time constant from two points on the decay
tran 0.2n 400n
let vx = v(vd) - v(vref)
meas tran v1 find vx at=121n
meas tran v2 find vx at=201n
let tau_ns = 80/ln(v1/v2)
echo "hpf_tau_ns = $&tau_ns"
.endc
.end
