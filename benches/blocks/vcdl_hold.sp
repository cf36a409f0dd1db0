vcdl hold and resume
.param vdd=1.2 fsel=0 vin=3.3
.param period={100n/(1+fsel)}
.param thold=50n
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VRANGE range 0 {fsel*vdd}
IB1 vdd ib1 5u
IB2 vdd ib2 5u
VREFS refs 0 0.6
RREF refs vref 1k

* clock through a standard inverter
VCK cks 0 pulse(0 {vdd} 5n 1n 1n {period/2-1n} {period})
RCK cks ck 1k
XD1 in1 ck vdd 0 sg13g2_inv_1
XD2 in2 ck vdd 0 sg13g2_inv_1

* HOLD through two standard inverters, asserted while the fourth edge is inside
* each line (3 ns after it enters VCDL1 and 25 ns after it enters VCDL2)
VHS1 hs1 0 pwl(0 0 {3.5*period+8n} 0 {3.5*period+8.2n} {vdd} {3.5*period+8n+thold} {vdd} {3.5*period+8.2n+thold} 0)
RHS1 hs1 hd1 1k
XH11 holdn1 hd1 vdd 0 sg13g2_inv_1
XH12 hold1 holdn1 vdd 0 sg13g2_inv_1
VHS2 hs2 0 pwl(0 0 {3.5*period+30n} 0 {3.5*period+30.2n} {vdd} {3.5*period+30n+thold} {vdd} {3.5*period+30.2n+thold} 0)
RHS2 hs2 hd2 1k
XH21 holdn2 hd2 vdd 0 sg13g2_inv_1
XH22 hold2 holdn2 vdd 0 sg13g2_inv_1

XV1 vdd 0 in1 out1 vref vref ib1 range hold1 vcdl itail=2 ifix=0.25 ldeg=90u cside=1.9u
XV2 vdd 0 in2 out2 vref vref ib2 range hold2 vcdl itail=2 ifix=0.125 ldeg=0.5u cside=6.3u
CL1 out1 0 10f
CL2 out2 0 10f

.control
set num_threads=1
save v(in1) v(out1) v(in2) v(out2) v(hold1) v(hold2)
tran 0.5n 700n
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
