"""Loop figures from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which value passes level, rising or falling, by linear interpolation."""
    time, value = _checked(time, value)
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, end = value[index], value[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges, period):
    """For each ref edge, fb's nearest edge minus the ref edge (positive: fb late).

    Ref edges without an fb edge within half a period are left out, so a dead
    divider gives an empty result rather than made-up errors.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("the reference period must be positive")
    times, errors = [], []
    if fb_edges.size == 0:
        return np.array(times), np.array(errors)
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def lock_error(errors, cycles=16):
    """Largest deviation of the phase error from its mean over the last cycles, and that mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"lock needs {cycles} phase errors, the run gave {errors.size}")
    last = errors[-cycles:]
    mean = float(np.mean(last))
    return float(np.max(np.abs(last - mean))), mean


def count_errors(vco_edges, fb_edges, ratio, cycles):
    """Of the last cycles fb periods, those that do not span exactly ratio VCO periods.

    Each fb period is divided by the median VCO period inside it and rounded. Counting
    edges between fb edges would miscount whenever the divider's latency puts a VCO
    edge within a step of an fb edge.
    """
    vco_edges = np.sort(np.asarray(vco_edges, dtype=float))
    fb_edges = np.sort(np.asarray(fb_edges, dtype=float))
    if fb_edges.size < cycles + 1:
        raise MeasureError(f"counting {cycles} divider periods needs {cycles + 1} fb edges, the run gave {fb_edges.size}")
    starts, ends = fb_edges[-cycles - 1:-1], fb_edges[-cycles:]
    counts = []
    for start, end in zip(starts, ends):
        inside = vco_edges[(vco_edges >= start) & (vco_edges <= end)]
        if inside.size < 3:
            raise MeasureError(f"the VCO waveform has {inside.size} edges in the divider period from {start:.4e} s")
        counts.append(int(round((end - start) / np.median(np.diff(inside)))))
    counts = np.array(counts)
    return int(np.sum(counts != ratio)), counts


def charge_per_cycle(time, current, edges):
    """The integral of current over each interval between successive edges."""
    time, current = _checked(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("charge per cycle needs at least two edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the edges lie outside the waveform")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    at_edges = np.interp(edges, time, cumulative)
    return np.diff(at_edges)


def wrong_corrections(errors, charges, gain_sign):
    """Cycles whose pump charge does not push the phase error towards zero.

    errors[k] is the phase error (fb minus ref) that starts cycle k, and charges[k]
    the charge into the filter during that cycle. A late fb needs a faster VCO, so
    the right charge has the sign of error times the sign of the VCO gain.
    Cycles whose error and charge are both exactly zero count as right.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("each cycle needs one phase error and one charge")
    if gain_sign not in (-1, 1):
        raise MeasureError("the VCO gain sign must be +1 or -1")
    wanted = np.sign(errors) * gain_sign
    return int(np.sum(np.sign(charges) != wanted))


def average_power(time, current, volts, start, stop):
    """Mean supply power over [start, stop], from the current drawn from the supply."""
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_current = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    charge = np.sum(np.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2)
    return float(volts * charge / (stop - start))


def frequency(time, value, level, skip=2):
    """Mean frequency from rising crossings, dropping the first skip edges."""
    edges = crossings(time, value, level)
    if edges.size < skip + 3:
        raise MeasureError(f"frequency needs {skip + 3} rising edges, the waveform has {edges.size}")
    edges = edges[skip:]
    return float((edges.size - 1) / (edges[-1] - edges[0]))
