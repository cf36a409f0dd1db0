vcdl delay against control and common mode
.param vdd=1.2 fsel=0 vin=3.3
* At the slow corners VCDL2 takes about a period, and the line then swallows edges
* of a 100 ns clock, so those runs stretch the clock (stretch=2).
.param stretch=1
.param period={100n/(1+fsel)*stretch}
.param step1=25m step2=10m
* side of the VCDL1 stage capacitors and its degeneration, as in tcore
.param cside1=6.5u ldeg1=20u
.options method=gear reltol=1e-4

* supplies, one for each line so that each current can be read
VDDD vdd 0 {vdd}
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
VRANGE range 0 {fsel*vdd}
VHOLD hold 0 0
VSTRETCH stretch 0 {stretch}

* bias block, its IBV output on a load like the VCO pair's diode
XB vdd 0 ibv ib1 ib2 bias
XLV ibv ibv 0 0 sg13_lv_nmos w=2u l=8u

* Reference and controls through source impedances like the divider (10 kohm) and
* the HPF resistor (4 kohm). The control sits on the reference plus a differential
* step sequence 0, +1, -1, +2, -2 (four periods each), and the loop below sets the
* common mode.
VREFS refs 0 0.6
RREF refs vref 1k
VD1 c1s refs pwl(0 0 {5*period} 0 {5*period+1n} {step1} {9*period} {step1} {9*period+1n} {-step1}
+ {13*period} {-step1} {13*period+1n} {2*step1} {17*period} {2*step1} {17*period+1n} {-2*step1})
RC1 c1s ctrl1 10k
VD2 c2s refs pwl(0 0 {5*period} 0 {5*period+1n} {step2} {9*period} {step2} {9*period+1n} {-step2}
+ {13*period} {-step2} {13*period+1n} {2*step2} {17*period} {2*step2} {17*period+1n} {-2*step2})
RC2 c2s ctrl2 4k

* clock through standard inverters, as from the VCO buffer
VCK cks 0 pulse(0 {vdd} 5n 1n 1n {period/2-1n} {period})
RCK cks ck 1k
XD1 in1 ck vdd 0 sg13g2_inv_1
XD2 in2 ck vdd 0 sg13g2_inv_1

* VCDL1 (proportional) and VCDL2 (derivative)
.include ../../circuits/vcdl.spice
* VCDL1 with RANGE tied low, as in tcore
XV1 vdd1 0 in1 out1 ctrl1 vref ib1 0 hold vcdl itail=1.5 ifix=2 ldeg={ldeg1} cside={cside1}
XV2 vdd2 0 in2 out2 ctrl2 vref ib2 range hold vcdl itail=1.5 ifix=1.25 ldeg=0.5u cside=10u

* next stage input
CL1 out1 0 10f
CL2 out2 0 10f

.control
set num_threads=1
save v(in1) v(out1) v(in2) v(out2) i(vdd1) i(vdd2) v(vdd) v(cks)
* 0.6 V first, the common mode that the gains are specified at
compose cms values 0.6 0 0.2 0.4 0.7
let s1 = 0.025
let s2 = 0.01
let ncm = length(cms)
let tau1 = vector(25)
let tau2 = vector(25)
let kp1 = vector(5)
let kp2 = vector(5)
* Where Newton, gmin and source stepping all fail, ngspice takes the operating point from
* a transient. The supplies ramp over 2 us in that transient, since switched on at once
* they made it fail at slow_cold ("timestep too small").
optran 1 1 1 100n 10u 2u
* 22 periods of the clock in use
let tstop = 22*100e-9*@vstretch[dc]/(1 + @vrange[dc]/@vddd[dc])
let icm = 0
while icm < ncm
  let cm = cms[icm]
* each common mode from its own operating point
  reset
  alter VREFS dc = $&cm
* The edges are timed by the truncation error control, so the step limit only
* has to keep the flat stretches short.
  tran 2n $&tstop 0 5n
  let half = v(vdd)[0]/2

* clock period from the source, then one edge per step segment
  meas tran tper trig v(cks) val=$&half rise=2 targ v(cks) val=$&half rise=5
  let period = tper/3

* Edges are paired by count, so a line that swallows an edge pairs the next ones a period
* late. Each output edge must come within a period of its input edge in VCDL1 and within
* 1.5 periods in VCDL2, which holds more than a period in its pipeline at the slow corners.
  let iseg = 0
  while iseg < 5
    let edge = 4*iseg + 3
    meas tran start1 when v(in1)=$&half rise=$&edge
    meas tran start2 when v(in2)=$&half rise=$&edge
    let limit1 = start1 + period
    let limit2 = start2 + 1.5*period
    meas tran end1 when v(out1)=$&half rise=$&edge to=$&limit1
    meas tran end2 when v(out2)=$&half rise=$&edge to=$&limit2
    let k = icm*5 + iseg
    let tau1[$&k] = end1 - start1
    let tau2[$&k] = end2 - start2
    let iseg = iseg + 1
  end

* supply current over two periods at zero step
  let ta = 1.25*period
  let tb = 3.25*period
  meas tran q1 integ i(vdd1) from=$&ta to=$&tb
  meas tran q2 integ i(vdd2) from=$&ta to=$&tb
  let cmmv = cm*1000
  let ia1 = -q1/(2*period)*1e6
  let ia2 = -q2/(2*period)*1e6

* delay at balance, small step gain and wide step gain
  let b = icm*5
  let t1ns = tau1[b]*1e9
  let t2ns = tau2[b]*1e9
  let k1 = (tau1[b+2] - tau1[b+1])/(2*s1)*1e9
  let k2 = (tau2[b+2] - tau2[b+1])/(2*s2)*1e9
  let k1w = (tau1[b+4] - tau1[b+3])/(4*s1)*1e9
  let k2w = (tau2[b+4] - tau2[b+3])/(4*s2)*1e9
  echo "tau1_ns_cm$&cmmv = $&t1ns"
  echo "tau2_ns_cm$&cmmv = $&t2ns"
  echo "k1_ns_per_v_cm$&cmmv = $&k1"
  echo "k2_ns_per_v_cm$&cmmv = $&k2"
  echo "k1_wide_ns_per_v_cm$&cmmv = $&k1w"
  echo "k2_wide_ns_per_v_cm$&cmmv = $&k2w"
  echo "idd1_ua_cm$&cmmv = $&ia1"
  echo "idd2_ua_cm$&cmmv = $&ia2"
  let kp1[icm] = k1
  let kp2[icm] = k2
  let icm = icm + 1
end

* delay change from common mode 0 to 0.6 V, relative to the delay at 0.6 V
let d1 = (tau1[5] - tau1[0])/tau1[0]*100
let d2 = (tau2[5] - tau2[0])/tau2[0]*100
echo "dtau1_cm_pct = $&d1"
echo "dtau2_cm_pct = $&d2"

* least gain from 0 to 0.4 V against the gain at 0.6 V
let r1 = kp1[1]
let r2 = kp2[1]
if kp1[2] < r1
  let r1 = kp1[2]
end
if kp1[3] < r1
  let r1 = kp1[3]
end
if kp2[2] < r2
  let r2 = kp2[2]
end
if kp2[3] < r2
  let r2 = kp2[3]
end
let r1 = r1/kp1[0]
let r2 = r2/kp2[0]
echo "k1_low_cm_ratio = $&r1"
echo "k2_low_cm_ratio = $&r2"
.endc
.end
