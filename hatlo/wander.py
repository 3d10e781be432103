"""Wander of the locked phase"""

import math

import numpy as np

BAND_LOW = 10e3
BAND_HIGH = 62.5e6
LEAST_SPAN = 200e-6

# Cycles may differ from their median spacing by this share
SPACING_TOLERANCE = 1e-3

# The band's top may lie this share above the Nyquist frequency of a REF
# placed a little below 125 MHz, and is then taken at the Nyquist frequency
NYQUIST_TOLERANCE = 0.01


class WanderError(ValueError):
    pass


def series(time, phase):
    try:
        time = np.asarray(time, dtype=float)
        phase = np.asarray(phase, dtype=float)
    except (TypeError, ValueError) as error:
        raise WanderError(f"the series holds a value that is not a number ({error})") from error
    if time.ndim != 1 or time.shape != phase.shape:
        raise WanderError("time and phase must be 1-D arrays of equal length")
    if time.size < 16:
        raise WanderError(f"the series holds {time.size} cycles, too few to measure")
    if not np.all(np.isfinite(time)):
        raise WanderError("a cycle time is not finite")
    if not np.all(np.isfinite(phase)):
        missing = int(np.count_nonzero(~np.isfinite(phase)))
        raise WanderError(f"{missing} cycles in the window have no DIV phase")
    spacing = np.diff(time)
    period = float(np.median(spacing))
    if not period > 0 or np.any(spacing <= 0):
        raise WanderError("cycle times must rise")
    if np.max(np.abs(spacing - period)) > SPACING_TOLERANCE * period:
        raise WanderError("the cycles are not evenly spaced, so a cycle is missing or out of place")
    return time, phase, period


def band_rms(time, phase, low=BAND_LOW, high=BAND_HIGH, least_span=LEAST_SPAN):
    """rms of a phase series from low to high, in the phase's unit.

    The series holds one sample a REF cycle. Its mean and linear trend are
    removed and a Hann window is applied. The power of the FFT bins from low
    to high is summed and scaled by the window's power, so that a line and
    white noise both read their rms. The series must span least_span, two
    periods of the band's lowest frequency at the default.
    """
    time, phase, period = series(time, phase)
    if not (0 < low < high and least_span > 0):
        raise WanderError("the band must rise from a positive low frequency, and the span be positive")
    span = time.size * period
    if span < least_span * (1 - SPACING_TOLERANCE):
        raise WanderError(f"the series spans {span * 1e6:.1f} us, less than the {least_span * 1e6:.0f} us that "
                          f"{low / 1e3:.0f} kHz needs")
    nyquist = 0.5 / period
    if high > nyquist * (1 + NYQUIST_TOLERANCE):
        raise WanderError(f"the band's top, {high / 1e6:.2f} MHz, lies above the series' Nyquist frequency, "
                          f"{nyquist / 1e6:.2f} MHz")

    # remove the mean and the trend
    index = np.arange(time.size, dtype=float)
    trend = np.polyfit(index, phase, 1)
    residue = phase - np.polyval(trend, index)

    # sum the band's bins, one-sided
    window = np.hanning(time.size)
    spectrum = np.abs(np.fft.rfft(residue * window)) ** 2 / (time.size * np.sum(window ** 2))
    spectrum[1:(time.size + 1) // 2] *= 2
    frequency = np.fft.rfftfreq(time.size, period)
    inside = (frequency >= low) & (frequency <= min(high, nyquist))
    return float(math.sqrt(np.sum(spectrum[inside])))


def locked_wander(time, phase, lock, coarse, **band):
    """band_rms of a locked window, refusing one with LOCK low or a coarse change."""
    lock = np.asarray(lock)
    coarse = np.asarray(coarse)
    if lock.shape != np.shape(time) or coarse.shape != np.shape(time):
        raise WanderError("LOCK and coarse must hold one value a cycle")
    if lock.size and np.any(lock != 1):
        raise WanderError(f"LOCK is low in {int(np.count_nonzero(lock != 1))} cycles of the window")
    if coarse.size and np.any(coarse != coarse[0]):
        changes = int(np.count_nonzero(np.diff(coarse)))
        raise WanderError(f"the coarse code changes {changes} times in the window")
    return band_rms(time, phase, **band)
