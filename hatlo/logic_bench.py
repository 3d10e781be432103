"""Loop logic bench: the Icarus reset test and the closed loops around the model"""

import argparse
import os
import resource
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from hatlo import fit, model_run, ramp

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "tb_reset.sv"
TOP = "tb_reset"
MIN_CHECKPOINTS = 21
SUMMARY = re.compile(r"^reset test: (\d+) checkpoints, (\d+) unknown outputs$")
UNKNOWN = re.compile(r"^UNKNOWN (\S+) (.+) (\S+) = ([xz]) at (\d+) ps$")


class Failure(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def log_header():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        log("no SIGNOFF_HEADER set, so no corner was given")
        return
    try:
        with open(path) as handle:
            first = handle.readline().rstrip("\n")
    except OSError as error:
        raise Failure(f"cannot read SIGNOFF_HEADER: {error}") from error
    log(f"header: {first}")


def parse_log(text):
    """Return the sorted names of the unknown output bits from the testbench's log."""
    names = set()
    summary = None
    for line in text.splitlines():
        found = UNKNOWN.match(line)
        if found:
            names.add(found.group(3))
            continue
        found = SUMMARY.match(line)
        if found:
            summary = (int(found.group(1)), int(found.group(2)))
    if summary is None:
        raise Failure("the reset test gave no summary")
    checkpoints, unknowns = summary
    if checkpoints < MIN_CHECKPOINTS:
        raise Failure(f"the reset test ran {checkpoints} checkpoints, want {MIN_CHECKPOINTS}")
    if unknowns != len(names):
        raise Failure(f"the reset test counts {unknowns} unknown outputs and lists {len(names)}")
    return sorted(names)


def run_reset(rtl_dir, run_dir):
    sources = sorted(rtl_dir.glob("*.sv"))
    if not sources:
        raise Failure(f"no RTL in {rtl_dir}")
    if not TESTBENCH.is_file():
        raise Failure(f"{TESTBENCH} is missing")
    image = run_dir / "tb_reset.vvp"

    # Compile the logic with the testbench
    log(f"compiling {len(sources)} files from {rtl_dir} with {TESTBENCH.name}")
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
               *map(str, sources), str(TESTBENCH)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise Failure(f"cannot start iverilog: {error}") from error
    if result.stdout or result.stderr:
        log(result.stdout + result.stderr)
    if result.returncode or not image.is_file():
        raise Failure(f"iverilog failed with code {result.returncode}")

    # Run the reset test
    log("running the reset test in vvp")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                check=False, cwd=run_dir, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"vvp did not finish: {error}") from error
    (run_dir / "tb_reset.log").write_text(result.stdout + result.stderr)
    log(result.stdout + result.stderr)
    if result.returncode:
        raise Failure(f"vvp failed with code {result.returncode}")

    names = parse_log(result.stdout)
    for name in names:
        log(f"unknown after reset: {name}")
    return len(names)


# Closed-loop cases around the model

START, BAND, ACQUIRE, NORMALISE, TRACK, LOCKED, HOLD, CAL_FAIL = range(8)
STATE_NAMES = ("START", "BAND", "ACQUIRE", "NORMALISE", "TRACK", "LOCKED", "HOLD", "CAL_FAIL")

# The lock window about the TDC's middle-code point, and the specification's times
PHASE_LIMIT = 10e-12
COLD_START_LIMIT = 8e-6
RELOCK_LIMIT = 1.5e-6

# The DCO's last period may sit a few fine steps off N x REF, each 0.0013 of the ratio
RATIO_TOLERANCE = 0.01

# A run counts as settled only with this many cycles inside the window at its end
SETTLED_CYCLES = 32

# K reads back in 1/65536 code per fine step per cycle
GAIN_UNIT = 65536.0
GAIN_TOLERANCE = 0.10
TRADE_TOLERANCE = 0.10

# Sticky flag bits and register fields
FLAG_LOCK = 1
FLAG_LOR = 4
FLAG_CAL_FAIL = 8
STATUS_N31 = 1 << 10
STATUS_LOCK = 1 << 4
CONTROL_N31 = 1 << 1
CONTROL_SCALE = 1 << 5

# The scale that the harness writes while REF is absent
DROPOUT_SCALE = 300


class Verdict:
    """Collects an expected outcome's checks and what the run showed."""

    def __init__(self):
        self.misses = []
        self.notes = []

    def require(self, condition, miss):
        if not condition:
            self.misses.append(miss)

    def note(self, text):
        self.notes.append(text)

    @property
    def passed(self):
        return not self.misses

    def seen(self):
        return "; ".join(self.notes + [f"MISS {miss}" for miss in self.misses])


class Case:
    """A bench case: one or more model runs and the judge of their outcome.

    A judge takes the list of traces, one a run in the order given, and
    returns a Verdict.
    """

    def __init__(self, name, corner, scenario, runs, expected, judge):
        self.name = name
        self.corner = corner
        self.scenario = scenario
        self.runs = runs if isinstance(runs, list) else [runs]
        self.expected = expected
        self.judge = judge


def each(judge):
    """Apply a one-run judge to every run of a case, and fail on any miss."""

    def judge_all(traces):
        verdict = Verdict()
        for number, trace in enumerate(traces, start=1):
            single = judge(trace)
            prefix = f"run {number} at N {trace.summary['n']}: " if len(traces) > 1 else ""
            verdict.notes += [prefix + note for note in single.notes]
            verdict.misses += [prefix + miss for miss in single.misses]
        return verdict

    return judge_all


def params_file(corner):
    """The committed parameter set of a corner, or the nominal set while tt has none."""
    generated = ROOT / "model" / "params" / f"{corner}.params"
    if generated.is_file():
        return generated
    if corner == "tt":
        return ROOT / "tests" / "cases" / "nominal.params"
    raise Failure(f"no parameter set model/params/{corner}.params (make fit CORNER={corner})")


def tdc_step(corner):
    """The TDC step of a corner's parameter set, in seconds."""
    try:
        return fit.read_params(params_file(corner))["tdc_step"]
    except (fit.FitError, KeyError) as error:
        raise Failure(f"no TDC step for {corner}: {error}") from error


def state_path(summary):
    return [int(state) for state in str(summary["state_path"]).split(">")]


def path_after(summary):
    """States from the start of the case's disturbance on."""
    path = state_path(summary)
    step = summary["disturbance_step"]
    return path[max(step - 1, 0):] if step >= 0 else []


def names(path):
    return ">".join(STATE_NAMES[state] for state in path)


def follows(path, sequence):
    """True when sequence appears in path in order, other states between."""
    position = 0
    for state in path:
        if position < len(sequence) and state == sequence[position]:
            position += 1
    return position == len(sequence)


def comes_before(path, first, then):
    """True when path holds first ahead of any then (and holds first at all)."""
    for state in path:
        if state == first:
            return True
        if state == then:
            return False
    return False


def uncalibrated_tracking(path):
    """Entries into TRACK with no normalisation since the last START, BAND or CAL_FAIL."""
    calibrated = False
    entries = 0
    previous = None
    for state in path:
        if state in (START, BAND, CAL_FAIL):
            calibrated = False
        elif state == TRACK:
            if previous == NORMALISE:
                calibrated = True
            elif not calibrated:
                entries += 1
        previous = state
    return entries


def settle_time(trace, since):
    """Time from since until the phase stays within PHASE_LIMIT to the end of the run.

    The phase is DIV less REF at the pins less the middle-code point, so a
    loop that sits off the point or has no DIV edge is outside. None when the
    run does not end with SETTLED_CYCLES cycles inside.
    """
    inside = np.isfinite(trace.phase) & (np.abs(trace.phase) <= PHASE_LIMIT)
    later = trace.time >= since
    outside = np.flatnonzero(later & ~inside)
    first = outside[-1] + 1 if outside.size else int(np.argmax(later))
    if not later.any() or trace.cycle.size - first < SETTLED_CYCLES:
        return None
    return float(trace.time[first] - since)


def microseconds(value):
    return "never" if value is None else f"{value * 1e6:.2f} us"


def check_locked(trace, verdict, since, limit, label):
    """End in LOCKED at the right ratio, with the phase settled within limit of since.

    With limit None the phase need only be settled at the end of the run.
    """
    summary = trace.summary
    ratio = summary["n"]
    settle = settle_time(trace, since)
    verdict.note(f"ends {STATE_NAMES[summary['end_state']]} with LOCK {summary['end_lock']}, "
                 f"{label} {microseconds(settle)}, end phase {summary['end_phase_s'] * 1e12:.1f} ps, "
                 f"DCO at {summary['dco_ratio']:.4f} x REF")
    verdict.require(summary["end_state"] == LOCKED and summary["end_lock"] == 1, "not LOCKED at the end")
    if limit is None:
        verdict.require(settle is not None, f"phase not within {PHASE_LIMIT * 1e12:.0f} ps at the end")
    else:
        verdict.require(settle is not None and settle <= limit,
                        f"phase not within {PHASE_LIMIT * 1e12:.0f} ps by {limit * 1e6:.1f} us")
    verdict.require(abs(summary["dco_ratio"] - ratio) < RATIO_TOLERANCE, f"DCO not at {ratio} x REF")


def check_calibration(trace, verdict):
    summary = trace.summary
    gain = summary["reg_gain"] / GAIN_UNIT
    truth = summary["k_true"]
    verdict.note(f"K {gain:.4f} read, {truth:.4f} true; trade {summary['reg_trade']} read, "
                 f"{summary['trade_true']:.1f} true")
    verdict.require(abs(gain / truth - 1.0) <= GAIN_TOLERANCE,
                    f"K off by more than {GAIN_TOLERANCE:.0%}")
    verdict.require(abs(summary["reg_trade"] / summary["trade_true"] - 1.0) <= TRADE_TOLERANCE,
                    f"trade off by more than {TRADE_TOLERANCE:.0%}")


def check_sequence(trace, verdict, sequence):
    path = state_path(trace.summary)
    verdict.note(f"path {names(path)}")
    verdict.require(follows(path, sequence), f"path lacks {names(sequence)}")
    verdict.require(uncalibrated_tracking(path) == 0, "TRACK entered uncalibrated")
    verdict.require(trace.summary["cal_fail_seen"] == 0, "CAL_FAIL seen")


FULL_START = [START, BAND, ACQUIRE, NORMALISE, TRACK, LOCKED]


def judge_cold_start(trace):
    verdict = Verdict()
    summary = trace.summary
    check_locked(trace, verdict, summary["reset_release_s"], COLD_START_LIMIT, "settled after reset in")
    check_sequence(trace, verdict, FULL_START)
    check_calibration(trace, verdict)
    verdict.require(summary["lol_seen"] == 0, "LOL seen")
    return verdict


def judge_late_reference(trace):
    verdict = Verdict()
    summary = trace.summary
    arrival = summary["ref_start_s"]
    verdict.note(f"LOR at {microseconds(summary['lor_time_s'])}, REF from {microseconds(arrival)}, "
                 f"first state with REF {STATE_NAMES[trace.state[0]]}")
    verdict.require(0 <= summary["lor_time_s"] < arrival, "no LOR while REF was absent")
    verdict.require(trace.state[0] == START, "not in START on the first REF edge")
    check_locked(trace, verdict, arrival, COLD_START_LIMIT, "settled after REF in")
    check_sequence(trace, verdict, FULL_START)
    return verdict


def judge_loss_uncalibrated(trace):
    verdict = Verdict()
    summary = trace.summary
    after = path_after(summary)
    verdict.note(f"REF lost at {microseconds(summary['disturbance_s'])} in "
                 f"{STATE_NAMES[after[0]] if after else 'no state'}, back at "
                 f"{microseconds(summary['ref_return_s'])}, then {names(after)}")
    verdict.require(summary["ref_return_s"] > 0, "REF was never lost")
    verdict.require(summary["lor_seen"] == 1, "no LOR")
    verdict.require(HOLD in after, "no HOLD during the loss")
    verdict.require(comes_before(after, START, TRACK), "no START ahead of TRACK after the return")
    check_locked(trace, verdict, summary["ref_return_s"], COLD_START_LIMIT, "settled after the return in")
    check_sequence(trace, verdict, FULL_START)
    return verdict


def judge_relock(trace):
    verdict = Verdict()
    summary = trace.summary
    after = path_after(summary)
    before = np.flatnonzero(trace.time < summary["disturbance_s"])
    back = np.flatnonzero((trace.time >= summary["ref_return_s"]) & (trace.state == HOLD))
    held = before.size > 0 and back.size > 0 and \
        (trace.coarse[before[-1]], trace.fine[before[-1]]) == (trace.coarse[back[-1]], trace.fine[back[-1]])
    verdict.note(f"REF lost for 2 us while locked, then {names(after)}, codes "
                 f"{'held' if held else 'moved'} over the loss")
    verdict.require(held, "codes not held over the loss")
    verdict.require(follows(after, [HOLD, TRACK, LOCKED]), "not HOLD, TRACK, LOCKED")
    verdict.require(BAND not in after and START not in after, "calibrated again after the loss")
    check_locked(trace, verdict, summary["ref_return_s"], RELOCK_LIMIT, "relocked after the return in")
    return verdict


def judge_cal_fail(trace, window=None):
    verdict = Verdict()
    summary = trace.summary
    path = state_path(summary)
    verdict.note(f"ends {STATE_NAMES[summary['end_state']]}, cal_fail {summary['end_cal_fail']}, "
                 f"sticky flags {summary['reg_flags']}, CAL_FAIL at {microseconds(summary['cal_fail_time_s'])}, "
                 f"codes {summary['end_coarse']}/{summary['end_fine']}, path {names(path)}")
    verdict.require(summary["end_state"] == CAL_FAIL, "not in CAL_FAIL at the end")
    verdict.require(summary["end_cal_fail"] == 1, "cal_fail flag clear")
    verdict.require(summary["reg_flags"] & FLAG_CAL_FAIL, "sticky CAL_FAIL flag clear")
    verdict.require(TRACK not in path and LOCKED not in path, "tracked a target it cannot reach")
    verdict.require(summary["end_lock"] == 0, "LOCK set")
    if window is not None:
        verdict.require(window[0] <= summary["cal_fail_time_s"] - summary["reset_release_s"] <= window[1],
                        f"CAL_FAIL not {window[0] * 1e6:.1f} to {window[1] * 1e6:.1f} us after reset")
    return verdict


def judge_amplitude(trace):
    verdict = judge_cal_fail(trace, window=(1.9e-6, 2.2e-6))
    verdict.require(BAND not in state_path(trace.summary), "band search without amp_ok")
    return verdict


def judge_gain(trace):
    verdict = Verdict()
    check_locked(trace, verdict, trace.summary["reset_release_s"], COLD_START_LIMIT, "settled after reset in")
    check_sequence(trace, verdict, FULL_START)
    check_calibration(trace, verdict)
    return verdict


def judge_n_change(trace):
    verdict = Verdict()
    summary = trace.summary
    after = path_after(summary)
    verdict.note(f"N written at {microseconds(summary['disturbance_s'])}, then {names(after)}")
    verdict.require(follows(after, [BAND, ACQUIRE, NORMALISE, TRACK, LOCKED]), "no new calibration")
    check_locked(trace, verdict, summary["disturbance_s"], COLD_START_LIMIT, "settled after the write in")
    verdict.require(summary["reg_status"] & STATUS_N31, "N select does not read 31")
    return verdict


def judge_ramp(trace):
    verdict = Verdict()
    summary = trace.summary
    ramp = trace.time >= summary["disturbance_s"]
    phase = trace.phase[ramp]
    verdict.note(f"at {summary['temperature_c']:.0f} C, drift from {microseconds(summary['disturbance_s'])}, "
                 f"{summary['trades']} trades, fine {summary['end_fine']} at the end, "
                 f"LOCK low in {int(np.sum(trace.lock[ramp] == 0))} cycles, "
                 f"largest phase {np.nanmax(np.abs(phase)) * 1e12:.1f} ps")
    verdict.require(summary["disturbance_s"] > 0, "the loop never locked before the ramp")
    verdict.require(summary["lol_seen"] == 0, "LOL seen")
    verdict.require(np.all(trace.lock[ramp] == 1), "LOCK dropped during the ramp")
    check_locked(trace, verdict, summary["disturbance_s"], None, "settled after the ramp start in")
    return verdict


def judge_drift(traces):
    """Every drift holds LOCK and trades a coarse step at least twice."""
    verdict = each(judge_ramp)(traces)
    for trace in traces:
        verdict.require(trace.summary["trades"] >= 2, f"{trace.summary['trades']} trades in a 2.7-step drift")
    return verdict


def assess_ramp(trace):
    """The ramp judge's result at the trace's own corner, or None with its error."""
    try:
        return ramp.assess(trace, tdc_step(trace.summary["corner"])), None
    except (ramp.RampError, Failure) as error:
        return None, str(error)


def judge_temperature(traces):
    """Every ramp holds LOCK with its phase and trades within the ramp judge's limits, and one trades."""
    verdict = each(judge_ramp)(traces)
    trades = 0
    for number, trace in enumerate(traces, start=1):
        prefix = f"run {number} at N {trace.summary['n']}: " if len(traces) > 1 else ""
        result, error = assess_ramp(trace)
        verdict.require(result is not None, f"{prefix}cannot judge the ramp: {error}")
        if result is not None:
            verdict.note(prefix + result.seen())
            verdict.misses += [prefix + miss for miss in result.misses]
            trades += len(result.trades)
    verdict.note(f"{trades} trades over {len(traces)} ramps")
    verdict.require(trades >= 1, "no coarse/fine trade in any ramp")
    return verdict


def judge_planted_trade(traces):
    """A trade forced 19% low must make the ramp judge report a miss."""
    verdict = Verdict()
    for trace in traces:
        summary = trace.summary
        result, error = assess_ramp(trace)
        verdict.note(f"trade {summary.get('trade_measured')} read, {summary.get('trade_planted')} forced")
        verdict.require(summary.get("trade_planted") is not None, "no trade forced")
        verdict.require(result is not None, f"cannot judge the ramp: {error}")
        if result is not None:
            verdict.note(f"ramp judge: {result.seen()}; "
                         + (f"misses {', '.join(result.misses)}" if result.misses else "no miss"))
            verdict.require(len(result.trades) >= 1, "no trade in the ramp, so the forced value was never used")
            verdict.require(not result.passed, "the ramp judge passed the forced trade")
    return verdict


def judge_writes_in_dropout(trace):
    verdict = Verdict()
    summary = trace.summary
    after = path_after(summary)
    control = summary["reg_control"]
    status = summary["reg_status"]
    verdict.note(f"writes done at {microseconds(summary['writes_done_s'])}, REF lost from "
                 f"{microseconds(summary['disturbance_s'])} to {microseconds(summary['ref_return_s'])}, then "
                 f"{names(after)}; CONTROL {control:#06x}, SCALE_OVERRIDE {summary['reg_scale_override']}, "
                 f"STATUS {status:#06x}, scale in use {summary['scale_in_use']}")
    verdict.require(summary["disturbance_s"] < summary["writes_done_s"] < summary["ref_return_s"],
                    "writes not made while REF was absent")
    verdict.require(not control & CONTROL_N31 and control & CONTROL_SCALE,
                    "CONTROL does not read N = 30 with the scale override")
    verdict.require(summary["reg_scale_override"] == DROPOUT_SCALE, f"SCALE_OVERRIDE does not read {DROPOUT_SCALE}")
    verdict.require(not status & STATUS_N31 and summary["n"] == 30, "N = 31 still in use")
    verdict.require(follows(after, [HOLD, START]), "no START after HOLD, so the restart was lost")
    verdict.require(summary["scale_in_use"] == DROPOUT_SCALE, f"scale in use not {DROPOUT_SCALE}")
    check_locked(trace, verdict, summary["ref_return_s"], COLD_START_LIMIT, "settled after the return in")
    return verdict


def judge_lol_then_loss(trace):
    verdict = Verdict()
    summary = trace.summary
    after = path_after(summary)
    verdict.note(f"LOL at {microseconds(summary['lol_time_s'])}, REF lost at "
                 f"{microseconds(summary['disturbance_s'])}, then {names(after)}")
    verdict.require(summary["lol_seen"] == 1, "no LOL")
    verdict.require(after[:1] == [BAND], "REF not lost during the band search")
    verdict.require(comes_before(after, START, TRACK), "no START ahead of TRACK after the return")
    check_locked(trace, verdict, summary["ref_return_s"], COLD_START_LIMIT, "settled after the return in")
    verdict.require(uncalibrated_tracking(state_path(summary)) == 0, "TRACK entered uncalibrated")
    return verdict


def judge_registers(trace):
    verdict = Verdict()
    summary = trace.summary
    expected = {
        "reg_control_reset": 3,
        "reg_control_gear": 11,
        "gear_forced_low": 0,
        "gear_forced_high": 1,
        "gear_released": 1,
        "reg_flags_cleared": 0,
        "reg_control_n": 1,
    }
    for name, value in expected.items():
        verdict.require(summary.get(name) == value, f"{name} reads {summary.get(name)}, want {value}")
    locked_flags = summary.get("reg_flags_locked", 0)
    dropout_flags = summary.get("reg_flags_dropout", 0)
    cleared_flags = summary.get("reg_flags_lor_cleared", 0)
    status = summary.get("reg_status_n", 0)
    verdict.note(f"control {summary.get('reg_control_reset')}, flags locked {locked_flags}, after the dropout "
                 f"{dropout_flags}, LOR cleared {cleared_flags}, all cleared {summary.get('reg_flags_cleared')}, "
                 f"gear forced {summary.get('gear_forced_low')}/{summary.get('gear_forced_high')}, "
                 f"status at N 30 {status}")
    verdict.require(locked_flags & FLAG_LOCK, "sticky LOCK clear after lock")
    verdict.require(dropout_flags & FLAG_LOR and dropout_flags & FLAG_LOCK, "sticky LOR or LOCK clear after the dropout")
    verdict.require(not cleared_flags & FLAG_LOR and cleared_flags & FLAG_LOCK,
                    "writing 1 to LOR did not clear it alone")
    verdict.require(not status & STATUS_N31 and status & 7 == LOCKED and status & STATUS_LOCK,
                    "not locked at N = 30 after the write")
    verdict.require(abs(summary["dco_ratio"] - 30) < RATIO_TOLERANCE, "DCO not at 30 x REF")
    return verdict


RAMP_DOWN = ramp.RAMP_DOWN
RAMPS = ramp.RAMPS

# The trade forced this far from the one measured, 19% low as in the review's finding
PLANTED_TRADE_SCALE = 0.81

CASES = [
    Case("cold_start_n30", "tt", "cold_start", {"n31": 0},
         "START to LOCKED through every state, phase within 10 ps by 8 us, K and trade within 10%",
         each(judge_cold_start)),
    Case("cold_start_n31", "tt", "cold_start", {"n31": 1},
         "START to LOCKED through every state, phase within 10 ps by 8 us, K and trade within 10%",
         each(judge_cold_start)),
    Case("ref_late", "tt", "cold_start", {"ref_start_ns": 3000, "cycles": 1200},
         "LOR while REF is absent, START on its first edge, never TRACK uncalibrated, locked 8 us after REF",
         each(judge_late_reference)),
    Case("ref_loss_band", "tt", "cold_start", {"loss_state": BAND, "loss_delay": 8, "cycles": 1600},
         "HOLD during a 2 us loss in BAND, START on the return, never TRACK uncalibrated, then lock",
         each(judge_loss_uncalibrated)),
    Case("ref_loss_normalise", "tt", "cold_start", {"loss_state": NORMALISE, "loss_delay": 8, "cycles": 1600},
         "HOLD during a 2 us loss in NORMALISE, START on the return, never TRACK uncalibrated, then lock",
         each(judge_loss_uncalibrated)),
    Case("ref_loss_locked", "tt", "relock", {"cycles": 1200},
         "HOLD during a 2 us loss while locked, then TRACK with the calibration kept, relock within 1.5 us",
         each(judge_relock)),
    Case("range_above", "tt", "cold_start", {"n31": 0, "ref_hz": 140e6, "cycles": 800},
         "target above the DCO's range: CAL_FAIL with the flag set, never TRACK",
         each(judge_cal_fail)),
    Case("range_below", "tt", "cold_start", {"n31": 0, "ref_hz": 112e6, "cycles": 800},
         "target below the DCO's range: CAL_FAIL with the flag set, never TRACK",
         each(judge_cal_fail)),
    Case("gain_low", "tt", "cold_start", [{"fine_gain": 0.75, "n31": 0}, {"fine_gain": 0.75, "n31": 1}],
         "fine gain 25% low, N = 30 and 31: K read back within 10% of the true K, then lock",
         each(judge_gain)),
    Case("gain_high", "tt", "cold_start", [{"fine_gain": 1.25, "n31": 0}, {"fine_gain": 1.25, "n31": 1}],
         "fine gain 25% high, N = 30 and 31: K read back within 10% of the true K, then lock",
         each(judge_gain)),
    Case("offset_at_normalise", "tt", "cold_start", {"offset_state": NORMALISE, "offset_ppm": 400.0},
         "DCO 400 ppm (10 fine steps) fast at NORMALISE's entry: K within 10% of the true K, then lock",
         each(judge_gain)),
    Case("n_change", "tt", "cold_start", {"n31": 0, "n_write": 1, "cycles": 1800},
         "N from 30 to 31 while locked: BAND, then lock at 31",
         each(judge_n_change)),
    Case("ramp_trade_measured", "ss", "cold_start", RAMPS,
         "-40 to 125 C and back in 60 us while locked, N = 30 and 31: LOCK held, no LOL, at least one trade, "
         "phase within 2 codes and every trade within 10% of its true value",
         judge_temperature),
    Case("ramp_trade_planted", "ss", "cold_start", dict(RAMP_DOWN, n31=0, trade_scale=PLANTED_TRADE_SCALE),
         "125 to -40 C in 60 us at N = 30 with the trade forced to 0.81 of the one measured: "
         "the ramp judge reports a miss",
         judge_planted_trade),
    Case("trade_drift", "tt", "cold_start",
         [{"drift_ppm": -15000.0, "drift_us": 100.0, "cycles": 14000},
          {"drift_ppm": 15000.0, "drift_us": 100.0, "cycles": 14000}],
         "DCO drifting 1.5% down and up in 100 us while locked: LOCK held through at least two trades, no LOL",
         judge_drift),
    Case("lol_then_loss", "tt", "cold_start",
         {"kick_ppm": -20000.0, "loss_state": BAND, "loss_entry": 2, "loss_delay": 8, "cycles": 2400},
         "DCO 2% slow while locked: LOL, BAND, then a 2 us loss there, START on the return, then lock",
         each(judge_lol_then_loss)),
    Case("amp_never", "tt", "cold_start", {"amp_never": 1, "cycles": 400},
         "amp_ok never set: CAL_FAIL 2 us after reset with the flag set, no band search",
         each(judge_amplitude)),
    Case("registers", "tt", "registers", {"n31": 1, "cycles": 1200},
         "reset values, gear override both ways, sticky flags cleared by writing 1, N select 31 to 30 then lock",
         each(judge_registers)),
    Case("writes_in_dropout", "tt", "dropout_writes", {"n31": 1, "cycles": 1200},
         "N = 30, scale override 300 and a restart written in a 2 us loss at N = 31: all read back, "
         "HOLD then START, lock at 30 within 8 us of the return with the scale forced",
         each(judge_writes_in_dropout)),
]


def run_case(case, image, run_dir):
    """Run one case and count its model cycles; a case that cannot run fails."""
    traces = []
    try:
        params = params_file(case.corner)
        for number, plusargs in enumerate(case.runs, start=1):
            log(f"case {case.name}, run {number} of {len(case.runs)}: {case.scenario} at {case.corner} "
                f"from {params}")
            out = run_dir / f"{case.name}_{number}.trace"
            traces.append(model_run.run(params, case.scenario, 1, out, image=image, **plusargs))
        verdict = case.judge(traces)
    except (Failure, model_run.ModelError, KeyError, IndexError, ValueError, TypeError) as error:
        verdict = Verdict()
        verdict.require(False, f"cannot run: {str(error).splitlines()[0] if str(error) else type(error).__name__}")
    return verdict, sum(len(trace.phase) for trace in traces)


def run_model(run_dir, selected=None, image=None):
    """Run the cases and return the number that failed and the REF cycles that the model ran."""
    cases = [case for case in CASES if not selected or case.name in selected]
    unknown = set(selected or ()) - {case.name for case in CASES}
    if unknown:
        raise Failure(f"no case named {', '.join(sorted(unknown))}")
    try:
        image = Path(image) if image else model_run.build(ROOT)
    except model_run.ModelError as error:
        raise Failure(str(error)) from error
    case_dir = run_dir / "cases"
    case_dir.mkdir(parents=True, exist_ok=True)
    failures = cycles = 0
    for case in cases:
        verdict, ran = run_case(case, image, case_dir)
        failures += not verdict.passed
        cycles += ran
        print(f"case {case.name} ({case.corner}): {'pass' if verdict.passed else 'FAIL'} | "
              f"expected: {case.expected} | seen: {verdict.seen()}", flush=True)
    return failures, cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rtl", nargs="?", default=os.environ.get("HATLO_RTL", str(ROOT / "rtl")),
                        help="folder of the logic's RTL for the reset test (default rtl/, or $HATLO_RTL)")
    parser.add_argument("--run-dir", help="work folder when SIGNOFF_DIR is not set")
    parser.add_argument("--part", choices=("all", "reset", "model"), default="all",
                        help="the reset test, the model cases or both")
    parser.add_argument("--case", action="append", help="run only this model case (repeat for more)")
    parser.add_argument("--image", help="model image to use instead of make model-build")
    args = parser.parse_args(argv)
    try:
        log_header()
        rtl_dir = Path(args.rtl).resolve()
        given = os.environ.get("SIGNOFF_DIR") or args.run_dir
        with tempfile.TemporaryDirectory(prefix="hatlo_logic_") as folder:
            run_dir = Path(given).resolve() if given else Path(folder)
            run_dir.mkdir(parents=True, exist_ok=True)
            if args.part in ("all", "reset"):
                unknowns = run_reset(rtl_dir, run_dir)
                print(f"reset_unknowns = {unknowns}", flush=True)
            if args.part in ("all", "model"):
                failures, cycles = run_model(run_dir, args.case, args.image)
                print(f"failures = {failures}", flush=True)

                # report the cost, counting a REF cycle of the model as a step
                usage = resource.getrusage(resource.RUSAGE_CHILDREN)
                log(f"logic_bench: {cycles} REF cycles of the model counted as its steps")
                print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.4g}", flush=True)
                print(f"steps = {cycles}", flush=True)
    except (Failure, OSError) as error:
        log(f"logic_bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
