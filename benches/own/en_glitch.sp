* nukphase with short EN lows of 20, 40, 60 and 120 ns while running at 150 mA

.include ../../circuits/nukphase.spice
.include ../board.spice
.include ../harness.spice
.include ../recipe.spice

.param vdd=1.2 vin=3.3 fsel=0 iload=150m
.param tglitch=7u tgap=4u tstop=23u
.csparam tstop={tstop}
.csparam tglitch={tglitch}
.csparam tgap={tgap}
.csparam vh={vdd/2}

XBOARD sw vout 0 board vout0=1.2
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {ten} 0 {ten+100n} {iload})

* The harness drives EN through 100 ohm, and this switch pulls the pin low for each glitch.
VLOW low 0 pwl(0 0 {tglitch} 0 {tglitch+1n} 1 {tglitch+20n} 1 {tglitch+21n} 0
+ {tglitch+tgap} 0 {tglitch+tgap+1n} 1 {tglitch+tgap+40n} 1 {tglitch+tgap+41n} 0
+ {tglitch+2*tgap} 0 {tglitch+2*tgap+1n} 1 {tglitch+2*tgap+60n} 1 {tglitch+2*tgap+61n} 0
+ {tglitch+3*tgap} 0 {tglitch+3*tgap+1n} 1 {tglitch+3*tgap+120n} 1 {tglitch+3*tgap+121n} 0)
SLOW en 0 low 0 glitch
.model glitch sw vt=0.5 vh=0 ron=1 roff=1e9

.tran 2n {tstop} 0 {tmax} uic
.save v(vout) v(xdut.ckr) v(xdut.ckd) v(xdut.rstr) v(xdut.rstf) v(vin) v(sw) v(xdut.pg) v(xdut.ng)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let stop = 0*time + tstop
let ckr = v(xdut.ckr)
let ckd = v(xdut.ckd)
let rstr = v(xdut.rstr)
let pg = v(xdut.pg)
let ng = v(xdut.ng)
wrdata phases.dat stop vin sw pg ng vout ckr ckd rstr

* RSTF high time and the time from its fall to the RVCO release, for each glitch
compose widths values 20 40 60 120
let index = 0
while index < 4
  let width = widths[index]
  let tg = tglitch + index*tgap
  meas tran rise when v(xdut.rstf)=$&vh rise=1 td=$&tg
  meas tran fall when v(xdut.rstf)=$&vh fall=1 td=$&tg
  meas tran release when v(xdut.rstr)=$&vh fall=1 td=$&fall
  let held_ns = (fall - rise)*1e9
  let release_ns = (release - fall)*1e9
  echo "rstf_held_ns_low$&width = $&held_ns"
  echo "release_after_rstf_ns_low$&width = $&release_ns"
  let index = index + 1
end
rusage all
.endc
.end
