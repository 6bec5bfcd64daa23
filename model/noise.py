"""Noise of each source at the output, through the loop, and the jitter it integrates to."""

import math

import numpy as np

from model import loop
from model.isf import BOLTZMANN

BAND = (10e3, 40e6)


class NoiseError(ValueError):
    """A spectrum or a band that cannot be integrated."""


def offsets(points=400, band=BAND):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def jitter_seconds(frequencies, phase_psd, f_carrier, band=BAND):
    """rms jitter (s) of a single-sided phase PSD (rad^2/Hz, 2 L(f)) integrated over band."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if frequencies.shape != phase_psd.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the spectrum needs rising frequencies with one value each")
    if not np.all(np.isfinite(phase_psd)) or np.any(phase_psd < 0):
        raise NoiseError("the spectrum holds a negative or missing value")
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the spectrum does not cover the band")
    if f_carrier <= 0:
        raise NoiseError("the carrier must be positive")
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    variance = np.trapezoid(phase_psd[inside], frequencies[inside])
    return math.sqrt(variance) / (2 * math.pi * f_carrier)


def vco_referred(p, f, phase_psd):
    """Free-running oscillator phase PSD after the loop, high-passed by 1 / (1 + G)."""
    return np.asarray(phase_psd) * np.abs(loop.error_transfer(p, f)) ** 2


def pump_referred(p, f, current_psd):
    """Pump output current PSD (A^2/Hz) to output phase PSD: N 2 pi / Icp, low-passed by the closed loop."""
    gain = p.ratio * 2 * math.pi / p.icp
    return np.asarray(current_psd) * gain**2 * np.abs(loop.closed_loop(p, f)) ** 2


def edge_referred(p, f, time_psd):
    """Reference-side edge jitter PSD (s^2/Hz) to output phase PSD."""
    return np.asarray(time_psd) * (2 * math.pi * p.f_vco) ** 2 * np.abs(loop.closed_loop(p, f)) ** 2


def resistor_referred(p, f, name, resistance, temperature_c):
    """A filter resistor's thermal noise at the output, through vctrl and the VCO."""
    voltage_psd = 4 * BOLTZMANN * (temperature_c + 273.15) * resistance
    vctrl = voltage_psd * np.abs(loop.resistor_transfer(p, f, name)) ** 2
    return vctrl * (p.kvco / np.asarray(f)) ** 2 * np.abs(loop.error_transfer(p, f)) ** 2


def tuning_referred(p, f, sensitivity, voltage_psd):
    """A voltage that tunes the oscillator by sensitivity (Hz/V), such as vcm, at the output."""
    return np.asarray(voltage_psd) * (sensitivity / np.asarray(f)) ** 2 * np.abs(loop.error_transfer(p, f)) ** 2


def gated_current_psd(frequencies, current_psd, duty, offsets):
    """PSD of a noise current that flows only for a fraction duty of each reference cycle, at offsets.

    The white part (the spectrum's top value) folds into the band from every harmonic and scales by
    duty; the part above it is slow against the reference and scales by duty squared.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    if frequencies.shape != current_psd.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the current spectrum needs rising frequencies with one value each")
    if not np.all(np.isfinite(current_psd)) or np.any(current_psd <= 0):
        raise NoiseError("the current spectrum holds a missing or non-positive value")
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty} lies outside 0 to 1")
    white = float(current_psd[-1])
    slow = np.maximum(np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(current_psd))) - white, 0.0)
    return duty * white + duty**2 * slow


def sampled_edge_psd(rms_seconds, f_ref):
    """Single-sided PSD (s^2/Hz) of edge jitter taken once a reference cycle and white up to f_ref / 2."""
    if rms_seconds < 0 or f_ref <= 0:
        raise NoiseError("edge jitter and reference frequency must be positive")
    return rms_seconds**2 / (f_ref / 2)


def reference_floor_dbc(p, f_offset):
    """Output L(f) of a reference whose own L is 0 dBc/Hz, in dB: add the source's L(f) to it."""
    return 20 * math.log10(p.ratio) + 20 * np.log10(np.abs(loop.closed_loop(p, [f_offset]))[0])
