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
   dead time shows the swing (``swmin`` of -1.74 V). A Schottky array of the PDK on each side of SW
   (2000 units, about 0.7 ohm) now carries the inductor current during dead time at about 0.5 V, and
   the same test then runs at the default ``reltol`` in both continuous and discontinuous conduction.

Large supply capacitors in the benches
   With a 2 nF capacitor on VDD behind 0.5 ohm, and a 4.7 uF capacitor on VIN, runs of the controller
   stopped with "timestep too small" at the nodes ``vdd`` and ``vin`` within a microsecond of the
   release. The same deck with a plain 0.1 ohm VDD source ran through (own deck ``ctrl``, tt). The
   benches now feed VDD through 0.1 ohm and VIN through 20 mohm, with no bench capacitor.

Closed-loop runs stop with "timestep too small"
   Every closed-loop run of the first cut stopped within a few microseconds of the release with the step
   collapsed to about 1e-21 s, at default tolerances, or crawled at about 1070 points per period and
   460 CPU-s per simulated microsecond with ``reltol=1e-4``. The first measured cause was kit sequential
   cells that change state every period: one kit flip-flop toggling at 10 MHz collapses in a fifth to a
   half of short runs, a hand-written one of the same sizes in none. The phase detector is now a
   hand-written edge-triggered latch (26 MOS), and the sequencer (25 MOS) and the dead time (14 MOS) hold
   no kit cell, so the converter fell from 594 to 279 MOS. On their own benches these run at default
   tolerances: the controller without the power path ran 10 us past the release at tt in both ranges
   (``make blocks``, ``ctrl``), and the power path alone with gear integration 20 us at seven of eight
   corner and range runs (``power``).

Trapezoidal integration on the power path
   With the default trapezoidal method the power path collapsed at its first or second switching edge in
   every variant tried (maximum steps of 2, 1, 0.5 and 0.2 ns, other driver sizes, one clamp array
   removed, a 1 uF or 1 nF VIN bypass). Just before each stop the low-impedance nodes (``vin`` behind
   20 mohm, the level-shifter latch) alternated in sign from step to step, the ringing that the
   trapezoidal rule leaves on stiff nodes. ``method=gear`` runs the same netlist through, so every
   closed-loop deck uses gear.

Serial edges in the power path
   A histogram of the time points of the first power path showed each switching transition using about
   130 points over 8 ns, spread over some 20 serial edges (level shifter, supervisor gate, four driver
   stages, gate senses, then the other side). Two driver stages of taper 12 instead of four of taper 4,
   level shifters without output buffers and faster gate senses brought it to about 117 points over
   4.5 ns (235 points per period for the whole path at tt, ``power``).

Latch nodes below the charge tolerance
   With a 1 ns maximum step the hand-written latches sometimes changed state inside one accepted step
   with no input (RSTR fell at the EN release, Q set on a falling CKR edge). A node of a few femtofarads
   holds less charge than ngspice's default ``chgtol`` of 1e-14 C, so the step control does not see it
   and Newton settles the long step in the latch's other state. Wire loads of 2 fF on RSTF, RSTR, ARM and
   LSEN cured the sequencer case on the controller bench. The closed loop showed the same weakness
   (next note).

A set pulse inside one step
   At tt and 20 MHz a 1.1 ns set pulse fell inside one 1 ns step and was never seen. The pulse generator
   now uses a 0.3/4 um PMOS, which gives at least 1.2 ns at fast_cold. A pulse must outlast the longest
   step of the recipe.

Self-timed phase detector
   A detector whose set and reset pulses end when the latch answers (24 MOS) collapsed at 2.39 us (tt,
   10 MHz) and 2.31 us (tt, 20 MHz) during a reset. The pulses are now set by a delay.

Release with a charged output
   In that run the output started at 1.2 V with 150 mA of load. The release duty is about 0.05 of a
   cycle and the low-side timer enables the low side 150 ns later, so the synchronous stage pulled the
   output down to 0.75 V (VIN power went negative, to -250 mW) before the integrator wound up, and the
   output was rising again through 0.95 V when the run stopped. The loop polarity is right, but a
   release into a charged output needs the low side held off until the phase has grown, as for a
   restart with VREF at zero. This is not fixed yet.

Operating point of the whole converter
   With ``reltol=1e-4`` the operating point of the whole converter failed after gmin and source stepping.
   The closed-loop benches therefore start with ``uic`` from a power-up: supplies ramp from zero in
   200 ns, EN rises 0.8 us later (before the bias has settled at slow_hot, see Loop, Bias still
   settling at the release), and the board capacitor starts charged where the bench wants a steady
   state. This is also the start a user sees.

Initial state from a saved run
   To shorten the steady and load-step benches we saved every node of a 14 us run at the working
   point and started the benches from it with ``.ic`` and ``uic``. The first time point failed at
   once, because the pins (``vin``, ``vdd``, ``vref``) were left out and started at 0 V. With the pins
   kept, the run started but the reference VCO ran at about 35 MHz for the first 100 ns, the duty sat
   at 1 for four periods and the output went to 1.70 V (tt, 10 MHz). The PSP model keeps each gate
   charge on an inner gate node behind the gate resistance, and ngspice cannot set inner nodes of an
   OSDI device with ``.ic`` ("IC on non-existent node"), so every gate started discharged and pulled its
   bias line down. The benches now start from power-up with the reference at 0.6 V and the output
   precharged to 1.2 V before EN rises, and the saved-state tool is gone.

Numerical recipe
   The whole converter needs a recipe that runs every closed-loop deck to its end. Plain ``method=gear``
   is cheap but stops with the step at 2.5e-21 s somewhere in most runs, typically at a clock edge while
   the power stage carries a large current. The table gives what each recipe did at tt. The start-up
   runs were made on the start-up deck from power-up before the saved-state work, and the 2 us runs
   from the saved state of the previous note, which is not the working point but exercises the same
   edges. Points are accepted points per switching period.

   ===============================================  ==================================  ==========  =========
   Options (all with ``method=gear``, tmax 2 ns)    Start-up deck, 10 MHz                Points      CPU-s/us
   ===============================================  ==================================  ==========  =========
   none                                             stops at 1.5 to 3.4 us              about 360   16 to 47
   ``reltol=1e-4``                                  stops at 5.13 us                                95
   ``chgtol=1e-16``                                 stops at 8.5 us                     about 600   94
   ``maxord=1 gmin=1e-10``                          stops at 5.03 us                                172
   ``trtol=3``                                      stops at 1.89 us (6.45 us, 20 MHz)  473         42
   ``trtol=3 chgtol=1e-16``                         20 us without a stop                1000        70 to 130
   ===============================================  ==================================  ==========  =========

   Other changes ran no further: KLU, ``pivrel``, ``abstol``, ``itl4``, a 1 nF VIN bypass, 1 and
   0.5 ns maximum steps and a low-side FET split into ten instances. We use ``trtol=3 chgtol=1e-16``
   in every closed-loop deck (``benches/recipe.spice``). Two whole runs from power-up with the output
   precharged, 14 us each, ran through at 68.7 CPU-s per simulated microsecond and 885 points per
   period at 10 MHz, and 130 CPU-s/us and 825 points per period at 20 MHz (tt). That is just above
   the simulation budget of the architecture at 10 MHz (65 CPU-s/us) and on it at 20 MHz (130), but the
   16 to 24 us closed-loop runs still take 20 to 50 CPU minutes each, so CI runs for well over its
   30-minute aim.

   The stops are Newton failures, not steps that are too long. In the smallest case found, the power
   path alone at a fixed duty of 0.45 from 0 V, the run stopped every time at 2.71 us at a hard
   turn-on of the low side with little current. The body diode of the single 6.5 mm low-side instance
   reaches the 2 mA ``imax`` of its junction model near -0.48 V, the clamp level of the Schottky array,
   and ten parallel instances cured that case. Plain diodes in place of the Schottky arrays, or no
   clamps, did not. The next note has the cause.

   With the power FETs drawn as units (next note) the power path alone runs through with plain gear,
   but the whole converter still does not. Plain gear stopped at 5.42 us (10 MHz) and 1.30 us (20 MHz)
   in ``startup`` and at 10.43 and 1.75 us in ``steady``, now at the diodes inside the Schottky arrays,
   and ``trtol=3`` stopped at 1.35 and 2.74 us in ``startup`` (all tt). Without the Schottky arrays,
   plain gear takes about 250 points per period on the power path alone at every corner, but the
   whole converter stopped at node ``vin`` at 3.23 us (``steady``, 10 MHz) and 5.97 us (``startup``,
   20 MHz), and in ``reverse`` SW swung to 4.7 V and -1.11 V on the linearised body diodes. So the
   clamps stay, and so does the recipe.

   Where the plain-gear stops fall. With the damped loop (Loop, Output rings near the compensator
   zeros), eight ``steady`` runs at tt with plain gear, each on a copy with one change, stopped at 1.2
   to 7.9 us: unchanged (2.08 us), the Schottky arrays drawn as 100 units of 20 (2.84 us), ``trtol=3``
   with those units (6.77 us), an ideal VDD (5.57 us), ideal VDD and VIN (7.86 us), ``abstol=1e-10``
   (1.23 us), a two-inverter buffer between Q and the dead time (1.89 us) and LSEN fed to the dead time
   through an ideal buffer (4.08 us), and in the 20 MHz range unchanged at 1.53 us. Seven stops fall
   where CKD resets the phase detector and the high side is about to turn off (39 to 52 ns after a
   rising CKR edge at 10 MHz, 21 ns at 20 MHz), one falls on a CKR edge, and the ``abstol`` run stopped
   before its second CKR edge. The element named is always a diode of a Schottky
   array, but SW is flat at that moment (3.1 to 3.2 V, high side on), so the array only fails its
   current test first. With both Q and LSEN fed to the dead time through ideal buffers the run went the
   whole 8 us at about 260 points per period and 25 CPU-s/us, but with stops this far apart one run
   proves nothing, and an ideal buffer is not a circuit. The power path alone with plain gear runs
   20 us at 264 points per period and 4 CPU-s/us (``power``, tt), so the controller's 250 MOS carry
   nearly all of the cost of a closed-loop run.

   Cost of the closed-loop benches with this recipe, the power FETs as units, the damped loop (Loop,
   Output rings near the compensator zeros) and the load coming on with EN (Loop, Load on the idle
   output), one run per core with up to eight runs on the machine at once (``signoff sim
   signoff/nukphase.toml BENCH --corner CORNER --at fsel=RANGE``). Points are accepted points per
   switching period. The start-up figures are from the last whole CI run before the load change, which
   does not touch that bench, except fast_cold in the 20 MHz range, which reached its limit there. The
   steady runs of 16 us were made before the bench was shortened to 14 us (12 us in the 20 MHz range),
   which gives the same figures, because each run is the same up to its end.

   ==========  =========  ======  ======  ====================================================  ======  ========
   Bench       Corner     Range   Length  Result                                                Points  CPU-s/us
   ==========  =========  ======  ======  ====================================================  ======  ========
   steady      tt         10 MHz  16 us   rows met, quiet from 5.9 us                           1040    69.4
   steady      slow_hot   10 MHz  14 us   rows met, quiet from 11.1 us                          1072    50.3
   steady      slow_cold  10 MHz  16 us   rows met, quiet from 10.7 us                          1155    58.8
   steady      fast_cold  10 MHz  16 us   rows met, quiet from 8.4 us                           994     98.6
   steady      tt         20 MHz  12 us   rows met, quiet from 5.8 us                           923     131.7
   steady      slow_hot   20 MHz  16 us   rows met, quiet from 8.4 us                           965     89.3
   steady      slow_cold  20 MHz  12 us   rows met, quiet from 9.6 us                           1017    113.1
   steady      fast_cold  20 MHz  12 us   rows met, quiet from 6.8 us                           944     189.0
   load_step   tt         10 MHz  25 us   rows met, 55.8 mV and 2.4 us, quiet from 8.0 us       1056    79.0
   load_step   slow_hot   10 MHz  25 us   rows met, 58.3 mV and 3.8 us, quiet from 12.0 us      1045    46.9
   load_step   slow_cold  10 MHz  25 us   rows met, 47.8 mV and 2.3 us, quiet from 8.2 us       1104    54.1
   load_step   fast_cold  10 MHz  25 us   rows met, 47.7 mV and 1.4 us, quiet from 10.1 us      1040    106.6
   startup     tt         10 MHz  20 us   rows met, settled in 10.4 us                          1037    68.8
   startup     slow_hot   10 MHz  20 us   rows met, settled in 10.8 us                          1043    44.5
   startup     slow_cold  10 MHz  20 us   rows met, settled in 10.5 us                          1125    50.9
   startup     fast_cold  10 MHz  20 us   rows met, settled in 10.2 us                          1040    95.1
   startup     tt         20 MHz  20 us   rows met, settled in 11.2 us                          941     120.4
   startup     slow_hot   20 MHz  20 us   still moving 3.8 mV over the last 2 us                935     85.2
   startup     slow_cold  20 MHz  20 us   rows met, settled in 11.4 us                          1008    96.9
   startup     fast_cold  20 MHz  20 us   rows met, settled in 10.8 us                          948     186.6
   ==========  =========  ======  ======  ====================================================  ======  ========

   The load step comes at 15 us, because at slow_hot the output is quiet only from 12.0 us, and
   with the step at 14 us its quiet window ended 30 ns before the step. fast_cold costs 1.4 to 1.9 times tt per microsecond, because it switches at
   14.6 MHz in the 10 MHz range and 29 MHz in the 20 MHz range (Bias, Current spread over the
   corners). The CPU of a run also moves by 10 to 20% with the load on the machine: steady at tt in
   the 10 MHz range took 58.0 CPU-s per microsecond in an earlier run at about the same points per period.

   With the power FETs drawn as units, the damped loop and the load coming on with EN, we measured
   the recipe again on ``steady`` at tt in the 10 MHz range (16 us, one copy of the deck each). The
   output error is the bench's ``vout_error_mv``, which should not depend on the recipe.

   =========================  ==================================  ======  ========  =================
   Options (``method=gear``)  Result                              Points  CPU-s/us  vout_error_mv
   =========================  ==================================  ======  ========  =================
   ``trtol=3 chgtol=1e-16``   runs through                        1028    69.4      +0.48
   ``trtol=5 chgtol=1e-16``   runs through (EN at 3 us)           842               +0.59
   ``chgtol=1e-16``           runs through                        722     52.7      +1.55
   ``trtol=3 chgtol=1e-15``   stops at 15.5 us, low-side clamp    780
   =========================  ==================================  ======  ========  =================

   The run with EN at 3 us idles 2 us longer, so its CPU per microsecond does not compare. The
   default ``trtol`` of 7 is the cheapest, but it moves the regulated output by about 1 mV, a sixth
   of the regulation_typical row, and a ``chgtol`` of 1e-15 brings the stops back. ``trtol=5`` looked
   like the best trade, so we ran the steady and load-step benches with it at every corner
   (``signoff sim signoff/nukphase.toml steady load_step startup``). ``steady`` at slow_hot stopped at
   10.6 us (step 2.5e-21 s, a diode of the low-side clamp array), and at slow_cold its output error
   moved from -4.09 to -5.15 mV, so the decks keep ``trtol=3``.

Bulk and gate resistance of the power FETs
   The power path still collapsed (step 2.5e-21 s, trouble node ``vin``, once the source-internal node of
   the low-side FET) where SW moved fast with little inductor current to hold it back: after a short
   duty with reverse current, and in the large currents of a start-up overshoot. The smallest circuit
   that fails is the power stage alone, driven by ideal gate commands through 2 ohm into the board. It
   collapsed in 30 of 36 runs of 10 us, between 0.17 and 6.5 us, at tt, slow_hot and fast_cold, in both
   ranges, with the shared recipe and with plain gear, over three duty sequences (0.55 for 30 periods
   from 0 V and then random duties up to 0.3 at 150 mA, or random duties of 0 to 0.5 and of 0.05 to 0.2
   into a 1.2 V output at no load). The whole power path collapsed in 3 of 13 runs of this kind, at
   2.58 to 3.47 us.

   The kit computes the bulk and well resistance of an instance as 0.002*ng/w, which is 200 ohm at
   10 um fingers for any number of fingers, so the 650-finger low side had the bulk network of a single
   finger. A 6.5 mm NMOS whose drain is slewed by 3.3 V in 0.3 ns drives its internal bulk node to
   +0.79 V and -0.94 V and forward-biases the junction of the whole device within one step. The gate
   resistance scales the same way, 35 ohm on the low side and 15 ohm on the high side.

   The power FETs are now 65 and 120 units of ten 10 um fingers through the multiplicity ``m``, which
   divides those resistances by ``m`` at no extra model evaluation and leaves the MOS count at 291. The
   internal bulk then stays within 45 mV, all 36 runs of the power stage complete, and so do the three
   runs of the whole power path that had collapsed. Ten units still collapsed in the start-up sequence
   at every corner, and forty did not. Without the hidden gate resistance the gate pins carry the whole
   gate charge, and the supervisor's gate senses, skewed toward the rails, then stretched the dead
   times at tt from 0.47 and 1.36 ns to 0.92 and 1.61 ns, which cost 0.2 points of efficiency at 10 MHz
   and 0.7 at 20 MHz. The senses now have equal widths.

   The own bench ``reverse`` runs the power path into a 1.2 V output with duties of 0.05, 0.45 and 0.1
   in turn, the low side held off for the first 2 us and a 150 mA load from 6 us. The inductor current
   reaches -0.7 A and SW 4.1 V at tt. It ran through with the old power stage too, at tt and fast_cold,
   so it guards the reverse-current case rather than reproducing the collapse. ``power`` now uses the
   shared recipe. Both run to the end with the new stage at every corner (``signoff sim
   benches/own.toml power reverse --corner tt,slow_hot,slow_cold,fast_cold --at fsel=0,1``):

   =========  ======  ================  ==============  =======  =============  ==================  ================  ========
   Corner     Range   power pts/period  power CPU-s/us  eff_pct  dead times ns  reverse pts/period  reverse CPU-s/us  il_min A
   =========  ======  ================  ==============  =======  =============  ==================  ================  ========
   tt         10 MHz  649               6.7             88.4     0.52 / 1.28    611                 7.1               -0.70
   tt         20 MHz  617               13.8            83.9     0.50 / 1.28    512                 10.6              -0.59
   slow_hot   10 MHz  633               7.4             85.8     0.98 / 1.87    568                 6.1               -0.68
   slow_hot   20 MHz  603               13.3            80.9     0.94 / 1.86    462                 9.7               -0.59
   slow_cold  10 MHz  707               8.2             89.1     0.70 / 1.34    653                 6.9               -0.74
   slow_cold  20 MHz  671               15.1            85.2     0.67 / 1.34    544                 11.7              -0.62
   fast_cold  10 MHz  669               7.4             89.8     0.25 / 0.85    648                 6.8               -0.73
   fast_cold  20 MHz  646               14.4            85.4     0.24 / 0.86    567                 12.1              -0.62
   =========  ======  ================  ==============  =======  =============  ==================  ================  ========

   With the old stage ``power`` gave 88.2 and 83.9 % at tt and 89.4 and 85.1 % at fast_cold, with dead
   times of 0.47 / 1.36 ns and 0.27 / 0.93 ns at 10 MHz. CPU-s is the analysis time of the
   single-threaded run over the simulated microseconds.

A run-end flag that could not fail
   ``power`` and ``reverse`` printed ``completes`` as the time of their last point, not as a flag. In
   an ngspice control block ``>`` redirects the output of ``let``, so ``let completes = tlast >
   (0.999*tstop)`` wrote a file named after the bound and set ``completes`` to ``tlast``. The benches
   now compare with ``gt``, which gives 1 or 0.

Where the time points go
   A closed-loop run spends its points on edges. An edge costs about the same number of points
   whatever its speed, because the truncation-error step shrinks with the edge, so what counts is the
   number of distinct edges per period. We counted them on a probe of ``steady`` cut to 3.5 us (tt,
   10 MHz), over the 15 periods from 2 us, with ``stop when time = 2u`` and ``rusage all`` at both
   ends of the window. Each accepted step is put down to the saved node that moved most against its
   own swing. With the landed recipe a period takes 1042 accepted and 453 rejected points and 4812
   Newton iterations. The window starts 0.9 us after the release, so it costs more than the 4410 of a
   whole run.

   =====================  ======  ==========================================================
   Part of the period     Points  Nodes that move
   =====================  ======  ==========================================================
   high side on, 9 ns     335     CKR, Q, LS, level shifters, LON, driver, NG, sense, HONB,
                                  driver, PG, sense
   high side off, 9 ns    330     CKD, Q, HS, level shifters, HONB, driver, PG, sense, LON,
                                  driver, NG, sense
   the other 82 ns        377     both rings and both delay lines (2 to 4 points per ns), the
                                  CKD fall (about 45) and the CKF edges (about 50)
   =====================  ======  ==========================================================

   Each of the dozen serial edges of a power-stage transition takes 20 to 50 points. We tried to cut
   the cost with the circuit first and then with the recipe, on the same probe (one thread each, with
   five to seven runs on the 8-core machine, so CPU compares only roughly). Counts are per period.

   =================================================  ========  ========  ==========  =====  ==================
   Change (gear, trtol 3, chgtol 1e-16 unless given)  Accepted  Rejected  Iterations  CPU-s  Result
   =================================================  ========  ========  ==========  =====  ==================
   none (landed)                                      1042      453       4812        13.8   ran through
   clamp arrays of 1000 (low) and 250 (high) units    1043      454       4839        15.7   ran through
   supervisor gate as the only driver stage           978       420       4503        17.3   dead time 0.09 ns
   ``chgtol=1e-15``                                   780       351       3879        11.4   ran through
   default ``trtol`` (7)                              723       318       3555        9.6    ran through
   default ``trtol``, ``chgtol=1e-15``                530       243       2924        14.8   ran through
   ``trtol=10``                                                                              stopped at 2.67 us
   =================================================  ========  ========  ==========  =====  ==================

   The clamp arrays cost no points, so their size is free to follow the leakage (Power path, Input
   current with the controller off). Merging the supervisor gate into a one-stage driver saved 3 edges
   a transition but only 6% of the points, because the level-shifter outputs then drive the large
   gates slowly, and it shrank the dead time from 0.56 to 0.09 ns at tt, so it was not kept. The
   recipe alone reaches 2924 iterations with the default ``trtol`` and ``chgtol=1e-15``, but a whole
   ``steady`` run with it stopped at 3.67 us (step 2.5e-21 s, the reverse diode of the low-side
   clamp array), and ``trtol=10`` stopped at 2.67 us on the same array.

   The default ``trtol`` with ``chgtol=1e-16`` is the cheapest recipe that ran a whole run through, so
   we ran whole ``steady`` runs with it (a copy of the deck, one thread each, five to seven runs on
   the machine). Iterations are those of the whole run over its switching periods.

   =========  ======  ===================  ======  ==========  ==========  =======  ======  ==========
   Corner     Range   Result               Points  Iterations  vout_error  ripple   eff     quiet from
   =========  ======  ===================  ======  ==========  ==========  =======  ======  ==========
   tt         10 MHz  ran through 14 us    723     3570        +1.55 mV    2.98 mV  88.52%  5.9 us
   slow_hot   10 MHz  ran through 13.6 us  741     3706        +4.68 mV    5.18 mV  86.76%  11.3 us
   fast_cold  10 MHz  stopped at 6.40 us
   =========  ======  ===================  ======  ==========  ==========  =======  ======  ==========

   The landed recipe gives +0.48 mV, 3.18 mV and 88.33% at tt with the same quiet time, so the looser
   step moves the regulated output by about 1 mV while saving 19% of the iterations, and at fast_cold
   it stopped on the low-side clamp diode (step 2.5e-21 s). The decks keep ``trtol=3`` and
   ``chgtol=1e-16``, and the 3000 iterations of the budget are not reached. The cost is in the number
   of edges per period, so the next cut has to come from fewer serial stages in the power path and
   fewer stages in the rings and delay lines, not from the step control.

   With the swing-replica bias we tried the default ``trtol`` with ``chgtol=1e-16`` once more on the
   fast corners, where the runs cost most (copies of the decks, eight runs on the machine). ``steady``
   at fast_cold in the 20 MHz range stopped at 3.62 us with the step at 2.5e-21 s at node ``vin``, so
   the decks keep ``trtol=3``. That is the third recorded attempt on the recipe, after the probe table
   above and the whole runs of the table before it.

   With the 1:1 reference diode of the ring sources (Loop, Reference line still settling at the
   release) we looked at the stops once more, on copies of ``steady`` run to 3 to 8 us at one corner
   each (``signoff sim`` with a configuration per run, one thread each, four to seven runs on the
   machine). Every cheaper recipe stopped with the step at 2.5e-21 s:

   =====================================================  =========  =====  =======  ======================
   Options (``method=gear``)                              Corner     Range  Stop     Named
   =====================================================  =========  =====  =======  ======================
   default ``trtol``, ``chgtol=1e-16``                    tt         10     4.21 us  low-side Schottky
   default ``trtol``, ``chgtol=1e-16``                    fast_cold  10     2.19 us  high-side Schottky
   default ``trtol``, ``chgtol=1e-16``, ``abstol=1e-6``   tt         10     3.88 us  high-side Schottky
   default ``trtol``, ``chgtol=1e-16``, ``abstol=1e-6``   slow_cold  10     2.70 us  low-side Schottky
   default ``trtol``, ``chgtol=1e-16``, ``abstol=1e-6``   fast_cold  10     2.52 us  low-side Schottky
   default ``trtol``, ``chgtol=1e-16``, ``abstol=1e-6``   fast_cold  20     1.09 us  low-side Schottky
   default ``trtol``, ``chgtol=1e-15``                    tt         10     1.01 us  low-side Schottky
   none (plain gear)                                      tt         10     2.07 us  low-side Schottky
   none (plain gear)                                      tt         20     4.29 us  node ``vin``
   =====================================================  =========  =====  =======  ======================

   In the running loop each stop came on a clock edge while one power FET carried the inductor current:
   on the rising CKD edge with the high side on, on the rising CKR edge with the low side on, or once
   (fast_cold, 20 MHz) at the end of the first high-side turn-on after the release. ``abstol=1e-6``
   widens the current test of the Schottky diodes from about 0.5 mV of their voltage to about 2 mV, and
   it did not help. The plain-gear run at tt had gone wrong before it stopped: the high side stayed on
   and the output rose to 1.72 V, the latch failure that ``chgtol=1e-16`` cures (Latch nodes below the
   charge tolerance). The run with ``chgtol=1e-15`` stopped 8 ns after EN rose, before the release,
   while RSTF fell and the restart timer of the sequencer swung below ground. Four copies of that run
   with 0.1 to 0.3 fF more or less on one sequencer node each, and one with an ideal resistor in place
   of the timer's rhigh, ran past that point, so where a stop falls depends on where the time points
   fall rather than on one element.

   Neither the iteration limit nor the maximum step is a lever. ``itl4`` of 5 and 7 on a 3 us cut of
   ``steady`` with the landed recipe (tt, 10 MHz), and of 2 on a 1.6 us cut, gave the same points and
   iterations to the last digit as the default, an ``itl4`` of 100 stopped the two cheapest runs at the
   same times, and a deck of one diode and one resistor behaves the same, so ngspice here does not take
   the option. On the same 3 us cut a maximum step of 1 or 4 ns changed the iterations by less than 1%
   (95057 and 94242 against 94393, with 8736 and 8802 rejected points against 8788). The landed recipe
   stays, and this is the fourth recorded attempt on the cost per period.

Run lengths
   Each closed-loop run must outlast its settling, and the release into a charged output at the start
   of ``steady`` and ``load_step`` sets that. With the swing-replica bias and the restart timer the
   first duty of that release fell from 0.1 to 0.2 of a cycle to about 0.06 to 0.14, so the integral
   path has further to wind up and the quiet times moved. We measured them on copies of the decks run
   longer (``steady`` to 18 us, ``load_step`` stepping at 16 us and ending at 26 us, one thread each,
   eight runs on the machine), with ``signoff sim`` at the corner and range named.

   =========  ======  ==========================  ==========================  ==================
   Corner     Range   ``steady`` quiet from       ``load_step`` quiet from    before the change
   =========  ======  ==========================  ==========================  ==================
   tt         10 MHz  9.71 us                     12.60 us                    5.9 and 8.0 us
   slow_hot   10 MHz  8.56 us                     10.60 us                    11.1 and 12.0 us
   slow_cold  10 MHz  12.29 us                    not run                     10.7 and 8.2 us
   slow_hot   20 MHz  7.89 us                                                 8.4 us
   =========  ======  ==========================  ==========================  ==================

   The other corners have not run since the change, so the decks take one length for every corner of
   a range, with room above the longest quiet time measured: ``steady`` runs 15 us in the 10 MHz range
   and 14 us in the 20 MHz range, and ``load_step`` steps at 15.5 us and ends 10 us later. The load
   step cannot end at its recovery plus 2 us. With the step at 10.5 us and the end at 16.5 us (the
   bench before the change, tt) the output was back at 1.200 V 4 us after the step but then crept up
   to 1.2027 V, 2.65 mV over the last 2 us, and the post failed the run, so the end stays 10 us after
   the step. ``startup`` runs 15 us, because its settling is judged against twice the reference and
   not against its own end. A length per corner, told apart by VDD in the deck, would save about 10%
   of the periods once every corner's quiet time is known.

   At the switching frequencies of the swing-replica bias the 20 runs of CI come to about 4350
   periods from time zero (580 in ``steady`` at 10 MHz, 1100 at 20 MHz, 990 in ``load_step`` and
   1760 in ``startup``), against the 3600 of the simulation budget and about 4800 before.

   With the wider fixed-current sources (Loop, Regulation at slow_hot in the 20 MHz range) we ran
   the decks as they were (``steady`` 15 us and 14 us, ``load_step`` stepping at 15.5 us) at every
   locked corner, with ``signoff sim signoff/nukphase.toml BENCH --corner CORNER --at fsel=RANGE``,
   one thread each and nine or ten runs on the 8-core machine. The tt and fast_cold runs of
   ``steady`` in the 10 MHz range are those of the note named, on copies run to 16 us.

   =========  ==========================  ==========================  ==========================
   Corner     ``steady``, 10 MHz          ``steady``, 20 MHz          ``load_step``
   =========  ==========================  ==========================  ==========================
   tt         -0.99 mV, quiet 7.51 us     +1.90 mV, quiet 5.74 us     55.6 mV, 2.57 us, 11.67 us
   slow_hot   +3.15 mV, quiet 12.32 us    -1.98 mV, quiet 6.66 us     62.4 mV, 4.19 us, 13.40 us
   slow_cold  -2.53 mV, quiet 9.57 us     -3.00 mV, quiet 7.82 us     48.3 mV, 2.17 us, 7.76 us
   fast_cold  +1.40 mV, quiet 7.69 us     -2.59 mV, quiet 6.40 us     47.6 mV, 1.36 us, 7.69 us
   =========  ==========================  ==========================  ==========================

   The ``load_step`` column gives the undershoot, the recovery into 12 mV and the quiet time before
   the step. Every row of these runs is met. At slow_hot in the 10 MHz range the release now
   overshoots: the output rises from 1.17 V to 1.37 V (``steady``) and 1.40 V (``load_step``, 50 mA)
   about 3 us after the release and rings back through 1.18 V, so both runs are quiet only from 12.3
   and 13.4 us (8.6 and 10.6 us with the narrower sources). The pair's VCO gain there is 0.70 MHz/V
   (``vco_pair --samples 0``), about what it was with the narrower sources (0.717), so a change of
   the integral gain does not explain it, and it has not been traced further. The quiet time of
   ``load_step`` at slow_hot left only 0.1 us between the end of its 2 us window and the step.

   The decks now take the longest quiet time of their range plus 3.1 to 3.2 us: ``steady`` runs
   15.5 us in the 10 MHz range and 11 us in the 20 MHz range, and ``load_step`` steps at 16.5 us and
   ends 10 us later. The 20 runs then come to about 4190 periods from time zero (about 570 in
   ``steady`` at 10 MHz, 880 at 20 MHz, 980 in ``load_step`` and 1760 in ``startup``), and the
   whole CI run counted 3914 from the releases, still above the 3600 of the budget.
   Ramping the reference from zero over 3 or 5 us with the output discharged, in place of the
   charged release, does not shorten ``steady``: at tt in the 10 MHz range it was quiet from 9.79 and
   11.44 us against 9.71 us with the charged release (copies of the deck with the narrower sources).
   Each start ends on a tail with a time constant of about 1 us at tt, near the slow closed-loop
   pole that the loop model places at 115 to 127 kHz (Loop, Output rings near the compensator zeros).

   In the model that pole is the integral zero K_I / K_P drawn into the closed loop, so a smaller
   proportional gain moves it up. The loop model with VCDL1's gain at 0.8 of its measured value and every other
   gain as measured (``python3 -m nukphase.loopmodel`` with the gains of Delay lines, Delay lines
   on the replica bias, and the pair's VCO gain of ``vco_pair --samples 0`` with the wider sources)
   puts the slow real pole at 201 kHz instead of 115 at tt, 134 instead of 96 at slow_hot, 104
   instead of 74 at slow_cold and 203 instead of 169 at fast_cold, with the margin at 59 to 70
   degrees instead of 53 to 61 (the model's HPF time constant of 40 ns at every corner).

   On the transistors it does not hold. With VCDL1 degenerated by 42 um of rppd instead of 20 um
   (``vcdl_tau`` at tt: 26, 30, 45 and 60 um give 106, 102, 88 and 77 ns/V against 114, with the
   delay at 21.3 to 21.5 ns), a copy of the netlist ran ``steady`` in the 10 MHz range quiet from
   8.80 us at tt (7.51 us as it is) and from 12.32 us at slow_hot (the same as it is), at -0.45 and
   +4.35 mV, and ``load_step`` at slow_hot was still moving by 1.11 mV over its last 2 us, so the
   post failed it. The long quiet times therefore come from the large error after the release, not
   from the small-signal pole that the model places, and VCDL1 keeps its 20 um.

   With the reference line settled at the release (Loop, Reference line still settling at the
   release) the charged release starts at 0.04 to 0.09 of a cycle instead of 0.1 to 0.2, so the
   integral path again has further to wind up, and the quiet times moved once more. We measured
   them on copies of the decks run longer (``steady`` to 18 us in the 10 MHz range and 14 us in the
   20 MHz range, ``load_step`` stepping at 18 us), with ``signoff sim`` on a configuration per run,
   one thread each and eight runs on the machine:

   =========  ==========================  ==========================  ==========================
   Corner     ``steady``, 10 MHz          ``steady``, 20 MHz          ``load_step``
   =========  ==========================  ==========================  ==========================
   tt         -1.05 mV, quiet 10.51 us    +0.51 mV, quiet 6.43 us     51.0 mV, 2.17 us, 9.12 us
   slow_hot   +2.96 mV, quiet 11.90 us    -2.32 mV, quiet 9.35 us     62.0 mV, 4.14 us, 14.53 us
   slow_cold  -4.25 mV, quiet 13.89 us    -4.43 mV, quiet 9.71 us     48.2 mV, 2.22 us, 12.81 us
   fast_cold  +0.97 mV, quiet 9.69 us     -2.14 mV, quiet 6.56 us     42.7 mV, 1.24 us, 9.04 us
   =========  ==========================  ==========================  ==========================

   Every row is met in these runs. The output now dips to 0.89 to 0.92 V after the charged release
   (``load_step``, 50 mA) before the integral path has wound up, and the slow corners, at VDD
   1.14 V, go quiet 1.4 to 5.5 us later than tt and fast_cold. The overshoot to 1.40 V after the
   release at slow_hot is gone: ``load_step`` there peaks at 1.209 V (period average). The decks therefore take their length
   from the corner group, told apart by VDD: the longest quiet time of the group in the range plus
   at least 3.1 us. ``steady`` runs 13.6 us (tt, fast_cold) and 17 us (slow) in the 10 MHz range
   and 9.7 and 12.8 us in the 20 MHz range. A corner that goes quiet later than its length allows
   fails the post; it is not cut short.

   ``load_step`` first stepped at 12.3 us at tt and fast_cold and at 17.7 us at the slow corners.
   In the whole CI run that followed, ``load_step`` at tt failed: its output was never quiet for
   2 us before the step. The run is not the run of the table with an earlier step. Its time points
   differ from the first nanoseconds on (the first CKR edges by about 15 ps). By reading of ngspice's
   transient routine, the run length sets the step that it saves for the first breakpoint (a
   fiftieth of the run), and the charged release amplifies such a difference: the output
   dipped to 0.873 V instead of 0.905 V, peaked at 1.2063 V at 10.5 us and still fell by more than
   1 mV in every 2 us window before 12.3 us. ``load_step`` at fast_cold, also shortened, passed
   but moved too (quiet from 9.20 instead of 9.04 us, 47.7 instead of 42.7 mV). The other runs gave
   the figures of the table to the last digit: ``steady`` at every corner in both ranges, some of
   them 4 us shorter than their copies, and ``load_step`` at slow_hot and slow_cold. A quiet time
   measured on a copy of a deck with another length is therefore only a guide near a release, and
   ``load_step`` now steps at 17.7 us at every corner. Run alone on that deck (``signoff sim
   signoff/nukphase.toml load_step --corner tt,fast_cold --at fsel=0 --at vin=3.0``, two runs at
   once), tt went quiet from 13.67 us (9.12 us on the copy of the table) and gave 55.2 mV and
   2.57 us, and fast_cold went quiet from 9.20 us and gave 47.5 mV and 1.37 us. The tt margin is
   4 us; the slow corners keep the runs of the CI run, whose deck did not change for them.

   ``startup`` at slow_hot in the 10 MHz range failed its 15 us run: the output lags the ramp by
   about 90 mV (60 mV at tt), keeps rising after the ramp ends at 11.5 us at a nearly constant
   phase of 0.42, peaks at 1.2151 V at 15 us and ends 13.7 mV above twice VREF. The same deck run to
   20 us (a copy, ``signoff sim`` at slow_hot, 10 MHz) settles in 10.92 us by the 2% rule, is back
   within 12 mV of 1.2 V from about 16.1 us and ends at 1.2022 V, with a first duty of 0.068, an
   excursion of 16.6 mV and the phase within 0.050 to 0.434. The start-up deck therefore runs
   17.5 us at the slow corners in the 10 MHz range and 15 us elsewhere. slow_hot in the 20 MHz
   range passed at 15 us with a final mean of 1.2103 V, 1.7 mV inside the band. With the narrower
   source of the previous note the same corner failed in the same way, so the slow tail belongs to
   the loop at slow_hot once the release is right, and it has not been traced further.

   A release into a charged output could start nearer its working duty. At the release the reference
   ring starts from its first node held low (n1). On copies of ``steady`` run to 9 us (the netlist
   of the CI run, one thread each), the ring started from n4 gave a first duty of 0.84 at tt and an
   output that rose to 1.85 V, and from n3 (a reset switch added on the copy) a first duty of 0.283
   at tt and 0.331 at slow_cold, against working duties of about 0.37 and 0.50. The dip after the
   release then shrank from 0.865 to 1.047 V at tt and from 0.841 to 1.019 V at slow_cold. But the
   output came back on the slow closed-loop tail all the same: at 8 us it was at 1.1961 V against
   1.1896 V at tt, and 1.1804 V against 1.1652 V at slow_cold, about one microsecond ahead. The
   quiet time grows with the logarithm of the error that the release leaves, so halving the dip
   saves about one time constant of the slow pole per run, some 10% of the periods of ``steady`` and
   ``load_step``. It would need a detector of a charged output at EN and a third reset switch in each
   ring, and it is not built. The run lengths are set by the slow pole itself (Loop, Slow tail at
   slow_cold).

Cost of a period on the present machine
   The same runs cost far more CPU on the machine of these runs than in the last whole CI run. With
   eight runs at once, ``steady`` at tt in the 10 MHz range took 159 CPU-s per simulated microsecond
   (4786 Newton iterations per period), against 69.4 in the table of Numerical recipe with about
   4400. The old netlist gave 162 on the same machine (``startup`` at tt, before the bias change), and
   a ``vco_pair`` sample at tt took 14.4 CPU-s with three other runs on the machine and 19.1 with
   eleven, so the machine is about 2.3 times slower per iteration, not busier. At that speed the 20
   closed-loop runs take about 1100 CPU-minutes and CI would need about 140 minutes on 8 cores,
   against the 120 that it may take. The CI run on that netlist did not finish within its 120 minutes.

   A later machine (8 cores, another CPU) ran ``steady`` at tt in the 10 MHz range at 85 CPU-s per
   simulated microsecond with four other runs on it, and a 3 us cut of the deck at 46 alone, so the
   cost per iteration moves by a factor of about three between the machines that CI may get and with
   the load on them. The counts of this note are therefore the figures to compare. On that later
   machine the whole CI run of the netlist with the wider ring sources (``.ci/run`` on a clean clone)
   took 73 minutes, with 450 CPU-minutes in its 20 closed-loop runs, about 3900 switching periods
   from the releases at 4208 to 5286 Newton iterations each; ``steady`` at tt in the 10 MHz range
   ran at 67.9 CPU-s per simulated microsecond there.

   The whole CI run of the netlist with the 1:1 reference diode (``.ci/run`` on a clean clone of
   64c07b2, the same 8-core machine a day later) took about 107 minutes, its ``signoff run`` 6349 s,
   and its 20 closed-loop runs 670 CPU-minutes for 18.1 million Newton iterations (``make cpu``),
   against 18.4 million and 450 CPU-minutes in the run before. By the counts the two runs cost the
   same; per iteration the machine was about 1.5 times slower that day (``steady`` at tt in the
   10 MHz range at 102.5 CPU-s per simulated microsecond against 67.9). The 19 runs that reached
   their posts took 4222 to 5222 iterations per period over 3673 periods; ``load_step`` at tt
   failed its post (Run lengths).

   The whole CI run of the next commit (``.ci/run`` on a clean clone of af5a88b, the same netlist with
   ``load_step`` stepping at 17.7 us at every corner) ended SIGNOFF OPEN in 4169 s. Its 20 closed-loop
   runs took 26264 CPU-s (438 CPU-minutes) for 18.6 million Newton iterations, and the longest run
   (``load_step`` at fast_cold) 2207 CPU-s. The regulation errors, quiet times and settling times of
   ``steady`` and ``startup`` are those of the run before to the last digit, and ``load_step`` gave
   those of its runs alone (Run lengths). By the counts the cost is that of the run before, so the
   machine took about 1.5 times less time per iteration that day.

   Cost of each closed-loop run of that CI run (``make cpu`` and the posts; points and Newton
   iterations per switching period, CPU of the whole run with up to eight runs on the machine).
   Every run reached its end.

   ==========  =========  =====  ======  ==========  ======  ========
   Bench       Corner     Range  Points  Iterations  CPU-s   CPU-s/us
   ==========  =========  =====  ======  ==========  ======  ========
   steady      tt         10       1037        4837    1053      67.9
   steady      slow_hot   10       1044        4795     839      54.2
   steady      slow_cold  10       1137        5247     923      59.5
   steady      fast_cold  10       1012        4654    1255      80.9
   steady      tt         20        928        4291    1247     113.4
   steady      slow_hot   20        932        4274    1000      90.9
   steady      slow_cold  20       1000        4591    1113     101.2
   steady      fast_cold  20        953        4397    1500     136.4
   load_step   tt         10       1049        4883    1896      71.6
   load_step   slow_hot   10       1009        4634    1518      57.3
   load_step   slow_cold  10       1096        5068    1626      61.4
   load_step   fast_cold  10       1035        4763    2217      83.7
   startup     tt         10       1049        4861    1022      68.2
   startup     slow_hot   10       1021        4661     786      52.4
   startup     slow_cold  10       1149        5286     845      56.3
   startup     fast_cold  10       1083        4997    1174      78.3
   startup     tt         20        949        4408    1837     122.5
   startup     slow_hot   20        915        4208    1410      94.0
   startup     slow_cold  20       1003        4611    1565     104.4
   startup     fast_cold  20        974        4490    2148     143.2
   ==========  =========  =====  ======  ==========  ======  ========

   Where an iteration goes: ``perf record`` on a 2 us cut of ``steady`` (tt, 10 MHz, alone) puts 61%
   of the samples in the PSP model of the kit (``psp103.osdi``, 56% in its evaluation routine), 18% in
   the maths library that it calls (``pow``, ``log``, ``exp``) and 17% in ngspice itself, which
   includes the sparse solver. Each Newton iteration evaluates every MOS of the netlist, so the cost
   of a period is close to the MOS count times the iterations, as the simulation budget counts it,
   and the solver is not where the time goes: the same 3 us cut with ``.options klu`` took 88493
   iterations and 161.8 s against 88572 and 173.5 s with the default solver (two runs at once), 7%
   less. KLU is not taken, since only whole runs at every corner would show that its other pivoting
   stops nowhere, and 7% does not bring CI within its budget.

   The order of the runs sets CI's wall time as much as their sum. ``signoff run`` starts the runs
   in the order of the rows of the locked limits, whatever the order of the benches in the
   configuration: the 200 ``vco_pair`` samples, the four 10 MHz runs of ``steady`` and the four
   ``load_step`` runs, then the eight ``startup`` runs, then the four 20 MHz runs of ``steady``
   (seen in the process list of a whole CI run). So the start-up runs of the 20 MHz range, the
   longest of all, begin only when the first eight runs have freed their cores. The configuration
   once said that they start first; it does not.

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

Current spread over the corners
   The bias gives 4.59 uA at tt, 3.48 at slow_hot (0.76 of tt), 3.93 at slow_cold (0.86) and 5.95 at
   fast_cold (1.30). A core in weak inversion with rsil would follow the sheet resistance alone, 0.89
   and 1.14 at the extremes, but the diode device runs in moderate inversion (about 4.6 uA in
   10/10 um), so mobility adds to the spread. The ring frequency follows the current and the stage
   capacitors, 7.0 MHz at slow_hot and 14.6 MHz at fast_cold in the 10 MHz range against 7.5 to 13 in
   the architecture, and the fast_cold runs of the 20 MHz range cost 190 CPU-s per simulated
   microsecond at 29 MHz. An operating-point probe with core devices four times wider (not kept) left
   its start-up branch partly on at both cold corners (1.74 and 1.43 times its tt current), so it
   told us nothing about the core. The constant-gm core was then replaced (Swing-replica bias).

Swing-replica bias
   With an ideal current the ring frequency follows I/(C v_s) closely, and v_s stays within 0.686 to
   0.713 V over the four corners, so the spread left was the current's. The bias now copies the source
   level of a narrow replica of the ring's pull-up PMOS (gate at ground) onto an rppd with a
   five-transistor amplifier, and the ring current follows v_s/R. The terms of the spread, slow_hot
   and fast_cold against tt in the 10 MHz range: rppd 1.11 and 0.89, MIM 1.10 and 0.90, the replica
   against the ring swing about 1.01 and 0.99. With R and C alone the window of 8 to 12.5 MHz would
   be met only for a tt frequency between 9.86 and 9.94 MHz, so the replica had to track within a
   few per cent.

   The first cut had the replica bulk at VDD, as in the ring, and spread 7.91 to 12.31 MHz (1.556).
   Its body effect then followed VDD more than the ring's swing did, so the current fell at VDD
   1.14 V and rose at 1.26 V. Replica widths of 0.3 to 2 um with the bulk at VDD gave 1.556 to
   1.599, and rhigh in series with the replica gave 1.69. With the bulk tied to the source the
   spread is 1.46 in the 10 MHz range and 1.52 in the 20 MHz range (table below). The range mirror
   in the pair was raised from 3 to 3.1 units to centre the 20 MHz range, whose ring supply sits
   near 0.86 V at slow_hot and leaves the fixed-current source little headroom.

   The amplifier's loads run at the mirror's current density, so its output rests where the mirror
   gates need it. With 2 um loads the replica and resistor nodes differed by 15 to 70 mV. The
   start-up kick pulls the mirror gates down into the replica diode while the resistor carries no
   current. It needed a pull-up of 0.15/5 um, because at 0.15/20 um the core started only after the
   end of the 10 us ramp. ``bias_start`` gives 0 us at all four corners (4.59, 4.39, 4.44 and
   4.66 uA at tt, slow_hot, slow_cold and fast_cold), and with the start-up branch removed the core
   stays below 0.01 uA at all four.

Frequency and VCO gain over the corners
   The table gives f in MHz, K_VCO in MHz/V and f/K_VCO in V at 0.6 V, from ``signoff sim
   signoff/nukphase.toml vco_pair --samples 0 --at fsel=0,1`` at the four locked corners and
   ``signoff sim benches/own.toml vco_fv --at vctl=0.6 --at fsel=0,1`` at the crossed ones (sf and
   fs at 27 C, hot_vdd_high and hot_vdd_low at 85 C and VIN 3.6 V, typical resistors and
   capacitors). The 20 MHz runs at slow_cold and fs were made after the rings were started from
   their reset (Operating point with the replica bias).

   ============  =========  =====  =======  =========  =====  =======
   Corner        f, 10 MHz  K_VCO  f/K_VCO  f, 20 MHz  K_VCO  f/K_VCO
   ============  =========  =====  =======  =========  =====  =======
   tt            10.03      0.908  11.05    20.23      1.755  11.52
   slow_hot      8.32       0.717  11.60    16.24      1.143  14.21
   slow_cold     8.29       0.761  10.88    17.28      1.559  11.08
   fast_cold     12.10      1.176  10.29    24.76      2.468  10.03
   sf            9.71       0.910  10.67    19.53      1.773  11.02
   fs            10.29      0.898  11.47    20.85      1.513  13.78
   hot_vdd_high  9.97       0.859  11.60    19.67      1.621  12.13
   hot_vdd_low   10.08      0.884  11.39    19.62      1.529  12.83
   ============  =========  =====  =======  =========  =====  =======

   The frequency is within 8 to 12.5 MHz and 16 to 25 MHz wherever it was measured, with 4% of room
   at slow_cold and 3% at fast_cold in the 10 MHz range but only 1.5% at slow_hot and 1% at
   fast_cold in the 20 MHz range. The gain follows 1/(R C) as the frequency does, because the input
   resistors are rppd too, so f/K_VCO holds within 10.0 to 12.8 V except at slow_hot in the 20 MHz
   range (14.2 V). K_VCO itself spreads 1.64 times in the 10 MHz range (fast_cold 30% above tt) and
   2.16 times in the 20 MHz range, outside the loop budget of 25% either way.

f(V) and tau(V) with the wider ring sources
   ``make fv`` as a whole, on the netlist with the wider fixed-current sources (the same sweeps, run
   as ``signoff sim benches/own.toml vco_fv --corner CORNER --at vctl=0,0.1,...,0.7 --at fsel=0,1``
   and ``vcdl_tau --corner CORNER --at fsel=0,1 --at stretch=S`` with S = 2 at the slow corners, one
   thread each, four corners at a time, niced beside a whole CI run). The first table gives f in MHz
   at each input level, both inputs at that level, and the range of K_VCO over the levels.

   ============  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========
   Corner        Range  0 V    0.1    0.2    0.3    0.4    0.5    0.6    0.7    K_VCO, MHz/V
   ============  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========
   tt            10      9.55   9.64   9.73   9.83   9.92  10.01  10.10  10.19  0.867-0.912
   slow_hot      10      7.95   8.02   8.09   8.16   8.23   8.31   8.38   8.45  0.695-0.714
   slow_cold     10      7.88   7.96   8.04   8.12   8.19   8.27   8.35   8.42  0.747-0.758
   fast_cold     10     11.44  11.56  11.68  11.81  11.93  12.05  12.17  12.30  1.107-1.200
   sf            10      9.20   9.30   9.39   9.49   9.58   9.67   9.77   9.86  0.856-0.953
   fs            10      9.82   9.91  10.01  10.10  10.19  10.28  10.37  10.46  0.872-0.907
   hot_vdd_high  10      9.50   9.58   9.67   9.76   9.85   9.94  10.02  10.11  0.811-0.891
   hot_vdd_low   10      9.61   9.70   9.79   9.88   9.97  10.06  10.14  10.23  0.827-0.910
   tt            20     19.38  19.55  19.73  19.91  20.09  20.27  20.45  20.62  1.689-1.790
   slow_hot      20     15.89  16.02  16.16  16.29  16.42  16.55  16.68  16.81  1.225-1.269
   slow_cold     20     16.52  16.68  16.84  16.99  17.15  17.31  17.46  17.62  1.342-1.612
   fast_cold     20     23.50  23.74  23.99  24.24  24.48  24.73  24.97  25.21  2.318-2.437
   sf            20     18.62  18.80  18.98  19.16  19.35  19.53  19.71  19.89  1.727-1.807
   fs            20     20.00  20.18  20.36  20.53  20.71  20.88  21.06  21.23  1.609-1.845
   hot_vdd_high  20     18.87  19.04  19.20  19.37  19.53  19.69  19.86  20.02  1.565-1.663
   hot_vdd_low   20     18.98  19.15  19.31  19.48  19.64  19.81  19.97  20.13  1.523-1.693
   ============  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========

   At 0.6 V, the working point, every run is within 8 to 12.5 MHz and 16 to 25 MHz. Over the input
   range the frequency leaves those bands at three places: 7.88 and 7.95 MHz at 0 V at slow_cold and
   slow_hot in the 10 MHz range, 15.89 MHz at 0 V at slow_hot in the 20 MHz range and 25.21 MHz at
   0.7 V at fast_cold in the 20 MHz range. The inputs sit near 0 V only at the start of the reference
   ramp. f/K_VCO at 0.6 V is 10.4 to 11.8 V in the 10 MHz range and 10.4 to 13.7 V in the 20 MHz range.

   The delay lines (``vcdl_tau``; delays at a common mode of 0.6 V, gains at 0, 0.2 and 0.6 V):

   ============  =====  =======  =======  ====================  ======================
   Corner        Range  VCDL1    VCDL2    K_VCDL1, ns/V         K_VCDL2, ns/V
   ============  =====  =======  =======  ====================  ======================
   tt            10     21.6 ns  71.0 ns  117, 179, 114         650, 1062, 801
   slow_hot      10     26.8 ns  85.9 ns  114, 177, 118         598, 1012, 810
   fast_cold     10     18.4 ns  62.7 ns  see below             see below
   sf            10     22.9 ns  76.2 ns  132, 187, 125         764, 1110, 867
   fs            10     20.7 ns  67.5 ns  107, 174, 107         591, 1040, 758
   hot_vdd_high  10     21.1 ns  70.3 ns  114, 176, 101         672, 958, 692
   hot_vdd_low   10     21.5 ns  69.9 ns  103, 164, 99          578, 970, 676
   tt            20     21.6 ns  42.7 ns  119, 181, 115         277, 437, 401
   slow_hot      20     26.8 ns  53.5 ns  114, 177, 118         269, 439, 426
   fast_cold     20     18.4 ns  36.2 ns  147, 212, 126         342, 493, 474
   fs            20     20.7 ns  41.1 ns  110, 176, 108         264, 453, 392
   hot_vdd_high  20     21.1 ns  42.0 ns  115, 178, 101         255, 458, 343
   hot_vdd_low   20     21.5 ns  42.5 ns  104, 167, 100         231, 425, 327
   ============  =====  =======  =======  ====================  ======================

   Three sweeps did not finish, and their failures are listed, not mended:

   - slow_cold, both ranges: the run at a common mode of 0.2 V found no operating point ("Transient
     op failed, timestep too small"), after the 0.6 V and 0 V runs had given 29.1 and 28.1 ns for
     VCDL1 in the 10 MHz range. The bench gives no figure there, since its later measures rest on
     that run.
   - fast_cold in the 10 MHz range and sf in the 20 MHz range: at a common mode of 0.4 V one VCDL2
     edge was not found within its window ("measure t2 out of interval"), so the line either
     swallowed that edge or delayed it past the window; the other common modes gave their figures
     (fast_cold, 10 MHz: VCDL2 62.7 ns and 920 ns/V at 0.6 V, 1412 ns/V at 0.2 V).

   The two lines take 0.93 of a period at tt and 0.94 at slow_hot in the 10 MHz range, as before,
   against the 0.7 of the budget, and K_VCDL2 still rises by about a third from 0.6 V to 0.2 V.

f(V) and tau(V) with the 1:1 reference diode
   The f(V) sweep of ``make fv`` ran again on the netlist with the 1:1 reference diode of the ring
   sources (``signoff sim`` of ``vco_fv`` from benches/own.toml with ``--at vctl=0,0.1,...,0.7
   --at fsel=0,1``, through one configuration per corner, one thread each, two corners at a time).
   f is in MHz at each input level, both inputs at that level.

   ============  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========
   Corner        Range  0 V    0.1    0.2    0.3    0.4    0.5    0.6    0.7    K_VCO, MHz/V
   ============  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========
   tt            10      9.56   9.65   9.75   9.84   9.93  10.02  10.11  10.20  0.875-0.931
   slow_hot      10      7.94   8.01   8.08   8.15   8.22   8.29   8.36   8.44  0.700-0.716
   slow_cold     10      7.86   7.94   8.01   8.09   8.17   8.24   8.32   8.40  0.739-0.782
   fast_cold     10     11.49  11.61  11.73  11.86  11.98  12.10  12.22  12.34  1.156-1.201
   sf            10      9.22   9.31   9.40   9.50   9.59   9.69   9.78   9.87  0.851-0.948
   fs            10      9.83   9.92  10.02  10.11  10.20  10.29  10.38  10.47  0.886-0.902
   hot_vdd_high  10      9.52   9.61   9.70   9.78   9.87   9.96  10.05  10.13  0.816-0.899
   hot_vdd_low   10      9.62   9.71   9.80   9.89   9.98  10.06  10.15  10.24  0.826-0.889
   tt            20     19.28  19.46  19.64  19.82  19.99  20.17  20.35  20.53  1.678-1.810
   slow_hot      20     15.78  15.92  16.05  16.18  16.32  16.45  16.58  16.71  1.233-1.288
   slow_cold     20     16.36  16.52  16.68  16.84  17.00  17.15  17.31  17.47  1.414-1.606
   fast_cold     20     23.44  23.69  23.93  24.18  24.42  24.67  24.91  25.16  2.224-2.456
   sf            20     18.52  18.71  18.89  19.07  19.25  19.44  19.62  19.80  1.690-1.821
   fs            20     19.90  20.08  20.26  20.43  20.61  20.78  20.96  21.13  1.629-1.769
   hot_vdd_high  20     18.80  18.97  19.13  19.30  19.46  19.63  19.79  19.95  1.552-1.650
   hot_vdd_low   20     18.88  19.05  19.22  19.38  19.55  19.72  19.88  20.04  1.578-1.696
   ============  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========

   The frequencies moved by at most 0.16 MHz from the table before. At 0.6 V every corner is within
   8 to 12.5 MHz and 16 to 25 MHz. Over the input range the frequency leaves those bands at 0 V
   (and 0.1 V) at slow_cold and slow_hot in both ranges, down to 7.86 and 15.78 MHz, and at 0.7 V at
   fast_cold in the 20 MHz range (25.16 MHz). The reference ring is within 2.6 kHz of the feedback
   ring in every run, and f/K_VCO at 0.6 V is 10.3 to 12.3 V in the 10 MHz range and 10.2 to 13.0 V
   in the 20 MHz range.

   ``vcdl_tau`` failed at three places in its last sweep, and two of those were the bench. At slow_cold
   its run at a common mode of 0.2 V found no operating point: Newton, gmin and source stepping fail
   there in every run, and the transient fallback of ngspice switches the supplies on at once, which
   the bias does not survive every time. The bench now asks for the transient operating point with the
   supplies ramped over 2 us (``optran``) and starts each common mode from its own operating point
   (``reset``). The other fault was in the measure: edges are paired by count, so where VCDL2 swallowed
   an edge the next pairs came a period late without any error (at sf in the 20 MHz range and 0.7 V the
   old sweep printed a wide-step gain of 1357 ns/V, where a clock of twice the period, ``--at
   stretch=2``, gives 494). Each output edge must now come within a period of its input edge in VCDL1
   and within 1.5 periods in VCDL2, so a lost edge fails the run.

   The sweep on the mended bench (``signoff sim`` of ``vcdl_tau`` from benches/own.toml with ``--at
   fsel=0,1 --at stretch=S``, S = 2 at the slow corners as in ``make fv``, through one configuration
   per corner, one thread each, eight corners at a time) gives the delays at a common mode of 0.6 V
   and the gains at 0, 0.2 and 0.6 V:

   ============  =====  =======  =======  ====================  ======================
   Corner        Range  VCDL1    VCDL2    K_VCDL1, ns/V         K_VCDL2, ns/V
   ============  =====  =======  =======  ====================  ======================
   tt            10     21.6 ns  71.0 ns  117, 179, 114         650, 1062, 801
   slow_hot      10     26.8 ns  85.9 ns  114, 177, 118         598, 1012, 810
   slow_cold     10     29.1 ns  94.3 ns  173, 178, 179         953, 977, 1272
   fast_cold     10     failed
   sf            10     22.9 ns  76.2 ns  132, 187, 125         764, 1109, 867
   fs            10     20.7 ns  67.5 ns  107, 173, 107         592, 1040, 758
   hot_vdd_high  10     21.1 ns  70.2 ns  114, 176, 100         673, 959, 691
   hot_vdd_low   10     21.5 ns  69.9 ns  103, 164, 99          577, 970, 676
   tt            20     21.6 ns  42.7 ns  119, 181, 115         277, 437, 401
   slow_hot      20     26.8 ns  53.5 ns  114, 177, 118         269, 439, 426
   slow_cold     20     29.0 ns  56.9 ns  173, 178, 179         434, 444, 709
   fast_cold     20     18.4 ns  36.2 ns  147, 213, 126         342, 494, 473
   sf            20     failed
   fs            20     20.7 ns  41.1 ns  110, 176, 108         264, 453, 391
   hot_vdd_high  20     21.1 ns  42.0 ns  115, 178, 101         254, 458, 343
   hot_vdd_low   20     21.5 ns  42.5 ns  104, 166, 100         231, 425, 327
   ============  =====  =======  =======  ====================  ======================

   The two failed runs are VCDL2 losing an edge, not the bench. At fast_cold in the 10 MHz range and a
   common mode of 0.4 V, the -20 mV step of the wide-step gain took NLINE low enough that each stage
   ramped for about half a clock period, the pulses died in the chain and the line gave 18 output edges
   for 22 input edges. The same edge passes with ``--at stretch=2`` and takes 118.7 ns. sf in the 20
   MHz range loses its edge at 0.4 and 0.7 V in the same way (59.7 and 57.8 ns with ``--at stretch=2``,
   against a 50 ns period). The logs of both runs give the other figures (fast_cold, 10 MHz: 18.4 and
   62.7 ns, 146, 210 and 124 ns/V, 1019, 1413 and 920 ns/V), but a run with a failed measure gives no
   figure. At slow_cold the two lines take 123.4 ns, 1.03 of the period at which the pair runs there in
   the 10 MHz range (8.32 MHz), and K_VCDL2 reaches 1272 ns/V.

Operating point with the replica bias
   ``vco_pair`` at slow_cold in the 20 MHz range found no operating point for its second run (FB
   20 mV up): gmin and source stepping failed and the transient operating point did not finish
   within the bench's 5 minutes. The other seven runs passed, some after dynamic gmin stepping. A
   weak tail from VDD in the amplifier cured the operating point, but then the core started
   without its kick at three corners, so the start-up fault would no longer have been caught, and
   a trickle PMOS into the replica put slow_hot into a wrong state at 7.4 uA. Neither was kept.

   The bias was not the cause. With the ring nodes free the same netlist converged at once by
   dynamic gmin stepping at FB levels of 0.58, 0.61 and 0.62 V, and with the ring nodes forced by
   ``.ic`` (0 and VDD/2 in turn) it failed at all three and passed at 0.60 and 0.64 V (own decks
   made from the bench's run folder). Both benches now hold the two rings in their reset through
   the operating point and release them 1 ns into each run. ``vco_pair`` then ran at tt and slow_hot
   in the 10 MHz range and at slow_cold and fast_cold in the 20 MHz range (``--samples 0``), in 10 to
   19 CPU-s a run with about ten runs on the machine, with offsets of -0.19, -0.43, +0.90 and
   -0.07 mV without mismatch. The rings no longer start in phase, so their two-period windows are
   up to a period apart, which is the likely cause of the +0.90 mV at slow_cold.

VCO pair
--------

Low VCO gain
   The first VCO gave 0.17 MHz/V. Its 4/0.3 um switches limited the current on slow input ramps and the
   current sources sat in triode. Wider short switches fixed the gain.

Range ratio of the VCO
   With the ring current simply doubled, the 20 MHz range ran at 16 MHz: the current source sat near
   triode and the hold switch dropped 38 mV, and the ring frequency is sublinear in its current. The
   source is now 7 um long for the same area, the hold switch and ring devices are wider, and the range
   switch raises the current 2.5 times.

Input parameter clash in the f(V) bench
   The first f(V) runs named the VCO input ``vin``, which the corner also sets (the power input), so
   the input sat at 3.3 V. It is now ``vctl``.

Hold stopped the edge at mid-rail
   The first hold opened the ring supply and the common NMOS source, so the edge in flight stopped on
   its node at mid-rail. The hold is now a latch into stage 4 that is taken only while n4 is low, and it
   holds n4 low against its pull-up. At tt, slow_cold and fast_cold in both ranges the stalled ring
   rests within 20 mV of a rail and the released edge has no runt (``make vco-hold``). A hold that comes
   in the last tenth of the period lets the edge in flight finish, and the ring stops one period later.

Ring supply overcharged in a stall
   With a series PMOS blocking stage 4, the stalled ring drew no current and its supply node rose to
   1.19 V, so the first period after the release was 0.756 of normal (tt). The ring current now keeps
   flowing through the hold NMOS, and the period after the release is 0.999 to 1.001 of normal.

VCO pair windows across the FB step
   At 7.4 MHz (slow_cold) the first four-period window of ``vco_pair`` ended after the 20 mV FB step,
   and the offset read -10.9 mV. The bench now measures the two FB levels in two runs from one start.
   It simulates the ``vcopair`` cell alone with a copy of the VCDL1 input as the feedback load, at
   about 11 CPU-s per sample instead of 55.

Input resistor of the reference VCO
   The reference VCO's input resistor, meant to match the divider's Thevenin resistance, was 8.66 kohm
   against 9.95 kohm, and the pair read -2.9 mV without mismatch at fast_cold. It is now two divider
   units, and the offset without mismatch is 0.06 to 0.54 mV at tt, slow_cold and fast_cold in both
   ranges (``vco_pair --samples 0``).

Rings pulling each other through the bias lines
   Both rings drifted by about 1% in the first microsecond when they shared bias lines with about
   100 pF of gate load behind a 4.6 uA diode. Per-ring filters of about 100 kohm fixed the coupling but
   gave a 10 us time constant, so that from power-up neither ring oscillated within 4 us in the whole
   converter. The core is being rebuilt with one current source per ring.

Logic
-----

Simulation cost of the standard cells
   The first phase detector, guard and sequencer held about 720 transistors, mostly flip-flops and
   delay cells, and every PSP transistor costs about 12 us for each Newton iteration whether it
   switches or not. The low-side enable, an eight-flop shift register, became an rhigh and cap_cmim
   timer of about 1 us with a Schmitt trigger, the enable filter an RC with a Schmitt trigger, and the
   guard reuses the comparison bits of the phase detector. The controller fell to about 350
   transistors and the whole converter to about 600.

Delay lines
-----------

Device count of the delay lines
   The first delay line held 114 transistors (12 loaded and 2 unloaded starved stages, a complementary
   input with a changeover switch). Five loaded stages fed 1:1 from the line current and an NMOS pair
   whose difference is mirrored into the line hold the gains at tt with 50 transistors.

Mirror ratios with wide fingers
   A 16 um single-finger device gave about three times the current of an 8 um one, because the model's
   current per width grows with the finger width. Every mirror of the delay lines is built from 2 um
   fingers scaled by ``ng``.

Swallowed pulses in VCDL2
   With the stages fed at half the line current each stage took about 28 ns, so at slow_cold an edge
   entered before the last one had left and pulses were lost. The stages now run 1:1 from the line
   current with smaller capacitors.

Gain spread of VCDL2
   VCDL2 gives 812 ns/V at tt but 1418 ns/V at slow_cold in the 10 MHz range, because its pair is not
   degenerated and the bias current is lower there (``make fv``). This is outside the loop budget and
   is not fixed yet.

No delay-line gain below a common mode of 0.4 V
   The NMOS input pair of both delay lines is off below about 0.3 V, so during the first part of the
   reference ramp the loop had only its integral term (VCDL2 gave 2.3 ns/V at a common mode of 0 against
   801 at 0.6 V). With its crossover on the LC resonance the start-up ran away: at tt the output reached
   1.08 V while twice VREF was 0.18 V, went on to 1.94 V and slipped. A PMOS pair now sits beside the
   NMOS pair. Its tail current returns to the line through a switch gated by the NMOS bias once the
   common mode passes about 0.45 V, or through the CTRL side mirrored into the VREF side, so only the
   difference current reaches the line. From 0 to 0.4 V each gain is at least 0.77 of its 0.6 V value
   at every corner in the 10 MHz range (0.61 for VCDL1 at 20 MHz), and the delay at balance moves by at
   most 1.9% (``vcdl_tau``). Each line grew from 50 to 56 MOS. With the lighter degeneration of VCDL1
   (Loop, Output rings near the compensator zeros) its gain from 0 to 0.4 V is 1.00 to 1.56 of its
   0.6 V value at tt, slow_cold and fast_cold, and its delay at balance moves by at most 2.6%.

Mirror ratio with unequal drain voltages
   A 2:1 NMOS return mirror whose output sits 0.4 V above its diode gave 2.8:1 at L = 1 um, and the line
   current moved by 26% between common modes of 0 and 0.6 V. The mirror is now 7:4 at L = 2 um.

VCDL2 about one period long at the slow corners
   With a 100 ns clock VCDL2 takes 100 to 110 ns at slow_cold and slow_hot, so a negative control step
   loses edges and ``vcdl_tau`` reads nonsense there (19519 ns/V). ``make fv`` stretches the clock to
   200 ns at slow_cold. In the loop the period at those corners is about 133 ns, which leaves little
   room.

Delay lines on the replica bias
   ``vcdl_tau`` now takes its currents from the bias block instead of fixed sources per corner. In
   the 10 MHz range at a common mode of 0.6 V (``signoff sim benches/own.toml vcdl_tau --at fsel=0``,
   stretch=2 at the slow corners) the lines give the delays and gains below. The last column is
   the averaged loop model at 150 mA with the same gains, the VCO figures of the pair and an HPF
   time constant scaled from 40 ns by rsil and the MIM at each corner (``python3 -m
   nukphase.loopmodel``): crossover, margin and the damping of the closed-loop pair.

   =========  =======  ========  =======  =========  =============  =======================
   Corner     VCDL1    K_VCDL1   VCDL2    K_VCDL2    Both / period  Model
   =========  =======  ========  =======  =========  =============  =======================
   tt         21.6 ns  114 ns/V  71.0 ns  801 ns/V   0.93           447 kHz, 60.8 deg, 0.65
   slow_hot   26.8 ns  118 ns/V  85.9 ns  810 ns/V   0.94           473 kHz, 64.0 deg, 0.86
   slow_cold  29.1 ns  180 ns/V  94.3 ns  1272 ns/V  1.02           509 kHz, 54.7 deg, 0.70
   fast_cold  18.4 ns  124 ns/V  62.7 ns  920 ns/V   0.98           465 kHz, 48.1 deg, 0.43
   =========  =======  ========  =======  =========  =============  =======================

   The delays now follow the period, so the two lines take 0.93 to 1.02 of it at every corner,
   but that is still far above the 0.7 of the budget. The gains stay within 15% of tt at slow_hot
   and fast_cold, but at slow_cold both rise by 58%, because the input pairs run in weak
   inversion and their gm/I grows in the cold. The model keeps at least 48 degrees and a damping of
   0.43 at every corner, with a real pole at 73 kHz at slow_cold.

A 35-MOS delay line
   A rewrite with seven stages that starve only their falling edge brought each line to 35 MOS, but
   VCDL2 swallowed edges at slow_cold in both ranges and at slow_hot in the 20 MHz range, lost a held
   edge at tt, and gave 548 ns/V against about 800 at tt. It was not taken, so tcore stays above its
   budget of 130 MOS (169), while the converter as a whole is within its 360.

Power path
----------

Input current with the controller off
   The supply-order bench (``make supply-order``, tt) keeps both FETs off in every order: with VDD
   absent or EN low the largest gate drive is 0.15 V on the high side and 0.01 V on the low side, and
   when VDD is lost in a high-side pulse the high side is off 5.3 ns later. The two gates never
   overlap by more than 0.31 V. The peak current through both FETs at once, 72 to 75 mA, is the
   displacement current of the other FET's drain at each switching edge, not a shoot-through. With
   VDD absent VIN still draws 262 uA at tt (480 uA at slow_hot, 78 uA at fast_cold, order 1), and
   265 uA with VDD up and EN low. We take it to be the reverse current of the high-side clamp array,
   because it falls to 32 uA with SW at 1.2 V (order 3) and rises steeply with temperature. It is
   leakage, but far above that of the FETs, and no row of the specification bounds it.

   The standby current is now a datasheet figure of its own bench (``make standby``). VIN and VDD
   rise together with EN low and the 150 mA load resistor on the output, so SW sits near 0 V and the
   high-side array sees all of VIN. The VIN current is averaged over 2 to 3 us, and again over 5 to
   6 us after VDD has gone at 3 us. Both FETs stay off (gate drive below 0.1 uV).

   ============  =====  ======  =====  ===================  ====================  ===================
   Corner        VIN    VDD     Temp   VIN with EN low      VIN with VDD absent   VDD with EN low
   ============  =====  ======  =====  ===================  ====================  ===================
   tt            3.6 V  1.2 V   27 C   490 uA               489 uA                259 uA
   slow_hot      3.6 V  1.14 V  85 C   1302 uA              1297 uA               180 uA
   hot_vdd_high  3.6 V  1.26 V  85 C   1306 uA              1300 uA               244 uA
   ============  =====  ======  =====  ===================  ====================  ===================

   Nearly all of it is the high-side array, whose reverse current scales with its 2000 units. That
   array conducts only while the inductor current is negative, so it is the one to cut. At the corner
   VIN the bench gives 262 uA at tt (3.3 V) and 480 uA at slow_hot (3.0 V), as the supply-order bench
   did. With the high-side array cut to 250 units the standby current falls to 61 uA at tt and 164 uA
   at hot_vdd_high (3.6 V, a copy of the bench). ``reverse`` ran through with that array at all four
   corners in the 10 MHz range, with the points per period of the full array and SW peaking at 4.57,
   4.25, 4.33 and 4.88 V at tt, slow_hot, slow_cold and fast_cold (4.1 V at tt with 2000 units). A
   probe of ``steady`` with 250 high-side and 1000 low-side units took the same points per period as
   the landed stage (Simulation, Where the time points go). A whole ``steady`` run at tt in
   the 10 MHz range with the cut array (8.4 us, a copy of the deck) gave +0.49 mV, 3.17 mV, 0.182 mA
   and quiet from 5.92 us, as the full array does, and 88.57% against 88.33%, because the array no
   longer leaks while SW is low. But at the release into the charged output SW peaked at 4.00 V,
   against 3.71 V with 2000 units (the run with the default ``trtol``), and the full array already
   exceeds the 3.63 V operating maximum there. The stage keeps 2000 units until the overshoot of a
   release into a charged output is settled by the guard's low-side enable, which would let the
   high-side array follow the leakage.

Loop
----

Output rings near the compensator zeros
   The first closed-loop run that reached its end (``steady`` at tt, 10 MHz, 16 us, with the power FETs
   still drawn as single instances) showed the output ringing at about 167 kHz. After the release the
   output fell to 0.97 V and then swung to 1.329, 1.147, 1.218 and 1.193 V at 4.2, 7.2, 10.2 and
   13.2 us, a damping ratio near 0.3, and no 2 us window was quiet within 1 mV. The ring stayed with the
   power FETs drawn as units.

   The averaged model (``python3 -m nukphase.loopmodel``, the compensator and plant of the architecture's
   Loop budget) with the block gains of that cut (K_VCO 0.909 MHz/V, VCDL1 28.2 ns/V and 7.9 ns, VCDL2
   812 ns/V and 71 ns, HPF 40 ns, 0.45 ohm of series loss) predicts the ring. Its loop gain crosses 1
   three times, at 145, 242 and 365 kHz, and the 82 degrees of margin at the first crossover hide a
   closed-loop pole pair at 171 kHz with a damping of 0.34. The compensator zeros, s^2 K_D + s K_P + K_I,
   sit at 187 kHz with a damping of 0.21, next to the LC resonance, and the closed loop follows them. A
   first hand version of the model took the divider twice and saw no ring.

   The damping of those zeros is K_P / (2 sqrt(K_I K_D)), so VCDL1 now has 6.5 um stage capacitors
   (3.6 before) and 20 um of degeneration (60 before): 115 ns/V and 21.7 ns at tt (``vcdl_tau``, 95 at
   fast_cold and 205 at slow_cold). It keeps its 10 MHz bias in the 20 MHz range (RANGE tied low in
   tcore), because the integral gain doubles there and the proportional gain has to follow. The model
   then gives a crossover at 450 kHz with 61 degrees, a closed-loop pair at 389 kHz with a damping of
   0.66 and a real pole at 127 kHz, and the 150 mA load step within 1 mV of its end after 1.9 us
   (``python3 -m nukphase.loopmodel k_vcdl1=115 tau1=21.7``). Lowering K_VCO would damp the zeros too,
   but it slows the recovery from a load step.

   On the transistors at tt in the 10 MHz range (``signoff sim signoff/nukphase.toml steady``,
   ``load_step`` and ``startup`` with ``--corner tt --at fsel=0``): after the release the output dips to
   0.99 V, overshoots to 1.249 V at 3.2 us and is quiet within 1 mV from 6.7 us, at 1.2004 V. The load
   step undershoots by 55.6 mV and is back within 12 mV after 2.4 us, with a quiet output from 7.8 us
   before the step. Start-up settles in 10.4 us from the start of the ramp (13.5 before).

Slow tail at slow_cold
   At slow_cold the same ``steady`` run creeps up with a time constant of about 2.1 us and is quiet only
   from 12.3 us (1.1966 V at 15.6 us). The delay lines gain more there (``vcdl_tau`` at slow_cold:
   VCDL1 205 ns/V and 32 ns, VCDL2 1418 ns/V and 104 ns) while the VCO gains less, so the integral zero
   K_I / K_P falls. The model with those gains and a 7.5 MHz switching frequency (``python3 -m
   nukphase.loopmodel f_sw=7.5 k_vco=0.68 k_vcdl1=205 tau1=32 k_vcdl2=1418 tau2=104 tau_hpf=60``, the
   VCO gain and the HPF time constant estimated, not measured) shows a real closed-loop pole at 76 kHz,
   a 2.1 us time constant, and only 42 degrees of margin at a 740 kHz crossover. Both come from the
   gain spread of the delay lines (Delay lines, Gain spread of VCDL2), which the corner work has to
   close.

Load on the idle output
   The steady and load-step benches had their load on from power-up. Nothing switches before the
   release at about 1.16 us, so 150 mA took the precharged output down to about 1.0 V by then, and
   the loop had to recover 0.2 V before it could settle. The load now comes on with EN over 100 ns and
   the inductor starts without current. ``steady`` at tt in the 10 MHz range is then quiet from 5.9 us
   instead of 6.7, and at slow_cold from 10.7 instead of 12.3. ``load_step`` at slow_hot, which had
   never been quiet before its step, now gives 58.2 mV and 3.7 us (quiet from 12.0 us).

Bias still settling at the release
   After the 200 ns supply ramp of the closed-loop benches the bias needs 1.5 us at tt and 2.4 us at
   slow_hot to come within 1% of its final current, and at slow_hot it is at 70% when EN rises at
   1 us (``signoff sim benches/own.toml bias_settle``, all four corners; 1.2 us at slow_cold and
   1.0 us at fast_cold). The reference ring's first periods after the release are then 17% long at
   slow_hot, which widens the first duties. We tried EN at 3 us in ``steady``, with the bias settled,
   and the release got worse: the first duty fell to 0.09 of a cycle at slow_hot and the output dipped
   to 0.84 V (0.87 V at tt) before the integrator caught up, against 1.09 V with EN at 1 us. What sets
   the length of the steady and load-step benches is the release into a charged output, which starts
   at 0.1 to 0.2 of a cycle and has to wind up to the working duty of about 0.4 (design review 13), so
   EN stays at 1 us.

EN toggled while running
   With EN low for 1 us at 150 mA (``make en-toggle``, tt, 10 MHz) the output falls while both FETs
   are off, and the restart into the charged output begins at a small duty, so the output dips to
   0.755 V before it recovers and then peaks at 1.258 V. The phase stays within 0.078 to 0.459 cycles.
   The first reading of this run gave -0.94 cycles, because the post paired the edges by count from the
   first release across the reset, and the delay lines still delivered one feedback edge after EN fell.
   The post now starts the count again at each release.

Slow swing at slow_hot in the 20 MHz range
   ``startup`` at slow_hot in the 20 MHz range is within 2% of its end value 12.0 us after the start of
   the ramp, with the phase between 0.063 and 0.472 cycles, but its output overshoots to 1.225 V (period
   average) at 12.7 us, swings back to 1.1945 V at 17.6 us and still moves 3.8 mV over the last 2 us of
   the 20 us run, so the post fails the run. The 10 MHz run at the same corner is quiet. The delay-line
   gains at slow_hot have not been measured, so the model cannot place this swing yet.
   The start-up post has since stopped asking for a quiet end (Posts), and this run has not been
   judged again with it.

Regulation at slow_hot in the 20 MHz range
   ``steady`` at slow_hot in the 20 MHz range (a copy of the deck run to 18 us, ``signoff sim
   signoff/nukphase.toml steady --corner slow_hot --at fsel=1``) regulates at -13.29 mV, outside the
   12 mV of the row, while it met the row before the bias change. The pair alone shows why: without
   mismatch ``vco_pair`` gives -7.0 mV there (``--samples 0``), against -0.07 to +0.90 mV at the other
   corners where it ran. The swing-replica bias puts slow_hot at 16.2 MHz instead of 13.8 MHz, and the
   ring supply then sits near 0.86 V, so the 168/7 um fixed-current source has only about 0.28 V at
   VDD 1.14 V and runs near triode, where the two rings' currents follow their unequal supplies. With
   the fixed-current sources and their diode twice as wide (336/7 and 84/7 um, the same ratio) the pair
   gives -3.6 mV at slow_hot in the 20 MHz range and all eight locked runs stay inside 8 to 12.5 MHz
   and 16 to 25 MHz (fast_cold at 24.97 MHz). In the closed loop with those sources (copies of the
   deck run to 16 us, 10 MHz range) ``steady`` gives -0.99 mV, 3.22 mV, 88.18% and 0.186 mA at tt,
   quiet from 7.51 us, and +1.40 mV, 2.73 mV and 88.65% at fast_cold, quiet from 7.69 us. The wider
   sources are now in vco.spice and vcopair.spice. ``steady`` at slow_hot in the 20 MHz range with
   them (``signoff sim signoff/nukphase.toml steady --corner slow_hot --at fsel=1``, the 14 us deck)
   regulates at -1.98 mV, with 1.80 mV of ripple, 84.28% and 0.322 mA at 16.71 MHz, quiet from
   6.66 us (7.89 us before). The crossed corners have not run with the wider sources.

Slower release into a charged output
   With the first duty near 0.06 instead of 0.1 to 0.2, ``steady`` at tt in the 10 MHz range
   (``signoff sim signoff/nukphase.toml steady --corner tt --at fsel=0``) dips to 0.985 V at
   2.16 us and is quiet only from 9.7 us (5.9 before), because the integral path has further to
   wind up to the working duty of about 0.4. Its rows hold: +0.01 mV, 3.29 mV of ripple, 88.2% and
   0.185 mA, at 10.04 MHz. The run took 1029 accepted points per period with 58511 rejected, and
   617256 Newton iterations in all, about 4800 a period against about 4400 before and the 3000 of
   the budget (2217 CPU-s with seven other runs on the machine).

Short EN lows
   By reading, an EN low shorter than the delay-line latency (about 93 ns at tt, 136 at slow_cold)
   left an edge in the lines, and seq armed the RVCO release as soon as CKD was low after RSTF fell,
   so that stale edge could release RVCO early. Every RSTF rise now kicks a timer node through
   0.2 pF, and while the node decays through 1.3 Mohm of rhigh an NMOS holds the filter node low,
   so FVCO stays reset for about 250 ns after any EN low that passes the filter. The lines empty
   in that time, and the release is the normal one. After a long EN low the timer has run out,
   so the first release after power-up comes as before.

   A first version recharged the filter node itself through 300 kohm, which held RSTF for 277 ns
   after every EN rise, the first one included. ``steady`` at tt then stopped at 1.27 us with the
   step at 2.5e-21 s in the low-side Schottky array, while the power stage was still idle and SW
   floated at the output voltage. The same run with the old filter passed 3 us, so we kept the
   release time of the first EN rise and moved the hold to the EN fall.

   The controller alone (the deck of ``ctrl`` with EN low from 3 us, FB at VREF, own runs) gives:

   =================  =========  ============  ===================  ===================
   Corner, EN low     RSTF high  Line latency  First duty, release  First duty, restart
   =================  =========  ============  ===================  ===================
   tt, 20 ns          179 ns     92 ns         0.063                0.057
   slow_cold, 20 ns   235 ns     122 ns        0.054                0.043
   slow_cold, 120 ns  167 ns     122 ns        0.054                0.043
   fast_cold, 20 ns   286 ns     80 ns         0.050                0.046
   =================  =========  ============  ===================  ===================

   The slow_cold 120 ns row and the tt row were run with a 0.48 mm timer resistor and a 1 um hold
   device, before both were raised to their present 0.77 mm and 2 um. In every run the CKD edge
   that released RVCO was launched by FVCO after the release.

   In the closed loop at 150 mA (``make en-glitch``, tt only so far: ``signoff sim benches/own.toml
   en_glitch --corner tt --at fsel=0``) every EN low of 20, 40, 60 and 120 ns held RSTF for 354 ns,
   RVCO was released 115 to 119 ns after RSTF fell, by an FVCO edge launched after the release, and
   the restarts came at 0.072, 0.077, 0.077 and 0.077 of a cycle. The phase stayed within 0.072 to
   0.402 cycles. The output fell to 0.777 V after a restart into the charged output, which needs the
   guard's low-side enable. The first release of that run, into the charged output with VREF at
   0.6 V, came at 0.144 of a cycle.

   At slow_cold (``signoff sim benches/own.toml en_glitch --corner slow_cold --at fsel=0``, with the
   wider fixed-current sources of Loop, Regulation at slow_hot in the 20 MHz range) every EN low of
   20, 40, 60 and 120 ns held RSTF for 385 to 391 ns, and RVCO was released 153 to 171 ns after RSTF
   fell, against a line latency of about 122 ns there, so by an FVCO edge launched after the
   release. The restarts came at 0.064, 0.065, 0.064 and 0.064 of a cycle, and the phase stayed
   within 0.064 to 0.528 cycles. The output fell to 0.684 V after a restart into the charged output
   and peaked at 1.305 V. The first release of that run, into the charged output, came at 0.323 of a
   cycle.

First duty after the release
   The start-up post read a first duty of 0.45 of a cycle at tt, where the release sequence was meant to
   give about 0.1. The long first pulse was not there: the reference ring, still held, lets its output
   rise once when the other ring is released (CKR rose at 1025 ns while RSTR stayed high until 1159 ns),
   and the post paired the phases from that edge. The posts now pair from the first CKR edge after RSTR
   falls. The first duty is then 0.21 of a cycle at tt (``startup``): the first CKR edge comes 145 ns
   after the release, a slow first period while the ring supply charges. Released at 0.21 with the
   reference near zero, the output still rises to 0.64 V (period average) at 3.2 us before the integral
   path pulls it back to the ramp.

   With the replica bias (the bias settles within 1% in 0.44 us at tt, against 1.5 us) the controller
   alone with FB at VREF releases at 0.050 to 0.063 of a cycle (Short EN lows). ``startup`` at tt in
   the 10 MHz range (``signoff sim signoff/nukphase.toml startup --corner tt --at fsel=0``) still
   gives 0.116, with both inputs near 0 V. The first CKR edge comes 112.9 ns after the release, 0.996
   of the reference period there (113.4 ns), but the feedback ring's second period after its own
   release is 126.3 ns, before it falls to 114.7 and 109.7 ns. So the first duty now rests on how
   fast the feedback ring settles after its reset, not on the reference ring. The output rises to
   0.304 V at 2.56 us while twice VREF is 0.128 V (0.64 V at 3.2 us before). Settling is 10.35 us and
   the phase stays within 0.074 to 0.387 cycles. The run took 1040 accepted points per period with
   84414 rejected, and 898045 Newton iterations.

First duty with the wider ring sources
   With the fixed-current sources of the rings twice as wide (Loop, Regulation at slow_hot in the
   20 MHz range) the release into the start-up ramp came back to a first duty of about 0.2 in the
   10 MHz range. The whole CI run of that netlist (``.ci/run`` on a clean clone, ``startup`` at
   every corner in both ranges) gave:

   =========  ====================  ====================  ===================
   Corner     First duty, 10 MHz    First duty, 20 MHz    Phase over the run
   =========  ====================  ====================  ===================
   tt         0.204 (540 mV)        0.106 (121 mV)        0.069 to 0.427
   slow_hot   0.209 (481 mV)        0.171 (314 mV)        0.078 to 0.481
   slow_cold  0.221 (508 mV)        0.123 (173 mV)        0.074 to 0.462
   fast_cold  0.145 (391 mV)        0.083 (57 mV)         0.057 to 0.380
   =========  ====================  ====================  ===================

   The figure in brackets is the largest excursion of VOUT above twice VREF after the release. At
   tt in the 10 MHz range the first duty was 0.116 and the excursion 177 mV with the narrower
   sources, so the output again rises to 0.72 V at 3 us while twice VREF is near 0.2 V (README's
   plot). Settling (10.2 to 11.7 us) and the phase rows hold at every corner. By reading, the wider
   source puts twice the drain and overlap capacitance on the ring supply node and twice the gate
   area on the shared bias line, so the ring supply takes longer to move from its held level to its
   running level after the release, and the first periods of the two rings differ more. The run
   below tested that reading in part. A source of the same W/L at half the length (168/3.5 um) would keep the
   saturation margin at slow_hot with the capacitance of the narrower source, at the cost of a
   larger threshold mismatch. We tried it on a copy of the netlist (source 168/3.5 um, its diode
   42/3.5 um, ``signoff sim signoff/nukphase.toml BENCH`` on the copy, one thread each):

   - ``vco_pair --samples 0`` gives -2.61 to +0.52 mV over the four corners in both ranges and 8.34
     to 12.21 MHz and 16.64 to 24.97 MHz, but with 25 mismatch samples at tt in the 10 MHz range a
     3-sigma offset of 126.8 mV, against 88.5 mV with the wider sources.
   - ``startup`` at tt in the 10 MHz range releases at 0.057 of a cycle, with an excursion of only
     17.7 mV above twice VREF and the phase within 0.036 to 0.389, which supports the reading above.
   - ``startup`` at slow_hot in the 10 MHz range fails: the output lags the ramp, overshoots late and
     is still rising at 1.214 V at the end of the 15 us run, more than 12 mV above twice VREF.
   - ``steady`` at slow_hot in the 20 MHz range fails: the output peaks at 1.2025 V 7 us after the
     release and still drifts by more than 1 mV over every 2 us window of the 11 us run.

   So the shorter source mends the release at tt but slows the loop at slow_hot and widens the
   offset, and it was not kept. We keep the wider sources, because the regulation row is the
   specification's and the first duty is a budget of the design (pending row first-duty). What sets
   the slow mode at slow_hot with the shorter source has not been traced.

Reference line still settling at the release
   The reading of the previous note was wrong. A controller bench at the inputs of the start-up
   release (``release``: bias, core, phase detector and sequencer, VREF and FB at 0 V, EN 0.8 us
   after the 200 ns supply ramp, the closed-loop recipe; ``signoff sim benches/own.toml release
   --corner CORNER --at fsel=0,1``) shows both rings slow for the first microsecond after the
   release and speeding up together, and the gate line ``vbp`` of the fixed-current sources still
   falling. That line carries about 5300 um2 of gate (the two 336/7 um sources and their 84/7 um
   diode), and it starts at VDD, because its gate capacitance is to VDD. The IBV mirror
   gave the diode about 9 uA at tt, so the line slewed down for about a microsecond, and at slow_hot,
   where the bias itself comes up later, it was still 120 mV above its working level at the
   release. By reading, the feedback ring runs a period before the reference ring is released, so
   the two rings meet the changing current at different points of their cycle, and the table below
   shows the first duty growing with what is left. The source of half the length (previous note) had a quarter of the gate area, which is
   why it released at 0.057.

   Two changes in vcopair.spice mend it. The reference diode is now a full copy of a source (336/7 um,
   1:1 instead of 1:4) fed with four times the current, 8 and 12.3 units of a 1/4 um IBV diode
   instead of 2 and 3.1 units of 2/8 um, so the ring currents are the same and the line has four
   times the current to settle with. And a power-up pull-down holds ``vbp`` below its working level
   while IBV is still low, so that the line then settles from below, where the diode answers with
   a large current, rather than slewing down from VDD. The range mirror went from 12.4 to 12.3 units
   so that fast_cold stays below 25 MHz in the 20 MHz range. The controller current rises by the
   extra diode current, from 0.186 to 0.214 mA at tt in the 10 MHz range (row: 0.6 mA), and the
   pull-down adds three MOS, 298 in all (``make count``, budget 360).

   ``release`` before and after, first duty and the millivolts that ``vbp`` still had to fall at the
   release:

   =========  ==================  ==================  ==================  ==================
   Corner     10 MHz, before      10 MHz, after       20 MHz, before      20 MHz, after
   =========  ==================  ==================  ==================  ==================
   tt         0.246, 61.4 mV      0.056, 0.0 mV       0.112, 19.6 mV      0.080, 0.1 mV
   slow_hot   0.255, 120.5 mV     0.068, 1.9 mV       0.200, 56.3 mV      0.091, 1.5 mV
   slow_cold  0.257, 85.8 mV      0.041, 0.0 mV       0.190, 41.1 mV      0.062, -0.1 mV
   fast_cold  0.162, 35.3 mV      0.044, 0.0 mV       0.096, 16.7 mV      0.066, 0.0 mV
   =========  ==================  ==================  ==================  ==================

   ``vco_pair --samples 0`` then gives 8.32 to 12.22 MHz and 16.58 to 24.91 MHz over the four
   corners (tt 10.11 and 20.35 MHz), with offsets of -1.47 to +2.19 mV and K_VCO of 0.708 to 1.202
   MHz/V in the 10 MHz range (``signoff sim signoff/nukphase.toml vco_pair --samples 0 --corner
   tt,slow_hot,slow_cold,fast_cold --at fsel=0,1``). At the crossed corners ``vco_fv`` at 0.6 V
   (``signoff sim benches/own.toml vco_fv --corner sf,fs,hot_vdd_high,hot_vdd_low --at vctl=0.6
   --at fsel=0,1``) gives 9.78, 10.38, 10.05 and 10.15 MHz in the 10 MHz range and 19.62, 20.96,
   19.79 and 19.88 MHz in the 20 MHz range, all inside the windows; the rest of ``make fv`` has not
   run on this netlist. In the closed loop ``startup`` releases at 0.042
   to 0.068 of a cycle in the 10 MHz range and 0.064 to 0.088 in the 20 MHz range, and the output
   rises at most 10 to 31 mV above twice VREF (540 mV before at tt), so the start-up now follows its
   ramp (README's plot). The low phase of the start-up runs fell with it, to 0.027 cycles at
   slow_cold and fast_cold in the 10 MHz range, still above zero without the guard.

Posts
-----

Start-up post passed an output that never rose
   The start-up post took the mean of the last microsecond as the final value, measured settling within
   2% of it and returned 0 when no sample was outside that band. A flat zero output then gave
   ``settle_us = 0`` with its phases in range, and an output settling at 0.9 V passed as well. Settling
   is now judged against twice VREF at the end of the ramp (1.2 V in the bench), and a run whose last
   microsecond averages more than 12 mV away from that fails. The post no longer asks for a quiet end,
   only for an output that stays inside the 2% band from the settling time on, so the start-up run can
   be shortened. It also prints the largest excursion of VOUT above twice the instantaneous VREF after
   the release (``vout_excursion_mv``).

   On the 20 us ``startup`` at tt in the 10 MHz range (``signoff sim signoff/nukphase.toml startup
   --corner tt --at fsel=0``) the new post gives 10.42 us of settling (the old one 10.42 too), phases of
   0.091 to 0.386 cycles, a first duty of 0.211 and a final mean of 1.2000 V. The excursion is 484 mV,
   with VOUT at 0.639 V at 2.80 us while twice VREF is 0.155 V. The run took 191782 accepted and
   83575 rejected points and 886811 Newton iterations, 1037 points and 4794 iterations per switching
   period, and 3246 CPU-s with about seven other runs on the machine. The same waveform cut at 15 us
   gives the same settling time and a final mean of 1.2025 V.

Stopped feedback ring passed the phase rows
   The phases were paired over as many periods as the shorter edge list held, so a feedback ring that
   stopped after two periods gave two good phases and nothing more. Every reference period of a released
   stretch now gets a phase. A period whose feedback edge has not come by the end of the stretch gets
   (end of the stretch - reference edge) / period, which is above 1, so such a run fails the phase row.

Missing block counted as zero MOS
   ``nukphase.count`` gave 0 for a subcircuit it did not know, so the budget test passed without
   circuits/tcore.spice. An unknown master now fails, except the kit devices that hold no MOS (resistors,
   capacitors, diodes, bipolars and taps). In the same way ``nukphase.cpu`` dropped a log without its
   analysis time. It now fails on any run without its ``rusage all`` figures, and prints accepted points
   and Newton iterations beside the CPU seconds of each bench.
