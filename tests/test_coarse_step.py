"""Coarse step measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from hatlo import coarse_step
from hatlo.measure import MeasureError

CASES = Path(__file__).parent / "cases"
STEP = 5e-12
SETTLE = 60e-9
SPACING = 36e-9
SETTLING = 2e-9

# 1/f^2 = a*(1 + rho*code) at fine 64, close to the tt fit, puts N = 31 in band 11 and N = 30 in band 16
LAW_A = 5.7916e-20
LAW_RHO = 0.013518


def law(code):
    return 1.0 / math.sqrt(LAW_A * (1.0 + LAW_RHO * code))


def record(codes, hits, frequency=law, dip=0.5, drift=0.0, step=STEP):
    """Tank and code of a DCO that visits codes, one change every SPACING.

    Each change leaves the edges late by its hit, reached exponentially with
    SETTLING, so the error against the ideal step is the hit at the end of
    the window. The amplitude drops to dip for 5 ns after each change. drift
    adds a relative frequency ramp per second over the whole record.
    """
    count = len(codes) - 1
    stop = SETTLE + count * SPACING + 3e-9
    time = np.arange(0.0, stop, step)
    instants = SETTLE + 3e-9 + np.arange(count) * SPACING
    segment = np.searchsorted(instants, time, side="right")
    rates = np.array([frequency(code) for code in codes])
    rate = rates[segment] * (1.0 + drift * time)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    amplitude = np.full(time.size, 0.8)
    for index, (instant, hit) in enumerate(zip(instants, hits)):
        after = time > instant
        shift = hit * (1.0 - np.exp(-(time[after] - instant) / SETTLING))
        phase[after] -= rates[index + 1] * shift
        amplitude[after & (time < instant + 5e-9)] = 0.8 * dip
    tank = amplitude * np.sin(2.0 * math.pi * phase)

    # the code pins switch with 30 ps edges centred on each instant
    level = np.full(time.size, float(codes[0]))
    for index, instant in enumerate(instants):
        ramp = np.clip((time - instant) / 30e-12 + 0.5, 0.0, 1.0)
        level = np.where(time > instant - 15e-12, codes[index] + (codes[index + 1] - codes[index]) * ramp, level)
    return {"time": time, "tank": tank, "code": level}


def write(path, data):
    lines = [" time tank code"]
    lines += [f" {t:.12e} {v:.12e} {c:.12e}" for t, v, c in zip(data["time"], data["tank"], data["code"])]
    path.write_text("\n".join(lines) + "\n")


# the visits of a tt run, with the six changes and the returns between them
VISITS = [15, 16, 15, 11, 12, 11, 10, 16, 17]
LABELS = {("N = 31 up", 11, 12), ("N = 31 down", 11, 10), ("N = 30 up", 16, 17), ("N = 30 down", 16, 15),
          ("carry up", 15, 16), ("carry down", 16, 15)}


# Worst
def test_signed_worst_both_orders():
    assert coarse_step.signed_worst([-500e-12, 300e-12]) == pytest.approx(-500e-12)
    assert coarse_step.signed_worst([300e-12, -500e-12]) == pytest.approx(-500e-12)
    assert coarse_step.signed_worst([500e-12, -300e-12]) == pytest.approx(500e-12)
    assert coarse_step.signed_worst([-300e-12, 500e-12]) == pytest.approx(500e-12)
    with pytest.raises(MeasureError):
        coarse_step.signed_worst([])
    with pytest.raises(MeasureError):
        coarse_step.signed_worst([1.0, math.nan])


# Code
def test_code_changes_at_the_midpoint():
    data = record([15, 16, 15], [0.0, 0.0])
    segments, changes = coarse_step.code_segments(data["time"], data["code"])
    assert [segment.code for segment in segments] == [15, 16, 15]
    assert [(change.before, change.after) for change in changes] == [(15, 16), (16, 15)]
    assert changes[0].instant == pytest.approx(SETTLE + 3e-9, abs=1e-13)
    assert changes[1].instant == pytest.approx(SETTLE + 3e-9 + SPACING, abs=1e-13)


# Hit
@pytest.mark.parametrize("hit", [400e-12, -200e-12, -1100e-12])
def test_hit_of_one_change(hit):
    data = record([15, 16], [hit])
    crossings = coarse_step.edges(data["time"], data["tank"], 0.0)
    _, changes = coarse_step.code_segments(data["time"], data["code"])
    result = coarse_step.measure_change(data["time"], data["tank"], crossings, changes[0], 0.0, data["time"][-1])
    print(f"hit {hit * 1e12:.0f} ps measured {result.worst * 1e12:.3f} ps")
    assert result.worst == pytest.approx(hit, abs=0.5e-12)
    assert result.old.frequency == pytest.approx(law(15), rel=5e-6)
    assert result.new.frequency == pytest.approx(law(16), rel=5e-6)
    assert result.amplitude == pytest.approx(0.5, abs=0.02)


def test_no_hit_reads_zero():
    data = record([15, 16], [0.0])
    crossings = coarse_step.edges(data["time"], data["tank"], 0.0)
    _, changes = coarse_step.code_segments(data["time"], data["code"])
    result = coarse_step.measure_change(data["time"], data["tank"], crossings, changes[0], 0.0, data["time"][-1])
    assert abs(result.worst) < 0.05e-12


# Record
def run_record(tmp_path, hits, capsys):
    path = tmp_path / "coarse_step.txt"
    write(path, record(VISITS, hits))
    assert coarse_step.main([str(path)]) == 0
    return capsys.readouterr().out


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("coarse_step_ps = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_six_changes_and_bands(tmp_path, capsys):
    # 15-16, 16-15, 15-11, 11-12, 12-11, 11-10, 10-16, 16-17
    hits = [-300e-12, 150e-12, 40e-12, -120e-12, 60e-12, 90e-12, 500e-12, -70e-12]
    data = record(VISITS, hits)
    bands, settled, found, chosen = coarse_step.analyse(data)
    assert bands == {31: 11, 30: 16}
    assert {(label, hit.change.before, hit.change.after) for label, hit in chosen} == LABELS
    expected = {("carry up"): -300e-12, "carry down": 150e-12, "N = 30 down": 150e-12, "N = 31 up": -120e-12,
                "N = 31 down": 90e-12, "N = 30 up": -70e-12}
    for label, hit in chosen:
        assert hit.worst == pytest.approx(expected[label], abs=0.5e-12), label

    # The jump from 10 to 16 is not one of the six, so its 500 ps stays out.
    output = run_record(tmp_path, hits, capsys)
    assert figure(output) == pytest.approx(-300.0, abs=0.5)


def test_worst_in_both_orders(tmp_path, capsys):
    first = run_record(tmp_path, [-300e-12, 250e-12, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], capsys)
    assert figure(first) == pytest.approx(-300.0, abs=0.5)
    second = run_record(tmp_path, [250e-12, -300e-12, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], capsys)
    assert figure(second) == pytest.approx(-300.0, abs=0.5)
    third = run_record(tmp_path, [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 350e-12], capsys)
    assert figure(third) == pytest.approx(350.0, abs=0.5)


# Failures
def test_missing_record_fails(tmp_path, capsys):
    assert coarse_step.main([str(tmp_path / "coarse_step.txt")]) == 1
    assert "coarse_step:" in capsys.readouterr().err


def test_garbled_record_fails(capsys):
    assert coarse_step.main([str(CASES / "coarse_step_garbled.txt")]) == 1
    assert coarse_step.main([str(CASES / "coarse_step_no_code.txt")]) == 1


def test_coarse_time_step_fails():
    with pytest.raises(MeasureError, match="time step"):
        coarse_step.analyse(record(VISITS, [0.0] * 8, step=10e-12))


def test_missing_change_fails():
    with pytest.raises(MeasureError, match="no change from 11 to 10"):
        coarse_step.analyse(record([15, 16, 15, 11, 12, 11, 16, 17], [0.0] * 7))


def test_unmeasured_band_fails():
    with pytest.raises(MeasureError, match="band 17 was not measured"):
        coarse_step.analyse(record([15, 16, 15, 11, 12, 11, 10], [0.0] * 6))


def test_drifting_tank_fails():
    with pytest.raises(MeasureError, match="drifts"):
        coarse_step.analyse(record(VISITS, [0.0] * 8, drift=1e5))


def test_stopped_tank_fails():
    data = record(VISITS, [0.0] * 8)
    data["tank"][data["time"] > 100e-9] = 0.0
    with pytest.raises(MeasureError):
        coarse_step.analyse(data)
