# nukphase

nukphase is a synchronous buck converter for IHP SG13G2 whose compensator works in time instead of voltage. It regulates a 1.2 V rail at up to 200 mA from 3.0 to 3.6 V, switching at 10 MHz or 20 MHz (pin RANGE), with its controller on a 1.2 V always-on rail. There is no error amplifier, ramp or PWM comparator. Two matched current-starved ring VCOs integrate the output error as phase: the reference VCO runs from VREF and the feedback VCO from half the output. Two voltage-controlled delay lines on the feedback edge add the proportional and derivative terms, and an edge-counting phase detector turns the phase difference into duty. Every block is a hand-written SPICE netlist on the PDK's devices and standard cells.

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

Every figure below comes from the schematic (no block is drawn yet) at the typical corner (tt, VDD 1.2 V, VIN 3.3 V, 27 C) unless a corner is named. The closed loop does not yet run through a whole bench: every closed-loop transient stops with "timestep too small" in ngspice within a few microseconds of the release, so no row of the converter as a whole is met yet. The design notes hold the record of that failure and the pending list holds every open row.

| Figure | Value | Run |
|---|---|---|
| Bias output current, each of three | 4.59 uA (3.48 at slow_hot, 5.95 at fast_cold) | `signoff sim signoff/nukphase.toml bias_start`, all four corners |
| Bias start-up after the 10 us supply ramp | 0 us at all four corners (row: at most 2 us) | same |
| VCO frequency at 0.6 V, 10 MHz range | 10.03 MHz | `signoff sim signoff/nukphase.toml vco_pair --corner tt --samples 0 --at fsel=0` |
| VCO gain and f/K_VCO, 10 MHz range | 0.904 MHz/V, 11.1 V | same |
| Pair offset without mismatch | -0.30 mV (check: within 2 mV) | same |
| Output offset from 25 mismatch samples | sigma about 30 mV in both ranges (row: 24 mV at 3 sigma, unmet) | `signoff sim signoff/nukphase.toml vco_pair` |
| VCDL1 delay and gain | 7.8 ns, 27.9 ns/V | `signoff sim benches/own.toml vcdl_tau --corner tt --at fsel=0` |
| VCDL2 delay and gain | 70.8 ns, 801 ns/V | same |
| Controller current, first 3 us after the release | 0.18 mA (row: at most 0.6 mA, not measured by the row) | `signoff sim signoff/nukphase.toml steady --corner tt --at fsel=0`, stopped at 5 us |

## Setting up and running

The project needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with NumPy and Matplotlib, and `signoff`, the sign-off tool that judges every row of the specification against the benches. Only a last line of `SIGNOFF PASS` from `signoff` means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

```
make run      # the converter starting up at the typical corner: prints its figures, writes build/startup.png
make test     # what CI runs: unit tests, then signoff run on each configuration, the pending list and the CPU time of each bench
```

`.ci/run` installs what is missing and then calls `make test`. A whole CI run took 47 minutes on 8 cores, most of it in the 200 mismatch runs of `vco_pair` and in closed-loop runs that reach their 12-minute limit. Until the closed-loop failure in the design notes is mended, `make run` stops inside the start-up transient and writes no plot.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file; nukphase.spice is the top level |
| benches/ | the sign-off benches, the board parts and the bench harness; blocks/ holds block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| nukphase/ | waveform measurements, plots and the CPU report |
| tests/ | unit tests of the measurements, with their cases, and the planted faults |
| doc/ | design review and design notes |
