"""Phase-domain model of the charge-pump loop: type II, fourth order, with the PFD's sampling."""

import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy import linalg, optimize


class ModelError(ValueError):
    """The loop parameters or a model input are not usable."""


@dataclass
class LoopParameters:
    icp: float
    kvco: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    c_vctrl: float = 0.0
    ratio: int = 32
    f_ref: float = 125e6
    # Half a reference period: the impulse-sampled pump seen as a continuous loop
    pfd_delay: float = 4e-9
    # varactor whose gate is coupled to the tank and biased through a resistor (none by default)
    c_varactor: float = 0.0
    c_coupling: float = 0.0
    r_varactor_bias: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ModelError(f"{field.name} must be a number, not {value!r}")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} is {value}")
        positive = ("icp", "kvco", "r1", "c1", "c2", "r3", "ratio", "f_ref")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("c3", "c_vctrl", "pfd_delay", "c_varactor", "c_coupling", "r_varactor_bias"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")
        if self.c3 + self.c_vctrl <= 0:
            raise ModelError("the vctrl node needs some capacitance (c3 + c_vctrl)")
        if self.c_varactor > 0 and (self.c_coupling <= 0 or self.r_varactor_bias <= 0):
            raise ModelError("a varactor needs its coupling capacitance and bias resistance")

    @property
    def c_vctrl_total(self):
        return self.c3 + self.c_vctrl

    @property
    def f_vco(self):
        return self.ratio * self.f_ref


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("frequencies must be finite and positive")
    return f


def _nodes(p):
    """Capacitance and conductance matrices of the filter's nodes: C1, pump node, vctrl and the varactor gate."""
    count = 4 if p.c_varactor > 0 else 3
    capacitance = np.zeros((count, count))
    conductance = np.zeros((count, count))
    capacitance[0, 0], capacitance[1, 1], capacitance[2, 2] = p.c1, p.c2, p.c_vctrl_total
    for first, second, resistance in ((0, 1, p.r1), (1, 2, p.r3)):
        conductance[first, first] += 1 / resistance
        conductance[second, second] += 1 / resistance
        conductance[first, second] -= 1 / resistance
        conductance[second, first] -= 1 / resistance
    if count == 4:
        capacitance[2, 2] += p.c_varactor
        capacitance[3, 3] = p.c_varactor + p.c_coupling
        capacitance[2, 3] = capacitance[3, 2] = -p.c_varactor
        conductance[3, 3] = 1 / p.r_varactor_bias
    return capacitance, conductance


def filter_state_space(p):
    """State space (A, B, C, D) of the filter from pump current [A] to vctrl [V].

    States are the voltages on C1, on the pump node (C2), on vctrl (C3 with c_vctrl) and,
    with a varactor, on the varactor's gate.
    """
    capacitance, conductance = _nodes(p)
    inverse = np.linalg.inv(capacitance)
    a = -inverse @ conductance
    b = inverse[:, [1]]
    c = np.zeros((1, a.shape[0]))
    c[0, 2] = 1.0
    d = np.array([[0.0]])
    return a, b, c, d


def tuning_output(p):
    """Row that reads the voltage across the varactor (vctrl less its gate) from the filter's states."""
    row = np.zeros(4 if p.c_varactor > 0 else 3)
    row[2] = 1.0
    if p.c_varactor > 0:
        row[3] = -1.0
    return row


def resistor_inputs(p):
    """Input columns for a noise voltage in series with R1 and with R3, into the filter's states."""
    inverse = np.linalg.inv(_nodes(p)[0])
    columns = {}
    for name, (first, second), resistance in (("r1", (0, 1), p.r1), ("r3", (1, 2), p.r3)):
        injection = np.zeros(inverse.shape[0])
        injection[first], injection[second] = 1 / resistance, -1 / resistance
        columns[name] = inverse @ injection
    return columns


def _response(a, b, c, f):
    s = 2j * np.pi * f
    identity = np.eye(a.shape[0])
    return np.array([(c @ np.linalg.solve(value * identity - a, b)).item() for value in s])


def impedance(p, f):
    """vctrl over pump current [ohm] at frequencies f [Hz]."""
    a, b, c, _ = filter_state_space(p)
    return _response(a, b.ravel(), c.ravel(), _frequencies(f))


def tuning_impedance(p, f):
    """Voltage across the varactor over pump current [ohm]; equal to impedance() without a varactor."""
    a, b, _, _ = filter_state_space(p)
    return _response(a, b.ravel(), tuning_output(p), _frequencies(f))


def resistor_transfer(p, f, name):
    """Voltage across the varactor over a noise voltage in series with resistor name ('r1' or 'r3'), loop open."""
    a, _, _, _ = filter_state_space(p)
    inputs = resistor_inputs(p)
    if name not in inputs:
        raise ModelError(f"no resistor {name!r} in the filter")
    return _response(a, inputs[name], tuning_output(p), _frequencies(f))


def open_loop(p, f):
    """Loop gain G at f [Hz]: pump Icp/2pi, filter, VCO 2pi Kvco/s, divider 1/N, PFD delay."""
    f = _frequencies(f)
    s = 2j * np.pi * f
    return p.icp * p.kvco * tuning_impedance(p, f) / (p.ratio * s) * np.exp(-s * p.pfd_delay)


def closed_loop(p, f):
    """Reference phase to divided output phase, G / (1 + G); times N for the VCO's phase."""
    g = open_loop(p, f)
    return g / (1 + g)


def error_transfer(p, f):
    """VCO phase noise to output, 1 / (1 + G)."""
    return 1 / (1 + open_loop(p, f))


def crossover_hz(p):
    """Frequency where |G| falls through one."""
    def excess(log_f):
        return np.log(np.abs(open_loop(p, [10 ** log_f]))[0])

    low, high = 1.0, math.log10(p.f_ref)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("the loop gain does not cross unity between 10 Hz and the reference frequency")
    return 10 ** optimize.brentq(excess, low, high, xtol=1e-10)


def phase_margin_deg(p):
    """180 degrees plus the phase of G at the unity crossover, delay included."""
    crossover = crossover_hz(p)
    # the filter's transfer impedance lags by 0 to 270 degrees, so undo np.angle's wrap
    filter_phase = math.degrees(np.angle(tuning_impedance(p, [crossover])[0]))
    if filter_phase > 0:
        filter_phase -= 360.0
    return 90.0 + filter_phase - math.degrees(2 * math.pi * crossover * p.pfd_delay)


def bandwidth_hz(p):
    """Highest frequency at which |G / (1 + G)| falls through 1/sqrt(2) (-3 dB)."""
    grid = np.logspace(2, math.log10(p.f_ref / 2), 1000)
    magnitude = np.abs(closed_loop(p, grid))
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ModelError("the closed loop has no -3 dB point below half the reference frequency")
    last = above[-1]

    def excess(log_f):
        return np.abs(closed_loop(p, [10 ** log_f]))[0] - 1 / math.sqrt(2)

    return 10 ** optimize.brentq(excess, math.log10(grid[last]), math.log10(grid[last + 1]), xtol=1e-12)


def sampled_loop(p):
    """State matrix, pump kick and one-period hop of the loop between reference edges.

    The states are the filter voltages, then the fb advance in seconds.
    """
    a_filter, b_filter, _, _ = filter_state_space(p)
    size = a_filter.shape[0]
    a = np.zeros((size + 1, size + 1))
    a[:size, :size] = a_filter
    a[size, :size] = p.kvco / p.f_vco * tuning_output(p)
    kick = np.append(b_filter.ravel(), 0.0)
    return a, kick, linalg.expm(a / p.f_ref)


def drift_response(p, step_s, drift):
    """The phase error at successive reference edges after a step, with an oscillator drift added to fb.

    drift[k] is the phase error (fb late positive) that the oscillator alone would have
    reached by edge k with the pump idle. The loop is linear, so that drift adds to fb and
    the pump acts on the sum. With no drift this is step_response at the edges.
    """
    drift = np.asarray(drift, dtype=float)
    if drift.ndim != 1 or drift.size == 0 or not np.all(np.isfinite(drift)):
        raise ModelError("the drift must be a non-empty array of finite phase errors")
    _, kick, hop = sampled_loop(p)
    state = np.zeros(kick.size)
    errors = np.zeros(drift.size)
    for edge, extra in enumerate(drift):
        errors[edge] = -state[-1] - step_s + extra
        state = hop @ (state + kick * p.icp * errors[edge])
    return errors


def step_response(p, t, step_s):
    """PFD phase error (fb edge minus ref edge, seconds) at times t after a reference phase step.

    The loop is in lock at zero error before t = 0. From t = 0 every reference edge comes
    step_s later, so the error starts at -step_s and the loop pulls it back to zero. Reference
    edges fall at t = k / f_ref (k = 0, 1, ...); at each one the pump delivers Icp times that
    edge's error as an impulse of charge into the pump node, and between edges the filter and
    the VCO run freely. This is the sampled loop itself, which pfd_delay stands for in the
    frequency domain. The value at time t is the error that a reference edge at t would see.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise ModelError("t must be a non-empty, finite, increasing array of times")
    if not isinstance(step_s, (int, float, np.floating)) or not math.isfinite(step_s):
        raise ModelError(f"step_s must be a finite number, not {step_s!r}")

    a, kick, hop = sampled_loop(p)
    size = a.shape[0] - 1
    period = 1 / p.f_ref

    error = np.zeros_like(t)
    edges = int(math.floor(t[-1] / period)) + 1 if t[-1] >= 0 else 0
    state = np.zeros(size + 1)
    index = np.searchsorted(t, 0.0)
    for k in range(edges):
        edge = k * period
        state = state + kick * p.icp * (-state[-1] - step_s)
        stop = np.searchsorted(t, edge + period) if k < edges - 1 else t.size
        if stop > index:
            hops = linalg.expm(a[None, :, :] * (t[index:stop] - edge)[:, None, None])
            error[index:stop] = -(hops @ state)[:, -1] - step_s
        index = stop
        state = hop @ state
    return error


def gain_scale_for_bandwidth(p, bandwidth):
    """Factor on Icp (or Kvco) that puts the closed-loop bandwidth at bandwidth [Hz]."""
    if not isinstance(bandwidth, (int, float)) or not math.isfinite(bandwidth) or bandwidth <= 0:
        raise ModelError(f"bandwidth must be a positive number, not {bandwidth!r}")

    def excess(log_scale):
        return math.log(bandwidth_hz(replace(p, icp=p.icp * math.exp(log_scale))) / bandwidth)

    try:
        return math.exp(optimize.brentq(excess, math.log(0.05), math.log(20.0), xtol=1e-9))
    except ValueError:
        raise ModelError(f"no pump current between 0.05 and 20 times {p.icp:.3e} A gives {bandwidth:.3e} Hz") from None
