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
| VREF | input | 0 to 0.6 V | reference, ramped from zero at power-up; the output settles at twice VREF |
| VOS | input | 1.2 V | output sense |
| SW | output | 0 to VIN | switching node to the 470 nH inductor |
| EN | input | VDD logic | low: VCOs held, both FETs off |
| RANGE | input | VDD logic | 0: 10 MHz, 1: 20 MHz |

## Results

Every figure below comes from the schematic (no block is drawn yet) at the typical corner (tt, VDD 1.2 V, VIN 3.3 V, 27 C) unless a corner is named. The bias copies the swing of a replica ring transistor onto an rppd, so the switching frequency stays within 8.29 to 12.10 MHz and 16.24 to 24.76 MHz over the four corners. CI has not run whole since that change. The closed-loop figures come from own runs of the sign-off benches on copies of their decks run longer (`signoff sim`, one thread each), which meet the steady, load-step and start-up rows wherever they ran, except regulation at slow_hot in the 20 MHz range (-13.29 mV against 12 mV). On the machine of these runs a closed-loop run costs about 2.3 times the CPU of the last CI run, so CI as a whole would take about 140 minutes (pending row ci-time). The pending list holds every open row with its best figure, and the design notes hold the record of each failure.

| Figure | Value | Run |
|---|---|---|
| Output error at 150 mA (mean over a quiet 2 us, less twice the reference) | +0.01 mV (row at tt: within 6 mV) | `signoff sim signoff/nukphase.toml steady --corner tt --at fsel=0` |
| Ripple over the same 2 us | 3.29 mV peak to peak (row: at most 10 mV) | same |
| Efficiency and controller current | 88.2%, 0.185 mA (rows: at least 75%, at most 0.6 mA) | same |
| Output quiet within 1 mV from | 9.71 us, the release being near 1.12 us | same |
| Output error at slow_hot and slow_cold | +2.78 and -4.21 mV (row: within 12 mV) | `steady --corner slow_hot,slow_cold --at fsel=0` |
| Output error at slow_hot, 20 MHz range | -13.29 mV (row: within 12 mV, unmet) | `steady --corner slow_hot --at fsel=1` |
| Undershoot for the 50 to 200 mA step at VIN 3.0 V | 55.4 mV (row: at most 80 mV), 62.1 at slow_hot | `signoff sim signoff/nukphase.toml load_step --corner tt,slow_hot` |
| Recovery into 12 mV after the step | 2.44 us (row: at most 10 us), 4.05 at slow_hot | same |
| Start-up settling from the start of the reference ramp | 10.35 us (row: at most 20 us) | `signoff sim signoff/nukphase.toml startup --corner tt --at fsel=0` |
| Phase difference during start-up, from the release | 0.074 to 0.387 cycles (rows: 0 to 1), first duty 0.116, excursion above twice VREF 177 mV | same |
| Start-up at slow_hot, 20 MHz range | settled in 10.10 us, phase 0.107 to 0.477, first duty 0.115, excursion above twice VREF 94 mV | `startup --corner slow_hot --at fsel=1` |
| Newton iterations per switching period | 4786 at tt (budget: 3000), 4812 at slow_hot, 5219 at slow_cold | `steady` at each corner |
| Power path alone at a fixed duty, 150 mA | efficiency 88.4% without the controller, dead times 0.52 and 1.28 ns | `signoff sim benches/own.toml power --corner tt --at fsel=0` |
| VIN current with EN low, VIN 3.6 V | 490 uA at tt, 1302 uA at slow_hot, 1306 uA at 85 C with VDD 1.26 V (262 and 480 uA at the corners' own VIN) | `make standby` |
| Bias output current, each of three | 4.59 uA (4.39 at slow_hot, 4.44 at slow_cold, 4.66 at fast_cold) | `signoff sim signoff/nukphase.toml bias_start`, all four corners |
| Bias start-up after the 10 us supply ramp | 0 us at all four corners (row: at most 2 us) | same |
| Bias within 1% after the 200 ns supply ramp of the closed-loop benches | 0.44 us (0.87 at slow_hot) | `signoff sim benches/own.toml bias_settle`, all four corners |
| VCO frequency at 0.6 V | 10.04 MHz (8.29 to 12.10 over the four corners), 20.23 MHz in the 20 MHz range (16.24 to 24.76) | `signoff sim signoff/nukphase.toml vco_pair --samples 0 --at fsel=0,1`, all four corners |
| VCO gain and f/K_VCO, 10 MHz range | 0.916 MHz/V, 10.96 V | `signoff sim signoff/nukphase.toml vco_pair --corner tt --samples 0 --at fsel=0` |
| Pair offset without mismatch | -0.19 mV (-7.0 at slow_hot in the 20 MHz range) | same |
| Output offset from 25 mismatch samples | sigma of 23.5 to 32.2 mV over the four corners in both ranges, 3 sigma up to 100.6 mV (row: 24 mV, unmet), 16.8 CPU-s a sample | `signoff sim signoff/nukphase.toml vco_pair --at fsel=0,1`, all four corners |
| VCDL1 delay and gain | 21.6 ns, 114 ns/V | `signoff sim benches/own.toml vcdl_tau --corner tt --at fsel=0` |
| VCDL2 delay and gain | 71.0 ns, 801 ns/V | same |
| Loop model with the tt block gains, 10 MHz, 150 mA | crossover 447 kHz, 61 degrees; closed-loop pair at 387 kHz, damping 0.65 | `python3 -m nukphase.loopmodel k_vco=0.908 k_vcdl1=114 tau1=21.6 k_vcdl2=801 tau2=71.0 f_sw=10.03` |

The steady and load-step figures at tt, slow_hot and slow_cold come from runs of `steady` to 18 us and of `load_step` stepping at 16 us, the start-up figures from a 20 us run at tt and a 15 us run at slow_hot.

![Start-up at tt in the 10 MHz range](doc/startup_tt.png)

Start-up on the 10 us reference ramp at tt in the 10 MHz range with a 50 mA load (`signoff sim signoff/nukphase.toml startup --corner tt --at fsel=0` with the 20 us deck, plotted by `python3 -m nukphase.plot startup RUN_FOLDER doc/startup_tt.png`; `make run` makes the same plot in build/). The loop is released at 0.116 of a cycle while the reference is still near zero, so the output rises to 0.33 V, at most 177 mV above twice VREF, before it follows the ramp. Before the bias change it was released at 0.21 of a cycle and rose to 0.64 V.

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

`.ci/run` installs what is missing and then calls `make test`. The last whole CI run, before the bias change, took 98 minutes on 8 cores (5865 s) and ended SIGNOFF OPEN, with its 20 closed-loop runs at 570 CPU-minutes. On the machine of the latest runs the same runs cost about 2.3 times as much CPU, about 1100 CPU-minutes, which is above the 60 minutes and 360 CPU-minutes that the architecture allows and the 120 minutes that CI may take (pending row ci-time). `make run` took 54 CPU-minutes with about seven other runs on the 8-core machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file; nukphase.spice is the top level |
| benches/ | the sign-off benches, the board parts and the bench harness; blocks/ holds block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| nukphase/ | waveform measurements, plots, the CPU report and the averaged loop model |
| tests/ | unit tests of the measurements, with their cases, and the planted faults |
| doc/ | design review and design notes |
