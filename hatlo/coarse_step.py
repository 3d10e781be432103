"""Coarse step phase hit"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hatlo.measure import MeasureError, edges, read_wrdata

REFERENCE_HZ = 125e6
TARGETS = ((31, 31 * REFERENCE_HZ), (30, 30 * REFERENCE_HZ))
CARRY = (15, 16)
WINDOW = 30e-9

# The six changes are made at the band search's fine code. The trade leaves
# the fine code at which LOCKED trades up, in the band of N = 31, and moves
# the fine code by a trade inside the logic's bounds.
SEARCH_FINE = 64
TRADE_FROM = 224
TRADE_LEAST = 64
TRADE_MOST = 250

# The deck runs at least two 3 ns stretches after each window. A stretch
# whose halves differ by more than SETTLED_PPM is still settling.
STRETCH = 5.5e-9
SETTLED_PPM = 20.0
LONGEST_STEP = 5.01e-12
SEGMENT_LEAST = 1e-9


@dataclass(frozen=True)
class Segment:
    code: int
    fine: int
    start: float
    stop: float


@dataclass(frozen=True)
class Change:
    before: int
    after: int
    instant: float
    fine_before: int = SEARCH_FINE
    fine_after: int = SEARCH_FINE


@dataclass(frozen=True)
class Stretch:
    frequency: float
    origin: float
    drift_ppm: float


@dataclass(frozen=True)
class Hit:
    """Phase error of one coarse change against an ideal step.

    A positive error means the DCO's edges come late against a DCO that
    jumps at the change instant from the settled old frequency to the
    settled new one. worst is the error of largest magnitude over the
    window, with its sign, and amplitude the lowest cycle amplitude in the
    window as a share of the settled amplitude after it.
    """

    change: Change
    old: Stretch
    new: Stretch
    worst: float
    amplitude: float


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a worst needs at least one finite value")
    return float(values[int(np.argmax(np.abs(values)))])


def code_segments(time, code, fine):
    """Steady runs of the coarse and fine codes and the changes between them.

    Each code is the analog sum of its pins in code units. A run of points
    where both lie within 0.1 of one integer pair for at least SEGMENT_LEAST
    is a segment. The change instant is where the coarse code crosses the
    midpoint between two segments, or the fine code where the coarse code
    stays.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code, dtype=float)
    fine = np.asarray(fine, dtype=float)
    nearest = np.round(code)
    nearest_fine = np.round(fine)
    steady = (np.abs(code - nearest) < 0.1) & (np.abs(fine - nearest_fine) < 0.1)
    segments = []
    start = None
    for index in range(time.size + 1):
        inside = index < time.size and steady[index] and (
            start is None or (nearest[index] == nearest[start] and nearest_fine[index] == nearest_fine[start]))
        if inside and start is None:
            start = index
        if not inside and start is not None:
            if time[index - 1] - time[start] >= SEGMENT_LEAST:
                segments.append((int(nearest[start]), int(nearest_fine[start]), start, index - 1))
            start = index if index < time.size and steady[index] else None
    if not segments:
        raise MeasureError("the codes never settle")
    if segments[0][2] != 0:
        raise MeasureError("the codes do not start settled")
    for value, fine_value, _, _ in segments:
        if not 0 <= value <= 31:
            raise MeasureError(f"coarse code {value} lies outside 0 to 31")
        if not 0 <= fine_value <= 255:
            raise MeasureError(f"fine code {fine_value} lies outside 0 to 255")

    changes = []
    for (before, fine_before, _, last), (after, fine_after, first, _) in zip(segments[:-1], segments[1:]):
        if (before, fine_before) == (after, fine_after):
            raise MeasureError(f"the codes leave {before} and fine {fine_before} and return without a change")
        span = slice(last, first + 1)
        if before != after:
            crossing = edges(time[span], code[span], 0.5 * (before + after), rising=after > before)
        else:
            crossing = edges(time[span], fine[span], 0.5 * (fine_before + fine_after), rising=fine_after > fine_before)
        if crossing.size != 1:
            raise MeasureError(f"the change from {before} fine {fine_before} to {after} fine {fine_after} "
                               f"crosses its midpoint {crossing.size} times")
        changes.append(Change(before, after, float(crossing[0]), fine_before, fine_after))
    settled = [Segment(value, fine_value, float(time[first]), float(time[last]))
               for value, fine_value, first, last in segments]
    return settled, changes


def stretch_frequency(crossings, start, stop):
    """Frequency of the crossings inside a stretch, by a least-squares line.

    origin is the time of cycle zero of that line, so the cycle count at a
    time t is (t - origin) times the frequency. drift_ppm is the frequency
    of the second half against the first.
    """
    inside = crossings[(crossings >= start) & (crossings < stop)]
    if inside.size < 8:
        raise MeasureError(f"{inside.size} tank periods in the stretch from {start * 1e9:.2f} ns")
    count = np.arange(inside.size)
    period, origin = np.polyfit(count, inside, 1)
    half = inside.size // 2
    first = np.polyfit(count[:half + 1], inside[:half + 1], 1)[0]
    second = np.polyfit(count[half:], inside[half:], 1)[0]
    return Stretch(1.0 / period, float(origin), 1e6 * (first / second - 1.0))


def cycle_amplitudes(time, tank, crossings):
    """Peak of the tank voltage between consecutive crossings, one value a cycle."""
    index = np.searchsorted(time, crossings)
    return np.array([np.max(np.abs(tank[low:high])) for low, high in zip(index[:-1], index[1:])])


def step_errors(crossings, change, old, new):
    """Edge time less the ideal step's edge time for each edge in the window.

    The ideal DCO keeps the old line up to the change instant and runs at
    the new frequency from there. Its cycle count at the instant is taken
    from the old line, so an edge's cycle number comes from the count of
    edges since the old stretch.
    """
    phase = (change.instant - old.origin) * old.frequency
    anchor = int(np.searchsorted(crossings, old.origin - 0.5 / old.frequency))
    window = (crossings > change.instant) & (crossings <= change.instant + WINDOW)
    number = np.nonzero(window)[0] - anchor
    ideal = change.instant + (number - phase) / new.frequency
    return crossings[window] - ideal


def measure_change(time, tank, crossings, change, previous, following):
    """Hit of one change, from the settled stretch before it and the last stretch before the next change."""
    old_start = change.instant - STRETCH
    if old_start < previous + WINDOW:
        raise MeasureError(f"the change from {change.before} to {change.after} at {change.instant * 1e9:.2f} ns "
                           f"comes less than {(WINDOW + STRETCH) * 1e9:.1f} ns after the one before it")
    new_start = following - STRETCH
    if new_start < change.instant + WINDOW:
        raise MeasureError(f"the change from {change.before} to {change.after} at {change.instant * 1e9:.2f} ns "
                           f"has no settled stretch after its window")
    old = stretch_frequency(crossings, old_start, change.instant)
    new = stretch_frequency(crossings, new_start, following)
    for name, stretch in (("before", old), ("after", new)):
        if abs(stretch.drift_ppm) > SETTLED_PPM:
            raise MeasureError(f"the tank drifts {stretch.drift_ppm:.1f} ppm over the stretch {name} the change "
                               f"from {change.before} to {change.after}, so it has not settled")

    # check that no cycle is lost or gained
    span = (crossings > change.instant - 1.0 / old.frequency) & (crossings <= following)
    steps = np.diff(crossings[span]) * new.frequency
    if steps.size == 0 or np.any(steps < 0.5) or np.any(steps > 2.0):
        raise MeasureError(f"the tank loses or gains a cycle in the change from {change.before} to {change.after}")
    errors = step_errors(crossings, change, old, new)

    # compare the amplitude dip with the settled amplitude
    amplitude = cycle_amplitudes(time, tank, crossings)
    middle = 0.5 * (crossings[:-1] + crossings[1:])
    dip = amplitude[(middle > change.instant) & (middle <= change.instant + WINDOW)]
    settled = amplitude[(middle > new_start) & (middle <= following)]
    return Hit(change, old, new, signed_worst(errors), float(np.min(dip) / np.mean(settled)))


def landing_bands(settled, targets=TARGETS):
    """Band that the search lands in for each target: the highest code whose settled frequency lies above it.

    Both that code and the next must have been measured, and the measured
    frequencies must fall as the code rises.
    """
    codes = sorted(settled)
    frequencies = [settled[code] for code in codes]
    if any(later >= earlier for earlier, later in zip(frequencies[:-1], frequencies[1:])):
        raise MeasureError("the settled frequencies do not fall as the coarse code rises")
    bands = {}
    for ratio, target in targets:
        above = [code for code in codes if settled[code] > target]
        if not above:
            raise MeasureError(f"no measured band lies above {target / 1e9:.4f} GHz")
        band = max(above)
        if band + 1 not in settled:
            raise MeasureError(f"band {band + 1} was not measured, so the band for N = {ratio} is not known")
        bands[ratio] = band
    return bands


def planned_changes(bands):
    """The six changes, each with its label."""
    plan = []
    for ratio, _ in TARGETS:
        band = bands[ratio]
        plan.append((f"N = {ratio} up", band, band + 1))
        plan.append((f"N = {ratio} down", band, band - 1))
    plan.append(("carry up", CARRY[0], CARRY[1]))
    plan.append(("carry down", CARRY[1], CARRY[0]))
    for label, before, after in plan:
        if not (0 <= before <= 31 and 0 <= after <= 31):
            raise MeasureError(f"{label} from {before} to {after} leaves the coarse range")
    return plan


def find_trade(hits, bands):
    """The trade: one coarse step up from the band of N = 31 at TRADE_FROM, with the fine code down by the trade."""
    trades = [hit for hit in hits if hit.change.fine_before != hit.change.fine_after]
    trades = [hit for hit in trades if hit.change.after == hit.change.before + 1
              and hit.change.fine_before == TRADE_FROM
              and TRADE_LEAST <= hit.change.fine_before - hit.change.fine_after <= TRADE_MOST]
    if not trades:
        raise MeasureError(f"the record holds no trade from fine {TRADE_FROM} with a coarse step up")
    trade = trades[0]
    if trade.change.before != bands[31]:
        raise MeasureError(f"the trade leaves band {trade.change.before}, not band {bands[31]} where N = 31 lands")
    return trade


def analyse(data):
    """Hits of the six changes and of the trade from a record of time, tank and both codes."""
    for name in ("time", "tank", "code", "fine_code"):
        if name not in data:
            raise MeasureError(f"the record holds no {name}")
    time, tank, code, fine = data["time"], data["tank"], data["code"], data["fine_code"]
    if np.max(np.diff(time)) > LONGEST_STEP:
        raise MeasureError(f"the record's longest time step is {np.max(np.diff(time)) * 1e12:.2f} ps, over 5 ps")
    crossings = edges(time, tank, 0.0)
    segments, changes = code_segments(time, code, fine)
    if not changes:
        raise MeasureError("the coarse code never changes")

    # measure every change
    instants = [segment.start for segment in segments[:1]] + [change.instant for change in changes] + [time[-1]]
    hits = [measure_change(time, tank, crossings, change, instants[index], instants[index + 2])
            for index, change in enumerate(changes)]

    # take each code's settled frequency at the search's fine code from its last visit
    settled = {}
    searched = [hit for hit in hits if hit.change.fine_before == SEARCH_FINE and hit.change.fine_after == SEARCH_FINE]
    for hit in searched:
        settled[hit.change.before] = hit.old.frequency
        settled[hit.change.after] = hit.new.frequency
    bands = landing_bands(settled)

    chosen = []
    for label, before, after in planned_changes(bands):
        match = [hit for hit in searched if hit.change.before == before and hit.change.after == after]
        if not match:
            raise MeasureError(f"the record holds no change from {before} to {after} at fine {SEARCH_FINE} ({label})")
        chosen.append((label, match[0]))
    return bands, settled, hits, chosen, find_trade(hits, bands)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / "coarse_step.txt"
    try:
        bands, settled, hits, chosen, trade = analyse(read_wrdata(path))
    except MeasureError as error:
        print(f"coarse_step: {error}", file=sys.stderr)
        return 1

    # report the record
    for code in sorted(settled):
        print(f"coarse_step: code {code:2d} settles at {settled[code] / 1e9:.6f} GHz")
    for ratio, target in TARGETS:
        band = bands[ratio]
        print(f"coarse_step: N = {ratio} lands in band {band} ({settled[band] / 1e9:.6f} GHz above "
              f"{target / 1e9:.4f}, band {band + 1} {1e6 * (settled[band + 1] / target - 1):.0f} ppm off it)")
    for hit in hits:
        change = hit.change
        print(f"coarse_step: {change.before:2d} fine {change.fine_before:3d} to {change.after:2d} fine "
              f"{change.fine_after:3d} at {change.instant * 1e9:7.2f} ns {hit.worst * 1e12:9.1f} ps, amplitude down to "
              f"{100 * hit.amplitude:.0f}%, stretches drift {hit.old.drift_ppm:.1f} and {hit.new.drift_ppm:.1f} ppm")
    for label, hit in chosen:
        print(f"coarse_step: {label:14s} {hit.change.before:2d} to {hit.change.after:2d} {hit.worst * 1e12:9.1f} ps")

    # report the trade, which no row holds
    change = trade.change
    print(f"coarse_step: trade {change.before} to {change.after} with fine {change.fine_before} to {change.fine_after} "
          f"({change.fine_before - change.fine_after} steps) moves the frequency "
          f"{1e6 * (trade.new.frequency / trade.old.frequency - 1):.0f} ppm, hit {trade.worst * 1e12:.1f} ps, "
          f"amplitude down to {100 * trade.amplitude:.0f}%")
    print(f"trade_step_ps = {trade.worst * 1e12:.1f}")
    worst = signed_worst([hit.worst for _, hit in chosen])
    print(f"coarse_step_ps = {worst * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
