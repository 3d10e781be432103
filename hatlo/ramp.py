"""Temperature ramp judge"""

import math
from dataclasses import dataclass, field

import numpy as np

from hatlo import model_run

# The specification's bound on the phase through every trade, and on the trade value
PHASE_LIMIT_CODES = 2.0
TRADE_LIMIT_PCT = 10.0

# -40 to 125 C and back in 60 us while locked, at N = 30 and 31
RAMP_UP = {"temp_c": -40.0, "ramp_to_c": 125.0, "ramp_us": 60.0, "cycles": 8800}
RAMP_DOWN = {"temp_c": 125.0, "ramp_to_c": -40.0, "ramp_us": 60.0, "cycles": 8800}
RAMPS = [dict(ramp, n31=n31) for n31 in (0, 1) for ramp in (RAMP_UP, RAMP_DOWN)]


class RampError(ValueError):
    pass


@dataclass
class Assessment:
    """The largest phase over a ramp in TDC codes, and the worst trade made in it."""

    phase_codes: float
    trade_error_pct: float
    trades: list
    notes: list = field(default_factory=list)

    @property
    def misses(self):
        misses = []
        if not self.phase_codes <= PHASE_LIMIT_CODES:
            misses.append(f"phase {self.phase_codes:.2f} codes, over {PHASE_LIMIT_CODES:g}")
        if not self.trade_error_pct <= TRADE_LIMIT_PCT:
            misses.append(f"trade {self.trade_error_pct:.1f}% off its true value, over {TRADE_LIMIT_PCT:g}%")
        return misses

    @property
    def passed(self):
        return not self.misses

    def seen(self):
        return "; ".join(self.notes)


def assess(trace, tdc_step_s):
    """Judge the ramp of a model run, from its disturbance to the end of its trace.

    The phase is DIV less REF less the middle-code point, and a cycle of the
    ramp with no DIV edge makes it infinite. A trade's error is the trade
    applied against the DCO's true trade when it was made. A ramp with no
    trade has an error of 0, and a note says so.
    """
    if not isinstance(tdc_step_s, (int, float)) or not math.isfinite(tdc_step_s) or tdc_step_s <= 0:
        raise RampError(f"TDC step {tdc_step_s!r} is not a positive number")
    summary = trace.summary
    if "disturbance_s" not in summary:
        raise RampError("the summary gives no disturbance_s")
    if "trade_events" not in summary:
        raise RampError("the summary gives no trade_events")
    events = summary["trade_events"]
    if not isinstance(events, list) or not all(isinstance(event, model_run.TradeEvent) for event in events):
        raise RampError("trade_events is not a list of trades read by model_run")
    start = summary["disturbance_s"]
    if start < 0:
        raise RampError("the ramp never started, since the loop never locked ahead of it")
    ramp = trace.time >= start
    if not ramp.any():
        raise RampError("the trace ends before the ramp starts")

    # Take the largest phase, with a missing DIV edge as infinite
    phase = trace.phase[ramp]
    missed = int(np.count_nonzero(np.isnan(phase)))
    phase_codes = math.inf if missed else float(np.max(np.abs(phase))) / tdc_step_s

    # Compare each trade of the ramp with its true value
    for event in events:
        if event.cycle not in trace.cycle:
            raise RampError(f"the trade at cycle {event.cycle} lies outside the trace")
    first = int(trace.cycle[ramp][0])
    trades = [event for event in events if event.cycle >= first]
    errors = [abs(event.applied / event.true - 1.0) * 100.0 for event in trades]
    trade_error_pct = max(errors) if errors else 0.0

    notes = [f"largest phase {phase_codes:.2f} codes of {tdc_step_s * 1e12:.2f} ps"
             + (f" with {missed} cycles without a DIV edge" if missed else "")]
    if trades:
        worst = trades[int(np.argmax(errors))]
        notes.append(f"{len(trades)} trades, worst {worst.applied} applied against {worst.true:.1f} true "
                     f"at cycle {worst.cycle}, {trade_error_pct:.1f}% off")
    else:
        notes.append("no trade in the ramp, so no trade error")
    return Assessment(phase_codes, trade_error_pct, trades, notes)


def run_ramps(run, tdc_step_s, log):
    """Run the four ramps and return the largest phase in codes and the worst trade error in percent.

    run(tag, plusargs) makes one cold-start model run and returns its trace.
    A ramp that loses LOCK or sees LOL counts as an infinite phase. Four
    ramps without a single trade prove nothing about the trade value, so
    they raise.
    """
    phase_codes = 0.0
    trade_error_pct = 0.0
    trades = 0
    for plusargs in RAMPS:
        tag = f"n{30 + plusargs['n31']}_{plusargs['temp_c']:+.0f}_to_{plusargs['ramp_to_c']:+.0f}"
        trace = run(tag, plusargs)
        result = assess(trace, tdc_step_s)
        if "lol_seen" not in trace.summary:
            raise RampError(f"ramp {tag}: the summary gives no lol_seen")
        ramp = trace.time >= trace.summary["disturbance_s"]
        held = bool(np.all(trace.lock[ramp] == 1)) and trace.summary["lol_seen"] == 0
        phase_codes = max(phase_codes, result.phase_codes if held else math.inf)
        trade_error_pct = max(trade_error_pct, result.trade_error_pct)
        trades += len(result.trades)
        log(f"ramp {tag}: {result.seen()}" + ("" if held else "; LOCK dropped or LOL seen"))
    if trades == 0:
        raise RampError("no ramp made a trade, so the trade value was never used")
    return phase_codes, trade_error_pct
