* Derivative high-pass filter, VOS to VD through cap_cmim, VD to VREF through rsil

* We take 10 pF and 4 kohm for 40 ns. The rsil is already about 570 squares at 4 kohm,
* and the large cap keeps the VCDL2 gate load (about 0.1 pF) a small share of the total.
.subckt hpf VOS VD VREF VSS

* 10 pF as four 40 um square plates
XC1 VOS VD cap_cmim w=40.4u l=40.4u
XC2 VOS VD cap_cmim w=40.4u l=40.4u
XC3 VOS VD cap_cmim w=40.4u l=40.4u
XC4 VOS VD cap_cmim w=40.4u l=40.4u

* 4 kohm as four 1 kohm segments
XR1 VD r1 VSS rsil w=1u l=143u
XR2 r1 r2 VSS rsil w=1u l=143u
XR3 r2 r3 VSS rsil w=1u l=143u
XR4 r3 VREF VSS rsil w=1u l=143u

* wire estimate
CW1 r1 VSS 2f
CW2 r2 VSS 2f
CW3 r3 VSS 2f
.ends hpf
