"""Figures of the closed-loop benches, from the waveforms that each deck writes into its run folder.

Run as `python3 -m nukphase.post BENCH [FOLDER]`; the folder defaults to $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, crossings, cycle_averages, mean_over, pair_phases, peak_to_peak, quiet_at_end,
                      quiet_start, reached_end, read_rusage, read_table, settle_time)

# settling rule of the steady and load-step benches
QUIET_WINDOW = 2e-6
QUIET_DRIFT = 1e-3

# bands of the rows
RECOVERY_BAND = 0.012
STARTUP_BAND = 0.02
REGULATION_BAND = 0.012


def clock_edges(table, column, rising=True):
    wave = table[column]
    level = (wave.max() + wave.min()) / 2
    if wave.max() - wave.min() < 0.5:
        raise MeasureError(f"{column} does not switch (swing {wave.max() - wave.min():.3g} V)")
    return crossings(table["time"], wave, level, rising=rising)


def closed_loop(folder, name, columns):
    """Waveforms of a closed-loop run that reached its end, with the power stage nodes of the stress figures."""
    table = read_table(folder / f"{name}.dat", ["stop", "vin", "sw", "pg", "ng", *columns])
    reached_end(table)
    return table


def stress(table):
    """Largest terminal voltages of the two power FETs over the whole run."""
    vin, sw, pg, ng = table["vin"], table["sw"], table["pg"], table["ng"]
    return {
        "hs_vds_max": float(abs(vin - sw).max()),
        "hs_vgs_max": float(abs(vin - pg).max()),
        "hs_vgd_max": float(abs(sw - pg).max()),
        "ls_vds_max": float(abs(sw).max()),
        "ls_vgs_max": float(abs(ng).max()),
        "ls_vgd_max": float(abs(ng - sw).max()),
    }


def run_cost(folder, table, edges):
    """Time points, Newton iterations and CPU of the run, per switching period and per simulated microsecond."""
    usage = read_rusage(folder / "run.log")
    simulated_us = (table["time"][-1] - table["time"][0]) * 1e6
    periods = len(edges) - 1
    if periods < 1:
        raise MeasureError("no whole switching period in the run")
    return {
        "points": usage["accepted"],
        "rejected": usage["rejected"],
        "points_per_period": usage["accepted"] / periods,
        "iterations_per_period": usage["iterations"] / periods,
        "cpu_s": usage["cpu_s"],
        "cpu_s_per_us": usage["cpu_s"] / simulated_us,
    }


def releases(table):
    """Stretches in which the loop runs: from each fall of the reference ring's reset RSTR to its next rise, or to the end."""
    falls, rises = clock_edges(table, "rstr", rising=False), clock_edges(table, "rstr")
    if len(falls) < 1:
        raise MeasureError("rstr never falls: the loop is never released")
    ends = np.append(rises, table["time"][-1])
    return [(fall, ends[np.searchsorted(rises, fall, side="right")]) for fall in falls]


def phase_figures(table):
    """VCO phase of every reference period, whole and by released stretch, and its extremes, paired by count from
    the first reference edge after each release.

    A reset of the rings (EN low) ends the count, and it starts again at the next release, because the delay
    lines can still deliver an edge after the reset."""
    reference, feedback = clock_edges(table, "ckr"), clock_edges(table, "ckd")
    pairs = [pair_phases(reference, feedback, stop, release=start) for start, stop in releases(table)]
    stretches = [stretch_phase for stretch_phase, _ in pairs]
    phase, edges = np.concatenate(stretches), np.concatenate([stretch_edges for _, stretch_edges in pairs])
    figures = {
        "phase_min_cycles": float(phase.min()),
        "phase_max_cycles": float(phase.max()),
        "first_duty_cycles": float(phase[0]),
        "cycles": len(phase),
    }
    return phase, edges, figures, stretches


def steady(folder):
    table = closed_loop(folder, "steady", ["vout", "vref", "ckr", "pin", "pvdd", "pout", "ivdd"])
    time = table["time"]
    edges = clock_edges(table, "ckr")
    ends, averages = cycle_averages(time, table["vout"], edges)
    start = quiet_start(ends, averages, QUIET_WINDOW, QUIET_DRIFT)
    window = edges[(edges >= start) & (edges <= start + QUIET_WINDOW)]
    first, last = window[0], window[-1]

    def mean(name):
        return mean_over(time, table[name], first, last)

    supplied = mean("pin") + mean("pvdd")
    return {
        "vout_error_mv": (mean("vout") - 2 * mean("vref")) * 1e3,
        "ripple_mvpp": peak_to_peak(time, table["vout"], first, last) * 1e3,
        "eff_pct": mean("pout") / supplied * 100,
        "ictrl_ma": mean("ivdd") * 1e3,
        "quiet_us": start * 1e6,
        "fsw_mhz": (len(window) - 1) / (last - first) * 1e-6,
        **stress(table),
        **run_cost(folder, table, edges),
    }


def load_step(folder):
    table = closed_loop(folder, "load_step", ["vout", "ckr", "iload"])
    time, vout = table["time"], table["vout"]
    load = table["iload"]
    step = crossings(time, load, (load.min() + load.max()) / 2)
    if len(step) != 1:
        raise MeasureError(f"expected one load step, found {len(step)}")
    step = step[0]
    edges = clock_edges(table, "ckr")
    ends, averages = cycle_averages(time, vout, edges)
    before = ends < step
    quiet = quiet_start(ends[before], averages[before], QUIET_WINDOW, QUIET_DRIFT)
    settled = mean_over(time, vout, step - 1e-6, step)
    after = time >= step
    final = averages[ends >= ends[-1] - 1e-6].mean()
    # the final value is only known if the output has stopped moving by the end of the run
    quiet_at_end(ends[ends > step], averages[ends > step], QUIET_WINDOW, QUIET_DRIFT)
    return {
        "undershoot_mv": (settled - vout[after].min()) * 1e3,
        "settle_us": settle_time(ends, averages, final, RECOVERY_BAND, step) * 1e6,
        "quiet_us": quiet * 1e6,
        **stress(table),
        **run_cost(folder, table, edges),
    }


def startup(folder):
    table = closed_loop(folder, "startup", ["vout", "vref", "ckr", "ckd", "rstr"])
    time, vout, vref = table["time"], table["vout"], table["vref"]

    # ramp ends, from its 10% and 90% points
    top = vref.max()
    low, high = crossings(time, vref, 0.1 * top), crossings(time, vref, 0.9 * top)
    if len(low) != 1 or len(high) != 1:
        raise MeasureError("the reference does not make one clean ramp")
    ramp_start = low[0] - (high[0] - low[0]) / 8
    ramp_end = high[0] + (high[0] - low[0]) / 8
    if ramp_end >= time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.4g} us, before the reference ramp does")
    target = 2 * float(np.interp(ramp_end, time, vref))

    # Judged against twice the reference rather than the run's own last value, so that an output that never
    # rises or settles at a wrong level fails.
    final = mean_over(time, vout, time[-1] - 1e-6, time[-1])
    if abs(final - target) > REGULATION_BAND:
        raise MeasureError(f"the output ends at {final:.4f} V, more than {REGULATION_BAND * 1e3:g} mV "
                           f"from twice the reference ({target:.4f} V)")
    settle = settle_time(time, vout, target, STARTUP_BAND * target, ramp_start)

    release = releases(table)[0][0]
    after = time >= release
    excursion = float((vout[after] - 2 * vref[after]).max())
    edges = clock_edges(table, "ckr")
    return {
        "settle_us": settle * 1e6,
        "vout_final_v": final,
        "vout_excursion_mv": excursion * 1e3,
        **phase_figures(table)[2],
        **stress(table),
        **run_cost(folder, table, edges),
    }


def phases(folder):
    """Phase extremes and output peak of an own run that disturbs the loop (EN, VREF or a charged output)."""
    table = closed_loop(folder, "phases", ["vout", "ckr", "ckd", "rstr"])
    _, _, figures, stretches = phase_figures(table)
    restarts = {f"restart{number}_first_duty_cycles": float(stretch[0])
                for number, stretch in enumerate(stretches[1:], start=1)}
    return {
        **figures,
        **restarts,
        "vout_max_v": float(table["vout"].max()),
        "vout_min_v": float(table["vout"].min()),
        **run_cost(folder, table, clock_edges(table, "ckr")),
    }


BENCHES = {"steady": steady, "load_step": load_step, "startup": startup, "phases": phases}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m nukphase.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("post: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"post: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
