VCO frequency and gain at one input level
.param vdd=1.2 fsel=0 vctl=0.6
.param tp={100n/(1+fsel)}
.csparam tstop={15.5*tp}
.csparam tw1={2*tp}
.csparam tw2={8.5*tp}
.csparam vh={vdd/2}
.csparam tq={tp/4}
.options method=gear reltol=1e-4

VSUP vdd 0 {vdd}
VRNG range 0 {fsel*vdd}
XB vdd 0 ibv ibd1 ibd2 bias

* both inputs at vctl through their own source resistances, FB then steps by 20 mV
VREFS vrs 0 {vctl}
RREF vrs vref 1k
VFBS vfs 0 pwl(0 {vctl} {7*tp} {vctl} {7*tp+10n} {vctl+0.02})
RFB vfs fb 10k
RVD vd vref 4k

XT vdd 0 vref fb vd ibv ibd1 ibd2 range 0 0 0 0 ckr ckd tcore
CPR ckr 0 10f
CPD ckd 0 10f

.ic v(xt.xr.n1)=0 v(xt.xr.n2)={vdd/2} v(xt.xr.n3)=0 v(xt.xr.n4)={vdd/2} v(xt.xr.n5)=0
.ic v(xt.xf.n1)=0 v(xt.xf.n2)={vdd/2} v(xt.xf.n3)=0 v(xt.xf.n4)={vdd/2} v(xt.xf.n5)=0

.control
set num_threads=1
save ckr xt.ckf
tran 1n $&tstop 0 1n
meas tran r1 when v(ckr)=$&vh rise=1 td=$&tw1
meas tran r2 when v(ckr)=$&vh rise=5 td=$&tw1
let tdf = r1 - tq
meas tran f1 when v(xt.ckf)=$&vh rise=1 td=$&tdf
meas tran f2 when v(xt.ckf)=$&vh rise=5 td=$&tdf
meas tran s1 when v(ckr)=$&vh rise=1 td=$&tw2
meas tran s2 when v(ckr)=$&vh rise=5 td=$&tw2
let tdg = s1 - tq
meas tran g1 when v(xt.ckf)=$&vh rise=1 td=$&tdg
meas tran g2 when v(xt.ckf)=$&vh rise=5 td=$&tdg

* gain taken against RVCO, which shares the supply and the bias
let fr = 4/(r2 - r1)
let ff = 4/(f2 - f1)
let gr = 4/(s2 - s1)
let gf = 4/(g2 - g1)
let kvco = ((gf - gr) - (ff - fr))/0.02
let fr_mhz = fr/1e6
let f_mhz = ff/1e6
let kvco_mhz_per_v = kvco/1e6
let f_over_k_v = ff/kvco
echo "fr_mhz = $&fr_mhz"
echo "f_mhz = $&f_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "f_over_k_v = $&f_over_k_v"
rusage totcputime
.endc
.end
