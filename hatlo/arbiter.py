"""Arbiter resolve time and late changes"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hatlo.measure import MeasureError, edges, read_wrdata

# The deck runs four REF cycles a sweep point: a late preset, the test, an early
# preset and the test again, so that one of the two tests moves the output
# whichever way the arbiter decides.
CYCLES = 4
TEST_CYCLES = (1, 3)
# The late preset clears the output before the first test, the early preset sets it before the second.
PRESETS = (0, 1)
POINTS = 41
FIRST_OFFSET_PS = -2.0
STEP_PS = 0.1
RAIL_SHARE = 0.1
# A window opens this long before its REF edge, so that a DIV edge just ahead of REF is seen.
WINDOW_LEAD = 0.3e-9
LONGEST_STEP = 10.01e-12
NAMES = {"supply": "v(vdd)", "ref": "v(f0)", "fast": "v(f2)", "slow": "v(x2.sm)", "out": "v(t2)"}
FILE = re.compile(r"arbiter_(\d+)\.txt$")
# The deck leaves this mark when it ran with sweep 0, to measure the step alone.
STEP_ONLY = "arbiter_step_only.txt"


@dataclass(frozen=True)
class Window:
    """One test cycle of the stage under test.

    before is the output's level at the window's start, which the preset
    cycle set. later is the later of the stage's fast input rising and its first slow tap falling
    edge, settled the time after which the output stays within RAIL_SHARE of
    the rail it ends at, and crossings the output's crossings of half supply.
    """

    start: float
    stop: float
    before: int
    later: float
    settled: float
    crossings: int
    level: int

    @property
    def resolve(self):
        return max(self.settled - self.later, 0.0)

    @property
    def late_changes(self):
        return max(self.crossings - 1, 0)


def first_edge(time, value, threshold, rising, start, stop):
    found = [t for t in edges(time, value, threshold, rising) if start <= t < stop]
    if not found:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[0]


def settle_time(time, value, start, stop, supply):
    """The time after which value stays within RAIL_SHARE of the rail it ends at, and that rail."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    t, v = time[inside], value[inside]
    level = 1 if v[-1] > supply / 2 else 0
    band = (v >= (1 - RAIL_SHARE) * supply) if level else (v <= RAIL_SHARE * supply)
    if not band[-1]:
        raise MeasureError(f"the output ends at {v[-1]:.3f} V at {t[-1] * 1e9:.3f} ns, not within "
                           f"{100 * RAIL_SHARE:.0f}% of a rail")
    outside = np.nonzero(~band)[0]
    if outside.size == 0:
        return t[0], level
    last = outside[-1]
    edge = (1 - RAIL_SHARE) * supply if level else RAIL_SHARE * supply
    v0, v1 = v[last], v[last + 1]
    return t[last] + (edge - v0) * (t[last + 1] - t[last]) / (v1 - v0), level


def windows(data):
    """The two test windows of one run."""
    for key, name in NAMES.items():
        if name not in data:
            raise MeasureError(f"the record holds no {name}")
    time = data["time"]
    if np.max(np.diff(time)) > LONGEST_STEP:
        raise MeasureError(f"the record's longest time step is {np.max(np.diff(time)) * 1e12:.2f} ps, over 10 ps")
    supply = float(np.median(data[NAMES["supply"]]))
    if not supply > 0:
        raise MeasureError("the supply is not positive")
    starts = edges(time, data[NAMES["ref"]], supply / 2)
    if len(starts) != CYCLES:
        raise MeasureError(f"the record holds {len(starts)} REF edges, not {CYCLES}")
    bounds = [edge - WINDOW_LEAD for edge in starts] + [time[-1]]
    found = []
    for cycle in TEST_CYCLES:
        start, stop = bounds[cycle], bounds[cycle + 1]
        fast = first_edge(time, data[NAMES["fast"]], supply / 2, True, start, stop)
        slow = first_edge(time, data[NAMES["slow"]], supply / 2, False, start, stop)
        settled, level = settle_time(time, data[NAMES["out"]], start, stop, supply)
        inside = (time >= start) & (time <= stop)
        crossings = len(edges(time[inside], data[NAMES["out"]][inside], supply / 2, True)) + \
            len(edges(time[inside], data[NAMES["out"]][inside], supply / 2, False))
        before = int(data[NAMES["out"]][np.searchsorted(time, start)] > supply / 2)
        found.append(Window(start, stop, before, max(fast, slow), settled, crossings, level))
    for window, preset, name in zip(found, PRESETS, ("late", "early")):
        if window.before != preset:
            raise MeasureError(f"the {name} preset left the output at {window.before}, not {preset}")
    return found


def check_decisions(results):
    """The stage must set at the earliest DIV of the sweep and clear at the latest, in both tests."""
    for (offset, found), wanted in ((results[0], 1), (results[-1], 0)):
        levels = [window.level for window in found]
        if levels != [wanted] * len(found):
            raise MeasureError(f"at {offset:+.1f} ps from the balance the tests end at {levels}, not {wanted} in "
                               f"each: the output does not follow DIV")


def sweep_files(folder):
    files = {}
    for path in Path(folder).glob("arbiter_*.txt"):
        match = FILE.search(path.name)
        if match:
            files[int(match.group(1))] = path
    missing = [index for index in range(POINTS) if index not in files]
    if missing:
        raise MeasureError(f"{folder} lacks the sweep points {missing}")
    return [files[index] for index in range(POINTS)]


def analyse(folder):
    results = []
    for index, path in enumerate(sweep_files(folder)):
        try:
            results.append((FIRST_OFFSET_PS + STEP_PS * index, windows(read_wrdata(path))))
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from error
    check_decisions(results)
    return results


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", "."))
    if (folder / STEP_ONLY).is_file() and not any(folder.glob("arbiter_*[0-9].txt")):
        print("arbiter: the run measured the step alone, with no sweep")
        return 0
    try:
        results = analyse(folder)
    except MeasureError as error:
        print(f"arbiter: {error}", file=sys.stderr)
        return 1
    for offset, found in results:
        words = ", ".join(f"{'late' if number == 0 else 'early'} preset: {window.level}, "
                          f"{window.resolve * 1e12:.1f} ps, {window.crossings} crossings"
                          for number, window in enumerate(found))
        print(f"arbiter: {offset:+.1f} ps from the balance, after the {words}")
    worst = max((window for _, found in results for window in found), key=lambda window: window.resolve)
    late = sum(window.late_changes for _, found in results for window in found)
    print(f"arbiter_resolve_ps = {worst.resolve * 1e12:.1f}")
    print(f"arbiter_late_changes = {late}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
