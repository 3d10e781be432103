"""Model build and runs"""

import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "model" / "hatlo_model"

COLUMNS = ("cycle", "time_s", "state", "coarse", "fine", "e", "gear", "lock", "lol", "lor",
           "cal_fail", "phase_s", "ref_phase_s", "div_phase_s")
INTEGER_COLUMNS = ("cycle", "state", "coarse", "fine", "e", "gear", "lock", "lol", "lor", "cal_fail")
FIELDS = {"time_s": "time", "phase_s": "phase", "ref_phase_s": "ref_phase", "div_phase_s": "div_phase"}

# Columns that hold nan on a cycle with no DIV edge at the TDC
MAY_BE_NAN = ("phase_s", "div_phase_s")

SUMMARY_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S.*)$")
SUMMARY_NAMES = ("scenario", "corner", "seed", "n", "cycles", "end_state", "end_coarse", "end_fine",
                 "lock_time_s", "state_path", "trades", "k_true", "errors")

STATES = ("START", "BAND", "ACQUIRE", "NORMALISE", "TRACK", "LOCKED", "HOLD", "CAL_FAIL")

# One trade of the trade_events line: cycle, fine steps applied and the DCO's true trade
TRADE_EVENT = re.compile(r"^(\d+):(\d+):(\d+\.\d+)$")


class ModelError(RuntimeError):
    pass


class TradeEvent(NamedTuple):
    """A coarse step traded in LOCKED, at the REF cycle of its CKR edge."""

    cycle: int
    applied: int
    true: float


@dataclass
class Trace:
    """One model run: a row a REF cycle, and the harness's summary.

    phase is the DIV edge less the REF edge at the pins less tdc_middle, so a
    positive value means DIV is late. ref_phase is the REF edge's shift from
    its ideal grid (step, modulation and noise), and div_phase = phase +
    ref_phase is DIV against that grid. Both hold nan on a cycle with no DIV.
    """

    cycle: np.ndarray
    time: np.ndarray
    state: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    e: np.ndarray
    gear: np.ndarray
    lock: np.ndarray
    lol: np.ndarray
    lor: np.ndarray
    cal_fail: np.ndarray
    phase: np.ndarray
    ref_phase: np.ndarray
    div_phase: np.ndarray
    summary: dict = field(default_factory=dict)


def log(message):
    print(message, file=sys.stderr, flush=True)


def build(root=ROOT):
    """Make the model image from rtl/ and model/ and return its path."""
    root = Path(root)
    log(f"building the model in {root} (make model-build)")
    try:
        result = subprocess.run(["make", "-C", str(root), "--no-print-directory", "model-build"],
                                capture_output=True, text=True, check=False)
    except OSError as error:
        raise ModelError(f"cannot start make: {error}") from error
    if result.returncode:
        raise ModelError(f"make model-build failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    image = root / "build" / "model" / "hatlo_model"
    if not image.is_file():
        raise ModelError(f"make model-build left no {image}")
    return image


def plusarg(name, value):
    if isinstance(value, bool):
        value = int(value)
    if isinstance(value, float):
        value = repr(value)
    return f"+{name}={value}"


def parse_value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def parse_trade_events(text):
    """Read a trade_events value: the count, then cycle:applied:true for each trade."""
    words = str(text).split()
    if not words or not words[0].isdigit():
        raise ModelError(f"trade_events '{text}' does not start with a count")
    count = int(words[0])
    if len(words) - 1 != count:
        raise ModelError(f"trade_events counts {count} trades and lists {len(words) - 1}")
    events = []
    for word in words[1:]:
        found = TRADE_EVENT.match(word)
        if not found:
            raise ModelError(f"trade event '{word}' is not cycle:applied:true")
        event = TradeEvent(int(found.group(1)), int(found.group(2)), float(found.group(3)))
        if event.applied == 0 or event.true <= 0.0:
            raise ModelError(f"trade event '{word}' holds a zero trade, or one whose true value the DCO's law "
                             f"could not give")
        if events and event.cycle <= events[-1].cycle:
            raise ModelError(f"trade event '{word}' does not follow cycle {events[-1].cycle}")
        events.append(event)
    return events


def parse_summary(text):
    """Read the harness's `name = value` lines into a dict, and check them.

    trade_events becomes a list of TradeEvent. Traces from before the
    harness wrote it lack the line, which only the ramp judge needs.
    """
    summary = {}
    for line in text.splitlines():
        found = SUMMARY_LINE.match(line.strip())
        if found:
            name, value = found.group(1), found.group(2).strip()
            if name in summary:
                raise ModelError(f"the summary gives {name} twice")
            summary[name] = parse_trade_events(value) if name == "trade_events" else parse_value(value)
    missing = [name for name in SUMMARY_NAMES if name not in summary]
    if missing:
        raise ModelError(f"the summary lacks {', '.join(missing)}")
    if summary["errors"] != 0:
        raise ModelError(f"the harness reports errors = {summary['errors']}")
    return summary


def read_trace(path):
    """Read a trace file into column arrays; any garbled line raises."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the trace {path}: {error}") from error
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ModelError(f"{path} does not start with the trace header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ModelError(f"{path} line {number}: {len(words)} columns, want {len(COLUMNS)}")
        row = []
        for name, word in zip(COLUMNS, words):
            try:
                value = int(word) if name in INTEGER_COLUMNS else float(word)
            except ValueError as error:
                raise ModelError(f"{path} line {number}: {name} '{word}' is not a number") from error
            if name not in INTEGER_COLUMNS and not math.isfinite(value) and \
                    not (name in MAY_BE_NAN and math.isnan(value)):
                raise ModelError(f"{path} line {number}: {name} '{word}' is not finite")
            row.append(value)
        rows.append(row)
    if not rows:
        raise ModelError(f"{path} holds no cycles")
    columns = {}
    for index, name in enumerate(COLUMNS):
        kind = int if name in INTEGER_COLUMNS else float
        columns[FIELDS.get(name, name)] = np.array([row[index] for row in rows], dtype=kind)
    if np.any(np.diff(columns["cycle"]) <= 0):
        raise ModelError(f"{path}: cycle numbers do not rise")
    return columns


def run(params, scenario, seed, out, image=None, **plusargs):
    """Run one scenario and return its trace; a failed run raises ModelError."""
    image = Path(image).resolve() if image else IMAGE
    params = Path(params)
    out = Path(out)
    if not image.is_file():
        raise ModelError(f"no model image at {image}: run make model-build")
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    command = [str(image), plusarg("params", params.resolve()), plusarg("scenario", scenario),
               plusarg("seed", seed), plusarg("out", out.resolve())]
    command += [plusarg(name, value) for name, value in plusargs.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False,
                                cwd=out.parent, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"the model did not finish: {error}") from error
    out.with_suffix(".log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode:
        raise ModelError(f"the model exited with {result.returncode}: "
                         f"{(result.stdout + result.stderr)[-2000:]}")
    summary = parse_summary(result.stdout)
    if summary["scenario"] != scenario:
        raise ModelError(f"the summary names scenario {summary['scenario']}, not {scenario}")
    trace = Trace(summary=summary, **read_trace(out))
    if trace.cycle.size != summary["cycles"]:
        raise ModelError(f"the trace holds {trace.cycle.size} cycles, the summary {summary['cycles']}")
    return trace
