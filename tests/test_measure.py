from pathlib import Path

import numpy as np
import pytest

from nukphase import post
from nukphase.measure import (MeasureError, crossings, cycle_averages, mean_over, pair_phases, peak_to_peak, quiet_at_end,
                              quiet_start, read_table, settle_time)

CASES = Path(__file__).parent / "cases" / "waves"
PERIOD = 100e-9


def clock(time, phase=0.0, period=PERIOD, swing=1.2):
    """A square clock with 100 ps edges whose rising edges sit at (k + phase) periods."""
    position = ((time / period - phase) % 1.0) * period
    rise = np.clip(position / 100e-12, 0, 1)
    fall = np.clip((position - period / 2) / 100e-12, 0, 1)
    return swing * (rise - fall)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# crossings

def test_crossings_finds_rising_edges_only():
    time = np.linspace(0, 1e-6, 200001)
    edges = crossings(time, clock(time, 0.25), 0.6)
    assert np.allclose(edges[:3], (np.arange(3) + 0.25) * PERIOD + 50e-12, atol=2e-12)


def test_crossings_falling_edges_are_half_a_period_later():
    time = np.linspace(0, 1e-6, 200001)
    rising = crossings(time, clock(time), 0.6)
    falling = crossings(time, clock(time), 0.6, rising=False)
    assert np.allclose(falling[:5] - rising[:5], PERIOD / 2, atol=2e-12)


# pairing by count

def test_phase_of_a_delayed_edge():
    reference = np.arange(20) * PERIOD
    phases, starts = pair_phases(reference, reference + 0.3 * PERIOD, 2e-6)
    assert np.allclose(phases, 0.3)
    assert len(phases) == 19
    assert starts == pytest.approx(reference[:-1])


def test_swapped_edges_give_the_complement():
    reference = np.arange(20) * PERIOD
    phases, _ = pair_phases(reference + 0.3 * PERIOD, reference, 2e-6)
    assert np.allclose(phases, 0.7)


def test_feedback_edges_before_the_first_reference_edge_are_not_counted():
    reference = np.arange(1, 20) * PERIOD
    feedback = np.arange(0, 20) * PERIOD + 0.9 * PERIOD
    phases, _ = pair_phases(reference, feedback, 2e-6)
    assert np.allclose(phases, 0.9)


def test_a_lost_feedback_edge_shows_as_a_slip():
    reference = np.arange(20) * PERIOD
    feedback = np.delete(reference + 0.5 * PERIOD, 8)
    phases, _ = pair_phases(reference, feedback, 2e-6)
    assert phases[:8] == pytest.approx([0.5] * 8)
    assert phases[8:] == pytest.approx([1.5] * 11)


def test_an_extra_feedback_edge_shows_as_a_negative_phase():
    reference = np.arange(20) * PERIOD
    feedback = np.sort(np.append(reference + 0.5 * PERIOD, 8.2 * PERIOD))
    phases, _ = pair_phases(reference, feedback, 2e-6)
    assert phases[8] == pytest.approx(0.2)
    assert phases.min() == pytest.approx(-0.5)


def test_a_stopped_feedback_ring_gives_every_later_period_a_phase_beyond_one_cycle():
    reference = np.arange(20) * PERIOD
    feedback = reference[:2] + 0.3 * PERIOD
    phases, _ = pair_phases(reference, feedback, 2.05e-6)
    assert len(phases) == 19
    assert phases[:2] == pytest.approx([0.3, 0.3])
    # the missing edges are at least as late as the end of the run
    assert phases[2:] == pytest.approx(20.5 - np.arange(2, 19))
    assert phases[2:].min() > 1


def test_edges_after_the_end_are_not_counted():
    reference = np.arange(20) * PERIOD
    phases, starts = pair_phases(reference, reference + 0.3 * PERIOD, 9.5 * PERIOD)
    assert len(phases) == 9
    assert starts[-1] == pytest.approx(8 * PERIOD)
    assert np.allclose(phases, 0.3)


def test_a_reference_edge_before_the_release_is_not_counted():
    # a held ring whose output rises once while its supply comes up, 0.4 periods before the release
    reference = np.concatenate(([-0.6 * PERIOD], np.arange(1, 20) * PERIOD))
    feedback = np.arange(0, 20) * PERIOD + 0.25 * PERIOD
    phases, starts = pair_phases(reference, feedback, 2e-6, release=-0.2 * PERIOD)
    assert np.allclose(phases, 0.25)
    assert starts[0] == pytest.approx(PERIOD)
    unreleased, _ = pair_phases(reference, feedback, 2e-6)
    assert unreleased[0] == pytest.approx(0.85 / 1.6)


def test_pairing_needs_two_reference_edges():
    with pytest.raises(MeasureError):
        pair_phases([0.0], [1e-9], 1e-6)
    with pytest.raises(MeasureError):
        pair_phases([0.0, PERIOD], [1e-9], 0.5 * PERIOD)


def test_no_feedback_edge_at_all_is_a_phase_beyond_one_cycle():
    phases, _ = pair_phases([0.0, PERIOD], [-1e-9], 2.5 * PERIOD)
    assert phases == pytest.approx([2.5])


# averages, ripple and settling

def test_quiet_at_end_gives_the_movement_of_the_last_window():
    time = np.arange(0, 10e-6, 0.1e-6)
    value = 1.2 + 0.5e-3 * (time > 9e-6)
    assert quiet_at_end(time, value, 2e-6, 1e-3) == pytest.approx(0.5e-3)
    with pytest.raises(MeasureError, match="still moving"):
        quiet_at_end(time, value, 2e-6, 0.4e-3)
    # a step just before the window is not seen
    assert quiet_at_end(time, 1.2 + 0.1 * (time > 7.5e-6), 2e-6, 1e-3) == 0.0


def test_quiet_at_end_needs_a_whole_window():
    with pytest.raises(MeasureError, match="shorter"):
        quiet_at_end([0.0, 1e-6], [1.2, 1.2], 2e-6, 1e-3)


def test_mean_of_a_sine_over_whole_periods():
    time = np.linspace(0, 1e-6, 10001)
    wave = 1.2 + 0.002 * np.sin(2 * np.pi * time / PERIOD)
    assert mean_over(time, wave, 0, 5 * PERIOD) == pytest.approx(1.2, abs=1e-9)


def test_mean_of_a_ramp_between_samples():
    time = np.linspace(0, 1, 11)
    assert mean_over(time, 2 * time, 0.05, 0.45) == pytest.approx(0.5)


def test_mean_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        mean_over(time, time, 0.5, 1.5)


def test_cycle_averages_follow_a_step():
    time = np.linspace(0, 1e-6, 100001)
    wave = np.where(time < 0.5e-6, 1.0, 2.0)
    ends, averages = cycle_averages(time, wave, np.arange(11) * PERIOD)
    assert averages[:4] == pytest.approx([1.0] * 4, abs=1e-3)
    assert averages[-4:] == pytest.approx([2.0] * 4, abs=1e-3)
    assert ends[0] == pytest.approx(PERIOD)


def test_peak_to_peak_of_a_triangle():
    time = np.linspace(0, 1e-6, 10001)
    wave = 1.2 + 0.004 * (np.abs((time / PERIOD) % 1 - 0.5) - 0.25)
    assert peak_to_peak(time, wave, 0, 1e-6) == pytest.approx(0.002, rel=1e-3)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 200001)
    wave = 1.2 * (1 - np.exp(-(time - 1e-6).clip(0) / 2e-6))
    expected = 2e-6 * np.log(1.2 / 0.024)
    assert settle_time(time, wave, 1.2, 0.024, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_fails_when_the_end_is_outside_the_band():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(time, time * 1e6, 0.5, 0.01, 0)


def test_quiet_start_after_a_decay():
    time = np.arange(0, 20e-6, PERIOD)
    wave = 1.2 + 0.1 * np.exp(-time / 1e-6)
    # 0.1 exp(-t/1us) falls by less than 1 mV over the next 2 us from t = 1us * ln(0.1 (1 - e^-2) / 1 mV)
    expected = 1e-6 * np.log(0.1 * (1 - np.exp(-2)) / 1e-3)
    assert quiet_start(time, wave, 2e-6, 1e-3) == pytest.approx(expected, abs=PERIOD)


def test_quiet_start_fails_on_an_oscillation():
    time = np.arange(0, 20e-6, PERIOD)
    with pytest.raises(MeasureError):
        quiet_start(time, 1.2 + 0.01 * np.sin(2 * np.pi * time / 3e-6), 2e-6, 1e-3)


# waveform files

def test_read_table_by_name(tmp_path):
    write(tmp_path / "a.dat", {"time": np.array([0, 1e-9]), "vout": np.array([1.2, 1.3]), "ckr": np.array([0, 1.2])})
    table = read_table(tmp_path / "a.dat", ["ckr", "vout"])
    assert table["vout"] == pytest.approx([1.2, 1.3])
    assert table["ckr"] == pytest.approx([0, 1.2])


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_time.dat", "missing.dat"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["vout", "ckr"])


def test_read_table_needs_each_column(tmp_path):
    write(tmp_path / "a.dat", {"time": np.array([0, 1e-9]), "vout": np.array([1.2, 1.3])})
    with pytest.raises(MeasureError):
        read_table(tmp_path / "a.dat", ["vout", "ckr"])


# bench figures

RUSAGE = """Total iterations = 98000
Transient iterations = 96000
Circuit Equations = 3000
Transient timepoints = 30300
Accepted timepoints = 30000
Rejected timepoints = 300
Total analysis time (seconds) = 125
Transient analysis time = 120
Transient iterations for the last time point = 3
"""

# power stage levels, each terminal with its own swing
VIN = 3.4
SW_LOW, SW_HIGH = -0.7, 3.9
PG_ON, PG_OFF = 0.2, 3.3
NG_ON, NG_OFF = 3.0, 0.15


def closed_loop(folder, name, columns, stop=None):
    """Writes a closed-loop bench's waveform file, with its stop column and power stage nodes, and its log."""
    time = columns["time"]
    high = clock(time) / 1.2
    extra = {"stop": np.full_like(time, time[-1] if stop is None else stop), "vin": np.full_like(time, VIN),
             "sw": SW_LOW + (SW_HIGH - SW_LOW) * high, "pg": PG_OFF + (PG_ON - PG_OFF) * high,
             "ng": NG_ON + (NG_OFF - NG_ON) * high}
    write(folder / f"{name}.dat", {**columns, **extra})
    (folder / "run.log").write_text(RUSAGE)


# steady

TAU = 0.5e-6


def steady_wave(error, ripple):
    time = np.arange(0, 12e-6, 0.5e-9)
    settle = 0.05 * np.exp(-time / TAU)
    triangle = ripple * (np.abs((time / PERIOD) % 1 - 0.5) * 2 - 0.5)
    return time, {"time": time, "vout": 1.2 + error + settle + triangle, "vref": np.full_like(time, 0.6),
                  "ckr": clock(time), "pin": np.full_like(time, 0.2), "pvdd": np.full_like(time, 0.0006),
                  "pout": np.full_like(time, 0.18), "ivdd": np.full_like(time, 0.0005)}


@pytest.mark.parametrize("error", [0.005, -0.003])
def test_steady_figures(tmp_path, error):
    _, columns = steady_wave(error, 0.004)
    closed_loop(tmp_path, "steady", columns)
    figures = post.steady(tmp_path)

    # a period's average of the decay is A exp(-t/TAU), and it drops by A (1 - exp(-4)) over the 2 us window
    scale = 0.05 * TAU / PERIOD * (np.exp(PERIOD / TAU) - 1)
    quiet = TAU * np.log(scale * (1 - np.exp(-2e-6 / TAU)) / 1e-3)
    assert figures["quiet_us"] == pytest.approx(quiet * 1e6, abs=0.1)

    first = figures["quiet_us"] * 1e-6
    decay = 0.05 * (np.exp(-first / TAU) - np.exp(-(first + 2e-6) / TAU))
    assert figures["vout_error_mv"] == pytest.approx((error + decay * TAU / 2e-6) * 1e3, abs=0.05)
    assert figures["ripple_mvpp"] == pytest.approx(4.0 + decay * 1e3, abs=0.1)
    assert figures["eff_pct"] == pytest.approx(18 / 0.2006, rel=1e-4)
    assert figures["ictrl_ma"] == pytest.approx(0.5)
    assert figures["fsw_mhz"] == pytest.approx(10.0, rel=1e-3)


def test_steady_fails_without_its_clock(tmp_path):
    _, columns = steady_wave(0.0, 0.004)
    columns["ckr"] = np.zeros_like(columns["ckr"])
    closed_loop(tmp_path, "steady", columns)
    with pytest.raises(MeasureError):
        post.steady(tmp_path)


def test_stress_of_the_power_fets(tmp_path):
    _, columns = steady_wave(0.0, 0.004)
    closed_loop(tmp_path, "steady", columns)
    figures = post.steady(tmp_path)
    # six distinct answers, so a swapped formula cannot pass
    assert figures["hs_vds_max"] == pytest.approx(VIN - SW_LOW, abs=1e-3)
    assert figures["hs_vgs_max"] == pytest.approx(VIN - PG_ON, abs=1e-3)
    assert figures["hs_vgd_max"] == pytest.approx(PG_OFF - SW_LOW, abs=1e-3)
    assert figures["ls_vds_max"] == pytest.approx(SW_HIGH, abs=1e-3)
    assert figures["ls_vgs_max"] == pytest.approx(NG_ON, abs=1e-3)
    assert figures["ls_vgd_max"] == pytest.approx(SW_HIGH - NG_OFF, abs=1e-3)
    stress = [figures[name] for name in ("hs_vds_max", "hs_vgs_max", "hs_vgd_max",
                                         "ls_vds_max", "ls_vgs_max", "ls_vgd_max")]
    assert len({round(value, 2) for value in stress}) == 6


def test_run_cost_per_period_and_microsecond(tmp_path):
    _, columns = steady_wave(0.0, 0.004)
    closed_loop(tmp_path, "steady", columns)
    figures = post.steady(tmp_path)
    # 12 us at 10 MHz: 119 whole periods from the first rising edge
    assert figures["points"] == 30000
    assert figures["rejected"] == 300
    assert figures["points_per_period"] == pytest.approx(30000 / 119, rel=1e-6)
    assert figures["iterations_per_period"] == pytest.approx(96000 / 119, rel=1e-6)
    assert figures["cpu_s"] == 120
    assert figures["cpu_s_per_us"] == pytest.approx(120 / 12, rel=1e-3)


@pytest.mark.parametrize("line", ["Accepted timepoints", "Rejected timepoints", "Transient iterations",
                                  "Transient analysis time"])
def test_a_log_without_one_of_its_figures_fails(tmp_path, line):
    _, columns = steady_wave(0.0, 0.004)
    closed_loop(tmp_path, "steady", columns)
    kept = [row for row in RUSAGE.splitlines() if not row.startswith(f"{line} =")]
    (tmp_path / "run.log").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match=line):
        post.steady(tmp_path)


def test_a_log_with_a_garbled_figure_fails(tmp_path):
    _, columns = steady_wave(0.0, 0.004)
    closed_loop(tmp_path, "steady", columns)
    (tmp_path / "run.log").write_text(RUSAGE.replace("Transient iterations = 96000", "Transient iterations = 96k"))
    with pytest.raises(MeasureError, match="not a number"):
        post.steady(tmp_path)


def test_a_missing_log_fails(tmp_path):
    _, columns = steady_wave(0.0, 0.004)
    closed_loop(tmp_path, "steady", columns)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="no such log"):
        post.steady(tmp_path)


# load step

STEP = 10e-6
DIP, DIP_PERIOD, DIP_TAU = 0.06, 4e-6, 1.5e-6


def load_step_wave(dip_first):
    time = np.arange(0, 20e-6, 1e-9)
    since = (time - STEP).clip(0)
    dip = DIP * np.sin(2 * np.pi * since / DIP_PERIOD) * np.exp(-since / DIP_TAU) * (time >= STEP)
    vout = 1.2 - (dip if dip_first else -dip)
    load = np.where(time < STEP, 0.05, 0.2)
    return {"time": time, "vout": vout, "ckr": clock(time), "iload": load}


@pytest.mark.parametrize("dip_first", [True, False])
def test_load_step_figures(tmp_path, dip_first):
    closed_loop(tmp_path, "load_step", load_step_wave(dip_first))
    figures = post.load_step(tmp_path)

    # lowest point where tan(2 pi s / DIP_PERIOD) = 2 pi DIP_TAU / DIP_PERIOD, in the first or second lobe
    angle = np.arctan(2 * np.pi * DIP_TAU / DIP_PERIOD) + (0 if dip_first else np.pi)
    lowest = angle * DIP_PERIOD / (2 * np.pi)
    undershoot = abs(DIP * np.sin(angle) * np.exp(-lowest / DIP_TAU))
    assert figures["undershoot_mv"] == pytest.approx(undershoot * 1e3, abs=0.01)

    # Only the first lobe leaves the 12 mV band. Period averages lag by half a period and are taken at
    # period ends, so the figure lies half to one and a half periods after the crossing.
    since = np.linspace(0, 8e-6, 800001)
    outside = np.abs(DIP * np.sin(2 * np.pi * since / DIP_PERIOD) * np.exp(-since / DIP_TAU)) > 0.012
    crossing = since[np.nonzero(outside)[0][-1]]
    assert figures["settle_us"] == pytest.approx((crossing + PERIOD) * 1e6, abs=0.06)

    # flat before the step, so quiet from the end of the first period
    assert figures["quiet_us"] == pytest.approx(0.1, abs=0.01)


def test_load_step_still_moving_at_the_end_fails(tmp_path):
    columns = load_step_wave(True)
    # a slow tail that is still 2 mV from its end over the last 2 us
    columns["vout"] = columns["vout"] - 0.002 * ((columns["time"] - 18e-6) / 2e-6).clip(0, 1)
    closed_loop(tmp_path, "load_step", columns)
    with pytest.raises(MeasureError, match="still moving at the end"):
        post.load_step(tmp_path)


# start-up

RAMP_START, RAMP = 1.5e-6, 10e-6
RUN = 15e-6
RELEASE = 0.45e-6


def pulses(time, edges):
    """A 1.2 V pulse of 20 ns at each edge."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += 1.2 * ((time >= edge) & (time < edge + 20e-9))
    return wave


def startup_wave(phases, later=0.3, stop_after=None):
    """Start-up on the bench's ramp, with the output on twice the reference and a delayed edge in every period.

    The reference ring is released at 0.45 us and runs from 0.5 us, and its output rises once before
    the release, at 0.2 us, as a held ring's output does while its supply comes up. The delayed edges
    take the given phases and then the later one, and with stop_after they stop after that many."""
    time = np.arange(0, RUN, 0.2e-9)
    vref = 0.6 * ((time - RAMP_START) / RAMP).clip(0, 1)
    reference = 0.5e-6 + np.arange(int((RUN - 0.6e-6) / PERIOD)) * PERIOD
    phase = np.full(len(reference), later)
    phase[:len(phases)] = phases
    feedback = (reference + phase * PERIOD)[:stop_after]
    ckr = pulses(time, [0.2e-6, *reference])
    ckd = pulses(time, feedback)
    rstr = 1.2 * (time < RELEASE)
    return {"time": time, "vout": 2 * vref, "vref": vref, "ckr": ckr, "ckd": ckd, "rstr": rstr}


@pytest.mark.parametrize("phases", [[0.1, -0.05, 0.3, 0.95, 0.5], [0.5, 0.95, 0.3, -0.05, 0.1]])
def test_startup_phase_extremes_in_either_order(tmp_path, phases):
    columns = startup_wave(phases)
    closed_loop(tmp_path, "startup", columns)
    figures = post.startup(tmp_path)
    assert figures["phase_min_cycles"] == pytest.approx(-0.05, abs=0.01)
    assert figures["phase_max_cycles"] == pytest.approx(0.95, abs=0.01)
    assert figures["first_duty_cycles"] == pytest.approx(phases[0], abs=0.01)
    # one phase for every reference period after the release
    assert figures["cycles"] == len(post.clock_edges(columns, "ckr")) - 2


def test_startup_settling_from_the_ramp(tmp_path):
    closed_loop(tmp_path, "startup", startup_wave([0.1, 0.2]))
    figures = post.startup(tmp_path)
    # 2 vref reaches 98% of 1.2 V at 9.8 us into the ramp
    assert figures["settle_us"] == pytest.approx(9.8, abs=0.05)
    assert figures["vout_final_v"] == pytest.approx(1.2, abs=1e-6)


def test_startup_settling_of_a_slow_tail(tmp_path):
    columns = startup_wave([0.1, 0.2])
    time = columns["time"]
    end = RAMP_START + RAMP
    columns["vout"] = columns["vout"] - 0.1 * np.exp(-(time - end).clip(0) / 1e-6) * (time >= end)
    closed_loop(tmp_path, "startup", columns)
    figures = post.startup(tmp_path)
    # 0.1 V exp(-t / 1 us) falls inside 24 mV after ln(0.1 / 0.024) us
    assert figures["settle_us"] == pytest.approx((RAMP + 1e-6 * np.log(0.1 / 0.024)) * 1e6, abs=0.01)


def test_startup_offset_inside_the_regulation_band(tmp_path):
    columns = startup_wave([0.1, 0.2])
    columns["vout"] = columns["vout"] + 0.010
    closed_loop(tmp_path, "startup", columns)
    figures = post.startup(tmp_path)
    # 2 vref + 10 mV enters 1.2 V - 24 mV when 2 vref is 1.166 V
    assert figures["settle_us"] == pytest.approx(1.166 / 1.2 * 10, abs=0.01)
    assert figures["vout_final_v"] == pytest.approx(1.21, abs=1e-6)


def test_a_flat_output_fails_startup(tmp_path):
    columns = startup_wave([0.1, 0.2])
    columns["vout"] = np.zeros_like(columns["time"])
    closed_loop(tmp_path, "startup", columns)
    with pytest.raises(MeasureError, match="from twice the reference"):
        post.startup(tmp_path)


@pytest.mark.parametrize("level", [0.9, 1.185, 1.215, 1.5])
def test_an_output_settling_at_a_wrong_level_fails_startup(tmp_path, level):
    columns = startup_wave([0.1, 0.2])
    columns["vout"] = np.minimum(columns["vout"], level) if level < 1.2 else columns["vout"] / 1.2 * level
    closed_loop(tmp_path, "startup", columns)
    with pytest.raises(MeasureError, match="from twice the reference"):
        post.startup(tmp_path)


def test_startup_need_not_be_quiet_at_the_end(tmp_path):
    columns = startup_wave([0.1, 0.2])
    time = columns["time"]
    columns["vout"] = columns["vout"] + 0.015 * np.sin(2 * np.pi * time / 4e-6) * (time > 12e-6)
    closed_loop(tmp_path, "startup", columns)
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(9.8, abs=0.05)


def test_startup_leaving_the_band_at_the_end_fails(tmp_path):
    columns = startup_wave([0.1, 0.2])
    columns["vout"] = columns["vout"] + 0.03 * (columns["time"] > RUN - 0.1e-6)
    closed_loop(tmp_path, "startup", columns)
    with pytest.raises(MeasureError, match="still outside"):
        post.startup(tmp_path)


def test_startup_needs_the_whole_ramp(tmp_path):
    columns = startup_wave([0.1, 0.2])
    columns["vref"] = 0.6 * ((columns["time"] - RAMP_START) / 20e-6).clip(0, 1)
    columns["vout"] = 2 * columns["vref"]
    closed_loop(tmp_path, "startup", columns)
    with pytest.raises(MeasureError, match="before the reference ramp"):
        post.startup(tmp_path)


def bump(time, at, height, width=0.3e-6):
    return height * np.exp(-(((time - at) / width) ** 2))


@pytest.mark.parametrize("heights", [(0.35, 0.2), (0.2, 0.35)])
def test_startup_excursion_above_the_ramp(tmp_path, heights):
    columns = startup_wave([0.1, 0.2])
    time = columns["time"]
    # a larger bump before the release is not counted
    columns["vout"] = (columns["vout"] + bump(time, 0.2e-6, 0.5, 0.1e-6) + bump(time, 3e-6, heights[0])
                       + bump(time, 6e-6, heights[1]))
    closed_loop(tmp_path, "startup", columns)
    assert post.startup(tmp_path)["vout_excursion_mv"] == pytest.approx(350, abs=0.01)


def test_startup_excursion_of_an_output_on_the_ramp(tmp_path):
    closed_loop(tmp_path, "startup", startup_wave([0.1, 0.2]))
    assert post.startup(tmp_path)["vout_excursion_mv"] == pytest.approx(0, abs=1e-6)


def test_a_feedback_ring_that_stops_after_two_periods_fails_phase_high(tmp_path):
    columns = startup_wave([0.1, 0.2], stop_after=2)
    closed_loop(tmp_path, "startup", columns)
    figures = post.startup(tmp_path)
    assert figures["phase_min_cycles"] == pytest.approx(0.1, abs=0.01)
    # the third period's edge has not come by the end of the run
    third = 0.5e-6 + 2 * PERIOD
    assert figures["phase_max_cycles"] == pytest.approx((columns["time"][-1] - third) / PERIOD, rel=1e-3)
    assert figures["phase_max_cycles"] > 1


def test_startup_without_a_release_fails(tmp_path):
    columns = startup_wave([0.1, 0.2])
    columns["rstr"] = np.full_like(columns["time"], 1.2)
    closed_loop(tmp_path, "startup", columns)
    with pytest.raises(MeasureError, match="rstr does not switch"):
        post.startup(tmp_path)


def test_startup_iterations_per_period(tmp_path):
    columns = startup_wave([0.1, 0.2])
    closed_loop(tmp_path, "startup", columns)
    periods = len(post.clock_edges(columns, "ckr")) - 1
    assert post.startup(tmp_path)["iterations_per_period"] == pytest.approx(96000 / periods)


def test_post_exits_non_zero_on_a_missing_file(tmp_path, capsys):
    assert post.main(["post", "steady", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


# phases of own runs

@pytest.mark.parametrize("phases", [[0.1, 0.6, 1.2, 0.5], [0.5, 1.2, 0.6, 0.1]])
def test_phases_of_a_disturbed_loop_in_either_order(tmp_path, phases):
    columns = startup_wave(phases, later=0.4)
    columns["vout"] = np.linspace(1.2, 1.25, len(columns["time"]))
    closed_loop(tmp_path, "phases", {name: columns[name] for name in ("time", "vout", "ckr", "ckd", "rstr")})
    figures = post.phases(tmp_path)
    assert figures["phase_max_cycles"] == pytest.approx(1.2, abs=0.01)
    assert figures["phase_min_cycles"] == pytest.approx(0.1, abs=0.01)
    assert figures["vout_max_v"] == pytest.approx(1.25)
    assert figures["vout_min_v"] == pytest.approx(1.2)
    assert figures["iterations_per_period"] > 0


def test_phases_start_again_after_a_reset(tmp_path):
    """Released at 0.45 us, reset from 10 to 11 us, and one delayed edge left in the lines just after the reset."""
    time = np.arange(0, 30e-6, 0.2e-9)
    first = 0.5e-6 + np.arange(95) * PERIOD
    second = 11.05e-6 + np.arange(185) * PERIOD
    reference = np.concatenate((first, second))
    feedback = np.concatenate((first + 0.3 * PERIOD, [10.02e-6], second + 0.4 * PERIOD))
    ckr, ckd = pulses(time, reference), pulses(time, feedback)
    rstr = 1.2 * ((time < 0.45e-6) | ((time >= 10e-6) & (time < 11e-6)))
    closed_loop(tmp_path, "phases", {"time": time, "vout": np.full_like(time, 1.2), "ckr": ckr, "ckd": ckd, "rstr": rstr})
    figures = post.phases(tmp_path)
    assert figures["phase_min_cycles"] == pytest.approx(0.3, abs=0.01)
    assert figures["phase_max_cycles"] == pytest.approx(0.4, abs=0.01)
    assert figures["first_duty_cycles"] == pytest.approx(0.3, abs=0.01)
    assert figures["cycles"] == 94 + 184


def test_a_feedback_edge_lost_before_a_reset_shows_beyond_one_cycle(tmp_path):
    time = np.arange(0, 20e-6, 0.2e-9)
    first = 0.5e-6 + np.arange(95) * PERIOD
    second = 11.05e-6 + np.arange(85) * PERIOD
    reference = np.concatenate((first, second))
    feedback = np.concatenate((first[:90] + 0.3 * PERIOD, second + 0.4 * PERIOD))
    ckr, ckd = pulses(time, reference), pulses(time, feedback)
    rstr = 1.2 * ((time < 0.45e-6) | ((time >= 10e-6) & (time < 11e-6)))
    closed_loop(tmp_path, "phases", {"time": time, "vout": np.full_like(time, 1.2), "ckr": ckr, "ckd": ckd, "rstr": rstr})
    figures = post.phases(tmp_path)
    # the 91st period's edge has not come by the reset at 10 us
    assert figures["phase_max_cycles"] == pytest.approx((10e-6 - first[90]) / PERIOD, rel=1e-3)


@pytest.mark.parametrize("name", ["steady", "load_step", "startup"])
def test_a_run_that_stopped_early_fails(tmp_path, name):
    columns = {"steady": lambda: steady_wave(0.0, 0.004)[1], "load_step": lambda: load_step_wave(True),
               "startup": lambda: startup_wave([0.1, 0.2])}[name]()
    closed_loop(tmp_path, name, columns, stop=columns["time"][-1] * 1.5)
    with pytest.raises(MeasureError, match="stopped at"):
        getattr(post, name)(tmp_path)


def test_phases_give_the_first_duty_of_each_restart(tmp_path):
    time = np.arange(0, 12e-6, 0.2e-9)
    first = 0.5e-6 + np.arange(40) * PERIOD
    second = 6.0e-6 + np.arange(50) * PERIOD
    feedback = np.concatenate((first + 0.1 * PERIOD, second + np.where(np.arange(50) == 0, 0.07, 0.3) * PERIOD))
    rstr = 1.2 * ((time < 0.45e-6) | ((time > 5.0e-6) & (time < 5.95e-6)))
    columns = {"time": time, "vout": np.full_like(time, 1.2), "ckr": pulses(time, [*first, *second]),
               "ckd": pulses(time, feedback), "rstr": rstr}
    closed_loop(tmp_path, "phases", columns)
    figures = post.phases(tmp_path)
    assert figures["first_duty_cycles"] == pytest.approx(0.1, abs=0.01)
    assert figures["restart1_first_duty_cycles"] == pytest.approx(0.07, abs=0.01)
    assert "restart2_first_duty_cycles" not in figures
