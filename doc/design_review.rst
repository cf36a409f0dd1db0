Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation. Each row below is a
case that broke the plan, what we changed, and the run that shows the change works. A second reading of
the plan against the specification added rows 12 and 13, a review of the first cut added rows 14 to 23, a review of the first closed loop that ran at every corner added rows 24 to 34, and a start-up with EN tied to a ramping VDD added row 35. Runs named ``signoff run`` are part of CI; the
``make`` targets are own runs whose results are kept in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Releasing the reference VCO on the first delayed feedback edge starts near full duty, and at 3.0 V
       the first cycle puts 0.7 A into the inductor.
     - high
     - The feedback VCO is released first. Its first delayed edge releases the reference VCO from a
       reset state that needs 9 of the 10 stage transitions before the first rising edge, so the first
       duty is about 0.1 of a cycle whatever the delay lines do.
     - ``startup`` prints ``first_duty_cycles`` (0.02 to 0.2) in both ranges at every corner.
       ``make en-toggle`` restarts while running.
   * - 2
     - With K_VCO of 2.5 MHz/V the compensator zeros sit on the LC resonance with a damping of 0.13.
     - high
     - K_VCO 0.9 MHz/V, K_VCDL2 800 ns/V and a 40 ns high-pass filter, each path's delay counted. With
       K_VCDL1 at the planned 30 ns/V the zeros still had a damping of 0.21 and the transistor loop rang
       at 167 kHz, so K_VCDL1 is 115 ns/V (design notes, Loop).
     - ``load_step`` row ``load_step_recovery`` at every corner, and the quiet time that ``steady`` and
       ``load_step`` print. ``python3 -m nukphase.loopmodel`` gives the crossovers and closed-loop
       poles for a set of gains. The phase margin row waits for the model.
   * - 3
     - The first offset allocation gave 50 mV at 3 sigma once f_sw/K_VCO rose to 11 V.
     - high
     - sigma(delta f/f) of 0.022%, taken mostly by a large common-centroid mirror array.
     - ``vco_pair`` row ``output_offset`` in both ranges at every corner, which also prints f_sw/K_VCO.
   * - 4
     - The reference VCO drove the phase detector outside the core while the feedback VCO drove a delay
       line inside it. Ten femtofarads of difference is 12 mV at the output.
     - high
     - Identical buffers on both rings inside tcore, the reference buffer loaded by a dummy of the delay
       line input.
     - ``vco_pair`` without mismatch prints ``offset_mv`` (within 2 mV), and ``regulation_typical``.
   * - 5
     - A PMOS input pair cannot hold 0.6 V from 1.14 V at slow_cold, and an NMOS pair is dead below
       0.4 V where start-up begins.
     - high
     - V-to-I stages that work from 0 V, and delay lines whose total current does not depend on the
       common mode.
     - ``make fv`` runs f(V) of both VCOs and tau(V) of both delay lines from 0 to 0.7 V at tt and
       slow_cold.
   * - 6
     - With VREF at zero, falling or removed, the phase walks past 0 or 1 and the duty wraps, so the
       output runs away.
     - high
     - Edge counters of both clocks with a clamp: the leading VCO, with its delay lines, is held until the
       other edge arrives, so the phase never leaves 0 to 1.
     - ``startup`` rows ``startup_phase_low`` and ``startup_phase_high``. ``make en-early`` (EN 10 us
       before the ramp) and ``make vref-drop`` (VREF from 0.6 V to 0 in 1 us at 150 mA).
   * - 7
     - Without VDD the level shifters keep or invent a state, and both FETs can conduct.
     - high
     - A VIN-domain supervisor forces both gates off while VDD is absent or EN is low, and the gates
       are interlocked on the VIN side.
     - ``make supply-order`` runs VIN first, VDD first, VDD lost during a high-side pulse and VIN last.
   * - 8
     - VIN reaches 3.6 V on 3.3 V devices, plus ringing.
     - medium
     - Partial: gates are driven from VIN at the rated lengths, with a short dead time. The stress stays
       visible.
     - ``steady`` and ``load_step`` print the largest ``|Vds|``, ``|Vgs|`` and ``|Vgd|`` of both power
       FETs.
   * - 9
     - No 20 MHz gain set of the first plan met 45 degrees.
     - medium
     - Ring and VCDL2 currents double in the 20 MHz range, so f_sw/K_VCO and the derivative duty gain
       stay; VCDL1 keeps its 10 MHz current, so its duty gain doubles with the integral gain.
     - ``make fv`` prints the delay and gain of both delay lines in both ranges. The phase margin row at
       20 MHz waits for the model.
   * - 10
     - .ic on the output and the inductor does not set the integrator state, so a steady run needs tens of
       microseconds to settle.
     - medium
     - The output starts charged and the load comes on with EN, and each closed-loop bench measures
       only once the cycle-averaged output has moved less than 1 mV over 2 us, prints that time
       (``quiet_us``) and fails if it never gets there. Presetting the ring and delay-line nodes is not
       done yet (see the design notes).
     - ``steady`` and ``load_step`` print ``quiet_us``.
   * - 11
     - The CI time had no measured basis.
     - medium
     - Run limits in the sign-off configuration (``minutes`` of each bench), with room above the
       slowest corner's run, and 5 minutes for a ``vco_pair`` sample or a ``bias_start`` run.
     - CI prints the analysis time of every bench run and its own wall time.
   * - 12
     - A delay line whose steered current vanishes below a common mode of 0.4 V loses a whole cycle of
       delay as the reference ramps past it, the phase hits zero and the output is pulled down.
     - high
     - The delay-line current does not depend on the common mode from 0 to 0.7 V.
     - ``make fv`` prints the delay change of both delay lines between a common mode of 0 and 0.6 V.
   * - 13
     - A restart with the output still charged and VREF at zero turns the low-side FET on at the phase
       clamp and sinks over 1 A, pulling the rail below ground.
     - high
     - After each release the low-side FET stays off until eight reference cycles in a row have passed
       without the low clamp, which the phase reaches only while FB is above VREF.
     - ``make precharged`` starts with the output at 1.2 V and VREF at zero.
   * - 14
     - The closed loop collapses ("timestep too small", step near 1e-21 s) soon after the release at the
       default tolerances, and at ``reltol=1e-4`` it costs about 460 CPU-s per simulated microsecond.
     - high
     - Everything that changes state every period is hand-written: the phase detector is a set-reset
       latch, and the sequencer and dead time hold no kit cell. The power FETs are drawn as units so
       that their bulk and gate resistances scale. One recipe line is shared by the closed-loop decks
       (``benches/recipe.spice``), chosen by measurement (design notes, Numerical recipe).
     - ``steady``, ``load_step`` and ``startup`` print their points, rejected points and CPU per
       simulated microsecond, and fail when the run stops early.
   * - 15
     - The guard's hold lines, decoded from two counter bits, carry runt pulses at every edge pair.
     - high
     - No decoded holds. A held ring stalls at its fourth stage, which is latched low, so every node
       rests at a rail. Until the guard is built the holds are tied inactive in the top level.
     - ``make vco-hold``: hold asserted mid-period, every ring node within 50 mV of a rail while
       stalled, no runt after the release, at tt, slow_cold and fast_cold in both ranges.
   * - 16
     - The VCO pair mismatches six times its allotment.
     - high
     - Open. The contributors are to be measured one device group at a time, then sized or swapped.
     - ``vco_pair`` row ``output_offset``, listed in the pending file.
   * - 17
     - VCDL2's gain nearly doubles at slow_cold.
     - high
     - Open. The pair is to be degenerated and fed from a reference that does not follow rsil.
     - ``make fv``; the pending file lists the spread.
   * - 18
     - With the plant's Q taken from the load alone, the 20 MHz gains give 44 degrees nominal and 21
       degrees at the low corner.
     - high
     - VCDL1 keeps its 10 MHz current in the 20 MHz range (RANGE tied low inside tcore), and RANGE may
       change only while EN is low.
     - ``loop_phase_margin`` at fsel 1, which waits for the model; ``steady`` at fsel 1.
   * - 19
     - A VCDL2 bias set by rsil squares the rsil spread of K_VCDL2 times tau.
     - high
     - Open, with row 17.
     - ``load_step_undershoot`` at every corner, and the model's margin.
   * - 20
     - A guard of registers clocked by CKR and CKD acts one edge too late.
     - high
     - The clamp is to come from the latch state of the phase detector, which already offers Q and QB.
       The ring hold of row 15 is what it will drive.
     - ``guard_tb``, with the guard; the own runs ``make en-early``, ``make vref-drop`` and
       ``make precharged``.
   * - 21
     - The CI budget did not hold: a 20 MHz start-up alone took most of an hour.
     - high
     - At most 360 MOS, per-cycle logic hand-written, one measured recipe, and the steady benches start
       from power-up near their working point (reference at 0.6 V and output precharged before EN).
     - CI prints the CPU of every bench (``make cpu``) and its own wall time.
   * - 22
     - The block MOS budgets summed to 357 against a cap of 320.
     - medium
     - Cap of 360 for the whole converter, guard included.
     - ``make count`` prints the count per block, and a unit test fails above 360.
   * - 23
     - ``vco_pair`` cost 55 s per sample because it simulated the whole core.
     - medium
     - The pair is its own cell (``vcopair``), which the bench simulates with its real loads: both
       buffers, the VCDL1 input on the feedback side and its dummy on the reference side.
     - The CPU report of CI; about 11 CPU-s per sample at tt.
   * - 24
     - The start-up post took the run's last microsecond as the final value and returned zero when no
       sample left the band, so a flat output, or one settling at 0.9 V, passed all three start-up rows.
     - high
     - Settling is judged against twice the final reference, and a last-microsecond mean outside the
       regulation band fails the run.
     - Unit tests: a flat output and an output at a wrong level fail, and a known settling time is
       found within 0.1 us.
   * - 25
     - Phases were paired over as many periods as the shorter edge list, so an FVCO that stopped after a
       few periods read a steady phase.
     - high
     - Every reference period of each released stretch is paired, and a period without its feedback
       edge counts as a phase beyond one cycle.
     - Unit tests: an FVCO that stops after two periods fails ``startup_phase_high``, and the fixture
       has a feedback edge in every period.
   * - 26
     - The switching frequency spread from 7.0 to 14.6 MHz in the 10 MHz range (29 MHz at fast_cold in
       the 20 MHz range), because the constant-gm core ran in moderate inversion.
     - high
     - The bias copies the swing of a replica of the ring's pull-up PMOS onto an rppd, so the ring
       current follows v_s/R and the frequency follows 1/(R C). The delay lines take their current
       from the same bias. VCDL2's pair is not yet degenerated with rsil, and the lines still take
       0.93 to 1.02 of a period against 0.7 (pending rows vcdl-latency, vcdl-gain-spread and
       kvco-spread). The fixed-current sources of the rings are twice as wide, so that they stay in
       saturation at slow_hot in the 20 MHz range, where the narrower ones missed the regulation row
       (-13.29 mV, now -1.98 mV).
     - ``vco_pair --samples 0`` at the four corners gives 8.32 to 12.22 MHz and 16.58 to 24.91 MHz.
       The f(V) sweep of ``make fv`` at every locked and crossed corner (sf, fs, 85 C at VIN 3.6 V
       with VDD 1.14 and 1.26 V) gives 9.78 to 10.38 MHz and 19.62 to 20.96 MHz at 0.6 V at the
       crossed corners. ``vcdl_tau`` gives every figure except at fast_cold in the 10 MHz range and
       sf in the 20 MHz range, where VCDL2 loses an edge of its wide step (pending row fv-sweep).
   * - 27
     - The fixed-current sources cannot run at gm/I of 4 /V, and each offset remedy has a cost that the
       plan did not budget.
     - high
     - Open. It belongs with the mismatch work, which measures the contributors one device group at a
       time and then chooses between area and swapping.
     - ``vco_pair`` row ``output_offset``, listed in the pending file.
   * - 28
     - An EN low shorter than the delay-line latency could leave an edge in the lines that released
       RVCO early, and filtering such lows out turns them into a VREF drop.
     - medium
     - Every RSTF rise kicks a timer that holds FVCO in reset for about 250 ns after any EN low that
       passes the filter, so both lines empty and the restart is a normal release. The first release
       after power-up is not delayed. The output dip after a restart into a charged output waits for
       the guard's low-side enable (pending row restart-precharged).
     - ``make en-glitch`` (EN low for 20, 40, 60 and 120 ns at 150 mA) at tt: every restart came
       from a fresh FVCO edge, at 0.072 to 0.077 of a cycle, with the phase within 0.072 to 0.402
       and the output down to 0.777 V. At slow_cold (with the wider ring sources) FVCO was held for
       385 to 391 ns, RVCO released 153 to 171 ns after RSTF fell against a line latency of about
       122 ns, the restarts came at 0.064 to 0.065 of a cycle, the phase stayed within 0.064 to 0.528
       and the output went down to 0.684 V.
   * - 29
     - CI took 98 minutes and 570 CPU-minutes, with the extracted core, the guard and the model still to
       come.
     - high
     - Run lengths follow the measured quiet times, the start-up runs 15 us, and the fast corners
       switch 17% slower than before. The recipe was searched again (design notes, Where the time
       points go): every recipe below 4400 Newton iterations per period either moved the output by
       about 1 mV or stopped on a clamp diode, so the 3000 of the budget are not reached (pending rows
       sim-cost and ci-time).
     - CI prints the CPU, points and Newton iterations of each bench (``make cpu``) and its own wall
       time. Each closed-loop post prints ``iterations_per_period``. The last whole CI run took 73
       minutes and 450 CPU-minutes of closed-loop runs on 8 cores, at 4208 to 5286 iterations per
       period.
   * - 30
     - The planned run lengths were shorter than the quiet times at the slow corners.
     - high
     - Each run outlasts the longest quiet time measured in its range at every locked corner by 3.1
       to 3.2 us: ``steady`` 15.5 us in the 10 MHz range and 11 us in the 20 MHz range, ``load_step``
       stepping at 16.5 us and ending 10 us later, and ``startup`` 15 us, its settling being judged
       against twice the reference. The longest quiet times are 12.32 us (``steady``) and 13.40 us
       (``load_step``) at slow_hot in the 10 MHz range, and the 20 runs come to about 3900 periods
       from the release against 3600 (pending row run-lengths).
     - The quiet times that ``steady`` and ``load_step`` print, and the CPU report of CI.
   * - 31
     - The Schottky clamp arrays draw 0.26 mA from VIN at tt with the controller off.
     - medium
     - The standby current is a measured figure. The high-side array stays at 2000 units: cut to 250
       it draws 61 uA at tt, but SW then peaks at 4.00 V at a release into a charged output, against
       3.71 V, until the guard's low-side enable settles that release.
     - ``make standby``: with EN low VIN draws 490 uA at tt, 1302 uA at slow_hot and 1306 uA at 85 C,
       all at VIN 3.6 V (262 and 480 uA at the corners' own VIN), and the same with VDD absent.
   * - 32
     - The stress test gave both FETs the same swings, the settle tests accepted 1 to 8 us around a true
       1.7 us, and the MOS count took an unknown subcircuit as zero.
     - medium
     - Distinct swings on every terminal, bounds of 0.1 us, and the count and CPU report fail on what
       they cannot read.
     - The unit tests themselves.
   * - 33
     - Documents disagreed on the run limits, the offset and the delay-line runs, and CI lacked patch.
     - low
     - One figure in one place with its run, the offset as 3 sigma, patch and the Python packages
       installed by ``make setup`` (which ``make run`` and ``make test`` call) and by ``.ci/run``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - 34
     - The start-up was not soft: the output rose to 0.64 V while twice VREF was about 0.16 V.
     - medium
     - The swing-replica bias of row 26 settles within 0.44 us of the supply ramp (1.5 us before).
       What still moved at the release was the gate line of the ring's fixed-current sources, about
       5300 um2 of gate that the IBV mirror slewed down from VDD with 9 uA: 17 to 120 mV from its
       working level at the release over the corners, and the first duty was 0.096 to 0.257 on the
       controller alone at the start-up inputs. Its diode is now a full copy of a source, fed with
       four times the current, and a power-up pull-down holds the line low until the bias runs, so
       it settles from below before the release (design notes, Reference line still settling at
       the release).
     - ``make release`` (the controller at the start-up inputs) gives first duties of 0.041 to
       0.091 with the line within 2 mV. ``startup`` prints ``first_duty_cycles`` and
       ``vout_excursion_mv`` at every corner in both ranges: 0.042 to 0.068 in the 10 MHz range and
       0.064 to 0.088 in the 20 MHz range, with the output at most 31 mV above twice VREF (540 mV
       before).
   * - 35
     - EN tied to a ramping VDD: the power stage switches before the delay lines run, and the output
       overshoots.
     - medium
     - The pin table asks for EN after VDD and VIN are in range.
     - None: every bench raises EN after both supplies.

What has been run
-----------------

The whole CI ran once on the netlist with the 1:1 reference diode of the ring sources (``.ci/run``
on a clean clone of 64c07b2 with an empty HOME, about 107 minutes on 8 cores). It ended SIGNOFF
FAIL: ``load_step`` at tt stepped at 12.3 us, before its output was quiet, and its post failed.
``load_step`` now steps at 17.7 us at every corner, and its tt and fast_cold runs were made again
alone on that deck (README); no whole CI run has been made with it. Every other closed-loop row was
met at every corner in both ranges: regulation within -4.43 to +2.96 mV (-1.05 mV at tt), start-up
settling in 10.15 to 11.64 us with the phase within 0.027 to 0.481 cycles and a first duty of 0.042
to 0.088. The output offset under mismatch stays unmet (sigma 28.4 to 34.5 mV).

Own runs on the same netlist: ``make release`` at the four corners in both ranges, ``vco_pair
--samples 0`` at every locked corner in both ranges, and the sweeps of ``make fv`` at every locked
and crossed corner, where ``vcdl_tau`` fails at two corners because VCDL2 loses an edge of its
wide step (design notes, f(V) and tau(V) with the 1:1 reference diode). Made on earlier netlists
and not repeated on this one: ``make en-glitch``
(slow_cold with the wider sources, tt before them), ``make standby`` and ``bias_settle``. The own runs ``make en-early``, ``make vref-drop`` and ``make precharged`` wait for the guard.
