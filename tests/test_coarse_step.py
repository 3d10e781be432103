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

# 1/f^2 = a*(1 + rho*code + phi*(fine - 64)), close to the tt fit, puts N = 31 in band 11 and N = 30 in band 16.
# A coarse step is worth TRADE fine steps, so a trade of TRADE keeps the frequency.
LAW_A = 5.7916e-20
LAW_RHO = 0.013518
TRADE = 136
LAW_PHI = LAW_RHO / TRADE


def law(code, fine=64):
    return 1.0 / math.sqrt(LAW_A * (1.0 + LAW_RHO * code + LAW_PHI * (fine - 64)))


def record(codes, hits, frequency=law, dip=0.5, drift=0.0, step=STEP):
    """Tank and codes of a DCO that visits codes, one change every SPACING.

    A visit is a coarse code at fine 64 or a pair of coarse and fine codes.
    Each change leaves the edges late by its hit, reached exponentially with
    SETTLING, so the error against the ideal step is the hit at the end of
    the window. The amplitude drops to dip for 5 ns after each change. drift
    adds a relative frequency ramp per second over the whole record.
    """
    visits = [visit if isinstance(visit, tuple) else (visit, 64) for visit in codes]
    codes = [code for code, _ in visits]
    fines = [fine for _, fine in visits]
    count = len(codes) - 1
    stop = SETTLE + count * SPACING + 3e-9
    time = np.arange(0.0, stop, step)
    instants = SETTLE + 3e-9 + np.arange(count) * SPACING
    segment = np.searchsorted(instants, time, side="right")
    rates = np.array([frequency(code, fine) for code, fine in visits])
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
    fine_level = np.full(time.size, float(fines[0]))
    for index, instant in enumerate(instants):
        ramp = np.clip((time - instant) / 30e-12 + 0.5, 0.0, 1.0)
        level = np.where(time > instant - 15e-12, codes[index] + (codes[index + 1] - codes[index]) * ramp, level)
        fine_level = np.where(time > instant - 15e-12, fines[index] + (fines[index + 1] - fines[index]) * ramp,
                              fine_level)
    return {"time": time, "tank": tank, "code": level, "fine_code": fine_level}


def write(path, data):
    lines = [" time tank code fine_code"]
    lines += [f" {t:.12e} {v:.12e} {c:.12e} {f:.12e}"
              for t, v, c, f in zip(data["time"], data["tank"], data["code"], data["fine_code"])]
    path.write_text("\n".join(lines) + "\n")


# the visits of a tt run, with the six changes and the returns between them, then the trade from band 11
VISITS = [15, 16, 15, 11, 12, 11, 10, 16, 17, (11, 224), (12, 224 - TRADE)]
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
    segments, changes = coarse_step.code_segments(data["time"], data["code"], data["fine_code"])
    assert [segment.code for segment in segments] == [15, 16, 15]
    assert [(change.before, change.after) for change in changes] == [(15, 16), (16, 15)]
    assert changes[0].instant == pytest.approx(SETTLE + 3e-9, abs=1e-13)
    assert changes[1].instant == pytest.approx(SETTLE + 3e-9 + SPACING, abs=1e-13)


def test_fine_change_alone_at_its_midpoint():
    data = record([(11, 64), (11, 224), (12, 88)], [0.0, 0.0])
    segments, changes = coarse_step.code_segments(data["time"], data["code"], data["fine_code"])
    assert [(segment.code, segment.fine) for segment in segments] == [(11, 64), (11, 224), (12, 88)]
    assert [(change.fine_before, change.fine_after) for change in changes] == [(64, 224), (224, 88)]
    assert changes[0].instant == pytest.approx(SETTLE + 3e-9, abs=1e-13)
    assert changes[1].instant == pytest.approx(SETTLE + 3e-9 + SPACING, abs=1e-13)


# Hit
@pytest.mark.parametrize("hit", [400e-12, -200e-12, -1100e-12])
def test_hit_of_one_change(hit):
    data = record([15, 16], [hit])
    crossings = coarse_step.edges(data["time"], data["tank"], 0.0)
    _, changes = coarse_step.code_segments(data["time"], data["code"], data["fine_code"])
    result = coarse_step.measure_change(data["time"], data["tank"], crossings, changes[0], 0.0, data["time"][-1])
    print(f"hit {hit * 1e12:.0f} ps measured {result.worst * 1e12:.3f} ps")
    assert result.worst == pytest.approx(hit, abs=0.5e-12)
    assert result.old.frequency == pytest.approx(law(15), rel=5e-6)
    assert result.new.frequency == pytest.approx(law(16), rel=5e-6)
    assert result.amplitude == pytest.approx(0.5, abs=0.02)


def test_no_hit_reads_zero():
    data = record([15, 16], [0.0])
    crossings = coarse_step.edges(data["time"], data["tank"], 0.0)
    _, changes = coarse_step.code_segments(data["time"], data["code"], data["fine_code"])
    result = coarse_step.measure_change(data["time"], data["tank"], crossings, changes[0], 0.0, data["time"][-1])
    assert abs(result.worst) < 0.05e-12


# Record
def run_record(tmp_path, hits, capsys):
    path = tmp_path / "coarse_step.txt"
    write(path, record(VISITS, hits))
    assert coarse_step.main([str(path)]) == 0
    return capsys.readouterr().out


def figure(output, name="coarse_step_ps"):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_six_changes_and_bands(tmp_path, capsys):
    # 15-16, 16-15, 15-11, 11-12, 12-11, 11-10, 10-16, 16-17, 17-11 to fine 224, the trade 11-12
    hits = [-300e-12, 150e-12, 40e-12, -120e-12, 60e-12, 90e-12, 500e-12, -70e-12, 800e-12, -600e-12]
    data = record(VISITS, hits)
    bands, settled, found, chosen, trade = coarse_step.analyse(data)
    assert bands == {31: 11, 30: 16}
    assert {(label, hit.change.before, hit.change.after) for label, hit in chosen} == LABELS
    expected = {("carry up"): -300e-12, "carry down": 150e-12, "N = 30 down": 150e-12, "N = 31 up": -120e-12,
                "N = 31 down": 90e-12, "N = 30 up": -70e-12}
    for label, hit in chosen:
        assert hit.worst == pytest.approx(expected[label], abs=0.5e-12), label
    assert trade.worst == pytest.approx(-600e-12, abs=0.5e-12)

    # The jumps from 10 to 16 and to fine 224 and the trade are not among the six, so they stay out.
    output = run_record(tmp_path, hits, capsys)
    assert figure(output) == pytest.approx(-300.0, abs=0.5)
    assert figure(output, "trade_step_ps") == pytest.approx(-600.0, abs=0.5)


def test_worst_in_both_orders(tmp_path, capsys):
    first = run_record(tmp_path, [-300e-12, 250e-12] + [0.0] * 8, capsys)
    assert figure(first) == pytest.approx(-300.0, abs=0.5)
    second = run_record(tmp_path, [250e-12, -300e-12] + [0.0] * 8, capsys)
    assert figure(second) == pytest.approx(-300.0, abs=0.5)
    third = run_record(tmp_path, [0.0] * 7 + [350e-12, 0.0, 0.0], capsys)
    assert figure(third) == pytest.approx(350.0, abs=0.5)


# Trade
@pytest.mark.parametrize("hit", [7e-12, -12e-12])
def test_trade_hit_and_frequency(hit):
    data = record([11, (11, 224), (12, 224 - TRADE)], [0.0, hit])
    crossings = coarse_step.edges(data["time"], data["tank"], 0.0)
    _, changes = coarse_step.code_segments(data["time"], data["code"], data["fine_code"])
    result = coarse_step.measure_change(data["time"], data["tank"], crossings, changes[1], changes[0].instant,
                                        data["time"][-1])
    assert result.worst == pytest.approx(hit, abs=0.5e-12)
    assert result.new.frequency == pytest.approx(result.old.frequency, rel=5e-6)
    assert result.old.frequency == pytest.approx(law(11, 224), rel=5e-6)


def test_six_changes_ignore_other_fine_codes():
    # the trade and the returns at other fine codes come before the band's own changes
    visits = [15, 16, 15, (11, 224), (12, 224 - TRADE), (11, 64), 12, 11, 10, 16, 17]
    hits = [-30e-12, 15e-12, 0.0, -45e-12, 0.0, -12e-12, 6e-12, 9e-12, 0.0, -7e-12]
    bands, settled, _, chosen, trade = coarse_step.analyse(record(visits, hits))
    assert bands == {31: 11, 30: 16}
    assert settled[12] == pytest.approx(law(12), rel=5e-6)
    assert dict((label, hit.worst) for label, hit in chosen)["N = 31 up"] == pytest.approx(-12e-12, abs=0.5e-12)
    assert trade.worst == pytest.approx(-45e-12, abs=0.5e-12)


# Failures
def test_missing_record_fails(tmp_path, capsys):
    assert coarse_step.main([str(tmp_path / "coarse_step.txt")]) == 1
    assert "coarse_step:" in capsys.readouterr().err


def test_garbled_record_fails(capsys):
    assert coarse_step.main([str(CASES / "coarse_step_garbled.txt")]) == 1
    assert coarse_step.main([str(CASES / "coarse_step_no_code.txt")]) == 1
    assert coarse_step.main([str(CASES / "coarse_step_no_fine.txt")]) == 1
    assert "no fine_code" in capsys.readouterr().err


def test_coarse_time_step_fails():
    with pytest.raises(MeasureError, match="time step"):
        coarse_step.analyse(record(VISITS, [0.0] * 10, step=10e-12))


def test_missing_change_fails():
    with pytest.raises(MeasureError, match="no change from 11 to 10"):
        coarse_step.analyse(record([15, 16, 15, 11, 12, 11, 16, 17, (11, 224), (12, 88)], [0.0] * 9))


def test_unmeasured_band_fails():
    with pytest.raises(MeasureError, match="band 17 was not measured"):
        coarse_step.analyse(record([15, 16, 15, 11, 12, 11, 10, (11, 224), (12, 88)], [0.0] * 8))


def test_missing_trade_fails():
    with pytest.raises(MeasureError, match="no trade"):
        coarse_step.analyse(record(VISITS[:-1], [0.0] * 9))
    # a trade that moves the fine code by less than the logic's least trade is none
    with pytest.raises(MeasureError, match="no trade"):
        coarse_step.analyse(record(VISITS[:-1] + [(12, 224 - 40)], [0.0] * 10))


def test_trade_from_another_band_fails():
    with pytest.raises(MeasureError, match="leaves band 16"):
        coarse_step.analyse(record(VISITS[:-2] + [(16, 224), (17, 224 - TRADE)], [0.0] * 10))


def test_drifting_tank_fails():
    with pytest.raises(MeasureError, match="drifts"):
        coarse_step.analyse(record(VISITS, [0.0] * 10, drift=1e5))


def test_stopped_tank_fails():
    data = record(VISITS, [0.0] * 10)
    data["tank"][data["time"] > 100e-9] = 0.0
    with pytest.raises(MeasureError):
        coarse_step.analyse(data)
