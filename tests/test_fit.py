"""Block fit tests"""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from hatlo import fit

CASES = Path(__file__).resolve().parent / "cases"


# TDC log
def test_tdc_log_of_a_run():
    trial = fit.parse_tdc_log((CASES / "fit_tdc.log").read_text(), 560e-12, 1.2)
    assert trial.delay == pytest.approx(560.7738e-12, abs=1e-15)
    assert trial.ckr_delay == pytest.approx(4476.4745e-12, abs=1e-15)
    assert trial.refr_delay == pytest.approx(591.1675e-12, abs=1e-15)
    assert trial.ones == 18
    assert list(trial.word[:18]) == [True] * 18 and not trial.word[18:].any()
    assert trial.margin[0] == pytest.approx(1.123645e-09 - 8.449425e-10, abs=1e-16)


def test_tdc_log_of_a_session_trial():
    # Stage 39 resolved late in the capture pulse and set its bit
    trial = fit.parse_tdc_log((CASES / "fit_tdc_session.log").read_text(), 312.88e-12, 1.2)
    assert trial.ones == 40
    assert trial.delay == pytest.approx(313.65e-12, abs=0.01e-12)
    assert trial.ckr_delay == pytest.approx(4476.48e-12, abs=0.01e-12)


def test_tdc_log_with_its_step_count():
    text = (CASES / "fit_tdc_steps.log").read_text()
    trial = fit.parse_tdc_log(text, 560e-12, 1.2)
    assert trial.ones == 18 and trial.delay == pytest.approx(560.7738e-12, abs=1e-15)
    assert fit.run_steps(text, "fit_tdc_1") == 1085


def test_step_counts_that_fail():
    assert fit.run_steps("tend = 5.3e-09\nsteps = 2.068100000000e+04\n", "run") == 20681
    for text, message in [("tend = 5.3e-09\n", "0 step counts"),
                          ("steps = 1.085000e+03\nsteps = 1.085000e+03\n", "2 step counts"),
                          ("steps = many\n", "not a number"),
                          ("steps = 1.0855e+03\n", "whole number"),
                          ("steps = 0.000000e+00\n", "whole number"),
                          ("steps = nan\n", "whole number")]:
        with pytest.raises(fit.FitError, match=message):
            fit.run_steps(text, "run")


def test_tdc_log_with_a_missing_stage_fails():
    text = (CASES / "fit_tdc.log").read_text()
    cut = text.index("fit_tdc: stage 39")
    with pytest.raises(fit.FitError, match="stages"):
        fit.parse_tdc_log(text[:cut], 560e-12, 1.2)


def test_tdc_log_with_unsettled_bits():
    text = (CASES / "fit_tdc.log").read_text()
    start = text.index("fit_tdc: stage 5\n")
    one = text[:start] + text[start:].replace("level = 1.187014e+00", "level = 6.5e-01", 1)
    trial = fit.parse_tdc_log(one, 560e-12, 1.2)
    assert trial.word[5] and trial.ones == 18
    low = text[:start] + text[start:].replace("level = 1.187014e+00", "level = 5.5e-01", 1)
    assert not fit.parse_tdc_log(low, 560e-12, 1.2).word[5]
    start = one.index("fit_tdc: stage 6\n")
    two = one[:start] + one[start:].replace("level = 1.187014e+00", "level = 6.5e-01", 1)
    with pytest.raises(fit.FitError, match="bit 5 at 0.650 V, bit 6"):
        fit.parse_tdc_log(two, 560e-12, 1.2)


def test_tdc_log_without_a_ref_edge_fails():
    text = (CASES / "fit_tdc.log").read_text().replace("tref = 1.848335e-10", "tref = -1.000000e+00")
    with pytest.raises(fit.FitError, match="ref never rose"):
        fit.parse_tdc_log(text, 560e-12, 1.2)


# TDC search
class Thermometer:
    """A vernier whose bit k is set while DIV comes less than threshold[k] after REF.

    Each arbiter has its own balance, the last stage's 8 ps above the middle
    ones and the first's 4 ps below, and the margin of stage k falls up to
    1.3 times as fast as DIV moves, as on transistors at tt.
    """

    def __init__(self, seed, step=11.5e-12):
        rng = np.random.default_rng(seed)
        self.threshold = 776e-12 - step * np.arange(fit.STAGES) + rng.normal(0, 0.15 * step, fit.STAGES)
        self.balance = 68e-12 + rng.normal(0, 0.5e-12, fit.STAGES)
        self.balance[0] -= 4e-12
        self.balance[-1] += 8e-12
        self.slope = 1 + 0.3 * np.arange(fit.STAGES) / fit.STAGES
        self.trials = 0

    def trial(self, source):
        self.trials += 1
        delay = source + 0.8e-12
        margin = self.balance + self.slope * (self.threshold - delay)
        return fit.TdcTrial(delay=delay, source=source, ckr_delay=4.4e-9, refr_delay=0.5e-9,
                            margin=margin, word=delay < self.threshold)

    def boundary(self, ones):
        return np.sort(self.threshold)[::-1][ones - 1]


def search(tdc, tolerance=fit.TDC_TOLERANCE, boundaries=fit.TDC_BOUNDARIES):
    trials = [tdc.trial(fit.TDC_GUESS)]
    for ones in boundaries:
        while True:
            below, above = fit.pin_bracket(trials, ones)
            if above - below <= tolerance[ones]:
                break
            assert len(trials) < fit.TDC_TRIALS
            delay = fit.next_tdc_delay(trials, ones, tolerance[ones])
            trials.append(tdc.trial(delay - 0.8e-12))
    return fit.tdc_result(trials, tolerance, boundaries)


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_search_finds_the_middle_within_half_a_picosecond(seed):
    tdc = Thermometer(seed)
    result = search(tdc)
    print(f"seed {seed}: {tdc.trials} trials, middle {result.middle * 1e12:.2f} ps")
    assert result.middle == pytest.approx(0.5 * (tdc.boundary(20) + tdc.boundary(21)), abs=0.5e-12)
    assert result.low == pytest.approx(tdc.boundary(1), abs=0.5 * fit.TDC_TOLERANCE[1])
    assert result.high == pytest.approx(tdc.boundary(40), abs=0.5 * fit.TDC_TOLERANCE[40])
    assert result.step == pytest.approx((tdc.boundary(1) - tdc.boundary(40)) / 39, rel=0.01)
    assert result.high < result.middle < result.low
    assert tdc.trials <= fit.TDC_TRIALS


@pytest.mark.parametrize("tolerance", [fit.LOOP_TDC_TOLERANCE, fit.MODEL_TDC_TOLERANCE])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_search_meets_each_bench_tolerance(seed, tolerance):
    tdc = Thermometer(seed)
    result = search(tdc, tolerance)
    middle = 0.5 * (tdc.boundary(20) + tdc.boundary(21))
    assert result.middle == pytest.approx(middle, abs=0.25 * (tolerance[20] + tolerance[21]))
    assert result.low == pytest.approx(tdc.boundary(1), abs=0.5 * tolerance[1])
    assert result.high == pytest.approx(tdc.boundary(40), abs=0.5 * tolerance[40])
    assert result.step == pytest.approx((tdc.boundary(1) - tdc.boundary(40)) / 39, abs=0.2e-12)


class TiltedVernier:
    """A vernier whose margins fall by a step a stage and 1.0 to 1.17 times as
    fast as DIV moves, and whose arbiter balance rises 0.25 ps a stage along
    the line with a 0.2 ps spread, as the transistor TDC at tt."""

    def __init__(self, seed, balance=68e-12, step=11.9e-12):
        rng = np.random.default_rng(seed)
        stages = np.arange(fit.STAGES)
        self.margin_at_540 = 300e-12 - step * stages
        self.slope = 1 + 0.17 * np.minimum(stages, 20) / 20
        self.balance = balance + 0.25e-12 * (stages - 20) + rng.normal(0, 0.2e-12, fit.STAGES)
        self.trials = 0

    def trial(self, source):
        self.trials += 1
        delay = source + 0.8e-12
        margin = self.margin_at_540 - self.slope * (delay - 540e-12)
        return fit.TdcTrial(delay=delay, source=source, ckr_delay=4.4e-9, refr_delay=0.5e-9,
                            margin=margin, word=margin > self.balance)

    def boundary(self, ones):
        stage = ones - 1
        return 540e-12 + (self.margin_at_540[stage] - self.balance[stage]) / self.slope[stage]


@pytest.mark.parametrize("seed", range(8))
def test_search_on_a_tilted_line_takes_few_trials(seed):
    tdc = TiltedVernier(seed)
    result = search(tdc)
    print(f"seed {seed}: {tdc.trials} trials, middle within {result.uncertainty * 1e12:.2f} ps")
    assert tdc.trials <= 12
    assert result.middle == pytest.approx(0.5 * (tdc.boundary(20) + tdc.boundary(21)), abs=result.uncertainty)
    assert result.high == pytest.approx(tdc.boundary(40), abs=0.5 * fit.TDC_TOLERANCE[40])
    assert result.low == pytest.approx(tdc.boundary(1), abs=0.5 * fit.TDC_TOLERANCE[1])
    assert result.uncertainty <= 0.4e-12


def hand_trial(delay, ones, margin):
    return fit.TdcTrial(delay, 0.0, 4.4e-9, 0.5e-9, np.asarray(margin, dtype=float), np.arange(fit.STAGES) < ones)


def test_stage_bounds_from_set_and_clear_bits():
    first = hand_trial(540e-12, 20, 300e-12 - 12e-12 * np.arange(fit.STAGES))
    second = hand_trial(536e-12, 21, 305e-12 - 12e-12 * np.arange(fit.STAGES))
    for trials in ([first, second], [second, first]):
        lower, upper = fit.stage_bounds(trials)
        assert lower[20] == pytest.approx(60e-12) and upper[20] == pytest.approx(65e-12)
        assert lower[19] == -np.inf and upper[19] == pytest.approx(72e-12)
        assert lower[21] == pytest.approx(53e-12) and upper[21] == np.inf


def test_balance_bounds_carry_the_tilt():
    first = hand_trial(540e-12, 20, 300e-12 - 12e-12 * np.arange(fit.STAGES))
    second = hand_trial(536e-12, 21, 305e-12 - 12e-12 * np.arange(fit.STAGES))
    for trials in ([first, second], [second, first]):
        low, high = fit.balance_bounds(trials, 20)
        assert (low, high) == (pytest.approx(60e-12), pytest.approx(65e-12))
        # stage 39 sits 19 stages up the line: the level 62.5 ps tilts by 0.004 a stage
        low, high = fit.balance_bounds(trials, 39)
        shift = fit.TDC_TILT * 62.5e-12 * 19
        slack = fit.TDC_TILT_SPREAD * 62.5e-12 * 19 + fit.TDC_MISMATCH
        assert low == pytest.approx(60e-12 + shift - slack)
        assert high == pytest.approx(65e-12 + shift + slack)


def test_balance_bounds_widen_where_the_tilt_disagrees():
    # stage 39 set at 60.5 ps lies below the tilted bounds from stage 20, 60 to 65 ps
    first = hand_trial(540e-12, 20, 300e-12 - 12e-12 * np.arange(fit.STAGES))
    second = hand_trial(536e-12, 21, 305e-12 - 12e-12 * np.arange(fit.STAGES))
    third = hand_trial(320e-12, 40, 60.5e-12 + 12e-12 * (39 - np.arange(fit.STAGES)))
    shift = fit.TDC_TILT * 62.5e-12 * 19
    spread = fit.TDC_TILT_SPREAD * 62.5e-12 * 19 + fit.TDC_MISMATCH
    assert 60e-12 + shift - spread > 60.5e-12
    for trials in ([first, second, third], [third, second, first]):
        low, high = fit.balance_bounds(trials, 39)
        assert low == pytest.approx(60e-12 + shift - 2 * spread)
        assert high == pytest.approx(60.5e-12)


def slope_trials(second_margin, stage=39):
    margins = []
    for margin in (-180e-12, second_margin):
        values = np.full(fit.STAGES, 500e-12)
        values[stage] = margin
        margins.append(values)
    return [hand_trial(540e-12, 20, margins[0]), hand_trial(545e-12, 20, margins[1])]


def test_margin_delay_near_and_far():
    shallow = slope_trials(-185.5e-12)
    for trials in (shallow, shallow[::-1]):
        # near: the fitted slope 1.10
        assert fit.margin_delay(trials, 39, -170e-12) == pytest.approx(540e-12 - 10e-12 / 1.10)
        # far: halfway to the boundary's slope 1.15
        assert fit.margin_delay(trials, 39, 70e-12) == pytest.approx(540e-12 - 250e-12 / 1.125)
    # a slope steeper than the boundary's stays
    steep = slope_trials(-186.5e-12)
    for trials in (steep, steep[::-1]):
        assert fit.margin_delay(trials, 39, 70e-12) == pytest.approx(540e-12 - 250e-12 / 1.30)
    # one trial: the boundary's slope near, halfway from 1 far
    assert fit.margin_delay(shallow[:1], 39, -170e-12) == pytest.approx(540e-12 - 10e-12 / 1.15)
    assert fit.margin_delay(shallow[:1], 39, 70e-12) == pytest.approx(540e-12 - 250e-12 / 1.075)
    # the first stage has no arbiter ahead, so its boundary slope is 1
    first = slope_trials(-185e-12, stage=0)
    assert fit.margin_delay(first, 0, 70e-12) == pytest.approx(540e-12 - 250e-12 / 1.0)


def test_search_splits_on_whole_aims_from_a_side():
    tdc = TiltedVernier(0)
    trials = [tdc.trial(fit.TDC_GUESS)]
    for _ in range(2):
        trials.append(tdc.trial(fit.next_tdc_delay(trials, 21, 1e-12) - 0.8e-12))
    below, above = fit.pin_bracket(trials, 21)
    assert below < above and above - below > 2 * fit.TDC_AIM * 1e-12
    steps = (fit.next_tdc_delay(trials, 21, 1e-12) - below) / (fit.TDC_AIM * 1e-12)
    assert steps == pytest.approx(round(steps), abs=1e-6) and round(steps) >= 1


def test_result_from_hand_made_brackets():
    word = lambda ones: np.arange(fit.STAGES) < ones
    trials = [fit.TdcTrial(delay, 0.0, 4.4e-9, 0.5e-9, np.zeros(fit.STAGES), word(ones))
              for delay, ones in [(300e-12, 40), (300.8e-12, 39), (540e-12, 21), (540.6e-12, 20),
                                  (552e-12, 20), (552.4e-12, 19), (770e-12, 1), (771e-12, 0)]]
    result = fit.tdc_result(trials, fit.TDC_TOLERANCE)
    assert result.middle == pytest.approx(0.5 * (540.3e-12 + 552.2e-12), abs=1e-16)
    assert result.low == pytest.approx(770.5e-12, abs=1e-16)
    assert result.high == pytest.approx(300.4e-12, abs=1e-16)
    assert result.step == pytest.approx((770.5e-12 - 300.4e-12) / 39, abs=1e-16)
    assert result.uncertainty == pytest.approx(0.25 * (0.6e-12 + 0.4e-12), abs=1e-16)


HAND_BRACKETS = [(300e-12, 40), (300.8e-12, 39), (540e-12, 21), (540.6e-12, 20),
                 (552e-12, 20), (552.4e-12, 19), (770e-12, 1), (771e-12, 0)]


def test_result_with_one_range_end():
    word = lambda ones: np.arange(fit.STAGES) < ones
    trials = [fit.TdcTrial(delay, 0.0, 4.4e-9, 0.5e-9, np.zeros(fit.STAGES), word(ones))
              for delay, ones in HAND_BRACKETS]
    for order in (trials, trials[::-1]):
        # the low end: 20 bins from 540.3 to 770.5 ps
        result = fit.tdc_result(order, fit.TDC_TOLERANCE, (21, 20, 1))
        assert result.middle == pytest.approx(546.25e-12, abs=1e-16)
        assert result.step == pytest.approx(11.51e-12, abs=1e-16)
        assert result.low == pytest.approx(770.5e-12, abs=1e-16)
        assert result.high == pytest.approx(546.25e-12 - 19.5 * 11.51e-12, abs=1e-16)
        assert result.boundaries == (21, 20, 1)
        # the high end: 20 bins from 300.4 to 552.2 ps
        result = fit.tdc_result(order, fit.TDC_TOLERANCE, (21, 20, 40))
        assert result.step == pytest.approx(12.59e-12, abs=1e-16)
        assert result.high == pytest.approx(300.4e-12, abs=1e-16)
        assert result.low == pytest.approx(546.25e-12 + 19.5 * 12.59e-12, abs=1e-16)
    with pytest.raises(fit.FitError, match="bin of 20 ones"):
        fit.tdc_result(trials, fit.TDC_TOLERANCE, (21, 1))


def test_result_with_an_open_bracket_fails():
    word = lambda ones: np.arange(fit.STAGES) < ones
    trials = [fit.TdcTrial(delay, 0.0, 4.4e-9, 0.5e-9, np.zeros(fit.STAGES), word(ones))
              for delay, ones in [(540e-12, 21), (545e-12, 20), (552.4e-12, 19)]]
    with pytest.raises(fit.FitError, match="not bracketed"):
        fit.tdc_result(trials, fit.TDC_TOLERANCE)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_model_search_brackets_the_low_end_alone(seed):
    tdc = TiltedVernier(seed)
    tolerance = fit.MODEL_TDC_TOLERANCE
    result = search(tdc, tolerance, fit.MODEL_TDC_BOUNDARIES)
    print(f"seed {seed}: {tdc.trials} trials")
    assert tdc.trials <= 8
    middle = 0.5 * (tdc.boundary(20) + tdc.boundary(21))
    assert result.middle == pytest.approx(middle, abs=0.25 * (tolerance[20] + tolerance[21]))
    assert result.low == pytest.approx(tdc.boundary(1), abs=0.5 * tolerance[1])
    # the step is the mean of the 20 bins up to the low end, and the high end lies 19.5 of them before the middle
    low_half = (tdc.boundary(1) - tdc.boundary(21)) / 20
    assert result.step == pytest.approx(low_half, abs=0.5 * (tolerance[1] + tolerance[21]) / 20)
    assert result.high == pytest.approx(result.middle - 19.5 * result.step, abs=1e-16)


# Session
FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
for line in sys.stdin:
    words = line.split()
    if words[:1] == ["echo"]:
        print(" ".join(words[1:]), flush=True)
    elif words[:1] == ["quit"]:
        break
    elif words[:1] == ["crash"]:
        sys.exit(3)
    else:
        print("ran " + line.strip(), flush=True)
"""


def fake_environment(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE.replace("/usr/bin/env python3", sys.executable))
    program.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_session_returns_the_output_of_each_command(tmp_path):
    session = fit.Session(tmp_path, "fake", "fake deck\n.end\n", fake_environment(tmp_path))
    assert session.send(["let delay = 5e-10", "tran 5p 1n"]) == "ran let delay = 5e-10\nran tran 5p 1n\n"
    assert session.send(["print tend"]) == "ran print tend\n"
    assert session.cpu_seconds() >= 0
    assert session.close() >= 0
    assert "ran print tend" in (tmp_path / "fake.log").read_text()


def test_session_that_ends_in_a_command_fails(tmp_path):
    session = fit.Session(tmp_path, "fake", "fake deck\n.end\n", fake_environment(tmp_path))
    with pytest.raises(fit.FitError, match="ended in the middle"):
        session.send(["crash"])
    session.close()


def test_control_lines_of_the_tdc_deck():
    netlist, control = fit.split_control((fit.BENCHES / "fit_tdc.sp").read_text())
    assert netlist.rstrip().endswith("XCt0 t0 0 cparasitic C=2f")
    assert ".control" not in netlist and "quit" not in control
    assert control[0] == "set num_threads=1" and "tran 5p 20n 0 5p" in control
    with pytest.raises(fit.FitError, match="no .control"):
        fit.split_control("deck\nV1 a 0 1\n.end\n")
    assert "print steps" in control


# Batch runs
# print the deck's lines that begin with "* say "
FAKE_BATCH = """#!/usr/bin/env python3
import sys
for line in open(sys.argv[2]):
    if line.startswith("* say "):
        print(line[6:].rstrip())
"""


def fake_fits(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_BATCH.replace("/usr/bin/env python3", sys.executable))
    program.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "blocks.spice"
    netlist.write_text(".subckt tdc ref div t0 refr vdd vss\n.ends\n")
    fits = fit.Fits(header, [netlist], tmp_path / "run")
    fits.environment = lambda: dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    return fits


def test_batch_runs_add_their_steps(tmp_path):
    fits = fake_fits(tmp_path)
    fits.simulate("first", "* say steps = 2.068100000000e+04\n")
    fits.simulate("second", "* say No. of Data Rows : 8458\n* say steps = 8.458000000000e+03\n")
    fits.simulate("op", "* say no transient\n", transient=False)
    assert fits.steps == 20681 + 8458 and fits.runs == 3
    with pytest.raises(fit.FitError, match="0 step counts"):
        fits.simulate("silent", "* say no steps\n")
    with pytest.raises(fit.FitError, match="not a number"):
        fits.simulate("garbled", "* say steps = lots\n")
    assert fits.steps == 20681 + 8458


def test_tdc_fit_needs_the_middle_bin(tmp_path):
    fits = fake_fits(tmp_path)
    for boundaries in [(21, 1), (20, 40), (21, 20, 7)]:
        with pytest.raises(fit.FitError, match="both of the middle bin"):
            fits.tdc(boundaries=boundaries)


# DCO
def sine(frequency, stop=20e-9, step=5e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, 0.8 * np.sin(2 * math.pi * frequency * time + phase)


def test_window_frequency_of_a_sine():
    time, value = sine(3.87e9)
    crossings = fit.rising_crossings(time, value)
    window = fit.DcoWindow(11, 0, 5e-9, 7.5e-9)
    assert fit.window_frequency(crossings, window) == pytest.approx(3.87e9, rel=1e-5)
    with pytest.raises(fit.FitError, match="tank periods"):
        fit.window_frequency(crossings, fit.DcoWindow(11, 0, 5e-9, 5.8e-9))


def test_dco_windows_and_their_end():
    text = "fit_dco: window 10 128 6.45E-08 6.7E-08\nfit_dco: window 24 255 1.25E-08 1.5E-08 b\nfit_dco: done\n"
    windows = fit.parse_dco_windows(text)
    assert windows[0] == fit.DcoWindow(10, 128, 6.45e-8, 6.7e-8, "")
    assert windows[1].tank == "b" and windows[1].fine == 255
    with pytest.raises(fit.FitError, match="end"):
        fit.parse_dco_windows(text.replace("fit_dco: done", ""))
    with pytest.raises(fit.FitError, match="range"):
        fit.parse_dco_windows("fit_dco: window 40 0 1e-9 2e-9\nfit_dco: done\n")


def lc_points(weights, bands, fines, inductance=1e-9, fixed=1.45e-12, per_coarse=20e-15, per_step=0.15e-15):
    points = []
    for band in bands:
        for fine in fines:
            capacitance = fixed + band * per_coarse + per_step * fit.fine_capacitance(fine, weights)
            points.append((band, fine, 1 / (2 * math.pi * math.sqrt(inductance * capacitance))))
    return points


def test_dco_fit_finds_a_halved_bit():
    weights = (1, 2, 4, 8, 16, 32, 32, 128)
    singles = [0] + [1 << bit for bit in range(8)] + [255]
    points = lc_points(weights, [10], singles) + lc_points(weights, [16], [0, 128, 255])
    result = fit.dco_result(points, 10)
    scale = 255 / sum(weights)
    assert result.bit_weights == pytest.approx([weight * scale for weight in weights], rel=1e-6)
    assert result.bit_weights[6] == pytest.approx(result.bit_weights[5], rel=1e-6)
    assert result.error < 1e-9
    assert result.law_error < 1e-9
    assert sorted(result.table) == [10, 16]


def test_dco_fit_without_a_single_bit_fails():
    weights = (1, 2, 4, 8, 16, 32, 64, 128)
    points = lc_points(weights, [10], [0, 1, 2, 4, 8, 16, 64, 128, 255])
    with pytest.raises(fit.FitError, match="single-bit"):
        fit.dco_result(points, 10)


def test_target_fine_within_and_beyond_a_band():
    column = {0: 3.91e9, 255: 3.866e9}
    middle = 1 / math.sqrt(0.5 * (1 / 3.91e9 ** 2 + 1 / 3.866e9 ** 2))
    assert fit.target_fine(column, middle) == pytest.approx(127.5, abs=1e-6)
    assert fit.target_fine(column, 3.95e9) < 0
    assert fit.target_fine(column, 3.85e9) > 255


def test_tank_file_must_pair_its_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a_p) v(a_n) v(b_p) v(b_n)\n0 1 0 2 0\n1e-12 1.1 0 2.1 0\n")
    time, tanks = fit.read_tank(good)
    assert sorted(tanks) == ["a", "b"] and tanks["b"][1] == pytest.approx(2.1)
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a_p) v(b_n)\n0 1 0\n1e-12 1 0\n")
    with pytest.raises(fit.FitError, match="not a tank"):
        fit.read_tank(bad)


# Release
def restart_waves(period=258e-12, latency=300e-12, reset_after=120e-12, div_after=380e-12, count=31,
                  second_late=0, late_restart=None, step=2e-12):
    """A restart that gives two DIV edges, then six short ones at shifted DCO phases.

    The divider counts falling tank edges, its first counted edge is the
    first after REF + latency, and the prescaler's output toggles 60 ps
    after every counted edge from the second on.
    """
    releases = [11e-9] + [30e-9 + index * (12 + 1 / 6) * period for index in range(6)]
    time = np.arange(0.0, releases[-1] + 2e-9, step)
    tank = np.sin(2 * math.pi * time / period)
    falling = np.arange(0.5, 2 * time[-1] / period) * period
    ref = np.zeros_like(time)
    arm = np.zeros_like(time)
    rst = np.zeros_like(time)
    output = np.ones_like(time)
    div = np.zeros_like(time)
    arm[time < releases[0] - 3e-9] = 1.2
    for number, release in enumerate(releases):
        ref[(time > release) & (time < release + 1e-9)] = 1.2
        if number:
            arm[(time > release - 1.5e-9) & (time < release - 0.8e-9)] = 1.2
            rst[(time > release - 1.5e-9) & (time < release + reset_after)] = 1.2
        else:
            rst[time < release + reset_after] = 1.2
        stop = releases[number + 1] - 1.5e-9 if number + 1 < len(releases) else time[-1]
        counted = falling[falling > release + latency + (period if number == late_restart else 0)]
        for toggle in counted[1:] + 60e-12:
            if toggle < stop:
                output[time >= toggle] *= -1
        if number == 0:
            first_div = counted[count - 1] + div_after
            second_div = counted[2 * count - 1 + second_late] + div_after
            div[((time > first_div) & (time < first_div + 4e-9)) | ((time > second_div) & (time < stop))] = 1.2
    waves = {"dco_p": 0.6 + 0.2 * tank, "dco_n": 0.6 - 0.2 * tank, "ref": ref, "arm": arm, "rst": rst,
             "div": div, "psc_p": 0.9 + 0.15 * output, "psc_n": 0.9 - 0.15 * output}
    return time, waves


def test_release_of_known_restarts():
    time, waves = restart_waves()
    result = fit.release_result(time, waves, 1.2)
    assert result.counted == "falling"
    assert result.restarts == 7
    assert result.release_delay == pytest.approx(300e-12, abs=result.uncertainty + 1e-12)
    assert result.uncertainty < 258e-12 / 5
    assert result.div_delay == pytest.approx(380e-12, abs=3e-12)
    assert result.reset_delay == pytest.approx(120e-12, abs=3e-12)
    assert result.period == pytest.approx(258e-12, rel=1e-3)
    assert result.toggle_lag == pytest.approx(60e-12, abs=3e-12)


def test_release_with_a_miscount_fails():
    time, waves = restart_waves(second_late=1)
    with pytest.raises(fit.FitError, match="count is not 31"):
        fit.release_result(time, waves, 1.2)


def test_release_with_restarts_that_disagree_fails():
    time, waves = restart_waves(late_restart=3)
    with pytest.raises(fit.FitError, match="restarts disagree"):
        fit.release_result(time, waves, 1.2)


# Parameter file
def test_params_round_trip(tmp_path):
    tdc = fit.TdcFit(11.5e-12, 535e-12, 776e-12, 327e-12, 4.48e-9, 0.59e-9, 0.3e-12, 14)
    weights = (1, 2, 4, 8, 16, 32, 64, 128)
    dco = fit.dco_result(lc_points(weights, [10], [0] + [1 << bit for bit in range(8)] + [255])
                         + lc_points(weights, [16], [0, 128, 255]), 10)
    release = fit.ReleaseFit(296e-12, 379e-12, 639e-12, "falling", 21e-12, 258e-12, 119e-12, 7)
    path = tmp_path / "tt.params"
    with pytest.raises(fit.FitError, match="dco_tempco"):
        fit.write_params(path, tdc, dco, release, {"comment": "Made by a test", "corner": "tt", "temp": 27})
    dco = fit.DcoFit(**{**dco.__dict__, "tempco": 3.7e-5})
    fit.write_params(path, tdc, dco, release, {"comment": "Made by a test", "corner": "tt", "temp": 27})
    assert path.read_text().startswith("# Made by a test\n")
    params = fit.read_params(path)
    assert params["corner"] == "tt" and params["temp"] == 27
    assert params["tdc_middle"] == pytest.approx(535e-12)
    assert params["dco_table_coarse"] == [10, 16] and params["dco_table_fine"] == [0, 255]
    assert len(params["dco_f_16"]) == 2 and len(params["dco_fine_weights"]) == 8
    assert params["amp_settle"] == pytest.approx(1e-6)
    assert params["div_delay"] == pytest.approx(379e-12)
    assert params["fit_error_release"] == pytest.approx(21e-12)
    assert params["dco_tempco"] == pytest.approx(3.7e-5)

    # a fit that placed its high end says so in a comment, and the file reads the same
    placed = fit.TdcFit(11.5e-12, 535e-12, 776e-12, 535e-12 - 19.5 * 11.5e-12, 4.48e-9, 0.59e-9, 0.3e-12, 8,
                        boundaries=fit.MODEL_TDC_BOUNDARIES)
    fit.write_params(path, placed, dco, release, {"comment": "Made by a test", "corner": "tt", "temp": 27})
    assert "# tdc_range_high placed 19.5 steps from the middle, not bracketed" in path.read_text()
    assert "tdc_range_low placed" not in path.read_text()
    assert fit.read_params(path)["tdc_range_high"] == pytest.approx(535e-12 - 19.5 * 11.5e-12)

    # a fit that did not measure the coefficient says so and writes none
    dco = fit.DcoFit(**{**dco.__dict__, "tempco": math.nan})
    fit.write_params(path, tdc, dco, release,
                     {"comment": "Made by a test", "corner": "tt", "temp": 27, "tempco_not_measured": True})
    assert "dco_tempco" not in fit.read_params(path)
    assert "# dco_tempco not measured" in path.read_text()


def test_fit_target_fine_reads_its_own_band():
    weights = (1, 2, 4, 8, 16, 32, 64, 128)
    points = lc_points(weights, [10], [0] + [1 << bit for bit in range(8)] + [255]) + lc_points(weights, [16], [0, 128, 255])
    dco = fit.dco_result(points, 10)
    for band in (10, 16):
        column = {fine: frequency for coarse, fine, frequency in points if coarse == band}
        target = 0.5 * (column[0] + column[255])
        assert dco.target_fine(band, target) == fit.target_fine(column, target)
        assert 0 < dco.target_fine(band, target) < 255
    assert dco.target_fine(10, 3.8e9) != dco.target_fine(16, 3.8e9)
    with pytest.raises(fit.FitError):
        dco.target_fine(12, 3.8e9)


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("corner tt\ntdc_step 11.5e-12\ntdc_step 12e-12\n")
    with pytest.raises(fit.FitError, match="twice"):
        fit.read_params(path)
    path.write_text("corner tt\ntdc_step eleven\n")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_params(path)
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_params(tmp_path / "missing.params")


# Corners
def test_corner_header_from_the_limits():
    header = fit.corner_header("ss")
    assert "cornerMOSlv.lib mos_ss" in header and "cornerRES.lib res_wcs" in header
    assert ".temp 125" in header and ".param vdd=1.14" in header
    with pytest.raises(fit.FitError, match="no single corner"):
        fit.corner_header("nokit")
