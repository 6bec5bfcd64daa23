"""Loop figures from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


def checked(time, value, least=2):
    """time and value as float arrays, after the checks that every measure needs."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < least:
        raise MeasureError(f"a waveform needs at least {least} points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which value passes level, rising or falling, by linear interpolation."""
    time, value = checked(time, value)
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


def divided_cycles(vco_edges, fb_edges):
    """VCO cycles in each fb period, read from the VCO's phase, which holds across a change of frequency.

    The VCO's phase is its edge count, linear between edges, so a period that spans a band
    step still counts whole cycles. Every fb edge must lie between two VCO edges.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if vco_edges.ndim != 1 or fb_edges.ndim != 1 or vco_edges.size < 2:
        raise MeasureError("the count needs at least two VCO edges and a list of fb edges")
    if not (np.all(np.isfinite(vco_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasureError("an edge time is not a number")
    if np.any(np.diff(vco_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("edge times must rise strictly")
    if fb_edges.size and (fb_edges[0] < vco_edges[0] or fb_edges[-1] > vco_edges[-1]):
        raise MeasureError("an fb edge lies outside the VCO's edges")
    phase = np.interp(fb_edges, vco_edges, np.arange(vco_edges.size, dtype=float))
    return np.diff(phase)


def divider_miscounts(vco_edges, fb_edges, release, ratio, tolerance=0.25, steps=(), step_tolerance=0.5, delay=0.0):
    """fb periods that are not ratio VCO cycles, and the periods that never came, after release.

    The first fb edge must come within two periods of the release. After it, the VCO's
    cycles up to its last edge give the number of periods that a right divider would have
    closed, and each one missing counts as a miscount, so a stopped divider counts too.
    A period that holds one of the times in steps, where the VCO's frequency jumps, is
    judged by step_tolerance: the divider's delay, fixed in seconds, then spans another
    number of cycles at each end, while a slipped cycle still moves the count by more
    than half a cycle. Each period reaches back by delay for this, because the VCO edge
    that ends a period comes that much before its fb edge. Returns (miscounts, cycles of
    each period).
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if vco_edges.size < 2 or not vco_edges[0] <= release < vco_edges[-1]:
        raise MeasureError("the release must lie within the VCO's edges")
    fb_edges = fb_edges[(fb_edges > release) & (fb_edges <= vco_edges[-1])]
    phase = lambda moment: float(np.interp(moment, vco_edges, np.arange(vco_edges.size, dtype=float)))
    if fb_edges.size == 0:
        return int((phase(vco_edges[-1]) - phase(release)) // ratio), np.array([])
    late = int(phase(fb_edges[0]) - phase(release) > 2 * ratio)
    cycles = divided_cycles(vco_edges, fb_edges)
    spanning = np.zeros(cycles.size, dtype=bool)
    for moment in steps:
        spanning |= (fb_edges[:-1] - delay < moment) & (fb_edges[1:] >= moment)
    wrong = int(np.sum(np.abs(cycles - ratio) > np.where(spanning, step_tolerance, tolerance)))
    expected = int((phase(vco_edges[-1]) - phase(fb_edges[0])) // ratio)
    return late + wrong + max(0, expected - cycles.size), cycles


def charge_per_cycle(time, current, edges):
    """The integral of current over each interval between successive edges."""
    time, current = checked(time, current)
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
    time, current = checked(time, current)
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


def step_error(errors, model, offset=0.0, step=None):
    """Largest difference between a measured phase-step response and the model's, in % of the step.

    errors are the measured phase errors at successive reference edges from the step on,
    offset the loop's settled error (removed before the comparison), and model the model's
    error at the same edges for a step of errors[0] - offset, or of step where the first
    edge is not the step's own. Returns the percentage and the index of the edge where it falls.
    """
    errors = np.asarray(errors, dtype=float)
    model = np.asarray(model, dtype=float)
    if errors.ndim != 1 or errors.shape != model.shape or errors.size < 2:
        raise MeasureError("the step comparison needs two or more measured and model errors, one for one")
    step = errors[0] - offset if step is None else step
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(model)) or not np.isfinite(offset) or not np.isfinite(step):
        raise MeasureError("the step comparison holds a value that is not a number")
    if step == 0:
        raise MeasureError("the measured response starts at its settled error, so there is no step")
    differences = np.abs(errors - offset - model) / abs(step)
    worst = int(np.argmax(differences))
    return float(100 * differences[worst]), worst


def window_margin(values, low, high):
    """Smallest distance from values to the edges of [low, high]; negative when outside."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("the window check needs finite values")
    if not low < high:
        raise MeasureError("the window's low edge must lie below its high edge")
    return float(min(np.min(values) - low, high - np.max(values)))


def pump_gain(errors, charges, offset=0.0):
    """Pump current that the loop sees: least-squares charge per second of phase error from the settled error.

    The sign is dropped, since the VCO gain's sign decides which way the charge must go.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise MeasureError("the pump gain needs two or more cycles, each with one phase error and one charge")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)) or not np.isfinite(offset):
        raise MeasureError("the pump gain's input holds a value that is not a number")
    moved = errors - offset
    if not np.any(moved):
        raise MeasureError("every cycle sits at the settled error, so the pump gain is unknown")
    return float(abs(np.sum(moved * charges) / np.sum(moved ** 2)))
