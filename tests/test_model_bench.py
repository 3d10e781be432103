"""Model bench measurement tests"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from hatlo import fit, model_bench as bench, model_run, ramp

ROOT = model_run.ROOT
PERIOD = 8e-9
ACQUIRE_PATCH = ROOT / "tests" / "cases" / "acquire_exit_8_words.patch"
WANDER_PATCH = ROOT / "tests" / "cases" / "no_sigma_delta_no_dither.patch"
TRADE_PATCH = ROOT / "tests" / "cases" / "trade_19_percent_low.patch"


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
    # its highest point is the sweep's first, so no peak is bracketed
    with pytest.raises(bench.MeasureError, match="lies at its end"):
        bench.parabola_peak(frequencies, gains)


def exact_peak(natural, damping):
    fine = np.geomspace(0.1 * natural, 20 * natural, 200000)
    exact = second_order(fine, natural, damping)
    return 20 * math.log10(exact.max()), fine[np.argmax(exact)], fine[np.nonzero(exact < 1 / math.sqrt(2))[0][0]]


def swept(natural, damping):
    frequencies = list(np.geomspace(0.3e6, 10e6, 8))
    gains = list(second_order(frequencies, natural, damping))
    for frequency in bench.refine(frequencies, gains):
        frequencies.append(frequency)
        gains.append(float(second_order([frequency], natural, damping)[0]))
    return frequencies, gains


# The last case peaks below the sweep's first point, so the refinement extends the sweep
@pytest.mark.parametrize("natural, damping", [(1e6, 0.5), (1.4e6, 0.35), (0.45e6, 0.9)])
def test_peaking_and_bandwidth_of_a_second_order_loop(natural, damping):
    peak, _, crossing = exact_peak(natural, damping)
    frequencies, gains = swept(natural, damping)
    measured = []

    def measure(frequency):
        measured.append(frequency)
        return float(second_order([frequency], natural, damping)[0])

    estimate, frequencies, gains = bench.refine_peak(frequencies, gains, measure)
    print(f"peak {peak:.4f} dB, estimate {estimate:.4f} dB after {len(measured)} added points")
    assert estimate == pytest.approx(peak, abs=0.02)
    assert 1 <= len(measured) <= bench.PEAK_ROUNDS
    assert bench.minus_3db(frequencies, gains) == pytest.approx(crossing, rel=0.03)


def test_the_parabola_finds_a_known_peak_in_both_orders():
    # 3 - (log f / 1 MHz)^2 in dB peaks at 3 dB at 1 MHz
    frequencies = np.array([0.7e6, 0.9e6, 1.2e6, 1.45e6, 0.55e6])
    gains = 10 ** ((3 - np.log(frequencies / 1e6) ** 2) / 20)
    for order in (slice(None), slice(None, None, -1)):
        at, level = bench.parabola_peak(frequencies[order], gains[order])
        assert at == pytest.approx(1e6, rel=1e-6)
        assert level == pytest.approx(3.0, abs=1e-9)


def test_the_refined_peak_stops_when_estimates_agree():
    frequencies, gains = swept(1e6, 0.5)
    # a measurement that reads 0.5 dB higher at every added point never settles
    rising = iter(1.3 * 10 ** (0.5 * np.arange(1, 10) / 20))
    with pytest.raises(bench.MeasureError, match="did not agree"):
        bench.refine_peak(frequencies, gains, lambda frequency: next(rising))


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
        bench.parabola_peak(frequencies, np.r_[gains[:-1], np.nan])
    with pytest.raises(bench.MeasureError, match="one gain each"):
        bench.parabola_peak(frequencies, gains[:-1])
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


# Cold starts over band placements
def trace(count=1500, phase=0.0, coarse=10, state=5):
    time = cycles(count)

    def column(value, kind):
        return np.broadcast_to(np.asarray(value, dtype=kind), time.shape).copy()

    state = column(state, int)
    coarse = column(coarse, int)
    return model_run.Trace(
        cycle=np.arange(count), time=time, state=state, coarse=coarse, fine=column(144, int),
        e=column(0, int), gear=column(1, int), lock=column(1, int), lol=column(0, int),
        lor=column(0, int), cal_fail=(state == bench.CAL_FAIL).astype(int), phase=column(phase, float),
        ref_phase=column(0.0, float), div_phase=column(phase, float),
        summary={"reset_release_s": float(time[0]), "state_path": "0>1>2>3>4>5", "end_coarse": int(coarse[-1]),
                 "end_fine": 144})


def settled_at(index, count=1500):
    phase = np.zeros(count)
    phase[:index] = 50e-12
    return phase


def test_a_cold_start_that_settles_gives_its_time():
    run = trace(phase=settled_at(600))
    assert bench.cold_start_time(run, "test") == (pytest.approx(600 * PERIOD), False)


def test_a_cold_start_in_cal_fail_gives_its_length_even_near_the_point():
    # parked codes that happen to sit within 10 ps still fail
    state = np.full(1500, bench.CAL_FAIL)
    state[:300] = 3
    run = trace(phase=np.zeros(1500), state=state)
    settle, failed = bench.cold_start_time(run, "test")
    assert failed
    assert settle == pytest.approx(1499 * PERIOD)
    assert settle > 8e-6


class FakeRuns:
    """Cold starts whose settling index and CAL_FAIL come from a table of (N, REF share, seed)."""

    def __init__(self, outcomes):
        self.outcomes = outcomes
        self.asked = []
        self.discarded = []

    def __call__(self, scenario, seed, tag, n31, cycles, ref_hz):
        assert scenario == "cold_start" and cycles == bench.COLD_CYCLES
        share = round(ref_hz / bench.REF_HZ - 1, 6)
        self.asked.append((30 + n31, share, seed))
        index, failed = self.outcomes.get((30 + n31, share, seed), (500, False))
        state = np.full(cycles, 5)
        if failed:
            state[index:] = bench.CAL_FAIL
        return trace(cycles, phase=settled_at(index, cycles), state=state)

    def discard(self, scenario, tag):
        self.discarded.append(tag)


@pytest.mark.parametrize("first, second", [((900, False), (700, True)), ((700, True), (900, False))])
def test_cold_starts_take_the_worst_and_count_cal_fail(first, second):
    runs = FakeRuns({(30, -0.003, 4): first, (31, 0.005, 2): second})
    case, settle, failures = bench.cold_starts(runs)
    assert len(runs.asked) == 2 * 17 * 8
    assert sorted({share for _, share, _ in runs.asked}) == pytest.approx(list(np.linspace(-0.008, 0.008, 17)))
    assert failures == 1
    # the run in CAL_FAIL is the worst, whichever comes first
    failed = (30, -0.003, 4) if first[1] else (31, 0.005, 2)
    assert case == f"N = {failed[0]}, REF {failed[1] * 100:+.2f}%, seed {failed[2]}"
    assert settle == pytest.approx(1499 * PERIOD)
    # each placement keeps its worst seed's trace, and the run in CAL_FAIL
    assert len(runs.discarded) == 2 * 17 * 7


def test_cold_starts_without_a_failure_take_the_slowest():
    runs = FakeRuns({(30, 0.001, 6): (800, False), (31, -0.008, 1): (650, False)})
    case, settle, failures = bench.cold_starts(runs)
    assert (case, failures) == ("N = 30, REF +0.10%, seed 6", 0)
    assert settle == pytest.approx(800 * PERIOD)


# Lock and trades in the measurement window
def window_trace(count=1000):
    lock = np.ones(count, dtype=int)
    lol = np.zeros(count, dtype=int)
    coarse = np.full(count, 10)
    window = np.zeros(count, dtype=bool)
    window[200:800] = True
    return lock, lol, coarse, window


def test_a_clean_window_passes():
    lock, lol, coarse, window = window_trace()
    # a trade and a lost LOCK before the window do not count
    coarse[:150] = 9
    lock[:100] = 0
    assert bench.window_fault(lock, lol, coarse, window) is None


def test_a_trade_in_the_window_is_refused():
    lock, lol, coarse, window = window_trace()
    coarse[500:] = 11
    assert bench.window_fault(lock, lol, coarse, window) == "the coarse code moves from 10 to 11 inside the window"
    lock, lol, coarse, window = window_trace()
    coarse[300:310] = 9
    assert "inside the window" in bench.window_fault(lock, lol, coarse, window)


def test_lock_and_lol_are_checked_at_both_ends():
    lock, lol, coarse, window = window_trace()
    lock[799] = 0
    assert bench.window_fault(lock, lol, coarse, window) == "LOCK is low at the window's last cycle"
    lock, lol, coarse, window = window_trace()
    lol[200] = 1
    assert bench.window_fault(lock, lol, coarse, window) == "LOL is set at the window's first cycle"
    lock, lol, coarse, window = window_trace()
    with pytest.raises(bench.MeasureError, match="one value a cycle"):
        bench.window_fault(lock[:-1], lol, coarse, window)
    assert bench.window_fault(lock, lol, coarse, np.zeros(1000, dtype=bool)) == "the window holds no cycle"


TABLE = {"dco_fine_weights": [1, 2, 4, 8, 16, 32, 64, 128], "dco_table_fine": [0, 255],
         "dco_f_10": [4.0e9, 3.9e9], "dco_law_a": 6.0e-20, "dco_law_b": 8.0e-22, "dco_law_c": 6.0e-24}


def modulated_trace(frequency, coarse_change=None, reference=bench.REF_HZ, gain=0.9):
    count = 3000
    time = 20e-9 + np.arange(count) / reference
    ref = 100e-12 * np.sin(2 * math.pi * frequency * time)
    coarse = np.full(count, 10)
    if coarse_change is not None:
        coarse[coarse_change:] = 11
    run = trace(count, coarse=coarse)
    run.time, run.ref_phase, run.div_phase = time, ref, gain * ref
    return run


def test_a_run_that_trades_runs_again_with_ref_moved():
    asked = []

    def modulation_run(frequency, reference):
        asked.append(reference)
        run = modulated_trace(frequency, coarse_change=2000 if len(asked) == 1 else None, reference=reference)
        return run, float(run.time[400])

    gain = bench.clean_gain(modulation_run, TABLE, 1e6)
    assert gain == pytest.approx(0.9, rel=1e-6)
    assert asked[0] == bench.REF_HZ
    assert asked[1] == pytest.approx(bench.quiet_reference(TABLE, 10, 31))
    assert len(asked) == 2


def test_a_frequency_that_never_runs_clean_fails():
    def modulation_run(frequency, reference):
        run = modulated_trace(frequency, coarse_change=2000, reference=reference)
        return run, float(run.time[400])

    with pytest.raises(bench.MeasureError, match="coarse code moves from 10 to 11"):
        bench.clean_gain(modulation_run, TABLE, 1e6)

    def never_locked(frequency, reference):
        return modulated_trace(frequency, reference=reference), None

    with pytest.raises(bench.MeasureError, match="never locked"):
        bench.clean_gain(never_locked, TABLE, 1e6)


# The model's DCO table
def test_dco_frequency_reads_the_table_and_the_law():
    assert bench.dco_frequency(TABLE, 10, 0) == pytest.approx(4.0e9, rel=1e-12)
    assert bench.dco_frequency(TABLE, 10, 255) == pytest.approx(3.9e9, rel=1e-12)
    # 1/f^2 moves linearly with the capacitance, here the code itself
    middle = 1 / math.sqrt(1 / 4.0e9 ** 2 + 128 / 255 * (1 / 3.9e9 ** 2 - 1 / 4.0e9 ** 2))
    assert bench.dco_frequency(TABLE, 10, 128) == pytest.approx(middle, rel=1e-12)
    assert bench.dco_frequency(TABLE, 20, 100) == pytest.approx((6.0e-20 + 20 * 8.0e-22 + 100 * 6.0e-24) ** -0.5,
                                                                rel=1e-12)
    lower = bench.dco_frequency(TABLE, 10, bench.QUIET_FINE) / 31
    upper = bench.dco_frequency(TABLE, 10, bench.QUIET_FINE + 1) / 31
    assert bench.quiet_reference(TABLE, 10, 31) == pytest.approx((lower + upper) / 2, rel=1e-12)
    assert upper < bench.quiet_reference(TABLE, 10, 31) < lower


def test_a_garbled_table_fails():
    with pytest.raises(bench.MeasureError, match="lacks"):
        bench.dco_frequency({key: value for key, value in TABLE.items() if key != "dco_law_c"}, 20, 100)
    with pytest.raises(bench.MeasureError, match="one frequency a fine knot"):
        bench.dco_frequency(dict(TABLE, dco_f_10=[4.0e9]), 10, 100)
    with pytest.raises(bench.MeasureError, match="outside"):
        bench.dco_frequency(TABLE, 10, 256)


@pytest.fixture(scope="module")
def image():
    print("building the model image")
    return model_run.build()


def test_dco_frequency_agrees_with_the_model(tmp_path, image):
    params = ROOT / "model" / "params" / "tt.params"
    run = model_run.run(params, "cold_start", 1, tmp_path / "cold.txt", image=image, n31=1, cycles=1200)
    table = fit.read_params(params)
    frequency = bench.dco_frequency(table, run.summary["end_coarse"], run.summary["end_fine"])
    assert frequency == pytest.approx(run.summary["dco_hz"], rel=2e-6)


def test_fixed_dither_changes_the_model_run(tmp_path, image):
    params = ROOT / "model" / "params" / "tt.params"
    runs = [model_run.run(params, "phase_step", 1, tmp_path / f"step{fixed}.txt", image=image, n31=1,
                          phase_ps=55.0, cycles=40, dither_fixed=fixed) for fixed in (0, 1)]
    assert runs[0].phase[np.isfinite(runs[0].phase)][0] == pytest.approx(55e-12, abs=1e-13)
    assert not np.array_equal(runs[0].e, runs[1].e)
    with pytest.raises(model_run.ModelError, match="dither_fixed takes 0 or 1"):
        model_run.run(params, "phase_step", 1, tmp_path / "bad.txt", image=image, dither_fixed=2)


# Patched copies of the logic
def patched_image(folder, patch):
    """Build the model image from copies of rtl/ and model/ with the patch applied."""
    assert patch.read_text().startswith("Deliberate test bug")
    copy = folder / "copy"
    for name in ("rtl", "model"):
        shutil.copytree(ROOT / name, copy / name)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    patched = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True, check=False)
    print(patched.stdout + patched.stderr)
    assert patched.returncode == 0, f"{patch.name} does not apply to rtl/"
    print(f"building the patched model in {copy}")
    return model_run.build(copy)


def test_the_old_acquire_exit_fails_a_cold_start_at_ss(tmp_path):
    image = patched_image(tmp_path, ACQUIRE_PATCH)
    runs = bench.Runs(ROOT / "model" / "params" / "ss.params", tmp_path / "runs", image=image)
    print("running the cold starts over the band placements at ss")
    case, settle, failures = bench.cold_starts(runs)
    print(f"worst {settle * 1e6:.3f} us at {case}, {failures} runs in CAL_FAIL")
    assert failures > 0 or settle > 8e-6


def test_wander_without_sigma_delta_and_dither_fails(tmp_path):
    image = patched_image(tmp_path, WANDER_PATCH)
    params = ROOT / "model" / "params" / "tt.params"
    runs = bench.Runs(params, tmp_path / "runs", image=image)
    print("running the long lock at tt")
    rms = bench.wander_figure(runs, fit.read_params(params))
    print(f"wander {rms * 1e12:.3f} ps")
    assert rms > 1.0e-12


def test_ramps_with_the_trade_19_percent_low_fail(tmp_path):
    image = patched_image(tmp_path, TRADE_PATCH)
    params = ROOT / "model" / "params" / "ss.params"
    runs = bench.Runs(params, tmp_path / "runs", image=image)
    print("running the four ramps at ss with the trade 19% low")
    phase, trade = ramp.run_ramps(lambda tag, plusargs: runs("cold_start", 1, f"ramp_{tag}", **plusargs),
                                  fit.read_params(params)["tdc_step"], print)
    print(f"largest phase {phase:.2f} codes, worst trade {trade:.1f}% off")
    assert trade > ramp.TRADE_LIMIT_PCT or phase > ramp.PHASE_LIMIT_CODES


@pytest.mark.parametrize("tempco, start, end, fine", [
    (1e-5, -40.0, 125.0, bench.RAMP_LOW_FINE),
    (1e-5, 125.0, -40.0, bench.RAMP_HIGH_FINE),
    (-1e-5, -40.0, 125.0, bench.RAMP_HIGH_FINE),
    (-1e-5, 125.0, -40.0, bench.RAMP_LOW_FINE),
])
def test_a_ramp_starts_near_the_rail_it_drifts_toward(tempco, start, end, fine):
    assert bench.ramp_start_fine({"dco_tempco": tempco}, {"temp_c": start, "ramp_to_c": end}) == fine


@pytest.mark.parametrize("table", [{}, {"dco_tempco": 0.0}, {"dco_tempco": float("nan")}, {"dco_tempco": "x"}])
def test_a_ramp_without_a_temperature_coefficient_fails(table):
    with pytest.raises(bench.MeasureError):
        bench.ramp_start_fine(table, {"temp_c": -40.0, "ramp_to_c": 125.0})


def test_a_moved_lock_starts_the_ramp_near_the_rail(tmp_path, image):
    params = ROOT / "model" / "params" / "ss.params"
    ramp_plusargs = dict(ramp.RAMP_UP, n31=1, cycles=ramp.RAMP_UP["cycles"] + bench.RAMP_MOVE_CYCLES)
    trace = model_run.run(params, "cold_start", 1, tmp_path / "ramp.txt", image=image, **ramp_plusargs,
                          ramp_fine=bench.RAMP_LOW_FINE)
    start = int(np.argmax(trace.time >= trace.summary["disturbance_s"]))
    print(f"ramp starts at coarse {trace.coarse[start]} fine {trace.fine[start]}, "
          f"offset {trace.summary['ramp_lock_offset_ppm']} ppm")
    assert abs(int(trace.fine[start]) - bench.RAMP_LOW_FINE) <= 2
    with pytest.raises(model_run.ModelError, match="ramp_fine"):
        model_run.run(params, "cold_start", 1, tmp_path / "bad.txt", image=image, **ramp_plusargs, ramp_fine=20)
