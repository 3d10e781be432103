"""Locked wander measurement tests"""

import math

import numpy as np
import pytest

from hatlo import wander

PERIOD = 8e-9
CYCLES = 32768


def cycles(count=CYCLES, period=PERIOD):
    return 20e-9 + period * np.arange(count)


def sine(amplitude, frequency, phase=0.3, count=CYCLES):
    time = cycles(count)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + phase)


# Compare in ps, since pytest.approx passes anything within 1e-12 of its value
def ps(value):
    return value * 1e12


# Known answers
def test_a_sine_in_the_band_reads_its_rms():
    for frequency in (50e3, 1.3e6, 20e6):
        time, phase = sine(2e-12, frequency)
        assert ps(wander.band_rms(time, phase)) == pytest.approx(2 / math.sqrt(2), rel=0.01)
    # a sine of twice the amplitude reads twice
    time, phase = sine(4e-12, 1.3e6)
    assert ps(wander.band_rms(time, phase)) == pytest.approx(4 / math.sqrt(2), rel=0.01)


def test_a_sine_below_the_band_reads_about_zero():
    for start in (0.0, 0.7, 1.9):
        time, phase = sine(2e-12, 2e3, phase=start)
        assert ps(wander.band_rms(time, phase)) < 0.03


def test_an_offset_and_a_drift_read_zero():
    time = cycles()
    phase = 40e-12 + 3e-12 * (time - time[0]) / (time[-1] - time[0])
    assert ps(wander.band_rms(time, phase)) < 1e-4


def test_white_noise_reads_its_share_of_the_band():
    generator = np.random.default_rng(7)
    time = cycles()
    phase = generator.normal(0.0, 1e-12, time.size)
    whole = math.sqrt(1 - wander.BAND_LOW / wander.BAND_HIGH)
    assert ps(wander.band_rms(time, phase)) == pytest.approx(whole, rel=0.03)
    # the lower half of the band holds half the power
    half = math.sqrt((31.25e6 - wander.BAND_LOW) / wander.BAND_HIGH)
    assert ps(wander.band_rms(time, phase, high=31.25e6)) == pytest.approx(half, rel=0.03)


def test_a_line_and_noise_add_in_power():
    generator = np.random.default_rng(3)
    time, phase = sine(1e-12, 1.7e6)
    phase = phase + generator.normal(0.0, 0.5e-12, time.size)
    assert ps(wander.band_rms(time, phase)) == pytest.approx(math.sqrt(0.5 + 0.25), rel=0.03)


# Inputs that must fail
def test_a_series_too_short_for_10khz_fails():
    time, phase = sine(2e-12, 1e6, count=20000)
    with pytest.raises(wander.WanderError, match="less than the 200 us"):
        wander.band_rms(time, phase)


def test_nan_in_the_window_fails():
    time, phase = sine(2e-12, 1e6)
    phase[12000] = np.nan
    with pytest.raises(wander.WanderError, match="1 cycles in the window have no DIV phase"):
        wander.band_rms(time, phase)


def test_garbled_series_fail():
    time, phase = sine(2e-12, 1e6)
    with pytest.raises(wander.WanderError, match="equal length"):
        wander.band_rms(time, phase[:-1])
    with pytest.raises(wander.WanderError, match="rise"):
        wander.band_rms(time[::-1], phase)
    with pytest.raises(wander.WanderError, match="evenly spaced"):
        wander.band_rms(np.delete(time, 5000), np.delete(phase, 5000))
    with pytest.raises(wander.WanderError, match="not a number"):
        wander.band_rms(time, ["0.1e-12"] * (time.size - 1) + ["garbled"])
    with pytest.raises(wander.WanderError, match="too few"):
        wander.band_rms(time[:4], phase[:4])
    # cycles 10 ns apart cannot reach 62.5 MHz
    with pytest.raises(wander.WanderError, match="Nyquist"):
        wander.band_rms(cycles(period=10e-9), phase)


# The locked window
def test_a_window_with_a_coarse_change_or_lock_low_is_refused():
    time, phase = sine(2e-12, 1e6)
    lock = np.ones(time.size, dtype=int)
    coarse = np.full(time.size, 10)
    assert ps(wander.locked_wander(time, phase, lock, coarse)) == pytest.approx(2 / math.sqrt(2), rel=0.01)
    traded = coarse.copy()
    traded[20000:] = 11
    with pytest.raises(wander.WanderError, match="coarse code changes 1 times"):
        wander.locked_wander(time, phase, lock, traded)
    unlocked = lock.copy()
    unlocked[-3:] = 0
    with pytest.raises(wander.WanderError, match="LOCK is low in 3 cycles"):
        wander.locked_wander(time, phase, unlocked, coarse)
    with pytest.raises(wander.WanderError, match="one value a cycle"):
        wander.locked_wander(time, phase, lock[:-1], coarse)
