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
    assert measure.phase_errors(ref, late) == pytest.approx(np.full(10, 55e-12), abs=1e-16)
    assert measure.phase_errors(ref, early) == pytest.approx(np.full(10, -30e-12), abs=1e-16)


def test_phase_rejects_unpaired_edge():
    ref = np.arange(4) * 8e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, np.array([29e-9]))
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref[:1], ref)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [])


# Settling against the middle-code point
LOCK_LIMIT = 10e-12
MIDDLE = 559e-12


def frozen_loop(cycles, start, drift):
    """Phases of a loop whose codes never move: the start offset plus a steady drift."""
    return MIDDLE + start + drift * np.arange(cycles)


def test_settled_distance_known_answer():
    print("checking a loop settling to within 3 ps of its point")
    phase = MIDDLE + 55e-12 * np.exp(-np.arange(30) / 3.0)
    phase[-16:] = MIDDLE + np.array([1, -2, 0.5, 3, -1, 0, 2, -0.5, 1, 0, -1, 0.5, 1, -2.5, 0, 1]) * 1e-12
    assert measure.settled_distance(phase, MIDDLE, 16) == pytest.approx(3e-12, abs=1e-18)
    assert measure.settled_distance(phase, MIDDLE, 16) < LOCK_LIMIT


def test_settled_distance_fails_frozen_drifting_and_offset_loops():
    print("checking a frozen, a drifting and an offset loop against the 10 ps limit")
    frozen = frozen_loop(30, 55e-12, 0.145e-12)
    assert measure.settled_distance(frozen, MIDDLE, 16) == pytest.approx(55e-12 + 29 * 0.145e-12, abs=1e-16)
    drifting = frozen_loop(30, 0.0, 1e-12)
    assert measure.settled_distance(drifting, MIDDLE, 16) == pytest.approx(29e-12, abs=1e-16)
    offset = frozen_loop(30, 20e-12, 0.0)
    assert measure.settled_distance(offset, MIDDLE, 16) == pytest.approx(20e-12, abs=1e-16)
    for phase in (frozen, drifting, offset):
        assert measure.settled_distance(phase, MIDDLE, 16) > LOCK_LIMIT


def test_settled_distance_picks_largest_either_order():
    print("checking the worst distance on either side and at either end of the window")
    phase = np.full(20, MIDDLE)
    phase[-12] = MIDDLE + 4e-12
    phase[-3] = MIDDLE - 6e-12
    assert measure.settled_distance(phase, MIDDLE, 16) == pytest.approx(6e-12, abs=1e-16)
    swapped = phase.copy()
    swapped[-12], swapped[-3] = phase[-3], phase[-12]
    assert measure.settled_distance(swapped, MIDDLE, 16) == pytest.approx(6e-12, abs=1e-16)
    mirrored = 2 * MIDDLE - phase
    assert measure.settled_distance(mirrored, MIDDLE, 16) == pytest.approx(6e-12, abs=1e-16)
    early = phase.copy()
    early[-17] = MIDDLE + 50e-12
    assert measure.settled_distance(early, MIDDLE, 16) == pytest.approx(6e-12, abs=1e-16)


def test_settled_distance_rejects_short_or_garbled():
    with pytest.raises(measure.MeasureError):
        measure.settled_distance(np.full(10, MIDDLE), MIDDLE, 16)
    with pytest.raises(measure.MeasureError):
        measure.settled_distance(np.append(np.full(20, MIDDLE), math.nan), MIDDLE, 16)
    with pytest.raises(measure.MeasureError):
        measure.settled_distance(np.full(20, MIDDLE), math.nan, 16)


# Time-step grid
def test_line_residual_known_answer():
    assert measure.line_residual([0.0, 0.0, 3.0]) == pytest.approx(1.0)
    assert measure.line_residual(2e-12 + 0.37e-12 * np.arange(30)) == pytest.approx(0.0, abs=1e-18)


def test_line_residual_sees_a_phase_on_the_step_grid():
    print("checking a DIV phase drifting 0.37 ps per cycle, free and on a 5 ps grid")
    phase = 541.3e-12 + 0.37e-12 * np.arange(30)
    assert measure.line_residual(phase) < 1e-15
    gridded = np.round(phase / 5e-12) * 5e-12
    assert measure.line_residual(gridded) > 1e-12


def test_line_residual_rejects_garbled():
    with pytest.raises(measure.MeasureError):
        measure.line_residual([1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.line_residual([1.0, math.inf, 2.0])


# First correction
RATIO = 31
REF_PERIOD = 8e-9
F0 = RATIO / REF_PERIOD


def dco_edges_from(start, change_times, frequencies, count):
    """Edges of a DCO whose frequency steps at change_times, from start on."""
    edges = [start]
    bounds = list(change_times) + [math.inf]
    for _ in range(count - 1):
        time, segment = edges[-1], int(np.searchsorted(change_times, edges[-1], side="right"))
        left = 1.0
        while (bounds[segment] - time) * frequencies[segment] < left:
            left -= (bounds[segment] - time) * frequencies[segment]
            time = bounds[segment]
            segment += 1
        edges.append(time + left / frequencies[segment])
    return np.array(edges)


def correction_case(step_fraction, later=None, offset=0.0, settling=0.0):
    """DIV landing 55 ps late, then one code change between the fourth and fifth DIV edges.

    offset is the DCO's relative frequency error before the change, and
    settling the extra divider delay of the first DIV edge, which halves
    each period after it.
    """
    first = 3 * REF_PERIOD + MIDDLE + 55e-12
    start = F0 * (1 + offset)
    change_times = [first + 3 * REF_PERIOD + 2e-9]
    frequencies = [start, start * (1 + step_fraction)]
    if later is not None:
        change_times.append(change_times[0] + REF_PERIOD)
        frequencies.append(start * (1 + later))
    dco = dco_edges_from(first - 250e-12, change_times, frequencies, RATIO * 10 + 2)
    edges = dco[0:RATIO * 10:RATIO] + 250e-12 + settling * 0.5 ** np.arange(10)
    ref = REF_PERIOD * np.arange(20)
    return edges, measure.phase_errors(ref, edges), dco, change_times, frequencies


def check(case, middle=MIDDLE, change_times=None, frequencies=None, phase=None):
    edges, measured, dco, times, found = case
    return measure.first_correction(edges, measured if phase is None else phase, dco, middle,
                                    times if change_times is None else change_times,
                                    found if frequencies is None else frequencies, RATIO, REF_PERIOD)


def test_first_correction_known_answer():
    print("checking a correction that pulls a late DIV in by about 8 ps per cycle")
    result = check(correction_case(1e-3))
    assert result.error == pytest.approx(55e-12, abs=1e-15)
    assert result.drift_before == pytest.approx(0.0, abs=1e-15)
    assert result.drift_after == pytest.approx(RATIO / (F0 * 1.001) - REF_PERIOD, rel=1e-6, abs=1e-18)
    assert result.dco_move == pytest.approx(result.drift_after, rel=1e-6, abs=1e-18)
    assert result.expected == pytest.approx(result.dco_move, rel=1e-6, abs=1e-18)
    assert result.pull == pytest.approx(result.expected, rel=1e-6, abs=1e-18)
    assert result.ok


def test_first_correction_counts_a_later_change_by_its_share():
    print("checking a second code change inside the period after the first")
    case = correction_case(1e-3, later=0.5e-3)
    result = check(case)
    assert result.expected == pytest.approx(result.dco_move, rel=1e-6, abs=1e-18)
    assert result.ok
    alone = check(case, change_times=case[3][:1], frequencies=case[4][:2])
    assert alone.expected != pytest.approx(result.expected, rel=0.05)


def test_first_correction_with_a_dco_offset_before_it():
    print("checking a correction from a DCO running 300 ppm slow")
    result = check(correction_case(1e-3, offset=-3e-4))
    assert result.drift_before == pytest.approx(RATIO / (F0 * 0.9997) - REF_PERIOD, rel=1e-6, abs=1e-18)
    assert result.expected == pytest.approx(result.dco_move, rel=1e-6, abs=1e-18)
    assert result.ok


def test_first_correction_through_a_settling_divider():
    print("checking a correction while the divider's delay settles by 20 ps")
    result = check(correction_case(1e-3, settling=20e-12))
    assert result.drift_after == pytest.approx(RATIO / (F0 * 1.001) - REF_PERIOD - 0.625e-12, rel=1e-6, abs=1e-18)
    assert result.dco_move == pytest.approx(result.expected, rel=1e-6, abs=1e-18)
    assert result.ok


def test_first_correction_fails_a_swapped_sign():
    print("checking a correction that pushes a late DIV further out")
    result = check(correction_case(-1e-3))
    assert result.drift_after > 0 and result.error > 0
    assert not result.ok
    print("checking an early DIV pushed earlier still")
    case = correction_case(1e-3)
    mirrored = check(case, phase=2 * MIDDLE - case[1])
    assert mirrored.error < 0
    assert not mirrored.ok


def test_first_correction_fails_a_wrong_correction_on_a_fast_dco():
    print("checking a DCO fast enough to pull DIV in while the codes push it out")
    result = check(correction_case(-1e-3, offset=2e-3))
    assert result.drift_after < 0 and result.error > 0
    assert result.expected == pytest.approx(result.dco_move, rel=1e-6, abs=1e-18)
    assert result.pull > 0
    assert not result.ok


def test_first_correction_fails_a_rate_off_by_two_either_way():
    print("checking a correction at twice and at half the rate of its codes")
    claimed = [F0, F0 * 1.001]
    assert not check(correction_case(2e-3), frequencies=claimed).ok
    assert not check(correction_case(0.5e-3), frequencies=claimed).ok


def test_first_correction_rejects_garbled():
    case = correction_case(1e-3)
    edges, phase, dco, change_times, frequencies = case
    with pytest.raises(measure.MeasureError):
        check(case, change_times=[], frequencies=frequencies[:1])
    with pytest.raises(measure.MeasureError):
        check(case, phase=phase[:-1])
    with pytest.raises(measure.MeasureError):
        check(case, frequencies=frequencies[:1])
    with pytest.raises(measure.MeasureError):
        check(case, change_times=[edges[0] - 1e-9])
    with pytest.raises(measure.MeasureError):
        check(case, change_times=[edges[-1] - 1e-9])
    with pytest.raises(measure.MeasureError):
        check(case, middle=math.nan)
    with pytest.raises(measure.MeasureError):
        check(case, frequencies=[F0, F0])
    with pytest.raises(measure.MeasureError):
        check(case, frequencies=[F0, -F0])
    with pytest.raises(measure.MeasureError):
        check((edges, phase, dco[:100], change_times, frequencies))


# Agreement of two trajectories
def test_trajectory_difference_known_answer_and_factor_of_two():
    print("checking the model against the transistors, equal and with one trajectory doubled")
    step = 55e-12
    measured = step * np.exp(-np.arange(14) / 4.0)
    model = measured + np.where(np.arange(14) == 5, 3e-12, 0.0)
    assert measure.trajectory_difference(measured, model, step) == pytest.approx(3 / 55)
    doubled = 2 * measured
    assert measure.trajectory_difference(measured, doubled, step) == pytest.approx(1.0)
    assert measure.trajectory_difference(measured, doubled, step) > 0.2


def test_trajectory_difference_either_order():
    measured = np.zeros(10)
    model = np.zeros(10)
    model[2] = 4e-12
    model[7] = -9e-12
    assert measure.trajectory_difference(measured, model, 55e-12) == pytest.approx(9 / 55)
    assert measure.trajectory_difference(model, measured, 55e-12) == pytest.approx(9 / 55)
    model[2], model[7] = model[7], model[2]
    assert measure.trajectory_difference(measured, model, -55e-12) == pytest.approx(9 / 55)


def test_trajectory_difference_rejects_garbled():
    with pytest.raises(measure.MeasureError):
        measure.trajectory_difference(np.zeros(10), np.zeros(9), 55e-12)
    with pytest.raises(measure.MeasureError):
        measure.trajectory_difference(np.zeros(10), np.full(10, math.nan), 55e-12)
    with pytest.raises(measure.MeasureError):
        measure.trajectory_difference(np.zeros(10), np.zeros(10), 0.0)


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
    named = tmp_path / "named.txt"
    named.write_text(" time v(a) time v(b)\n 0 0 0 1\n 1e-9 0.5 1e-9 0.8\n 2e-9 1 2e-9 0.6\n")
    assert measure.read_wrdata(named)["v(b)"] == pytest.approx([1, 0.8, 0.6])
    everything = tmp_path / "all.txt"
    everything.write_text(" time a time b\n 0 0 0 1\n 1e-9 0.5 1e-9 0.8\n 2e-9 1 2e-9 0.6\n 3e-9 1 3e-9 0.5\n")
    assert measure.read_wrdata(everything)["b"] == pytest.approx([1, 0.8, 0.6, 0.5])
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(" time a b time c\n 0 0 1 0 2\n 1e-9 0.5 0.8 1e-9 3\n")
    data = measure.read_wrdata(repeated)
    assert list(data) == ["time", "a", "b", "c"] and data["c"] == pytest.approx([2, 3])


def test_read_wrdata_rejects_garbled(tmp_path):
    for name, text in [
        ("empty.txt", ""),
        ("ragged.txt", " 0 0\n 1e-9\n"),
        ("word.txt", " 0 0\n 1e-9 abc\n"),
        ("back.txt", " 0 0\n 2e-9 1\n 1e-9 0\n"),
        ("nan.txt", " 0 0\n 1e-9 nan\n"),
        ("twotimes.txt", " time a time b c\n 0 0 0 1 1\n 1e-9 0.5 2e-9 0.8 1\n"),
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
    assert release == pytest.approx(11e-9, abs=1e-15)
    assert first == pytest.approx(19.489e-9, abs=1e-15)
    assert landing == pytest.approx(489e-12, abs=1e-15)


def test_landing_in_the_same_period_and_early():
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
