"""Temperature ramp judge tests"""

import math

import numpy as np
import pytest

from hatlo import fit, model_run, ramp

STEP = 14.5e-12
PERIOD = 8e-9
FIRST_CYCLE = 100
RAMP_START = 5

BASE = """\
scenario = cold_start
corner = ss
seed = 1
n = 30
cycles = {cycles}
end_state = 5
end_coarse = 10
end_fine = 150
lock_time_s = 1.0e-07
state_path = 0>1>2>3>4>5
trades = 2
k_true = 3.0e-02
disturbance_s = {start:.9e}
lol_seen = 0
errors = 0
"""


def summary_text(cycles, events):
    text = BASE.format(cycles=cycles, start=(FIRST_CYCLE + RAMP_START) * PERIOD - PERIOD / 2)
    return text if events is None else text + f"trade_events = {events}\n"


def make_trace(codes, events):
    """A locked trace with the phase given in TDC codes, the ramp from its sixth cycle on."""
    count = len(codes)
    cycle = np.arange(FIRST_CYCLE, FIRST_CYCLE + count)
    phase = np.array(codes, dtype=float) * STEP
    ones = np.ones(count, dtype=int)
    return model_run.Trace(
        cycle=cycle, time=cycle * PERIOD, state=5 * ones, coarse=10 * ones, fine=150 * ones, e=0 * ones,
        gear=ones, lock=ones, lol=0 * ones, lor=0 * ones, cal_fail=0 * ones, phase=phase,
        ref_phase=np.zeros(count), div_phase=phase.copy(),
        summary=model_run.parse_summary(summary_text(count, events)))


# Ten codes and a trade 50% off before the ramp, which the judge must leave out
BEFORE = [10.0, -10.0, 0.5, 0.2, 0.1]
EARLY_TRADE = "102:200:100.000"


@pytest.mark.parametrize("ramp_codes, ramp_events", [
    ([0.3, -2.5, 1.0, 1.9, -0.4, 0.0, 0.7, 1.2], "108:136:140.000 111:121:147.000"),
    ([0.3, 1.2, 0.7, 0.0, -0.4, 1.9, 1.0, -2.5], "108:121:147.000 111:136:140.000"),
])
def test_known_phase_and_trade(ramp_codes, ramp_events):
    """Largest phase 2.5 codes and worst trade 121 against 147 (17.69%), the worst first or last."""
    trace = make_trace(BEFORE + ramp_codes, f"3 {EARLY_TRADE} {ramp_events}")
    result = ramp.assess(trace, STEP)
    print(result.seen(), result.misses)
    assert result.phase_codes == pytest.approx(2.5)
    assert result.trade_error_pct == pytest.approx(100 * (1 - 121 / 147))
    assert [event.cycle for event in result.trades] == [108, 111]
    assert not result.passed
    assert len(result.misses) == 2


def test_ramp_within_limits_passes():
    trace = make_trace(BEFORE + [0.3, -1.5, 1.0, 1.9, -0.4], f"2 {EARLY_TRADE} 107:136:140.000")
    result = ramp.assess(trace, STEP)
    assert result.phase_codes == pytest.approx(1.9)
    assert result.trade_error_pct == pytest.approx(100 * (1 - 136 / 140))
    assert result.passed


def test_ramp_without_trade_gives_zero():
    trace = make_trace(BEFORE + [0.3, -1.5, 1.0], f"1 {EARLY_TRADE}")
    result = ramp.assess(trace, STEP)
    assert result.trades == []
    assert result.trade_error_pct == 0.0
    assert "no trade" in result.seen()
    assert result.passed


def test_missing_div_edge_in_the_ramp_is_infinite():
    before = [math.nan] + BEFORE[1:]
    assert ramp.assess(make_trace(before + [0.3, 1.0], "0"), STEP).phase_codes == pytest.approx(1.0)
    result = ramp.assess(make_trace(before + [0.3, math.nan, 1.0], "0"), STEP)
    assert math.isinf(result.phase_codes)
    assert not result.passed


def test_missing_trade_events_fails():
    with pytest.raises(ramp.RampError):
        ramp.assess(make_trace(BEFORE + [0.3, 1.0], None), STEP)


@pytest.mark.parametrize("events", [
    "2 108:136:140.000",
    "1 108:136",
    "1 108:x:140.000",
    "1 108:136:-140.000",
    "1 108:136:140",
    "1 108:0:140.000",
    "2 111:136:140.000 108:121:147.000",
    "x 108:136:140.000",
])
def test_garbled_trade_events_fail(events):
    with pytest.raises(model_run.ModelError):
        make_trace(BEFORE + [0.3, 1.0], events)


def test_unparsed_trade_events_fail():
    trace = make_trace(BEFORE + [0.3, 1.0], "0")
    trace.summary["trade_events"] = "1 108:136:140.000"
    with pytest.raises(ramp.RampError):
        ramp.assess(trace, STEP)


def test_trade_outside_the_trace_fails():
    with pytest.raises(ramp.RampError):
        ramp.assess(make_trace(BEFORE + [0.3, 1.0], "1 150:136:140.000"), STEP)


def test_ramp_that_never_started_fails():
    trace = make_trace(BEFORE + [0.3, 1.0], "0")
    trace.summary["disturbance_s"] = -1.0
    with pytest.raises(ramp.RampError):
        ramp.assess(trace, STEP)


@pytest.mark.parametrize("step", [0.0, -STEP, math.nan, "14.5e-12"])
def test_bad_tdc_step_fails(step):
    with pytest.raises(ramp.RampError):
        ramp.assess(make_trace(BEFORE + [0.3, 1.0], "0"), step)


def test_summary_without_trade_events_still_reads():
    summary = model_run.parse_summary(summary_text(7, None))
    assert "trade_events" not in summary
    assert model_run.parse_summary(summary_text(7, "0"))["trade_events"] == []


def test_harness_records_the_trades(tmp_path):
    """An ss ramp at N = 30 from 125 to -40 C trades once, at the trade that TRADE reads back."""
    image = model_run.build()
    params = model_run.ROOT / "model" / "params" / "ss.params"
    trace = model_run.run(params, "cold_start", 1, tmp_path / "ramp.trace", image=image, n31=0, temp_c=125.0,
                          ramp_to_c=-40.0, ramp_us=60.0, cycles=8800)
    events = trace.summary["trade_events"]
    print(events)
    assert len(events) == trace.summary["trades"]
    assert events and all(event.applied == trace.summary["reg_trade"] for event in events)
    assert all(100 < event.true < 200 for event in events)
    result = ramp.assess(trace, fit.read_params(params)["tdc_step"])
    assert result.trades and result.passed


def fake_runs(traces):
    """A run function that hands out the given traces in turn and records the tags."""
    tags = []

    def run(tag, plusargs):
        tags.append((tag, plusargs["n31"]))
        return traces[len(tags) - 1]

    return run, tags


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_run_ramps_takes_the_worst_of_four(order):
    """Worst phase 1.9 codes and worst trade 121 against 147 (17.69%), whichever ramp holds them."""
    traces = [make_trace(BEFORE + [0.3, 0.4], "0"),
              make_trace(BEFORE + [0.3, -1.9], "1 106:136:140.000"),
              make_trace(BEFORE + [0.3, 0.2], "1 105:121:147.000"),
              make_trace(BEFORE + [0.5, 0.1], "0")]
    run, tags = fake_runs([traces[index] for index in order])
    phase, trade = ramp.run_ramps(run, STEP, print)
    assert phase == pytest.approx(1.9)
    assert trade == pytest.approx(100 * (1 - 121 / 147))
    assert sorted(n31 for _, n31 in tags) == [0, 0, 1, 1]


def test_run_ramps_counts_a_dropped_lock_as_infinite():
    lost = make_trace(BEFORE + [0.3, 0.4], "1 106:136:140.000")
    lost.lock[-1] = 0
    traces = [lost] + [make_trace(BEFORE + [0.3, 0.2], "0") for _ in range(3)]
    run, _ = fake_runs(traces)
    phase, _ = ramp.run_ramps(run, STEP, print)
    assert math.isinf(phase)


def test_run_ramps_refuses_four_ramps_without_a_trade():
    run, _ = fake_runs([make_trace(BEFORE + [0.3, 0.2], "0") for _ in range(4)])
    with pytest.raises(ramp.RampError):
        ramp.run_ramps(run, STEP, print)
