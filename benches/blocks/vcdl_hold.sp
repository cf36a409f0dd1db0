vcdl hold and resume
.param vdd=1.2 fsel=0 vin=3.3
.param period={100n/(1+fsel)}
.param thold={0.2*period}
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VRANGE range 0 {fsel*vdd}
* bias currents of the bias block at each corner, picked by supply and temperature
BIB1 vdd ib1 I={vdd > 1.23 ? 5.9u : vdd < 1.17 ? (temper > 27 ? 3.5u : 3.9u) : 4.6u}
BIB2 vdd ib2 I={vdd > 1.23 ? 5.9u : vdd < 1.17 ? (temper > 27 ? 3.5u : 3.9u) : 4.6u}
VREFS refs 0 0.6
RREF refs vref 1k

* clock through a standard inverter
VCK cks 0 pulse(0 {vdd} 5n 1n 1n {period/2-1n} {period})
RCK cks ck 1k
XD1 in1 ck vdd 0 sg13g2_inv_1
XD2 in2 ck vdd 0 sg13g2_inv_1

* HOLD through two standard inverters, asserted while the fourth edge is inside
* each line (3 ns after it enters VCDL1 and 25 ns after it enters VCDL2). HOLD also
* stops the VCO that feeds the line, so it is released before the next input edge.
VHS1 hs1 0 pwl(0 0 {3.5*period+8n} 0 {3.5*period+8.2n} {vdd} {3.5*period+8n+thold} {vdd} {3.5*period+8.2n+thold} 0)
RHS1 hs1 hd1 1k
XH11 holdn1 hd1 vdd 0 sg13g2_inv_1
XH12 hold1 holdn1 vdd 0 sg13g2_inv_1
VHS2 hs2 0 pwl(0 0 {3.5*period+30n} 0 {3.5*period+30.2n} {vdd} {3.5*period+30n+thold} {vdd} {3.5*period+30.2n+thold} 0)
RHS2 hs2 hd2 1k
XH21 holdn2 hd2 vdd 0 sg13g2_inv_1
XH22 hold2 holdn2 vdd 0 sg13g2_inv_1

.include ../../circuits/vcdl.spice
XV1 vdd 0 in1 out1 vref vref ib1 0 hold1 vcdl itail=1.5 ifix=2 ldeg=20u cside=6.5u
XV2 vdd 0 in2 out2 vref vref ib2 range hold2 vcdl itail=1.5 ifix=1.25 ldeg=0.5u cside=10u
CL1 out1 0 10f
CL2 out2 0 10f

.control
set num_threads=1
save v(in1) v(out1) v(in2) v(out2) v(hold1) v(hold2)
tran 2n 700n 0 2n
meas tran a1 trig v(in1) val=0.6 rise=3 targ v(out1) val=0.6 rise=3
meas tran b1 trig v(in1) val=0.6 rise=4 targ v(out1) val=0.6 rise=4
meas tran a2 trig v(in2) val=0.6 rise=3 targ v(out2) val=0.6 rise=3
meas tran b2 trig v(in2) val=0.6 rise=4 targ v(out2) val=0.6 rise=4
meas tran th1 trig v(hold1) val=0.6 rise=1 targ v(hold1) val=0.6 fall=1
meas tran th2 trig v(hold2) val=0.6 rise=1 targ v(hold2) val=0.6 fall=1
let e1 = (b1 - a1 - th1)*1e9
let e2 = (b2 - a2 - th2)*1e9
echo "hold_error1_ns = $&e1"
echo "hold_error2_ns = $&e2"
.endc
.end
