"""Waveform measurement tests"""

import math

import numpy as np
import pytest

from hatlo import measure


def square(period, high, start, stop, step, delay=0.0):
    time = np.arange(start, stop, step)
    value = np.where(((time - delay) % period) < high, 1.0, 0.0)
    return time, value


def ramp_clock(period, rise, count, delay=0.0, step=1e-12):
    """Trapezoid clock with linear edges, first rising edge midpoint at delay + rise/2."""
    time = np.arange(0.0, count * period, step)
    phase = (time - delay) % period
    value = np.clip(phase / rise, 0.0, 1.0)
    value = np.where(phase > period / 2, np.clip(1.0 - (phase - period / 2) / rise, 0.0, 1.0), value)
    return time, value


# Edges
def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.edges(time, value, 0.25) == pytest.approx([1.25])
    assert measure.edges(time, value, 0.25, rising=False) == pytest.approx([3.75])


def test_edges_of_clock_and_periods():
    time, value = ramp_clock(100e-12, 20e-12, 10, delay=30e-12)
    rise = measure.edges(time, value, 0.5)
    fall = measure.edges(time, value, 0.5, rising=False)
    assert rise[0] == pytest.approx(40e-12, abs=1e-15)
    assert fall[0] == pytest.approx(90e-12, abs=1e-15)
    assert measure.periods(rise) == pytest.approx(np.full(rise.size - 1, 100e-12), abs=1e-15)


def test_edges_reject_garbled_signal():
    with pytest.raises(measure.MeasureError):
        measure.edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edges([0.0, 1.0], [0.0, math.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.periods([1.0])


# Duty cycle
def test_duty_cycle_known():
    time, value = square(1e-9, 0.3e-9, 0.0, 10.05e-9, 1e-12, delay=0.1e-9)
    assert measure.duty_cycle(time, value, 0.5) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty_cycle(time, 1.0 - value, 0.5) == pytest.approx(0.7, abs=2e-3)


def test_duty_cycle_needs_edges():
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, np.zeros_like(time), 0.5)


# Phase
def test_phase_sign_and_value():
    ref = np.arange(10) * 8e-9 + 1e-9
    late = ref + 55e-12
    early = ref - 30e-12
    assert measure.phase_errors(ref, late) == pytest.approx(np.full(10, 55e-12))
    assert measure.phase_errors(ref, early) == pytest.approx(np.full(10, -30e-12))


def test_phase_rejects_unpaired_edge():
    ref = np.arange(4) * 8e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, np.array([29e-9]))
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref[:1], ref)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [])


def test_settled_deviation_picks_largest_either_order():
    phase = np.concatenate((np.full(20, 50e-12), np.zeros(16)))
    phase[-16:] = 1e-12
    phase[-10] = 4e-12
    phase[-3] = -6e-12
    mean = phase[-16:].mean()
    expected = abs(-6e-12 - mean)
    assert measure.settled_deviation(phase, 16) == pytest.approx(expected)
    swapped = phase.copy()
    swapped[-10], swapped[-3] = phase[-3], phase[-10]
    assert measure.settled_deviation(swapped, 16) == pytest.approx(expected)
    with pytest.raises(measure.MeasureError):
        measure.settled_deviation(phase[:10], 16)


# Counting
def test_counts_and_miscounts():
    dco = np.arange(0, 200) * 0.25e-9 + 0.1e-9
    div = dco[[0, 31, 62, 92, 123]] + 0.01e-9
    assert list(measure.dco_counts(dco, div)) == [31, 31, 30, 31]
    assert measure.miscounts(dco, div, 31) == 1
    assert measure.miscounts(dco, div, 30) == 3
    with pytest.raises(measure.MeasureError):
        measure.dco_counts(dco, div[:1])
    with pytest.raises(measure.MeasureError):
        measure.dco_counts(dco[10:], div)


def test_counts_ignore_a_change_of_div_delay():
    dco = np.arange(0, 100) * 0.25e-9 + 0.1e-9
    div = dco[[2, 33, 64]] + np.array([0.245e-9, 0.2e-9, 0.26e-9])
    assert list(measure.dco_counts(dco, div)) == [31, 31]
    assert measure.miscounts(dco, div, 30) == 2


# Power
def test_average_power_known():
    time = np.linspace(0.0, 10e-9, 1001)
    voltage = np.full_like(time, 1.2)
    current = np.where(time < 5e-9, 10e-3, 30e-3)
    assert measure.average_power(time, voltage, current, 0.0, 5e-9) == pytest.approx(12e-3, rel=2e-3)
    assert measure.average_power(time, voltage, current, 5e-9, 10e-9) == pytest.approx(36e-3, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, voltage, current, 5e-9, 11e-9)


# Reference spur
@pytest.mark.parametrize("beta", [1e-3, 1e-2])
def test_spur_of_phase_modulated_clock(beta):
    f0 = 31 * 125e6
    count = 31 * 20 + 1
    nominal = np.arange(count) / f0
    phase = beta * np.sin(2 * math.pi * 125e6 * nominal + 0.3)
    dco = nominal + phase / (2 * math.pi * f0) + 2e-9
    expected = 20 * math.log10(beta / 2)
    assert measure.reference_spur_dbc(dco, 125e6) == pytest.approx(expected, abs=0.05)


def test_spur_ignores_other_tone_and_frequency_offset():
    f0 = 31 * 125e6 * 1.0001
    nominal = np.arange(31 * 20 + 1) / f0
    phase = 1e-2 * np.sin(2 * math.pi * 250e6 * nominal) + 1e-3 * np.cos(2 * math.pi * 125e6 * nominal)
    dco = nominal + phase / (2 * math.pi * f0)
    spur = measure.reference_spur_dbc(dco, 125e6)
    assert spur == pytest.approx(20 * math.log10(1e-3 / 2), abs=0.3)


def test_spur_rejects_short_or_garbled():
    with pytest.raises(measure.MeasureError):
        measure.reference_spur_dbc(np.arange(5) * 1e-10, 125e6)
    with pytest.raises(measure.MeasureError):
        measure.reference_spur_dbc(np.arange(20) * 1e-10, 125e6)
    with pytest.raises(measure.MeasureError):
        measure.reference_spur_dbc(np.arange(200)[::-1] * 1e-10, 125e6)


# Reading wrdata
def test_read_wrdata_layouts(tmp_path):
    single = tmp_path / "single.txt"
    single.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 0.8\n 2e-9 1 0.6\n")
    data = measure.read_wrdata(single)
    assert data["v(b)"] == pytest.approx([1, 0.8, 0.6])
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9])
    pairs = tmp_path / "pairs.txt"
    pairs.write_text(" 0 0 0 1\n 1e-9 0.5 1e-9 0.8\n 2e-9 1 2e-9 0.6\n")
    data = measure.read_wrdata(pairs)
    assert data["v2"] == pytest.approx([1, 0.8, 0.6])


def test_read_wrdata_rejects_garbled(tmp_path):
    for name, text in [
        ("empty.txt", ""),
        ("ragged.txt", " 0 0\n 1e-9\n"),
        ("word.txt", " 0 0\n 1e-9 abc\n"),
        ("back.txt", " 0 0\n 2e-9 1\n 1e-9 0\n"),
        ("nan.txt", " 0 0\n 1e-9 nan\n"),
    ]:
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_wrdata(path)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt")


# Restart landing
def test_landing_of_a_divider_one_period_later():
    ref = 3e-9 + 8e-9 * np.arange(4)
    div = np.array([2.0e-9, 19.0e-9 + 489e-12, 27.0e-9 + 489e-12])
    release, first, landing = measure.restart_landing(ref, div, 7.8e-9, 8e-9)
    assert release == pytest.approx(11e-9)
    assert first == pytest.approx(19.489e-9)
    assert landing == pytest.approx(489e-12, abs=1e-15)


def test_landing_of_a_stand_in_in_the_same_period_and_early():
    ref = 3e-9 + 8e-9 * np.arange(4)
    _, _, late = measure.restart_landing(ref, np.array([11.9e-9, 19.9e-9]), 7.8e-9, 8e-9)
    assert late == pytest.approx(0.9e-9, abs=1e-15)
    _, _, early = measure.restart_landing(ref, np.array([18.7e-9]), 7.8e-9, 8e-9)
    assert early == pytest.approx(-0.3e-9, abs=1e-15)


def test_landing_rejects_missing_edges():
    ref = 3e-9 + 8e-9 * np.arange(3)
    with pytest.raises(measure.MeasureError):
        measure.restart_landing(ref, np.array([20e-9]), 30e-9, 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.restart_landing(ref, np.array([5e-9]), 7.8e-9, 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.restart_landing(ref, np.array([20e-9]), 7.8e-9, 0.0)
