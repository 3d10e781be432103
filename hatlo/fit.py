"""Block fits for the model"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
LIMITS = ROOT / "signoff" / "hatlo.limits.toml"

REF_HZ = 125e6
STAGES = 40
MIDDLE_ONES = 20
TDC_GUESS = 560e-12
TDC_STEP_GUESS = 12e-12
TDC_SLOPE_GUESS = 0.15
# The balance's rise along the upper half of the line was 0.0013 of itself
# per stage at tt, 0.0042 at ff and 0.0055 at ss.
TDC_TILT = 0.004
TDC_TILT_SPREAD = 0.003
TDC_MISMATCH = 0.3e-12
# A trial steps 0.78 tolerances from a bracket's side, so the middle-code
# point lies within 0.39 tolerances. The pin delay less the source delay
# stayed within 2 fs over a session, so a step lands where it is aimed.
TDC_AIM = 0.78
TDC_GRID = 6
TDC_SLOPE_SPAN = 40e-12
TDC_TRIALS = 24
# Brackets of the boundaries, by the number of ones below each
TDC_BOUNDARIES = (21, 20, 40, 1)
TDC_TOLERANCE = {21: 1.0e-12, 20: 1.0e-12, 40: 2.0e-12, 1: 2.0e-12}
# The loop bench's lock point needs the middle boundaries to 1 ps, while the
# range ends only set the model's mean step over 39 bins, where 8 ps is
# 0.2 ps of step. The model bench judges its rows against the model's own
# middle-code point, so its middle boundaries need less precision still.
# There 8 ps leaves the middle within 4 ps, well inside the 21 ps of the
# release delay, which places the restart landings against it.
LOOP_TDC_TOLERANCE = {21: 1.0e-12, 20: 1.0e-12, 40: 8.0e-12, 1: 8.0e-12}
MODEL_TDC_TOLERANCE = {21: 8.0e-12, 20: 8.0e-12, 40: 8.0e-12, 1: 8.0e-12}
# The model bench brackets the low end alone, which the restart landings
# approach, and takes its step over the 20 bins from the middle to that end.
# The high end then lies 19.5 steps before the middle, where the model's word
# saturates anyway. That saves two trials of 0.3 to 0.4 CPU minutes each.
MODEL_TDC_BOUNDARIES = (21, 20, 1)
DCO_TARGETS = (31 * REF_HZ, 30 * REF_HZ)
# fit_tdc.sp passes REF and DIV through dither cells held at this code, so its
# middle-code point lies this code's offset from the eight codes' mean away
# from the one that the dithered loop locks to.
TDC_DITHER_CODE = 4
DITHER_CODES = 8


class FitError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# Corner headers
def corner_header(name, limits=LIMITS):
    """Header text of a corner of the limits file, from the kit's corner libraries."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"cannot read the corners of {limits}: {error}") from error
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1:
        raise FitError(f"{limits} holds no single corner {name}")
    corner = found[0]
    process = corner["process"]
    models = KIT / "models"
    return "\n".join([
        f"* {name}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ""])


def header_value(text, pattern, what):
    found = re.findall(pattern, text, re.M | re.I)
    if not found:
        raise FitError(f"the corner header sets no {what}")
    return float(found[-1])


SPICE_FAILURE = re.compile(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small|\bfailed!", re.M | re.I)
STEPS_LINE = re.compile(r"^steps = (.*)$", re.M)


def run_steps(text, name):
    """Time steps that one run or trial printed, from its `print steps` line."""
    found = STEPS_LINE.findall(text)
    if len(found) != 1:
        raise FitError(f"{name}: the log holds {len(found)} step counts, expected one")
    try:
        steps = float(found[0])
    except ValueError as error:
        raise FitError(f"{name}: the step count {found[0]!r} is not a number") from error
    if not (math.isfinite(steps) and steps >= 1 and steps == int(steps)):
        raise FitError(f"{name}: the step count {found[0]!r} is not a whole number of steps")
    return int(steps)


def failure_lines(text):
    lines = [line.strip() for line in text.splitlines() if re.search(r"error|abort|too small|failed", line, re.I)]
    return " | ".join(lines[:4])


def split_control(deck):
    """The netlist of a deck without its .end, and the lines of its control block but quit."""
    match = re.search(r"^\.control\n(.*?)^\.endc\n", deck, re.M | re.S)
    if not match:
        raise FitError("the deck holds no .control block")
    control = [line for line in match.group(1).splitlines() if line.strip() and line.strip() != "quit"]
    return deck[:match.start()], control


def subckt_ports(netlists, name):
    """Port list of a subcircuit, from the first netlist that defines it."""
    for path in netlists:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
        if match:
            return match.group(1).split()
    raise FitError(f"no netlist defines .subckt {name}")


# TDC
@dataclass(frozen=True)
class TdcTrial:
    """One REF and DIV pair. delay is DIV's rising edge less REF's at the pins.

    margin[k] is the time by which DIV's edge on the slow line leads REF's
    edge on the fast line at stage k, and word[k] the captured bit.
    """

    delay: float
    source: float
    ckr_delay: float
    refr_delay: float
    margin: np.ndarray
    word: np.ndarray

    @property
    def ones(self):
        return int(np.count_nonzero(self.word))


@dataclass(frozen=True)
class TdcFit:
    """TDC at the pins, in seconds. DIV delays after REF: the word is all
    clear at and above low, all set below high, and middle is the centre of
    the bin of 20 ones. boundaries lists those bracketed, by the ones below
    each, so a range end missing from it was placed from the step."""

    step: float
    middle: float
    low: float
    high: float
    ckr_delay: float
    refr_delay: float
    uncertainty: float
    trials: int
    boundaries: tuple = TDC_BOUNDARIES


def parse_tdc_log(text, source, vdd):
    """Pin edges, stage margins and word of one fit_tdc run."""
    def value(name, chunk):
        found = re.findall(rf"^{name} = (\S+)$", chunk, re.M)
        if len(found) != 1:
            raise FitError(f"fit_tdc log holds {len(found)} values of {name}")
        try:
            return float(found[0])
        except ValueError as error:
            raise FitError(f"fit_tdc log: {name} is not a number") from error

    head, *stages = re.split(r"^fit_tdc: stage (\d+)$", text, flags=re.M)
    edges = {name: value(name, head) for name in ("tref", "tdiv", "tckr", "trefr")}
    if len(stages) != 2 * STAGES:
        raise FitError(f"fit_tdc log holds {len(stages) // 2} stages, expected {STAGES}")
    for name in ("tref", "tdiv", "tckr"):
        if edges[name] <= 0:
            raise FitError(f"fit_tdc: {name[1:]} never rose")
    margin = np.empty(STAGES)
    word = np.empty(STAGES, dtype=bool)
    unsettled = []
    for index in range(STAGES):
        stage = int(stages[2 * index])
        chunk = stages[2 * index + 1]
        if stage != index:
            raise FitError(f"fit_tdc log gives stage {stage} in place of {index}")
        fast, slow, level = (value(name, chunk) for name in ("fast", "slow", "level"))
        if fast <= 0 or slow <= 0:
            raise FitError(f"fit_tdc: stage {index} has no {'fast' if fast <= 0 else 'slow'} edge")
        if 0.2 * vdd < level < 0.8 * vdd:
            unsettled.append(f"bit {index} at {level:.3f} V")
        margin[index] = fast - slow
        word[index] = level > 0.5 * vdd
    if len(unsettled) > 1:
        raise FitError(f"fit_tdc: word bits unsettled after CKR: {', '.join(unsettled)}")
    if unsettled:
        log(f"fit_tdc: word {unsettled[0]} after CKR, read against half the supply, since DIV sits "
            "within the arbiter's metastable window of its boundary")
    refr = edges["trefr"] - edges["tref"] if edges["trefr"] > 0 else math.nan
    return TdcTrial(delay=edges["tdiv"] - edges["tref"], source=source, ckr_delay=edges["tckr"] - edges["tref"],
                    refr_delay=refr, margin=margin, word=word)


def pin_bracket(trials, ones):
    """DIV delays at the pins that bracket the boundary below which the word
    holds at least ones set bits: the latest delay seen with that many or
    more, and the earliest seen with fewer. Either is nan while unseen."""
    below = [trial.delay for trial in trials if trial.ones >= ones]
    above = [trial.delay for trial in trials if trial.ones < ones]
    return (max(below) if below else math.nan), (min(above) if above else math.nan)


def stage_bounds(trials):
    """Bounds on each stage's arbiter balance: above the margins at which its bit was clear, below those at which it was set.

    A side that no trial has shown is infinite.
    """
    margins = np.array([trial.margin for trial in trials])
    words = np.array([trial.word for trial in trials])
    return np.where(~words, margins, -np.inf).max(axis=0), np.where(words, margins, np.inf).min(axis=0)


def balance_bounds(trials, stage):
    """Interval that holds the arbiter balance of a stage, as a margin.

    The arbiters are one circuit, but their balance rises along the line by
    about TDC_TILT of itself per stage, since the edges there are slower.
    Every stage's bounds, moved by that tilt, bound the stage asked for,
    widened by TDC_TILT_SPREAD per stage of distance and by TDC_MISMATCH.
    The narrowest bracket of any stage gives the balance's level for the
    tilt. Where the moved bounds disagree, the spread and the mismatch are
    doubled up to three times before the stage's own bounds stand.
    """
    lower, upper = stage_bounds(trials)
    shown = np.isfinite(lower) & np.isfinite(upper) & (lower < upper)
    if shown.any():
        narrowest = int(np.argmin(np.where(shown, upper - lower, np.inf)))
        level = 0.5 * (lower[narrowest] + upper[narrowest])
    else:
        level = 0.5 * (np.max(lower[np.isfinite(lower)], initial=0.0) + np.min(upper[np.isfinite(upper)], initial=0.0))
    distance = stage - np.arange(STAGES)
    shift = TDC_TILT * abs(level) * distance
    spread = TDC_TILT_SPREAD * abs(level) * np.abs(distance) + np.where(distance == 0, 0.0, TDC_MISMATCH)
    for widen in (1, 2, 4, 8):
        low = float(np.max(lower + shift - widen * spread))
        high = float(np.min(upper + shift + widen * spread))
        if low < high:
            return low, high
    return float(lower[stage]), float(upper[stage])


def margin_delay(trials, stage, margin):
    """DIV delay at the pins at which a stage's margin would equal the given one.

    The margin falls faster than DIV moves, because REF's fast line slows
    as the arbiters ahead of the stage see DIV first. The slope peaks near
    the stage's own boundary, at about 1 + TDC_SLOPE_GUESS from the middle
    stage on and less before it, since the first stage has no arbiter ahead
    of it, and lies nearer 1 far from it. The slope is fitted to the trials
    within TDC_SLOPE_SPAN of the one whose margin lies nearest, since trials
    a picosecond apart give it only to a few percent. A margin more than two
    steps away is reached with the mean of that slope and the peak where
    that is steeper, or with the mean of 1 and the peak where no slope was
    fitted.
    """
    nearest = min(trials, key=lambda trial: abs(trial.margin[stage] - margin))
    peak = 1 + TDC_SLOPE_GUESS * min(stage, MIDDLE_ONES) / MIDDLE_ONES
    local = [trial for trial in trials if abs(trial.delay - nearest.delay) <= TDC_SLOPE_SPAN]
    fitted = math.nan
    delays = np.array([trial.delay for trial in local])
    if delays.size >= 2 and np.ptp(delays) > 2e-12:
        slope = -np.polyfit(delays, [trial.margin[stage] for trial in local], 1)[0]
        if 0.8 < slope < 1.6:
            fitted = float(slope)
    if abs(nearest.margin[stage] - margin) > 2 * TDC_STEP_GUESS:
        slope = 0.5 * (1.0 + peak) if math.isnan(fitted) else max(fitted, 0.5 * (fitted + peak))
    else:
        slope = peak if math.isnan(fitted) else fitted
    return nearest.delay + (nearest.margin[stage] - margin) / slope


def boundary_window(trials, ones):
    """Earliest and latest DIV delay at the pins where the boundary below which
    the word holds ones set bits can lie, from the balance of stage ones - 1.
    An unbounded side reaches a step and a half past the other."""
    stage = min(max(ones - 1, 0), STAGES - 1)
    low, high = balance_bounds(trials, stage)
    if not math.isfinite(high):
        high = low + 1.5 * TDC_STEP_GUESS
    if not math.isfinite(low):
        low = high - 1.5 * TDC_STEP_GUESS
    return margin_delay(trials, stage, high), margin_delay(trials, stage, low)


def next_tdc_delay(trials, ones, tolerance):
    """DIV delay at the pins for the next trial on a boundary.

    The bracket from the captured words closes at a width of TDC_AIM
    tolerances. Once the window of the boundary ends within that width of a
    known side, the trial goes there. While it ends within TDC_GRID such
    widths of a side, the trial splits it at a whole number of widths from
    that side, so that the bracket closes at that width and not between it
    and the tolerance. Otherwise the trial splits the window at its estimate.
    A side of the bracket more than two steps from the estimate counts as
    unknown. A bracket that the last trial inside it failed to halve is
    halved, which bounds the trials when the window is biased.
    """
    early, late = boundary_window(trials, ones)
    estimate = 0.5 * (early + late)
    below, above = pin_bracket(trials, ones)
    far = 2 * TDC_STEP_GUESS
    if below < estimate - far:
        below = math.nan
    if above > estimate + far:
        above = math.nan
    if not math.isnan(below):
        early = max(early, below)
    if not math.isnan(above):
        late = min(late, above)
    if early > late:
        early = late = min(max(estimate, early), late)
    estimate = 0.5 * (early + late)
    aim = TDC_AIM * tolerance

    # halve a bracket that the last trial did not
    if not (math.isnan(below) or math.isnan(above)):
        before, after = pin_bracket(trials[:-1], ones)
        if before < trials[-1].delay < after < before + 4 * tolerance and above - below > 0.5 * (after - before):
            return 0.5 * (below + above)

    # close the bracket or split the window
    if not math.isnan(below) and below + aim >= late:
        return below + aim
    if not math.isnan(above) and above - aim <= early:
        return above - aim
    rise = late - below if not math.isnan(below) else math.inf
    fall = above - early if not math.isnan(above) else math.inf
    if rise <= min(fall, TDC_GRID * aim):
        first, last = math.ceil((early - below) / aim), math.ceil(rise / aim)
        return below + max(1, (first + last) // 2) * aim
    if fall <= TDC_GRID * aim:
        first, last = math.ceil((above - late) / aim), math.ceil(fall / aim)
        return above - max(1, (first + last) // 2) * aim
    target = estimate
    if not math.isnan(below):
        target = max(target, below + 0.1 * tolerance)
    if not math.isnan(above):
        target = min(target, above - 0.1 * tolerance)
    return target


def tdc_result(trials, tolerance, boundaries=TDC_BOUNDARIES):
    """Figures of the word's bins from the pin brackets of the trials.

    With both range ends the step is their distance over 39 bins. With one
    end it is the mean of the 20 bins between that end and the bin of 20
    ones, and the other end lies 19.5 steps from the middle. Without the
    range ends, low and high are nan and the step is the width of the bin
    of 20 ones.
    """
    centre = {}
    width = {}
    for ones in boundaries:
        below, above = pin_bracket(trials, ones)
        if math.isnan(below) or math.isnan(above) or above - below > tolerance[ones]:
            raise FitError(f"the boundary below which the word holds {ones} ones is not bracketed "
                           f"within {tolerance[ones] * 1e12:.1f} ps")
        centre[ones] = 0.5 * (below + above)
        width[ones] = above - below
    if MIDDLE_ONES not in centre or MIDDLE_ONES + 1 not in centre:
        raise FitError("the boundaries of the bin of 20 ones are not among those bracketed")
    middle = 0.5 * (centre[MIDDLE_ONES] + centre[MIDDLE_ONES + 1])
    reach = MIDDLE_ONES - 0.5
    if 1 in centre and STAGES in centre:
        step = (centre[1] - centre[STAGES]) / (STAGES - 1)
        low, high = centre[1], centre[STAGES]
    elif 1 in centre:
        step = (centre[1] - centre[MIDDLE_ONES + 1]) / MIDDLE_ONES
        low, high = centre[1], middle - reach * step
    elif STAGES in centre:
        step = (centre[MIDDLE_ONES] - centre[STAGES]) / MIDDLE_ONES
        low, high = middle + reach * step, centre[STAGES]
    else:
        step = centre[MIDDLE_ONES] - centre[MIDDLE_ONES + 1]
        low = high = math.nan
    return TdcFit(step=step, middle=middle, low=low, high=high,
                  ckr_delay=float(np.mean([trial.ckr_delay for trial in trials])),
                  refr_delay=float(np.mean([trial.refr_delay for trial in trials])),
                  uncertainty=0.25 * (width[MIDDLE_ONES] + width[MIDDLE_ONES + 1]), trials=len(trials),
                  boundaries=tuple(boundaries))


# Dither cell
@dataclass(frozen=True)
class DitherFit:
    """Delay of the dither cell from REF at its input to its output, by code, in seconds."""

    delays: tuple

    @property
    def mean(self):
        return float(np.mean(self.delays))

    @property
    def relative(self):
        """Each code's delay less the mean of the eight."""
        return tuple(float(delay - self.mean) for delay in self.delays)

    def span(self, step):
        """Eight mean code steps over the TDC step, the width over which the codes spread REF."""
        return 8 * (self.delays[-1] - self.delays[0]) / (DITHER_CODES - 1) / step


def parse_dither_log(text):
    """Delays of the eight codes from one fit_dither run."""
    missing = re.findall(r"^fit_dither: code (\d+) has no REF or output edge$", text, re.M)
    if missing:
        raise FitError(f"fit_dither: code {missing[0]} has no REF or output edge")
    found = re.findall(r"^fit_dither: code (\d+) delay (\S+)$", text, re.M)
    if [int(code) for code, _ in found] != list(range(DITHER_CODES)):
        raise FitError(f"fit_dither log gives codes {[int(code) for code, _ in found]}, expected 0 to 7 in order")
    try:
        delays = tuple(float(value) for _, value in found)
    except ValueError as error:
        raise FitError("fit_dither log holds a delay that is not a number") from error
    if not all(math.isfinite(delay) and 0 < delay < 1e-9 for delay in delays):
        raise FitError("fit_dither log holds a delay outside 0 to 1 ns")
    if delays[-1] <= delays[0]:
        raise FitError("fit_dither: code 7 is no later than code 0")
    return DitherFit(delays)


def tdc_at_dither_mean(tdc, dither):
    """The TDC fit moved from REF's cell at TDC_DITHER_CODE to the mean of the eight codes.

    A code d later moves every boundary at the pins d later, so the mean
    code's boundaries lie the fit code's relative delay earlier.
    """
    shift = dither.relative[TDC_DITHER_CODE]
    return TdcFit(**{**tdc.__dict__, "middle": tdc.middle - shift, "low": tdc.low - shift, "high": tdc.high - shift})


# DCO
@dataclass(frozen=True)
class DcoFit:
    """DCO frequencies against the codes at the corner.

    table maps each measured band to its frequencies (Hz) at table_fine.
    bit_weights holds each fine bit's capacitance in mean fine steps, bit 0
    first, from single-bit codes in weight_band. law holds a, b, c of
    1/f^2 = a + b*coarse + c*capacitance (s^2), with capacitance in fine
    steps. error is the worst relative frequency error of the table with the
    weights at the measured points, and law_error that of the law.
    """

    table_fine: tuple
    table: dict
    law: tuple
    bit_weights: tuple
    weight_band: int
    tempco: float
    error: float
    law_error: float
    points: tuple
    target_bands: tuple = ()

    def target_fine(self, band, target):
        """Fine code at which a measured band reaches the target, as target_fine gives it."""
        return target_fine({fine: frequency for coarse, fine, frequency in self.points if coarse == band}, target)


@dataclass(frozen=True)
class DcoWindow:
    coarse: int
    fine: int
    start: float
    stop: float
    tank: str = ""


def parse_dco_windows(text):
    windows = []
    for match in re.finditer(r"^fit_dco: window (\S+) (\S+) (\S+) (\S+)( \w+)?$", text, re.M):
        try:
            coarse, fine = (int(round(float(value))) for value in match.group(1, 2))
            start, stop = (float(value) for value in match.group(3, 4))
        except ValueError as error:
            raise FitError(f"fit_dco: unreadable window line {match.group(0)!r}") from error
        if not (0 <= coarse <= 31 and 0 <= fine <= 255 and 0 <= start < stop):
            raise FitError(f"fit_dco: window line out of range {match.group(0)!r}")
        windows.append(DcoWindow(coarse, fine, start, stop, (match.group(5) or "").strip()))
    if "fit_dco: done" not in text:
        raise FitError("fit_dco did not reach its end")
    if not windows:
        raise FitError("fit_dco logged no window")
    return windows


def rising_crossings(time, value):
    """Times at which value rises through zero, linearly interpolated."""
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[index] + (0 - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def window_frequency(crossings, window, minimum=6):
    """Frequency from the rising zero crossings inside a window, by a
    least-squares line through their times."""
    inside = crossings[(crossings > window.start) & (crossings < window.stop)]
    if inside.size < minimum:
        raise FitError(f"fit_dco: {inside.size} tank periods at coarse {window.coarse} fine {window.fine}")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1.0 / period


def read_tank(path):
    """Differential tank voltages by tank name ("" for a deck's only tank), and the time."""
    try:
        lines = Path(path).read_text().split("\n")
        names = lines[0].split()
        table = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except (OSError, ValueError, IndexError) as error:
        raise FitError(f"cannot read the tank voltage {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names) or names[0] != "time" or len(names) % 2 == 0:
        raise FitError(f"{path} does not hold time and pairs of tank voltages")
    tanks = {}
    for column in range(1, len(names), 2):
        match = re.fullmatch(r"v\((\w*?)_?p\)", names[column])
        if not match or names[column + 1] != f"v({match.group(1)}{'_' if match.group(1) else ''}n)":
            raise FitError(f"{path}: columns {names[column]} and {names[column + 1]} are not a tank")
        tank = "" if match.group(1) == "dco" else match.group(1)
        tanks[tank] = table[:, column] - table[:, column + 1]
    return table[:, 0], tanks


def target_fine(column, target):
    """Fine code at which a band reaches the target, interpolated in 1/f^2 between
    its fine 0 and 255 as if the bits were binary. Outside 0 to 255 when the
    band misses the target."""
    if 0 not in column or 255 not in column:
        raise FitError("fit_dco: a band lacks fine 0 or 255")
    bottom, top = 1 / column[0] ** 2, 1 / column[255] ** 2
    return 255 * (1 / target ** 2 - bottom) / (top - bottom)


def fine_capacitance(fine, weights):
    return sum(weight for bit, weight in enumerate(weights) if (fine >> bit) & 1)


def dco_result(points, weight_band, table_fine=(0, 255)):
    """Table, bit weights and law from measured (coarse, fine, frequency) points.

    The table holds each band at fine 0 and 255, and the model interpolates
    between them in 1/f^2 against the capacitance that the weights give, so
    the other measured points (fine 128 in every band, the single bits in
    the weight band) check the fit. Where a code was measured twice the
    later window counts.
    """
    measured = {}
    for coarse, fine, frequency in points:
        measured[(coarse, fine)] = frequency
    inverse = {code: 1.0 / frequency ** 2 for code, frequency in measured.items()}

    # weigh the fine bits in mean steps
    needed = [(weight_band, 0), (weight_band, 255)] + [(weight_band, 1 << bit) for bit in range(8)]
    missing = [code for code in needed if code not in inverse]
    if missing:
        raise FitError(f"fit_dco: no single-bit point {missing[0]}")
    unit = (inverse[(weight_band, 255)] - inverse[(weight_band, 0)]) / 255
    if not unit > 0:
        raise FitError(f"fit_dco: fine code 255 does not lower the frequency in band {weight_band}")
    weights = tuple((inverse[(weight_band, 1 << bit)] - inverse[(weight_band, 0)]) / unit for bit in range(8))

    # keep the bands that hold every table point
    bands = sorted({coarse for coarse, _ in measured})
    table = {}
    for band in bands:
        if all((band, fine) in measured for fine in table_fine):
            table[band] = tuple(measured[(band, fine)] for fine in table_fine)
    if not table:
        raise FitError("fit_dco: no band holds every table point")

    # fit the law to every point
    rows = np.array([[1.0, coarse, fine_capacitance(fine, weights)] for coarse, fine in inverse])
    values = np.array(list(inverse.values()))
    law = tuple(float(value) for value in np.linalg.lstsq(rows, values, rcond=None)[0])
    law_error = float(np.max(np.abs(np.sqrt(values / (rows @ np.array(law))) - 1)))

    # check the table as the model reads it
    def model_inverse(coarse, fine):
        capacitance = fine_capacitance(fine, weights)
        knots = [fine_capacitance(code, weights) for code in table_fine]
        column = [1.0 / frequency ** 2 for frequency in table[coarse]]
        for index in range(len(knots) - 1):
            if capacitance <= knots[index + 1] or index == len(knots) - 2:
                share = (capacitance - knots[index]) / (knots[index + 1] - knots[index])
                return column[index] + share * (column[index + 1] - column[index])

    errors = [abs(math.sqrt(value / model_inverse(coarse, fine)) - 1)
              for (coarse, fine), value in inverse.items() if coarse in table]
    return DcoFit(table_fine=tuple(table_fine), table=table, law=law, bit_weights=weights,
                  weight_band=weight_band, tempco=math.nan, error=float(max(errors)), law_error=law_error,
                  points=tuple((coarse, fine, frequency) for (coarse, fine), frequency in measured.items()))


# Release
@dataclass(frozen=True)
class ReleaseFit:
    """Restart of the divider at the pins, in seconds.

    The divider counts the tank's edges of one direction (counted, the one
    that the prescaler's output follows closer). The first counted edge is
    the first such edge after REF + release_delay, and DIV follows the Nth
    counted edge by div_delay. Each restart places release_delay between the
    last edge that was not counted (or the reset's fall, if later) and the
    first that was, so release_delay is the middle of the interval that all
    restarts leave and uncertainty its half width. landing is the first DIV
    less the releasing REF edge less N DCO periods. toggle_lag is the time
    from the counted edge to the prescaler's first toggle after the first
    restart.
    """

    release_delay: float
    div_delay: float
    landing: float
    counted: str
    uncertainty: float
    period: float
    reset_delay: float
    restarts: int = 1
    toggle_lag: float = math.nan


def crossings(time, value, threshold, rising):
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return time[index] + (threshold - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def first_counted(tank_edges, toggles, reset):
    """Index of the first counted tank edge after a reset falls.

    The prescaler's output first toggles on the second counted edge, so the
    first counted edge is the one before the edge that the first toggle
    follows. That count is the one that the restarts at tt, ss and ff share,
    since at ff the first toggle came on the second edge after the reset
    fell, so it cannot come later than the second counted edge.
    """
    toggles = toggles[toggles > reset]
    if toggles.size == 0:
        raise FitError("fit_release: the prescaler's output never toggles after its reset falls")
    cause = int(np.nonzero(tank_edges < toggles[0])[0][-1])
    if tank_edges[cause - 1] <= reset:
        raise FitError("fit_release: the prescaler's output toggled on the first edge after its reset fell")
    return cause - 1


def release_result(time, waves, vdd, ratio=31):
    """Release delay and DIV delay from the restarts of a fit_release run.

    waves holds v(dco_p), v(dco_n), v(ref), v(arm), v(div), the prescaler's
    reset (rst) and its outputs (psc_p, psc_n). The tank edge direction that
    the prescaler counts is the one that its output follows by less, since
    the prescaler's clock-to-output delay is under half a DCO period. Each
    restart bounds the release delay: above the last edge that was not
    counted (or the reset's fall, if later) and at or below the first that
    was, both after its REF edge. The first restart also gives DIV.
    """
    half = 0.5 * vdd
    tank = waves["dco_p"] - waves["dco_n"]
    edges = {"rising": crossings(time, tank, 0.0, True), "falling": crossings(time, tank, 0.0, False)}
    arm_fall = crossings(time, waves["arm"], half, False)
    arm_rise = crossings(time, waves["arm"], half, True)
    if arm_fall.size == 0:
        raise FitError("fit_release: arm never falls")
    ref = crossings(time, waves["ref"], half, True)
    resets = crossings(time, waves["rst"], half, False)
    output = waves["psc_p"] - waves["psc_n"]
    toggles = np.sort(np.concatenate([crossings(time, output, 0.0, True), crossings(time, output, 0.0, False)]))

    # find each restart's REF edge, reset fall and end
    restarts = []
    for fall in arm_fall:
        later = ref[ref > fall]
        if later.size == 0:
            raise FitError("fit_release: no REF edge after arm falls")
        release = later[0]
        reset = resets[resets > release]
        if reset.size == 0:
            raise FitError("fit_release: the prescaler's reset never falls after a release")
        end = arm_rise[arm_rise > release]
        restarts.append((release, reset[0], end[0] if end.size else time[-1]))
    release, reset, end = restarts[0]
    div = crossings(time, waves["div"], half, True)
    div = div[(div > release) & (div < end)]
    if div.size < 2:
        raise FitError(f"fit_release: {div.size} DIV edges after the first release")

    # pick the counted edge direction
    steady = toggles[(toggles > reset) & (toggles < div[0])]
    if steady.size < 8:
        raise FitError(f"fit_release: the prescaler output toggles {steady.size} times before DIV")
    lags = {}
    for name, times in edges.items():
        lags[name] = float(np.median([toggle - times[times < toggle][-1] for toggle in steady[-8:]]))
    counted = min(lags, key=lags.get)
    tank_edges = edges[counted]

    # bound the release delay by every restart
    lower, upper = [], []
    for start, fall, stop in restarts:
        first = first_counted(tank_edges, toggles[toggles < stop], fall)
        lower.append(max(tank_edges[first - 1], fall) - start)
        upper.append(tank_edges[first] - start)
    if not max(lower) < min(upper):
        raise FitError(f"fit_release: the restarts disagree: an edge {max(lower) * 1e12:.1f} ps after REF went "
                       f"uncounted and one {min(upper) * 1e12:.1f} ps after REF was counted")

    # time DIV against the counted edges of the first restart
    after = tank_edges[first_counted(tank_edges, steady, reset):]
    if after.size < 2 * ratio + 1:
        raise FitError("fit_release: the tank edges end before the second DIV")
    period = float(np.median(np.diff(after[:2 * ratio])))
    div_delay = div[0] - after[ratio - 1]
    second = div[1] - after[2 * ratio - 1]
    if abs(second - div_delay) > 0.1 * period:
        raise FitError(f"fit_release: DIV follows its {ratio}th counted edge by {div_delay * 1e12:.1f} ps "
                       f"after the release and by {second * 1e12:.1f} ps a period later, so the count is not {ratio}")
    first_toggle = toggles[toggles > reset][0]
    toggle_lag = float(first_toggle - tank_edges[tank_edges < first_toggle][-1])
    return ReleaseFit(release_delay=float(0.5 * (max(lower) + min(upper))), div_delay=float(div_delay),
                      landing=float(div[0] - release - ratio * period), counted=counted,
                      uncertainty=float(0.5 * (min(upper) - max(lower))), period=period,
                      reset_delay=float(reset - release), restarts=len(restarts), toggle_lag=toggle_lag)

# Parameter file
AMP_SETTLE = 1.0e-6


def write_params(path, tdc, dco, release, extra, dither=None):
    """Write the model's parameter file.

    extra holds the header comment (first line), corner and temp, and may
    hold amp_settle, and tempco_not_measured for a DCO fit without its
    temperature coefficient. refr_delay is left out while the tdc has no refr port,
    and the model then refuses the file. With a dither fit, the TDC's
    boundaries are written at the mean code and each code's delay relative to
    that mean; without one the model keeps its uniform stand-in.
    """
    if dither is not None:
        tdc = tdc_at_dither_mean(tdc, dither)
    fine = dco.table_fine
    amp_settle = extra.get("amp_settle", AMP_SETTLE)
    lines = [f"# {extra['comment']}",
             f"corner {extra['corner']}",
             f"temp {extra['temp']:g}",
             "",
             "# DCO on a settled oscillation, frequencies in Hz at the table's fine codes",
             "dco_table_coarse " + " ".join(str(band) for band in dco.table),
             "dco_table_fine " + " ".join(str(code) for code in fine)]
    lines += [f"dco_f_{band} " + " ".join(f"{frequency:.9e}" for frequency in dco.table[band])
              for band in dco.table]
    lines += [f"# fine bit capacitance in mean fine steps, bit 0 first, from single-bit codes in band "
              f"{dco.weight_band}",
              "dco_fine_weights " + " ".join(f"{weight:.4f}" for weight in dco.bit_weights),
              "# 1/f^2 = a + b*coarse + c*capacitance (s^2) for the other bands",
              f"dco_law_a {dco.law[0]:.9e}",
              f"dco_law_b {dco.law[1]:.9e}",
              f"dco_law_c {dco.law[2]:.9e}",
              "# relative capacitance change per kelvin",
              f"dco_tempco {dco.tempco:.6e}" if not extra.get("tempco_not_measured")
              else "# dco_tempco not measured, so the model runs only at this temperature",
              "# worst relative frequency error at the measured points: the table with the weights, and the law",
              f"fit_error_dco {dco.error:.3e}",
              f"fit_error_law {dco.law_error:.3e}",
              "",
              "# TDC at the pins, DIV delays after REF: all clear from the low end, all set below the high end",
              f"tdc_step {tdc.step:.6e}",
              f"tdc_middle {tdc.middle:.6e}",
              f"tdc_range_low {tdc.low:.6e}",
              f"tdc_range_high {tdc.high:.6e}",
              *[f"# {name} placed 19.5 steps from the middle, not bracketed"
                for ones, name in ((1, "tdc_range_low"), (STAGES, "tdc_range_high")) if ones not in tdc.boundaries],
              f"fit_error_tdc_middle {tdc.uncertainty:.3e}",
              f"ckr_delay {tdc.ckr_delay:.6e}"]
    if math.isfinite(tdc.refr_delay):
        lines.append(f"refr_delay {tdc.refr_delay:.6e}")
    if dither is not None:
        lines += ["",
                  f"# dither cell: each code's delay of REF into the TDC less the mean of the eight, code 0 "
                  f"first; the TDC's boundaries above are at that mean, moved from the fit's code "
                  f"{TDC_DITHER_CODE}",
                  "dither_delays " + " ".join(f"{delay:.4e}" for delay in dither.relative)]
    lines += ["",
              f"# divider restart: the first {release.counted} tank edge after REF + release_delay is counted",
              f"release_delay {release.release_delay:.6e}",
              f"fit_error_release {release.uncertainty:.3e}",
              "# Nth counted tank edge to DIV",
              f"div_delay {release.div_delay:.6e}",
              "",
              "# amplitude loop settling, taken from the plan since the loop is not built yet",
              f"amp_settle {amp_settle:.6e}",
              ""]
    for line in lines:
        words = line.split()
        if words and not line.startswith("#") and any(word in ("nan", "inf", "-inf") for word in words[1:]):
            raise FitError(f"the parameter {words[0]} is not a finite number")
    Path(path).write_text("\n".join(lines))


def read_params(path):
    """Parameters by name: a string for corner, else a float or a list of floats."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if name in params:
            raise FitError(f"{path} line {number}: {name} given twice")
        if not values:
            raise FitError(f"{path} line {number}: {name} has no value")
        if name == "corner":
            if len(values) != 1:
                raise FitError(f"{path} line {number}: corner takes one name")
            params[name] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError as error:
            raise FitError(f"{path} line {number}: {name} holds a value that is not a number") from error
        if not all(math.isfinite(value) for value in numbers):
            raise FitError(f"{path} line {number}: {name} holds a value that is not finite")
        params[name] = numbers[0] if len(numbers) == 1 and not name.startswith(("dco_f_", "dco_table_")) \
            else numbers
    return params


class Session:
    """An ngspice process in pipe mode that keeps one circuit loaded, so
    that several trials pay for parsing and the operating point once."""

    def __init__(self, run_dir, name, deck, environment):
        self.name = name
        (Path(run_dir) / f"{name}.sp").write_text(deck)
        self.transcript = open(Path(run_dir) / f"{name}.log", "w")
        self.commands = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=run_dir, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            self.transcript.close()
            raise FitError(f"{name}: cannot start ngspice: {error}") from error

    def send(self, lines):
        """Output of the lines, up to an echoed marker."""
        self.commands += 1
        marker = f"fit_session_done_{self.commands}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise FitError(f"{self.name}: ngspice stopped taking commands: {error}") from error
        output = []
        for line in self.process.stdout:
            self.transcript.write(line)
            if line.strip() == marker:
                return "".join(output)
            output.append(line)
        raise FitError(f"{self.name}: ngspice ended in the middle of a command")

    def cpu_seconds(self):
        """CPU time of the running process, from /proc."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError as error:
            raise FitError(f"{self.name}: cannot read the CPU time of ngspice: {error}") from error
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        """End the process and return its CPU minutes."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        for line in self.process.stdout:
            self.transcript.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.transcript.close()
        return (usage.ru_utime + usage.ru_stime) / 60


class Fits:
    """ngspice fits of the blocks at one corner, one thread a run, in run_dir."""

    def __init__(self, header, netlists, run_dir):
        self.header = Path(header).resolve()
        self.netlists = [Path(path).resolve() for path in netlists]
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        try:
            text = self.header.read_text()
        except OSError as error:
            raise FitError(f"cannot read the corner header: {error}") from error
        self.vdd = header_value(text, r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", "vdd")
        self.temp = header_value(text, r"^\s*\.temp\s+([0-9.eE+-]+)", "temperature")
        for path in self.netlists:
            if not path.is_file():
                raise FitError(f"no netlist {path}")
        (self.run_dir / "fit_corner.spice").write_text(f".include {self.header}\n")
        (self.run_dir / "fit_blocks.spice").write_text("".join(f".include {path}\n" for path in self.netlists))
        (self.run_dir / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        (self.run_dir / "fit_tank.inc").write_text((BENCHES / "fit_tank.inc").read_text())
        self.cpu_minutes = 0.0
        self.steps = 0
        self.runs = 0
        self.lock = threading.Lock()

    # Running
    def simulate(self, name, deck, transient=True):
        """Run one deck in batch mode and return its log.

        The run's CPU time comes from its own wait4, since two fits may run
        at once in threads. A transient deck prints its time steps.
        """
        (self.run_dir / f"{name}.sp").write_text(deck)
        with open(self.run_dir / f"{name}.log", "w") as output:
            try:
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.run_dir, env=self.environment(),
                                           stdout=output, stderr=subprocess.STDOUT)
            except OSError as error:
                raise FitError(f"{name}: cannot start ngspice: {error}") from error
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        minutes = (usage.ru_utime + usage.ru_stime) / 60
        with self.lock:
            self.cpu_minutes += minutes
            self.runs += 1
        text = (self.run_dir / f"{name}.log").read_text(errors="replace")
        if process.returncode or SPICE_FAILURE.search(text):
            raise FitError(f"{name}: ngspice failed (exit {process.returncode}): {failure_lines(text)}")
        steps = run_steps(text, name) if transient else 0
        with self.lock:
            self.steps += steps
        log(f"{name}: cpu_min {minutes:.2f}" + (f", {steps} steps" if transient else ""))
        return text

    def environment(self):
        return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")

    def deck(self, bench, params):
        """A fit deck with its .param values set."""
        text = (BENCHES / f"{bench}.sp").read_text()
        for name, value in params.items():
            text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value:.6g}", text, flags=re.M)
            if count != 1:
                raise FitError(f"{bench}.sp holds no single .param {name}")
        return text

    # TDC
    def tdc_deck(self, source):
        text = self.deck("fit_tdc", {"delay": source})
        if "refr" not in [port.lower() for port in subckt_ports(self.netlists, "tdc")]:
            text = re.sub(r" refr vdd 0 tdc$", " vdd 0 tdc", text, flags=re.M)
            text = re.sub(r"^XCrefr .*\n", "", text, flags=re.M)
            text = re.sub(r"^meas tran trefr .*\n", "", text, flags=re.M)
        return text

    def tdc_session(self):
        """An ngspice session holding the TDC deck, and the control lines of one trial.

        Every trial starts from the same operating point, since both sources
        are low at time 0, so one batch run finds it and the session starts
        from it as a nodeset.
        """
        netlist, control = split_control(self.tdc_deck(TDC_GUESS))
        self.simulate("fit_tdc_op", netlist + ".control\nset num_threads=1\nop\nwrnodev fit_tdc_op.ic\nquit\n.endc\n.end\n",
                      transient=False)
        try:
            nodes = (self.run_dir / "fit_tdc_op.ic").read_text()
        except OSError as error:
            raise FitError(f"fit_tdc_op: no operating point written: {error}") from error
        nodesets = re.findall(r"^\.ic (.*)$", nodes, re.M)
        if not nodesets:
            raise FitError("fit_tdc_op: the operating point file holds no node")
        (self.run_dir / "fit_tdc_nodeset.spice").write_text("".join(f".nodeset {line}\n" for line in nodesets))
        session = Session(self.run_dir, "fit_tdc_session", netlist + ".include fit_tdc_nodeset.spice\n.end\n",
                          self.environment())
        return session, control

    def tdc_trial(self, session, control, number, source):
        before = session.cpu_seconds()
        text = session.send([f"let delay = {source:.6e}"] + control + ["destroy all"])
        minutes = (session.cpu_seconds() - before) / 60
        (self.run_dir / f"fit_tdc_{number}.log").write_text(text)
        if SPICE_FAILURE.search(text):
            raise FitError(f"fit_tdc_{number}: ngspice failed: {failure_lines(text)}")
        trial = parse_tdc_log(text, source, self.vdd)
        steps = run_steps(text, f"fit_tdc_{number}")
        with self.lock:
            self.steps += steps
        log(f"fit_tdc_{number}: cpu_min {minutes:.2f}, {steps} steps, DIV {trial.delay * 1e12:.2f} ps after REF "
            f"at the pins, {trial.ones} ones")
        return trial

    def tdc(self, middle_only=False, tolerance=None, boundaries=None):
        """Step, middle-code point and range of the TDC at the pins, and CKR's and refr's delays.

        middle_only brackets the two boundaries of the bin of 20 ones alone,
        in about half the trials, for a bench that needs the lock point only.
        tolerance maps each boundary to the width within which it is
        bracketed (TDC_TOLERANCE unless given). boundaries names those to
        bracket, by the ones below each (TDC_BOUNDARIES unless given), and
        must hold both of the bin of 20 ones.
        """
        tolerance = TDC_TOLERANCE if tolerance is None else tolerance
        if "refr" not in [port.lower() for port in subckt_ports(self.netlists, "tdc")]:
            log("fit_tdc: the tdc has no refr port yet, so refr_delay is not measured")
        if middle_only:
            boundaries = (MIDDLE_ONES + 1, MIDDLE_ONES)
        boundaries = TDC_BOUNDARIES if boundaries is None else tuple(boundaries)
        unknown = [ones for ones in boundaries if ones not in TDC_BOUNDARIES]
        if unknown or MIDDLE_ONES not in boundaries or MIDDLE_ONES + 1 not in boundaries:
            raise FitError(f"the TDC fit brackets boundaries among {TDC_BOUNDARIES} and both of the middle bin, "
                           f"not {boundaries}")
        session, control = self.tdc_session()
        trials = []
        try:
            trials.append(self.tdc_trial(session, control, 1, TDC_GUESS))
            for ones in boundaries:
                while True:
                    below, above = pin_bracket(trials, ones)
                    if above - below <= tolerance[ones]:
                        break
                    if len(trials) >= TDC_TRIALS:
                        raise FitError(f"the TDC boundaries are not bracketed after {len(trials)} trials")
                    delay = next_tdc_delay(trials, ones, tolerance[ones])
                    source = delay - float(np.mean([trial.delay - trial.source for trial in trials]))
                    trials.append(self.tdc_trial(session, control, len(trials) + 1, source))
                log(f"fit_tdc: at least {ones} ones up to {below * 1e12:.2f} ps, fewer from {above * 1e12:.2f} ps")
        finally:
            minutes = session.close()
            with self.lock:
                self.cpu_minutes += minutes
                self.runs += 1
            log(f"fit_tdc_session: cpu_min {minutes:.2f} over {len(trials)} trials")
        fit = tdc_result(trials, tolerance, boundaries)
        ends = []
        for ones, value, words in ((STAGES, fit.high, "all set below"), (1, fit.low, "all clear from")):
            placed = ones not in boundaries and math.isfinite(value)
            ends.append(f"{words} {value * 1e12:.2f} ps{' (placed from the step)' if placed else ''}")
        ends = ", ".join(ends)
        log(f"fit_tdc: step {fit.step * 1e12:.3f} ps, middle {fit.middle * 1e12:.2f} ps "
            f"(within {fit.uncertainty * 1e12:.2f} ps), {ends}, CKR {fit.ckr_delay * 1e12:.1f} ps, "
            f"refr {fit.refr_delay * 1e12:.1f} ps, {fit.trials} trials")
        return fit

    # Dither cell
    def dither(self):
        """Delay of each code of the dither cell, driven and loaded as in the pll."""
        text = self.simulate("fit_dither", (BENCHES / "fit_dither.sp").read_text())
        fit = parse_dither_log(text)
        log("fit_dither: code delays " + " ".join(f"{delay * 1e12:.2f}" for delay in fit.delays)
            + f" ps, mean {fit.mean * 1e12:.2f} ps")
        return fit

    # DCO
    def dco_windows(self, name, text):
        """Frequencies of the windows of one DCO run, from its tank voltages."""
        windows = parse_dco_windows(text)
        tank = self.run_dir / f"{name}_tank.txt"
        (self.run_dir / "fit_dco_tank.txt").replace(tank)
        time, voltages = read_tank(tank)
        crossings = {name: rising_crossings(time, value) for name, value in voltages.items()}
        found = []
        for window in windows:
            if window.tank not in crossings:
                raise FitError(f"{name}: no tank {window.tank!r} in {tank.name}")
            found.append((window, window_frequency(crossings[window.tank], window)))
        return found

    def other_temperature(self):
        return -40.0 if self.temp > 42.5 else 125.0

    def dco_band(self, name, band, points, corner="fit_corner.spice"):
        """Settled frequencies of one band: points 0 at fine 0, 128 and 255, 1 adds the single bits, 2 at 128 alone."""
        deck = self.deck("fit_dco", {"coarse": band, "fine": 128 if points == 2 else 0, "points": points})
        deck = deck.replace(".include fit_corner.spice", f".include {corner}")
        found = []
        for window, frequency in self.dco_windows(name, self.simulate(name, deck)):
            if window.coarse != band:
                raise FitError(f"{name}: window at coarse {window.coarse}, expected {band}")
            log(f"{name}: coarse {window.coarse:2d} fine {window.fine:3d} {frequency / 1e9:.6f} GHz")
            found.append((window.coarse, window.fine, frequency))
        return found

    def dco(self, target_hz_list=DCO_TARGETS, temperature=True, decide_fine=64):
        """Table of frequency against the codes near the targets, bit weights, law and temperature coefficient.

        Without temperature the coefficient is not measured and stays nan, for
        a bench whose model runs only at the corner's temperature. Each
        target's band is the one that the band search lands in, deciding at
        fine code decide_fine.
        """
        high, low = max(target_hz_list), min(target_hz_list)

        # pick the bands from a rough law of two tanks
        name = "fit_dco_law"
        rough = {}
        for window, frequency in self.dco_windows(name, self.simulate(name, self.deck(name, {}))):
            rough[(window.coarse, window.fine)] = 1 / frequency ** 2
            log(f"{name}: coarse {window.coarse:2d} fine {window.fine:3d} {frequency / 1e9:.6f} GHz (bias settling)")
        coarse_codes = sorted({coarse for coarse, _ in rough})
        if len(rough) != 4 or len(coarse_codes) != 2:
            raise FitError(f"{name} gave {len(rough)} points")
        first, second = coarse_codes
        per_fine = np.mean([(rough[(code, 255)] - rough[(code, 0)]) / 255 for code in coarse_codes])
        per_coarse = (rough[(second, 0)] - rough[(first, 0)]) / (second - first)
        offset = rough[(first, 0)] - first * per_coarse
        if not (per_fine > 0 and per_coarse > 0):
            raise FitError(f"{name}: the codes do not lower the frequency")

        # find the bands the search lands in, deciding at fine decide_fine
        def landing(target):
            return int(np.clip(math.floor((1 / target ** 2 - offset - decide_fine * per_fine) / per_coarse), 0, 31))

        bands = {high: landing(high), low: landing(low)}
        points = []
        measured = set()
        for target in (high, low):
            band = bands[target]
            for attempt in range(2):
                if band not in measured:
                    points += self.dco_band(f"fit_dco_{band}", band, 1 if target == high and attempt == 0 else 0)
                    measured.add(band)
                column = {fine: frequency for coarse, fine, frequency in points if coarse == band}
                fine = target_fine(column, target)
                log(f"fit_dco: {target / 1e9:.4f} GHz lies at fine {fine:.1f} of band {band}")
                if 0 <= fine <= 255:
                    break
                band += 1 if fine > 255 else -1
            else:
                raise FitError(f"fit_dco: no measured band reaches {target / 1e9:.4f} GHz")
            bands[target] = band
        fit = dco_result(points, bands[high])

        if not temperature:
            fit = DcoFit(**{**fit.__dict__, "target_bands": (bands[high], bands[low])})
            log("fit_dco: temperature coefficient not measured")
            return fit

        # measure the temperature coefficient at the other end
        other = self.other_temperature()
        header = re.sub(r"^\s*\.temp\s+\S+", f".temp {other:g}", self.header.read_text(), flags=re.M | re.I)
        (self.run_dir / "fit_corner_other.spice").write_text(header)
        band = bands[high]
        found = self.dco_band("fit_dco_temp", band, 2, "fit_corner_other.spice")
        frequency = found[0][2]
        here = dict(((coarse, fine), frequency) for coarse, fine, frequency in fit.points)[(band, 128)]
        tempco = ((here / frequency) ** 2 - 1) / (other - self.temp)
        log(f"fit_dco_temp: coarse {band} fine 128 {frequency / 1e9:.6f} GHz at {other:g} C, "
            f"{here / 1e9:.6f} GHz at {self.temp:g} C")
        fit = DcoFit(**{**fit.__dict__, "tempco": tempco, "target_bands": (bands[high], bands[low])})
        log(f"fit_dco: law 1/f^2 = {fit.law[0]:.6e} + {fit.law[1]:.6e}*coarse + {fit.law[2]:.6e}*capacitance, "
            f"worst error {fit.law_error * 1e6:.0f} ppm")
        log(f"fit_dco: fine bit weights in band {fit.weight_band}: "
            + " ".join(f"{weight:.2f}" for weight in fit.bit_weights) + " steps, bit 0 first")
        log(f"fit_dco: table bands {' '.join(str(band) for band in fit.table)}, worst error with the weights "
            f"{fit.error * 1e6:.0f} ppm, capacitance {fit.tempco * 1e6:.2f} ppm per K")
        return fit

    # Release
    def release(self, coarse, fine, ratio=31):
        """Delays of one restart of the transistor divider at the given codes."""
        name = "fit_release"
        text = self.deck(name, {"coarse": coarse, "fine": fine})
        ports = subckt_ports(self.netlists, "divider")
        if not any(port.lower().startswith("ring") for port in ports):
            text = re.sub(r" ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ib_psc", " ib_psc", text)
            text = re.sub(r"^XCr\d .*\n", "", text, flags=re.M)
        self.simulate(name, text)
        path = self.run_dir / "fit_release_wave.txt"
        try:
            lines = path.read_text().split("\n")
            names = lines[0].split()
            table = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
        except (OSError, ValueError, IndexError) as error:
            raise FitError(f"cannot read {path}: {error}") from error
        keys = {"v(dco_p)": "dco_p", "v(dco_n)": "dco_n", "v(ref)": "ref", "v(arm)": "arm", "v(div)": "div",
                "v(xdivider.rst)": "rst", "v(xdivider.psc_p)": "psc_p", "v(xdivider.psc_n)": "psc_n"}
        if names[0] != "time" or sorted(names[1:]) != sorted(keys) or table.shape[1] != len(names):
            raise FitError(f"{path} holds {' '.join(names)}")
        waves = {keys[key]: table[:, column] for column, key in enumerate(names) if key in keys}
        fit = release_result(table[:, 0], waves, self.vdd, ratio)
        log(f"{name}: coarse {coarse} fine {fine}, the prescaler follows {fit.counted} tank edges, reset falls "
            f"{fit.reset_delay * 1e12:.1f} ps after REF, release delay {fit.release_delay * 1e12:.1f} ps "
            f"(within {fit.uncertainty * 1e12:.1f} ps over {fit.restarts} restarts), DIV delay {fit.div_delay * 1e12:.1f} ps, "
            f"landing {fit.landing * 1e12:.1f} ps, DCO period {fit.period * 1e12:.2f} ps")
        return fit


def source_commit(root=ROOT):
    """The commit that the fit ran on, and whether the circuits or fit decks differed from it."""
    def git(*args):
        result = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True, check=False)
        if result.returncode:
            raise FitError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short=12", "HEAD")
    changed = git("status", "--porcelain", "--", "circuits", "benches", "hatlo/fit.py")
    return f"commit {commit}" + (" with uncommitted changes to circuits/, benches/ or hatlo/fit.py" if changed else "")


def fit_all(fits, temperature=True, tolerance=None, boundaries=None):
    """The TDC and dither fits in one thread, the DCO and release fits in the other.

    Two ngspice runs then share the time.
    """
    def front():
        dco = fits.dco(temperature=temperature)
        band = dco.target_bands[0]
        code = int(np.clip(round(dco.target_fine(band, max(DCO_TARGETS))), 0, 255))
        return dco, fits.release(band, code)

    def back():
        tdc = fits.tdc(tolerance=tolerance, boundaries=boundaries)
        dither = fits.dither()
        log(f"fit_dither: span {dither.span(tdc.step):.3f} TDC steps of {tdc.step * 1e12:.2f} ps, code "
            f"{TDC_DITHER_CODE} {dither.relative[TDC_DITHER_CODE] * 1e12:+.2f} ps from the mean")
        return tdc, dither

    with ThreadPoolExecutor(max_workers=2) as pool:
        back_job = pool.submit(back)
        front_job = pool.submit(front)
        tdc, dither = back_job.result()
        dco, release = front_job.result()
    return tdc, dco, release, dither


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the blocks at a corner and write the model's parameters")
    parser.add_argument("--corner", default=os.environ.get("CORNER", "tt"))
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--run-dir", default=None)
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir or ROOT / "build" / "fit" / args.corner)
    try:
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.spice"
        header.write_text(corner_header(args.corner))
        netlists = [path for path in sorted((ROOT / "build" / "netlist").glob("*.spice")) if path.stem != "pll"]
        fits = Fits(header, netlists, run_dir)
        log(f"fit at {args.corner}, {fits.vdd} V, {fits.temp:g} C, in {run_dir}")
        tdc, dco, release, dither = fit_all(fits)
        write_params(args.out, tdc, dco, release,
                     {"comment": f"Made by make fit CORNER={args.corner} at {source_commit()}", "corner": args.corner,
                      "temp": fits.temp}, dither)
        tdc = tdc_at_dither_mean(tdc, dither)
    except (FitError, OSError) as error:
        log(f"fit: {error}")
        return 1
    figures = {"tdc_step_ps": tdc.step * 1e12, "tdc_middle_ps": tdc.middle * 1e12,
               "tdc_range_low_ps": tdc.low * 1e12, "tdc_range_high_ps": tdc.high * 1e12,
               "ckr_delay_ps": tdc.ckr_delay * 1e12, "refr_delay_ps": tdc.refr_delay * 1e12,
               "dco_law_a": dco.law[0], "dco_law_b": dco.law[1], "dco_law_c": dco.law[2],
               "dco_tempco_ppm_per_k": dco.tempco * 1e6, "fit_error_dco_ppm": dco.error * 1e6,
               "fit_error_law_ppm": dco.law_error * 1e6,
               "release_delay_ps": release.release_delay * 1e12, "fit_error_release_ps": release.uncertainty * 1e12,
               "div_delay_ps": release.div_delay * 1e12,
               "dither_span": dither.span(tdc.step), "dither_mean_ps": dither.mean * 1e12,
               "cpu_min": fits.cpu_minutes}
    for band, frequencies in dco.table.items():
        print(f"dco_f_{band}_ghz = " + " ".join(f"{frequency / 1e9:.6f}" for frequency in frequencies))
    print("dco_fine_weights = " + " ".join(f"{weight:.3f}" for weight in dco.bit_weights))
    print("dither_delays_ps = " + " ".join(f"{delay * 1e12:.3f}" for delay in dither.relative))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"fit: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
