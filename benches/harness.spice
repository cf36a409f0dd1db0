* Supplies, reference and pins around the whole converter

* From power-up the supplies rise together and EN follows 0.8 us later.
.param tsup=200n ten=1u tref=0 tramp=200n

* own runs move these past the run to use them: VREF falls at tdrop, EN is low for 1 us from tenoff
.param tdrop=1 tenoff=1

* power input
VVIN vinsrc 0 pwl(0 0 {tsup} {vin})
RVIN vinsrc vin 20m

* always-on rail
VVDD vddsrc 0 pwl(0 0 {tsup} {vdd})
RVDD vddsrc vdd 0.1

* reference, ramped from zero
VVREF vrefsrc 0 pwl(0 0 {tref+1n} 0 {tref+1n+tramp} 0.6 {tdrop} 0.6 {tdrop+1u} 0)
RVREF vrefsrc vref 100

* logic pins
VEN ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {tenoff} {vdd} {tenoff+1n} 0 {tenoff+1u} 0 {tenoff+1u+1n} {vdd})
REN ensrc en 100
VRANGE rangesrc 0 pwl(0 0 {tsup} {fsel*vdd})
RRANGE rangesrc range 100

XDUT vin vdd 0 vref vout sw en range nukphase
