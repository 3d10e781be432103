"""Model bench measurement tests"""

import math

import numpy as np
import pytest

from hatlo import model_bench as bench

PERIOD = 8e-9


def cycles(count, start=20e-9):
    return start + PERIOD * np.arange(count)


# Settling against the lock point
def test_settling_of_a_decaying_phase():
    time = cycles(1500)
    start = time[100]
    phase = np.where(time < start, np.nan, 200e-12 * np.exp(-(time - start) / 0.5e-6))
    settle = bench.settling_time(time, phase, start)
    # 200 ps falls to 10 ps after 0.5 us * ln(20), rounded up to the next cycle
    assert settle == pytest.approx(0.5e-6 * math.log(20), abs=PERIOD)


def test_settling_counts_a_late_excursion():
    time = cycles(1500)
    phase = np.zeros(time.size)
    phase[:200] = 50e-12
    phase[900] = -12e-12
    assert bench.settling_time(time, phase, time[0]) == pytest.approx(time[901] - time[0])


def test_a_loop_that_sits_off_the_point_never_settles():
    time = cycles(1500)
    phase = 20e-12 + 200e-12 * np.exp(-(time - time[0]) / 0.5e-6)
    assert bench.settling_time(time, phase, time[0]) == math.inf


def test_a_loop_that_never_corrects_never_settles():
    time = cycles(1500)
    phase = np.linspace(-60e-12, 60e-12, time.size)
    assert bench.settling_time(time, phase, time[0]) == math.inf


def test_settling_needs_cycles_held_at_the_end():
    time = cycles(1500)
    phase = np.full(time.size, 50e-12)
    phase[-10:] = 0.0
    assert bench.settling_time(time, phase, time[0]) == math.inf


def test_missing_div_edges_count_as_outside():
    time = cycles(400)
    phase = np.zeros(time.size)
    phase[300] = np.nan
    assert bench.settling_time(time, phase, time[0]) == pytest.approx(time[301] - time[0])


def test_garbled_settling_input_fails():
    time = cycles(100)
    with pytest.raises(bench.MeasureError, match="equal length"):
        bench.settling_time(time, np.zeros(99), time[0])
    with pytest.raises(bench.MeasureError, match="rise"):
        bench.settling_time(time[::-1], np.zeros(100), time[0])
    with pytest.raises(bench.MeasureError, match="outside the trace"):
        bench.settling_time(time, np.zeros(100), time[-1] + 1e-9)


def test_bounded_settling_is_the_run_length():
    time = cycles(1500)
    assert bench.bounded(math.inf, time, time[100], "test") == pytest.approx(time[-1] - time[100])
    assert bench.bounded(1e-6, time, time[100], "test") == 1e-6


# Worst of a set
def test_worst_picks_the_largest_in_both_orders():
    assert bench.worst({"N = 30, seed 1": 4.1e-6, "N = 31, seed 2": 5.3e-6}) == ("N = 31, seed 2", 5.3e-6)
    assert bench.worst({"N = 31, seed 2": 5.3e-6, "N = 30, seed 1": 4.1e-6}) == ("N = 31, seed 2", 5.3e-6)
    assert bench.worst({"a": 1e-6, "b": math.inf}) == ("b", math.inf)
    assert bench.worst({"b": math.inf, "a": 1e-6}) == ("b", math.inf)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(bench.MeasureError):
        bench.worst({})
    with pytest.raises(bench.MeasureError, match="not a number"):
        bench.worst({"a": 1e-6, "b": math.nan})


# |H| at the modulation frequency
def modulated(frequency, gain, lag, count=4000, amplitude=50e-12, offset=3e-12):
    time = cycles(count)
    ref = amplitude * np.sin(2 * math.pi * frequency * time)
    div = gain * amplitude * np.sin(2 * math.pi * frequency * time - lag) + offset
    return time, ref, div


def test_transfer_of_a_known_gain_and_lag():
    time, ref, div = modulated(1.3e6, 0.62, 0.9)
    response = bench.transfer_at(time, ref, div, 1.3e6, time[200])
    assert abs(response) == pytest.approx(0.62, rel=2e-3)
    assert np.angle(response) == pytest.approx(-0.9, abs=5e-3)


def test_transfer_tells_double_from_half():
    time, ref, div = modulated(2e6, 2.0, 0.0)
    assert abs(bench.transfer_at(time, ref, div, 2e6, time[0])) == pytest.approx(2.0, rel=2e-3)
    assert abs(bench.transfer_at(time, div, ref, 2e6, time[0])) == pytest.approx(0.5, rel=2e-3)


def test_transfer_needs_a_whole_period_and_clean_phases():
    time, ref, div = modulated(0.3e6, 1.0, 0.0, count=300)
    with pytest.raises(bench.MeasureError, match="whole modulation period"):
        bench.transfer_at(time, ref, div, 0.3e6, time[0])
    time, ref, div = modulated(2e6, 1.0, 0.0)
    div[500] = np.nan
    with pytest.raises(bench.MeasureError, match="no DIV or REF phase"):
        bench.transfer_at(time, ref, div, 2e6, time[0])
    time, ref, div = modulated(2e6, 1.0, 0.0)
    with pytest.raises(bench.MeasureError, match="no modulation"):
        bench.transfer_at(time, np.full(time.size, 5e-12), div, 2e6, time[0])


# -3 dB point and peaking
def second_order(frequencies, natural, damping):
    ratio = np.asarray(frequencies) / natural
    return np.abs((1 + 2j * damping * ratio) / (1 - ratio ** 2 + 2j * damping * ratio))


def test_minus_3db_of_a_first_order_loop():
    frequencies = np.geomspace(0.3e6, 10e6, 12)
    gains = 1 / np.sqrt(1 + (frequencies / 2.05e6) ** 2)
    assert bench.minus_3db(frequencies, gains) == pytest.approx(2.05e6, rel=0.02)
    assert bench.minus_3db(frequencies[::-1], gains[::-1]) == pytest.approx(2.05e6, rel=0.02)
    assert bench.peaking_db(frequencies, gains) == pytest.approx(20 * math.log10(gains[0]), abs=1e-9)


def test_peaking_and_bandwidth_of_a_second_order_loop():
    fine = np.geomspace(0.1e6, 20e6, 20000)
    exact = second_order(fine, 1e6, 0.5)
    peak = 20 * math.log10(exact.max())
    crossing = fine[np.nonzero(exact < 1 / math.sqrt(2))[0][0]]
    frequencies = list(np.geomspace(0.3e6, 10e6, 8))
    gains = list(second_order(frequencies, 1e6, 0.5))
    for frequency in bench.refine(frequencies, gains):
        frequencies.append(frequency)
        gains.append(float(second_order([frequency], 1e6, 0.5)[0]))
    assert len(frequencies) == 12
    assert bench.minus_3db(frequencies, gains) == pytest.approx(crossing, rel=0.03)
    assert bench.peaking_db(frequencies, gains) == pytest.approx(peak, abs=0.3)


def test_a_sweep_that_never_falls_3db_fails():
    frequencies = np.geomspace(0.3e6, 10e6, 8)
    with pytest.raises(bench.MeasureError, match="never falls"):
        bench.minus_3db(frequencies, np.ones(8))


def test_garbled_sweeps_fail():
    frequencies = np.geomspace(0.3e6, 10e6, 8)
    gains = 1 / np.sqrt(1 + (frequencies / 2e6) ** 2)
    with pytest.raises(bench.MeasureError, match="twice"):
        bench.minus_3db(np.r_[frequencies[:-1], frequencies[0]], gains)
    with pytest.raises(bench.MeasureError, match="not finite"):
        bench.peaking_db(frequencies, np.r_[gains[:-1], np.nan])
    with pytest.raises(bench.MeasureError, match="one gain each"):
        bench.peaking_db(frequencies, gains[:-1])
    with pytest.raises(bench.MeasureError, match="positive"):
        bench.minus_3db(frequencies, -gains)


# Costs
def test_cost_figures_print_whole_steps():
    assert bench.cost_figures(5.38112, 55186) == {"cpu_min": "5.38112", "steps": "55186"}
    # a count past six digits keeps every digit
    assert bench.cost_figures(6.0, 1234567)["steps"] == "1234567"


def test_garbled_costs_fail():
    for minutes, steps, message in [(5.4, 0, "step count"), (5.4, -3, "step count"), (5.4, 55186.0, "step count"),
                                    (5.4, True, "step count"), (0.0, 55186, "CPU time"),
                                    (math.nan, 55186, "CPU time"), (5, 55186, "CPU time")]:
        with pytest.raises(bench.MeasureError, match=message):
            bench.cost_figures(minutes, steps)
