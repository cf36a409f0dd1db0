# nukphase

nukphase is a synchronous buck converter for IHP SG13G2 whose compensator works in time instead of voltage. It regulates a 1.2 V rail at up to 200 mA from 3.0 to 3.6 V, switching at 10 MHz or 20 MHz (pin RANGE), with its controller on a 1.2 V always-on rail. There is no error amplifier, ramp or PWM comparator. Two matched current-starved ring VCOs integrate the output error as phase: the reference VCO runs from VREF and the feedback VCO from half the output. Two voltage-controlled delay lines on the feedback edge add the proportional and derivative terms, and an edge-triggered SR latch, set by each reference edge and reset by each delayed feedback edge, turns the phase difference into duty. Every block is a hand-written SPICE netlist on the PDK's devices and standard cells.

```
 VREF ──────────────┬─────────────► RVCO ─ buf ─ CKR ────────────────────────┐
                    │                                                         ▼
 VOS ─► divider ─ FB┼─────────────► FVCO ─ buf ─► VCDL1 ─► VCDL2 ─ CKD ─► pd / guard ─► dead time ─► level shift ─► supv ─► drivers ─► FETs ─► SW
  └─► HPF ─ VD ─────┴───────────────────────────────────────┘      hold RVCO / FVCO ◄─┘
 bias ─► tcore         seq: EN filter, VCO release, low-side enable
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | power input, drivers, supervisor |
| VDD | supply | 1.2 V +-5% | controller rail |
| VSS | ground | 0 | common ground |
| VREF | input | 0 to 0.6 V | reference, ramped from zero over 10 us after EN rises; the output settles at twice VREF |
| VOS | input | 1.2 V | output sense |
| SW | output | 0 to VIN | switching node to the 470 nH inductor |
| EN | input | VDD logic | low: VCOs held, both FETs off. Raise EN only once VDD and VIN are within their ranges. EN tied to a VDD that ramps from zero fails at start-up: the power stage switches before the delay lines run, and the output overshoots far above twice VREF. |
| RANGE | input | VDD logic | 0: 10 MHz, 1: 20 MHz |

## Results

Every figure below comes from the schematic (no block is drawn yet) at the typical corner (tt, VDD 1.2 V, VIN 3.3 V, 27 C) unless a corner is named. Unless another run is named, the figures come from the last whole CI run (`.ci/run` on a clean clone, which runs `signoff run signoff/nukphase.toml`; each figure can be made again alone with `signoff sim signoff/nukphase.toml BENCH --corner CORNER --at fsel=RANGE`). That run ended SIGNOFF OPEN: every closed-loop row is met at every corner in both ranges, and the output offset under mismatch is not (pending). The pending list holds every open row with its best figure, and the design notes hold the record of each failure.

| Figure | Value | Run |
|---|---|---|
| Output error at 150 mA (mean over a quiet 2 us, less twice the reference) | -1.05 mV (row at tt: within 6 mV); -4.25 to +2.96 mV over the four corners in the 10 MHz range and -4.43 to +0.51 mV in the 20 MHz range (row: within 12 mV) | `steady`, all four corners, both ranges |
| Ripple over the same 2 us | 3.24 mV peak to peak (row: at most 10 mV), at most 4.02 mV (slow_cold) | same, 10 MHz range |
| Efficiency and controller current | 88.1%, 0.214 mA (rows: at least 75%, at most 0.6 mA); 86.6 to 89.3% over the corners; 83.4 to 86.5% in the 20 MHz range (row: at least 70%) | same |
| Output quiet within 1 mV from | 10.51 us in the steady run, which starts with VREF at 0.6 V and the output precharged to 1.2 V before EN (release near 1.12 us); at most 13.89 us (slow_cold, 10 MHz). A start from an empty output on the reference ramp is judged by the start-up settling below. | same |
| Switching frequency at 150 mA | 10.11 MHz (8.32 to 12.22 over the corners), 20.35 MHz (16.58 to 24.90) | same |
| Undershoot for the 50 to 200 mA step at VIN 3.0 V | 55.2 mV (row: at most 80 mV), 47.5 to 62.1 mV over the corners | `load_step`, all four corners |
| Recovery into 12 mV after the step | 2.57 us (row: at most 10 us), 1.37 to 4.20 us over the corners | same |
| Start-up settling from the start of the reference ramp | 10.35 us (row: at most 20 us), 10.15 to 11.64 us over the corners and ranges | `startup`, all four corners, both ranges |
| Phase difference during start-up, from the release | 0.035 to 0.389 cycles (rows: 0 to 1), 0.027 to 0.481 over the corners and ranges | same |
| First duty after the release and excursion above twice VREF | 0.057 and 17 mV; 0.042 to 0.068 in the 10 MHz range and 0.064 to 0.088 in the 20 MHz range (budget 0.04 to 0.1), excursions of 10 to 31 mV | same |
| Newton iterations per switching period | 4756 at tt (budget: 3000), 4222 to 5222 over the 19 closed-loop runs that reached their posts | the CPU report of CI (`make cpu`) |
| Power path alone at a fixed duty, 150 mA | efficiency 88.4% without the controller, dead times 0.52 and 1.28 ns | `signoff sim benches/own.toml power --corner tt --at fsel=0` |
| VIN current with EN low, VIN 3.6 V | 490 uA at tt, 1302 uA at slow_hot, 1306 uA at 85 C with VDD 1.26 V (262 and 480 uA at the corners' own VIN) | `make standby` |
| Restart after EN lows of 20 to 120 ns at 150 mA | first duty 0.072 to 0.077 at tt (run before the wider ring sources) and 0.064 to 0.065 at slow_cold (run before the 1:1 reference diode); output down to 0.777 and 0.684 V | `make en-glitch` |
| Bias output current, each of three | 4.59 uA (4.39 at slow_hot, 4.44 at slow_cold, 4.66 at fast_cold) | `signoff sim signoff/nukphase.toml bias_start`, all four corners |
| Bias start-up after the 10 us supply ramp | 0 us at all four corners (row: at most 2 us) | same |
| Bias within 1% after the 200 ns supply ramp of the closed-loop benches | 0.44 us (0.87 at slow_hot) | `signoff sim benches/own.toml bias_settle`, all four corners |
| VCO frequency at 0.6 V | 10.11 MHz (8.32 to 12.22 over the four corners), 20.35 MHz in the 20 MHz range (16.58 to 24.91) | `signoff sim signoff/nukphase.toml vco_pair --samples 0 --at fsel=0,1`, all four corners |
| VCO gain and f/K_VCO, 10 MHz range | 0.874 MHz/V (0.708 to 1.202 over the corners), 11.56 V | same |
| Pair offset without mismatch | -0.18 mV (-1.47 to +2.19 over the corners and ranges) | same |
| Output offset from 25 mismatch samples | sigma of 28.4 to 34.5 mV over the four corners in both ranges, 3 sigma up to 115.2 mV (row: 24 mV, unmet), 10.3 CPU-s a sample | `vco_pair`, all four corners, both ranges |
| VCDL1 delay and gain | 21.6 ns, 114 ns/V | `signoff sim benches/own.toml vcdl_tau --corner tt --at fsel=0` |
| VCDL2 delay and gain | 71.0 ns, 801 ns/V | same |
| Loop model with the tt block gains, 10 MHz, 150 mA | crossover 452 kHz, 61 degrees; closed-loop pair at 397 kHz, damping 0.66; real pole at 115 kHz | `python3 -m nukphase.loopmodel k_vco=0.857 k_vcdl1=114 tau1=21.6 k_vcdl2=801 tau2=71.0 f_sw=10.10` |

![Start-up at tt in the 10 MHz range](doc/startup_tt.png)

Start-up on the 10 us reference ramp at tt in the 10 MHz range with a 50 mA load (the `startup` run of the whole CI run, plotted by `python3 -m nukphase.plot startup RUN_FOLDER doc/startup_tt.png`; `make run` makes the same plot in build/). The loop is released at 0.057 of a cycle while the reference is still near zero, and the output follows twice VREF with a lag of 60 to 70 mV and at most 17 mV above it, and settles 10.35 us after the start of the ramp. Before the ring sources' reference line was made to settle before the release, the same run released at 0.204 and the output rose 540 mV above twice VREF (design notes, Reference line still settling at the release).

## Setting up and running

The project needs `signoff`, the sign-off tool that judges every row of the specification against the benches, and the IHP SG13G2 PDK under `PDK_ROOT`. Both come with the machine. Everything else is installed by `make setup`, which `make run` and `make test` call first. It installs only what is missing, and needs root when it does:

| Package | From | Used by |
|---|---|---|
| ngspice | apt | every bench |
| patch | apt | the fault check of `signoff`, which applies the planted faults |
| numpy | pip | the posts, the loop model and the CPU report |
| matplotlib | pip | the plots of `make run` |
| pytest | pip | the unit tests |

Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

```
make run      # the converter starting up at the typical corner: prints its figures, writes build/startup.png
make test     # what CI runs: unit tests, then signoff run on each configuration, the pending list and the cost of each bench
```

`.ci/run` installs what is missing and then calls `make test`. The last whole CI run, on a clean clone with an empty HOME, took 4169 s (69.5 minutes) on 8 cores and ended SIGNOFF OPEN, with its 20 closed-loop runs at 438 CPU-minutes for 18.6 million Newton iterations. The run before, on a slower day with about the same count of iterations, took about 107 minutes and 670 CPU-minutes. Both are above the 60 minutes and 360 CPU-minutes that the architecture allows (pending row ci-time), and the same runs have cost up to about three times as much CPU on other machines (design notes, Cost of a period on the present machine).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file; nukphase.spice is the top level |
| benches/ | the sign-off benches, the board parts and the bench harness; blocks/ holds block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| nukphase/ | waveform measurements, plots, the CPU report and the averaged loop model |
| tests/ | unit tests of the measurements, with their cases, and the planted faults |
| doc/ | design review and design notes |
