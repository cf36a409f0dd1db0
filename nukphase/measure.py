"""Waveform measurements that the bench decks cannot express: edge pairing, cycle averages, settling."""

import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# labels of `rusage all` in ngspice 45
RUSAGE_LABELS = (
    ("accepted", "Accepted timepoints"),
    ("rejected", "Rejected timepoints"),
    ("iterations", "Transient iterations"),
    ("cpu_s", "Transient analysis time"),
    ("total_s", "Total analysis time (seconds)"),
)


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {"time": data[:, 0]}
    for column in columns:
        key = column.lower()
        if key not in names:
            raise MeasureError(f"{path}: no column {column} (found {', '.join(names[1:])})")
        table[column] = data[:, names.index(key)]
    return table


def read_rusage(path):
    """Time points, Newton iterations and CPU seconds from an ngspice log that ends with `rusage all`."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    figures = {}
    for key, label in RUSAGE_LABELS:
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path}: expected one line '{label} = ...', found {len(found)}")
        try:
            figures[key] = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: not a number: {label} = {found[0]}") from None
    return figures


def reached_end(table):
    """Checks that a transient ran to the stop time that the deck wrote into its stop column."""
    stop = table["stop"][0]
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {table['time'][-1] * 1e6:.4g} us of {stop * 1e6:.4g} us")


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses the level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_phases(reference, feedback, end, release=None):
    """Phase in cycles of every reference period, paired by count from the first reference edge.

    Period k runs from reference edge k to edge k + 1, and the k-th feedback edge at or after the first
    reference edge is its feedback edge. A slip shows as a phase below 0 or above 1. Edges after end, where
    the known waveform stops, are not counted. A period whose feedback edge has not come by then has a phase
    of at least (end - reference edge) / period, which is above 1, and that bound is what it gets.

    With a release time, reference edges before it are not counted: a held ring can move its output once
    while its supply comes up, and that is not an edge of the running ring."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    reference = reference[reference <= end]
    if release is not None:
        reference = reference[reference > release]
    if len(reference) < 2:
        raise MeasureError("fewer than two reference edges")
    feedback = feedback[(feedback >= reference[0]) & (feedback <= end)]
    starts, period = reference[:-1], np.diff(reference)
    count = min(len(starts), len(feedback))
    arrival = np.concatenate((feedback[:count], np.full(len(starts) - count, end)))
    return (arrival - starts) / period, starts


def mean_over(time, value, start, stop):
    """Time average of the waveform from start to stop, by the trapezoid rule on the samples and their ends."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def cycle_averages(time, value, edges):
    """Average of the waveform over each period between consecutive edges, placed at the period's end."""
    edges = np.asarray(edges, float)
    edges = edges[(edges >= time[0]) & (edges <= time[-1])]
    if len(edges) < 2:
        raise MeasureError("fewer than two edges inside the run")
    averages = [mean_over(time, value, a, b) for a, b in zip(edges[:-1], edges[1:])]
    return edges[1:], np.array(averages)


def peak_to_peak(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    return float(value[inside].max() - value[inside].min())


def settle_time(time, value, final, tolerance, start):
    """Time after start from which the waveform stays within tolerance of final, to the end of the run.

    Raises when the waveform is outside the band at the end, since it then never settled."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    after = time >= start
    t, v = time[after], value[after]
    if len(t) == 0:
        raise MeasureError(f"no samples after {start:g} s")
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"still outside {final:g} +- {tolerance:g} at the end of the run")
    return float(t[last + 1] - start)


def quiet_start(time, value, window, drift):
    """First time from which the waveform moves less than drift within the following window.

    The waveform is normally a series of cycle averages. Raises when no such window exists."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    for first in range(len(time)):
        inside = (time >= time[first]) & (time <= time[first] + window)
        if time[first] + window > time[-1]:
            break
        if value[inside].max() - value[inside].min() < drift:
            return float(time[first])
    raise MeasureError(f"never within {drift:g} over {window:g} s")


def quiet_at_end(time, value, window, drift):
    """Checks that the waveform moves less than drift over the last window of the run, and returns how much it moves.

    The waveform is normally a series of cycle averages. A run that ends while the output still moves cannot
    show that it stays settled, so it raises."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or time[-1] - time[0] < window:
        raise MeasureError(f"the waveform is shorter than the {window:g} s window")
    tail = value[time >= time[-1] - window]
    moved = float(tail.max() - tail.min())
    if moved >= drift:
        raise MeasureError(f"still moving at the end: {moved:.3g} over the last {window:g} s, against {drift:g}")
    return moved

