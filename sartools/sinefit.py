"""Sine-wave fit and spectrum of a coherent converter record."""

import math

import numpy as np


class RecordError(ValueError):
    """A record that can't be measured."""


def check_record(codes, cycles):
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise RecordError(f"need a flat record of at least 8 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("record holds a missing or non-numeric sample")
    if not 0 < cycles < samples.size / 2:
        raise RecordError(f"{cycles} cycles in {samples.size} samples is not below Nyquist")
    if math.gcd(int(cycles), samples.size) != 1 or cycles != int(cycles):
        raise RecordError(f"{cycles} cycles in {samples.size} samples is not coherent")
    return samples


def fit_sine(codes, cycles):
    """Three-parameter least-squares fit at the known frequency.

    Returns the fitted amplitude, offset and phase, the SINAD from the fit
    residual, ENOB = (SINAD - 1.76) / 6.02 and the SFDR from the record's
    spectrum.
    """
    samples = check_record(codes, cycles)
    count = samples.size
    angle = 2 * math.pi * cycles * np.arange(count) / count

    # solve for the cosine, sine and offset terms
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count)])
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    fitted = basis @ np.array([in_phase, quadrature, offset])
    residual = samples - fitted

    amplitude = math.hypot(in_phase, quadrature)
    noise_power = float(np.mean(residual ** 2))
    if amplitude == 0:
        raise RecordError("record holds no sine at the given frequency")
    if noise_power == 0:
        raise RecordError("record is an exact sine, its SINAD is unbounded")

    sinad_db = 10 * math.log10((amplitude ** 2 / 2) / noise_power)
    return {
        "amplitude": amplitude,
        "offset": float(offset),
        "phase": math.atan2(-quadrature, in_phase),
        "sinad_db": sinad_db,
        "enob": (sinad_db - 1.76) / 6.02,
        "sfdr_db": spurious_free_range(samples, cycles),
        "residual": residual,
    }


def spurious_free_range(samples, cycles):
    """Fundamental against the largest other bin, DC left out."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = spectrum[int(cycles)]
    others = np.delete(spectrum[1:], int(cycles) - 1)
    worst = float(np.max(others))
    if worst == 0:
        raise RecordError("record has no spur, its SFDR is unbounded")
    return 20 * math.log10(fundamental / worst)
