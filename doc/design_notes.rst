Design notes
============

Each note is a failure met while building the converter: what failed, why, and what we changed. Figures
name the run that gave them. Runs by ``signoff sim`` use the configuration and bench named, at the corner
named, on the schematic.

Simulation
----------

Default time step of ngspice
   A closed-loop run of 0.7 us took five minutes. ngspice limits the step to the first ``.tran``
   argument when that is below a fiftieth of the run, so ``.tran 0.2n 30u`` forced 500 points per
   switching period even where nothing moved. Every bench now gives a large print step and an explicit
   maximum step (``.tran 2n 30u 0 2n``), and the edge timing comes from the truncation-error control.

Power-stage diodes in the PDK models
   The first closed-loop runs stopped with "timestep too small" at the node ``vin`` as soon as the
   high-side FET turned off with the low side still disabled. The junction model of the thick-oxide
   devices is linear above its ``imax`` of 2 mA, so the body diode of the 6.5 mm NMOS does not clamp the
   switching node, which swings to -1.7 V until the channel conducts in reverse. With the default
   ``reltol`` the solver cannot follow that edge. The benches use ``method=gear reltol=1e-4``, which
   follows it at the cost of more time points. A test of the power stage alone with a 150 mA load and 3 ns
   dead time shows the swing (``swmin`` of -1.74 V).

Operating point of the whole converter
   With ``reltol=1e-4`` the operating point of the whole converter failed after gmin and source stepping.
   The closed-loop benches therefore start with ``uic`` from a power-up: supplies ramp from zero in
   200 ns, EN rises after the bias has settled, and the board capacitor starts charged where the bench
   wants a steady state. This is also the start a user sees.

Bias
----

Start-up without the start-up branch
   The constant-gm core started on leakage within the supply ramp, so a missing start-up branch would
   not have shown. The PMOS gate node lagged the supply through the junction capacitance of the large
   NMOS, and that NMOS leaks at zero gate voltage with a loop gain of 16. A capacitor from VDD to the PMOS
   gates, 10 um core devices and an off NMOS that sinks the leakage fixed it. Without the branch the bias
   now never starts at slow_cold, slow_hot and fast_cold, and starts only after 17 us at tt
   (``bias_start`` on a copy without the branch).

Temperature drift of the bias current
   With rhigh in the core the current fell 55% at slow_cold, because the -2300 ppm/K of rhigh works
   against the PTAT current. The core resistor is rsil (+3100 ppm/K) with the core in weak inversion,
   which keeps the current within 4.0 to 6.0 uA from slow_cold to fast_cold.

Start-up device left on
   The start-up NMOS stayed partly on after the start and raised the current by 14%. A weaker pull-up
   and a stronger pull-down of its gate fixed it.

VCO pair
--------

Low VCO gain
   The first VCO gave 0.17 MHz/V. Its 4/0.3 um switches limited the current on slow input ramps and the
   current sources sat in triode. Wider short switches fixed the gain.

Rings pulling each other through the bias lines
   Both rings drifted by about 1% in the first microsecond when they shared bias lines with about
   100 pF of gate load behind a 4.6 uA diode. Per-ring filters of about 100 kohm fixed the coupling but
   gave a 10 us time constant, so that from power-up neither ring oscillated within 4 us in the whole
   converter. The core is being rebuilt with one current source per ring.
