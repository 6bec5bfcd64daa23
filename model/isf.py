"""Impulse sensitivity from charge kicks, and the oscillator's phase noise from it."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class IsfError(ValueError):
    """Kick or noise data that cannot give a sensitivity."""


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise IsfError(f"{name} must be a non-empty list of finite times")
    if np.any(np.diff(values) <= 0):
        raise IsfError(f"{name} must rise strictly")
    return values


def kick_phase_shifts(reference, kicked, kicks, relax_fraction=0.5):
    """Phase (of the kick, in radians from the reference's rising crossing) and phase shift of each kick.

    reference and kicked are the rising zero crossings of a tank in the unkicked and the
    kicked run, which start from the same state; either may be a list with one array per
    tank, and then the shift is the mean over the tanks, so that the slow relative mode
    between coupled tanks drops out. kicks are the kicks' centre times. The shift is the
    phase advance (rad) that the kick left once the amplitude relaxed: the mean over the
    last relax_fraction of the gap to the next kick, less the same mean before the kick.
    The kick's phase is read on the first tank.
    """
    if isinstance(reference, (list, tuple)) != isinstance(kicked, (list, tuple)):
        raise IsfError("give the reference and kicked crossings in the same form")
    if not isinstance(reference, (list, tuple)):
        reference, kicked = [reference], [kicked]
    if len(reference) != len(kicked) or not reference:
        raise IsfError("every tank needs a reference and a kicked set of crossings")
    kicks = _times(kicks, "kick times")
    if not 0 < relax_fraction < 1:
        raise IsfError("relax_fraction must lie between 0 and 1")

    series = []
    for tank_reference, tank_kicked in zip(reference, kicked):
        tank_reference = _times(tank_reference, "reference crossings")
        tank_kicked = _times(tank_kicked, "kicked crossings")
        count = min(tank_reference.size, tank_kicked.size)
        tank_reference, tank_kicked = tank_reference[:count], tank_kicked[:count]
        if count < 8:
            raise IsfError(f"{count} crossings are too few")
        period = np.diff(tank_reference)
        if np.any(np.abs(tank_reference - tank_kicked) > 0.25 * np.median(period)):
            raise IsfError("the kicked run's crossings do not pair with the reference's; a kick slipped the phase or broke the run")
        if kicks[0] <= tank_reference[1] or kicks[-1] >= tank_reference[-2]:
            raise IsfError("every kick must fall inside the reference crossings, with one cycle to spare")
        series.append((tank_reference[1:], 2 * np.pi * (tank_reference[1:] - tank_kicked[1:]) / period))
    first = _times(reference[0], "reference crossings")
    ends = np.append(kicks, min(times[-1] for times, _ in series))
    starts = np.insert(kicks, 0, max(times[0] for times, _ in series))

    def settled(start, stop):
        begin = stop - relax_fraction * (stop - start)
        means = []
        for times, advance in series:
            inside = (times > begin) & (times < stop)
            if not np.any(inside):
                raise IsfError(f"no crossing between {begin:.4e} and {stop:.4e} s; the kicks are too close")
            means.append(np.mean(advance[inside]))
        return float(np.mean(means))

    levels = np.array([settled(start, stop) for start, stop in zip(starts, ends)])
    shifts = np.diff(levels)

    before = np.searchsorted(first, kicks) - 1
    phases = 2 * np.pi * (kicks - first[before]) / (first[before + 1] - first[before])
    return phases, shifts


def fourier_resample(phases, values, targets, harmonics=None):
    """Least-squares Fourier series through (phase, value), read at target phases (radians)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or not np.all(np.isfinite(values)) or not np.all(np.isfinite(phases)):
        raise IsfError("phases and values must be equal, finite lists")
    if harmonics is None:
        harmonics = (phases.size - 1) // 2
    if phases.size < 2 * harmonics + 1:
        raise IsfError(f"{phases.size} points cannot fit {harmonics} harmonics")

    def basis(angle):
        columns = [np.ones_like(angle)]
        for n in range(1, harmonics + 1):
            columns += [np.cos(n * angle), np.sin(n * angle)]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    return basis(targets) @ coefficients


def noise_split(frequencies, spectrum, white_at):
    """White level (A^2/Hz at white_at) and flicker coefficient K (A^2, PSD = K / f) of a spectrum.

    The flicker coefficient comes from the lowest frequency's excess over the white level.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequencies.shape != spectrum.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise IsfError("the noise spectrum needs rising frequencies with one value each")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise IsfError("the noise spectrum holds a negative or missing value")
    if not frequencies[0] < white_at <= frequencies[-1]:
        raise IsfError("the white level must be read inside the spectrum")
    white = float(np.exp(np.interp(np.log(white_at), np.log(frequencies), np.log(np.maximum(spectrum, 1e-60)))))
    flicker = max(float(spectrum[0]) - white, 0.0) * frequencies[0]
    return white, flicker


def oscillator_phase_psd(offsets, sensitivities, whites, flickers):
    """Single-sided phase PSD (rad^2/Hz) of the free-running oscillator at offsets (Hz).

    For every tank node, sensitivities[node] is the phase shift per charge (rad/C) at the
    bias points of the cycle, whites[node] the white current PSD into that node (A^2/Hz)
    and flickers[node] its flicker coefficient (A^2) at the same points. The noise is
    cyclostationary: white noise enters through the mean of h^2 S, flicker through the
    square of the mean of h sqrt(K) (the ISF's mean). Nodes count as uncorrelated.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or np.any(offsets <= 0) or not np.all(np.isfinite(offsets)):
        raise IsfError("offsets must be positive")
    if not sensitivities or set(sensitivities) != set(whites) or set(whites) != set(flickers):
        raise IsfError("every node needs a sensitivity, a white level and a flicker coefficient")
    white_sum, flicker_sum = 0.0, 0.0
    for node, h in sensitivities.items():
        h = np.asarray(h, dtype=float)
        white, flicker = np.asarray(whites[node], dtype=float), np.asarray(flickers[node], dtype=float)
        if h.shape != white.shape or h.shape != flicker.shape or h.size == 0:
            raise IsfError(f"node {node}: sensitivity and noise are not at the same bias points")
        if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(h)):
            raise IsfError(f"node {node}: negative noise or a missing sensitivity")
        white_sum += float(np.mean(h**2 * white))
        flicker_sum += float(np.mean(h * np.sqrt(flicker))) ** 2
    omega = 2 * np.pi * offsets
    return (white_sum + flicker_sum / offsets) / omega**2


def stationary_phase_psd(offsets, sensitivity, white):
    """Single-sided phase PSD of a stationary white current PSD white (A^2/Hz) with sensitivity h (rad/C) over the cycle."""
    return oscillator_phase_psd(offsets, {"node": np.asarray(sensitivity)},
                                {"node": np.full(np.shape(sensitivity), float(white))},
                                {"node": np.zeros(np.shape(sensitivity))})


def coil_noise(temperature_c, coil_q, frequency, inductance):
    """Differential white current PSD (A^2/Hz) of a coil's loss, as the parallel resistance Q omega L."""
    if coil_q <= 0 or frequency <= 0 or inductance <= 0:
        raise IsfError("coil Q, frequency and inductance must be positive")
    parallel = coil_q * 2 * math.pi * frequency * inductance
    return 4 * BOLTZMANN * (temperature_c + 273.15) / parallel
