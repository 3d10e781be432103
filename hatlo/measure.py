"""Waveform measurements"""

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file into a dict of arrays keyed by vector name.

    Both layouts are accepted: one shared time column (wr_singlescale) or a
    time column before each vector. Names come from the wr_vecnames header,
    otherwise the vectors are called v1, v2 and so on.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = None
    try:
        float(lines[0][0])
    except ValueError:
        names = lines[0]
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds fewer than two points")

    width = len(lines[0])
    if any(len(row) != width for row in lines):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    # Split into time and vectors
    if names is not None and len(names) == width:
        if names[0] != "time":
            raise MeasureError(f"{path} does not start with a time column")
        pairs = width % 2 == 0 and all(names[column] == "time" for column in range(0, width, 2))
        if not pairs:
            # Writing all vectors repeats the scale as a vector of its own
            data = {}
            for column, name in enumerate(names):
                if name == "time" and column and not np.array_equal(table[:, column], table[:, 0]):
                    raise MeasureError(f"{path} has a second time column that differs from the first")
                data.setdefault(name, table[:, column])
        else:
            data = {"time": table[:, 0]}
            for column in range(1, width, 2):
                data[names[column]] = table[:, column]
    else:
        if width % 2:
            raise MeasureError(f"{path} has an odd number of columns and no header")
        data = {"time": table[:, 0]}
        for column in range(1, width, 2):
            data[f"v{(column + 1) // 2}"] = table[:, column]

    time = data["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has time points that do not increase")
    return data


def _check_signal(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasureError("a signal needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("signal holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time points must increase")
    return time, value


def edges(time, value, threshold, rising=True):
    """Times at which value crosses threshold, linearly interpolated."""
    time, value = _check_signal(time, value)
    above = value >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def periods(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise MeasureError("a period needs at least two edges")
    return np.diff(edge_times)


def duty_cycle(time, value, threshold):
    """Mean high time over mean period, from the first to the last rising edge."""
    rise = edges(time, value, threshold, rising=True)
    fall = edges(time, value, threshold, rising=False)
    if rise.size < 2:
        raise MeasureError("duty cycle needs at least two rising edges")
    high = 0.0
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError("duty cycle needs one falling edge in each period")
        high += inside[0] - start
    return high / (rise[-1] - rise[0])


def phase_errors(ref_edges, div_edges):
    """DIV edge time less the nearest REF edge, one value per DIV edge.

    A positive value means DIV is late. DIV edges farther than half a REF
    period from every REF edge are an error, since they pair with nothing.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("phase needs at least two REF edges")
    if div_edges.size < 1:
        raise MeasureError("phase needs at least one DIV edge")
    half = 0.5 * float(np.median(np.diff(ref_edges)))
    nearest = np.searchsorted(ref_edges, div_edges)
    below = np.clip(nearest - 1, 0, ref_edges.size - 1)
    above = np.clip(nearest, 0, ref_edges.size - 1)
    early = div_edges - ref_edges[below]
    late = div_edges - ref_edges[above]
    error = np.where(np.abs(early) <= np.abs(late), early, late)
    if np.any(np.abs(error) > half):
        raise MeasureError("a DIV edge lies more than half a REF period from every REF edge")
    return error


def settled_distance(phase, middle, cycles):
    """Largest distance of the last cycles phase values from the middle-code point.

    A loop that drifts, sits off its point or never corrects fails here,
    since no spread around the window's own mean enters.
    """
    phase = np.asarray(phase, dtype=float)
    if cycles < 1 or phase.ndim != 1 or phase.size < cycles:
        raise MeasureError(f"settling needs {cycles} phase values, got {phase.size}")
    if not (np.all(np.isfinite(phase)) and math.isfinite(middle)):
        raise MeasureError("phase or middle-code point is not finite")
    return float(np.max(np.abs(phase[-cycles:] - middle)))


def line_residual(values):
    """Largest distance of evenly spaced values from their least-squares line.

    A DIV phase that drifts steadily lies on a line. One quantised to the
    time step leaves a staircase whose residual reaches half a step.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError("a line residual needs at least three values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold a number that is not finite")
    index = np.arange(values.size)
    slope, offset = np.polyfit(index, values, 1)
    return float(np.max(np.abs(values - (offset + slope * index))))


@dataclass(frozen=True)
class Correction:
    """The first code correction, measured at the pins.

    error is the DIV phase against the middle-code point at the last DIV edge
    before the change, positive when DIV is late. drift_before and drift_after
    are the DIV phase moves per cycle over the whole DIV periods before and
    after the change (drift_before is nan when the change comes in the first
    DIV period). dco_move is the move of the DCO's own edges over ratio DCO
    periods from the start of that period after the change, expected the move
    that the codes give there through the DCO fit, and pull the part of it
    that the change adds.
    """

    change_time: float
    error: float
    drift_before: float
    drift_after: float
    dco_move: float
    expected: float
    pull: float
    ok: bool


def cycles_end(start, cycles, change_times, frequencies):
    """Time at which a clock whose frequency steps at change_times has run the given cycles from start."""
    bounds = np.concatenate((change_times, [np.inf]))
    segment = int(np.searchsorted(change_times, start, side="right"))
    time, count = start, 0.0
    while True:
        reach = (bounds[segment] - time) * frequencies[segment]
        if count + reach >= cycles:
            return time + (cycles - count) / frequencies[segment]
        count += reach
        time = bounds[segment]
        segment += 1


def first_correction(div_edges, phase, dco_edges, middle, change_times, frequencies, ratio, ref_period,
                     tolerance=0.4):
    """Check that the first code change pulls the phase toward the middle at its rate.

    change_times are the instants at which the DCO codes change, and
    frequencies holds the DCO frequency before the first change and after
    each change, one more value than change_times. The period after the
    change starts at the first DIV edge after it, and a later change counts
    for its share. The check passes when the DIV phase error and its move
    after the change have opposite signs, the change of frequency opposes
    the error, and the DCO's own move lies within tolerance of the one the
    codes give. The rate comes from the DCO edges rather than from DIV, since
    the divider's delay settles over its first periods after a restart.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    phase = np.asarray(phase, dtype=float)
    dco_edges = np.asarray(dco_edges, dtype=float)
    change_times = np.asarray(change_times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if div_edges.ndim != 1 or div_edges.shape != phase.shape or dco_edges.ndim != 1:
        raise MeasureError("DIV edges and phases must be 1-D arrays of equal length")
    if change_times.ndim != 1 or frequencies.shape != (change_times.size + 1,):
        raise MeasureError("frequencies need one value more than change times")
    if change_times.size == 0:
        raise MeasureError("the codes never change")
    values = np.concatenate((div_edges, phase, dco_edges, change_times, frequencies, [middle, ratio, ref_period]))
    if not np.all(np.isfinite(values)) or np.any(frequencies <= 0) or ratio <= 0 or ref_period <= 0:
        raise MeasureError("correction input holds a value that is not finite or positive")
    if np.any(np.diff(div_edges) <= 0) or np.any(np.diff(change_times) <= 0) or np.any(np.diff(dco_edges) <= 0):
        raise MeasureError("DIV edges, DCO edges and change times must increase")

    # Periods around the first change
    first = change_times[0]
    last_before = int(np.searchsorted(div_edges, first)) - 1
    if last_before < 0 or last_before + 2 >= div_edges.size:
        raise MeasureError("the first code change needs a DIV edge before it and a whole DIV period after it")
    drift_before = phase[last_before] - phase[last_before - 1] if last_before >= 1 else math.nan
    drift_after = phase[last_before + 2] - phase[last_before + 1]

    # DCO move over the period after the change
    start_index = int(np.searchsorted(dco_edges, div_edges[last_before + 1])) - 1
    if start_index < 0 or start_index + int(ratio) >= dco_edges.size:
        raise MeasureError("the DCO edges do not cover the period after the change")
    start = dco_edges[start_index]
    dco_move = dco_edges[start_index + int(ratio)] - start - ref_period

    # Move that the codes give
    expected = cycles_end(start, ratio, change_times, frequencies) - start - ref_period
    pull = expected - (ratio / frequencies[0] - ref_period)
    if abs(pull) <= 1e-9 * ref_period:
        raise MeasureError("the code change leaves the DCO frequency unchanged")
    error = phase[last_before] - middle
    ok = bool(error * pull < 0 and error * drift_after < 0 and abs(dco_move / expected - 1) <= tolerance)
    return Correction(first, float(error), float(drift_before), float(drift_after), float(dco_move),
                      float(expected), float(pull), ok)


def trajectory_difference(measured, model, step):
    """Largest difference of two phase trajectories over the same cycles, as a share of the step."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or measured.size < 2:
        raise MeasureError("trajectories must be 1-D arrays of equal length, at least two cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model)) and math.isfinite(step)):
        raise MeasureError("a trajectory or the step is not finite")
    if step == 0:
        raise MeasureError("the step is zero")
    return float(np.max(np.abs(measured - model)) / abs(step))


def dco_counts(dco_edges, div_edges):
    """DCO periods in each interval between consecutive DIV edges.

    Each interval is divided by the mean DCO period inside it and rounded.
    Counting the edges inside would be off by one whenever the DIV delay
    after its DCO edge changes across a whole DCO period between two DIV
    edges, as it can in the first period after a restart.
    """
    dco_edges = np.asarray(dco_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2:
        raise MeasureError("counting needs at least two DIV edges")
    if dco_edges.size == 0 or dco_edges[0] > div_edges[0] or dco_edges[-1] < div_edges[-1]:
        raise MeasureError("DCO edges do not cover the DIV edges")
    counts = []
    for start, stop in zip(div_edges[:-1], div_edges[1:]):
        inside = dco_edges[(dco_edges > start) & (dco_edges <= stop)]
        if inside.size < 2:
            raise MeasureError("a DIV interval holds fewer than two DCO edges")
        period = (inside[-1] - inside[0]) / (inside.size - 1)
        counts.append(int(round((stop - start) / period)))
    return np.array(counts)


def miscounts(dco_edges, div_edges, ratio):
    counts = dco_counts(dco_edges, div_edges)
    return int(np.count_nonzero(counts != ratio))


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current from start to stop, trapezoidal.

    Current is the one flowing out of the supply into the circuit.
    """
    time, voltage = _check_signal(time, voltage)
    time, current = _check_signal(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window lies outside the signal")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    power = np.interp(grid, time, voltage * current)
    energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))
    return energy / (stop - start)


def reference_spur_dbc(dco_edges, reference_hz):
    """Reference spur of a clock from its edge times, in dBc.

    The edges are compared with an ideal clock at their own mean frequency.
    The phase deviation's component at the reference frequency gives the
    modulation index beta, and the spur is 20 log10(beta / 2). The window
    is cut to a whole number of reference periods to avoid leakage.
    """
    dco_edges = np.asarray(dco_edges, dtype=float)
    if dco_edges.size < 8 or not np.all(np.isfinite(dco_edges)):
        raise MeasureError("spur needs at least 8 finite DCO edges")
    if np.any(np.diff(dco_edges) <= 0):
        raise MeasureError("DCO edges must increase")
    span = dco_edges[-1] - dco_edges[0]
    reference_periods = math.floor(span * reference_hz + 1e-9)
    if reference_periods < 1:
        raise MeasureError("spur needs at least one reference period of DCO edges")

    # Cut to whole reference periods
    mean_period = span / (dco_edges.size - 1)
    keep = int(round(reference_periods / reference_hz / mean_period)) + 1
    keep = min(keep, dco_edges.size)
    window = dco_edges[:keep]

    # Phase against an ideal clock
    index = np.arange(window.size)
    slope, offset = np.polyfit(index, window, 1)
    deviation = 2.0 * math.pi * (window - (offset + slope * index)) / slope

    # Component at the reference frequency
    count = window.size - 1
    ideal = offset + slope * index
    rotation = np.exp(-2j * math.pi * reference_hz * ideal[:count])
    beta = 2.0 * abs(np.sum(deviation[:count] * rotation)) / count
    if beta <= 0:
        return -300.0
    return 20.0 * math.log10(beta / 2.0)


def restart_landing(ref_edges, div_edges, arm_fall, ref_period):
    """First DIV edge after a restart, against the releasing REF edge.

    The REF edge after arm falls releases the divider. The landing is the
    time from that edge to the first DIV edge, taken modulo the REF period
    into the half-open range from -T/2 to T/2, so it reads as the phase of
    DIV against REF had REF kept its period. A divider of transistors gives
    its first DIV about one REF period after the release, a stand-in can give
    it in the same period. Returns the releasing REF edge, the first DIV edge
    and the landing.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if not ref_period > 0:
        raise MeasureError("REF period must be positive")
    after = ref_edges[ref_edges > arm_fall]
    if after.size == 0:
        raise MeasureError("no REF edge follows the fall of arm")
    release = float(after[0])
    later = div_edges[div_edges > release]
    if later.size == 0:
        raise MeasureError("no DIV edge follows the releasing REF edge")
    first = float(later[0])
    landing = (first - release + 0.5 * ref_period) % ref_period - 0.5 * ref_period
    return release, first, landing
