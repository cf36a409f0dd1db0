* Supplies, reference and pins around the whole converter

* Supplies rise together at power-up, and EN follows once the bias has settled.
.param tsup=200n ten=2u tref=0 tramp=200n

* power input with its input capacitor
VVIN vinsrc 0 pwl(0 0 {tsup} {vin})
RVIN vinsrc vin 20m
CIN vin cinr 4.7u
RCIN cinr 0 5m

* always-on rail with its decoupling
VVDD vddsrc 0 pwl(0 0 {tsup} {vdd})
RVDD vddsrc vdd 0.5
CVDD vdd 0 2n

* reference, ramped from zero
VVREF vrefsrc 0 pwl(0 0 {tref+1n} 0 {tref+1n+tramp} 0.6)
RVREF vrefsrc vref 100

* logic pins
VEN ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
REN ensrc en 100
VRANGE rangesrc 0 pwl(0 0 {tsup} {fsel*vdd})
RRANGE rangesrc range 100

XDUT vin vdd 0 vref vout sw en range nukphase
