"""Model bench"""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from hatlo import fit, model_run, ramp, wander, zdomain

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 125e6
REF_PERIOD = 8e-9
LOCK_LIMIT = 10e-12
HOLD_CYCLES = 32
SEEDS = range(1, 9)
RATIOS = (30, 31)

# Corners whose temperature ends the ramps reach, as the ramp rows name them
RAMP_CORNERS = ("ss", "ff")

# Fine codes 4 steps inside LOCKED's trade margin (32 steps from a rail), where
# each ramp starts on the side toward which the temperature drives the code
RAMP_LOW_FINE = 36
RAMP_HIGH_FINE = 219

# The harness's 3200 cycles of moving the lock there and 800 of settling
RAMP_MOVE_CYCLES = 4000
LOSS_NS = 2000.0
COLD_CYCLES = 1500
RELOCK_CYCLES = 2500
CAL_FAIL = model_run.STATES.index("CAL_FAIL")

# Band placements
# REF moves in 0.1% steps across +-0.8%, about five placements a coarse band.
# With ACQUIRE's old 8-word exit at ss, 0.2% steps found no CAL_FAIL and
# 0.1% steps found four.
PLACEMENTS = tuple(float(share) for share in np.linspace(-8e-3, 8e-3, 17))

# REF for a lock away from a trade
# The band search leaves the target about 70 to 220 fine steps into its band
# (fits at tt and ss), so a REF that puts the lock at fine 144.5 of the band
# keeps that band and sits over 70 steps from either trade.
QUIET_FINE = 144

# Sinusoidal phase modulation of REF
# 100 ps is about eight TDC steps, so the word's quantisation flattens the
# response less than at a few steps, while the phase stays inside the range.
# The modulation starts at once, and its transient read 0.05 dB high at
# 0.5 MHz (ss) over two periods after 1 us, so the window starts 3 us later
# and spans 8 us.
SWEEP_LOW = 0.3e6
SWEEP_HIGH = 10e6
SWEEP_POINTS = 8
MODULATION_PS = 100.0
MODULATION_SETTLE = 3e-6
MODULATION_SPAN = 8e-6
SWEEP_TRIES = 3

# Peak by a parabola through the points near the highest
# A single point scatters by about 0.02 dB, so the fit takes up to five.
PEAK_TOLERANCE_DB = 0.02
PEAK_ROUNDS = 8
PEAK_POINTS = 5
PEAK_SPAN = 1.5
PEAK_STEP = 1.06

# Locked wander, 32768 cycles (262 us) after the cold start
WANDER_CYCLES = 32768
WANDER_RATIO = 31


class MeasureError(ValueError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# Measurements
def series(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and {name} must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasureError(f"{name} needs at least two cycles")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("cycle times must be finite and rise")
    return time, values


def settling_time(time, phase, start, limit=LOCK_LIMIT, hold=HOLD_CYCLES):
    """Time from start to the first REF cycle after which the DIV phase stays within limit.

    phase is DIV's lateness less the middle-code point, one value a REF
    cycle, nan where the cycle had no DIV edge, which counts as outside. The
    result is inf when the phase is still outside at the last cycle or has
    stayed inside for fewer than hold cycles.
    """
    time, phase = series(time, phase, "phase")
    if not (math.isfinite(start) and time[0] <= start <= time[-1]):
        raise MeasureError(f"start {start} lies outside the trace")
    if not (limit > 0 and hold >= 1):
        raise MeasureError("limit and hold must be positive")
    after = time >= start
    inside = np.abs(np.nan_to_num(phase, nan=np.inf)) <= limit
    outside = np.nonzero(after & ~inside)[0]
    first = int(np.nonzero(after)[0][0]) if outside.size == 0 else int(outside[-1]) + 1
    if time.size - first < hold:
        return math.inf
    return float(time[first] - start)


def bounded(settle, time, start, what):
    """A settling time, or the trace's length after start when the phase never settled.

    The length is a lower bound that exceeds the limit whenever the runs are
    longer than the limit, so a loop that never settles fails its row.
    """
    if math.isfinite(settle):
        return settle
    log(f"{what}: the phase never stayed within {LOCK_LIMIT * 1e12:.0f} ps, so the figure is the run's "
        f"length after the start, {(time[-1] - start) * 1e6:.3f} us")
    return float(time[-1] - start)


def worst(results):
    """The largest of named results, as (name, value); inf counts as largest."""
    if not results:
        raise MeasureError("no results to pick the worst from")
    for name, value in results.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"result {name} is not a number")
    name = max(results, key=lambda key: results[key])
    return name, results[name]


def cold_start_time(trace, what):
    """A cold start's settling time from reset, and whether it ended in CAL_FAIL.

    A run that entered CAL_FAIL or never settled gives its bounded length.
    """
    start = trace.summary["reset_release_s"]
    failed = bool(np.any(trace.cal_fail != 0) or np.any(trace.state == CAL_FAIL))
    if failed:
        log(f"{what}: CAL_FAIL, states {trace.summary['state_path']}")
        settle = math.inf
    else:
        settle = settling_time(trace.time, trace.phase, start)
    return bounded(settle, trace.time, start, what), failed


def cold_starts(runs, placements=PLACEMENTS, ratios=RATIOS, seeds=SEEDS):
    """Cold starts at each N, band placement and DCO start phase.

    Returns the worst case's name, its time and the number of runs that
    ended in CAL_FAIL. runs(scenario, seed, tag, **plusargs) gives a trace,
    and runs.discard(scenario, tag) removes it. Only the traces of each
    placement's worst seed and of the runs in CAL_FAIL are kept.
    """
    results = {}
    failures = 0
    for ratio in ratios:
        for share in placements:
            placement = f"N = {ratio}, REF {share * 100:+.2f}%"
            times = {}
            for seed in seeds:
                tag = f"n{ratio}_ref{share * 100:+.2f}pct_seed{seed}"
                trace = runs("cold_start", seed, tag, n31=int(ratio == 31), cycles=COLD_CYCLES,
                             ref_hz=float(REF_HZ * (1 + share)))
                settle, failed = cold_start_time(trace, f"cold_start {placement}, seed {seed}")
                failures += failed
                times[seed] = (settle, failed, trace.summary, tag)
                results[f"{placement}, seed {seed}"] = settle
            slowest = max(times, key=lambda key: times[key][0])
            settle, _, summary, _ = times[slowest]
            for seed, (_, failed, _, tag) in times.items():
                if seed != slowest and not failed:
                    runs.discard("cold_start", tag)
            failed = sum(entry[1] for entry in times.values())
            log(f"cold_start {placement}: worst {settle * 1e6:.3f} us from reset (seed {slowest}), "
                f"{failed} of {len(times)} in CAL_FAIL, states {summary['state_path']}, "
                f"ends at coarse {summary['end_coarse']} fine {summary['end_fine']}")
    case, value = worst(results)
    log(f"cold_start: {failures} of {len(results)} runs ended in CAL_FAIL, worst {value * 1e6:.3f} us at {case}")
    return case, value, failures


def transfer_at(time, ref_phase, div_phase, frequency, start):
    """DIV phase over REF phase at the modulation frequency, a complex number.

    Both phases are taken from start over the largest whole number of
    modulation periods that the trace holds, with their means removed, and
    compared by their discrete Fourier components at the frequency.
    """
    time, ref_phase = series(time, ref_phase, "REF phase")
    _, div_phase = series(time, div_phase, "DIV phase")
    window = modulation_window(time, frequency, start)
    if not (np.all(np.isfinite(ref_phase[window])) and np.all(np.isfinite(div_phase[window]))):
        raise MeasureError("a cycle inside the window has no DIV or REF phase")
    rotation = np.exp(-2j * math.pi * frequency * time[window])
    reference = np.sum((ref_phase[window] - ref_phase[window].mean()) * rotation)
    feedback = np.sum((div_phase[window] - div_phase[window].mean()) * rotation)
    if abs(reference) <= 1e-6 * np.sum(np.abs(ref_phase[window])):
        raise MeasureError("REF carries no modulation at the frequency")
    return complex(feedback / reference)


def modulation_window(time, frequency, start):
    """Cycles from start over the largest whole number of modulation periods that the trace holds."""
    time = np.asarray(time, dtype=float)
    if not (frequency > 0 and math.isfinite(start)):
        raise MeasureError("the modulation frequency must be positive and the start finite")
    periods = math.floor((time[-1] - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("the trace holds no whole modulation period after the start")
    period = float(np.median(np.diff(time)))
    window = (time >= start) & (time < start + periods / frequency - 0.5 * period)
    if np.count_nonzero(window) < 8:
        raise MeasureError("the window holds fewer than eight cycles")
    return window


def window_fault(lock, lol, coarse, window):
    """Why a window cannot be measured, or None.

    LOCK must be set and LOL clear at the window's first and last cycle, and
    the coarse code must not change inside it.
    """
    lock, lol, coarse, window = (np.asarray(values) for values in (lock, lol, coarse, window))
    if not (lock.shape == lol.shape == coarse.shape == window.shape and lock.ndim == 1):
        raise MeasureError("LOCK, LOL, coarse and the window must hold one value a cycle")
    inside = np.nonzero(window)[0]
    if inside.size == 0:
        return "the window holds no cycle"
    first, last = int(inside[0]), int(inside[-1])
    for edge, index in (("first", first), ("last", last)):
        if lock[index] != 1:
            return f"LOCK is low at the window's {edge} cycle"
        if lol[index] != 0:
            return f"LOL is set at the window's {edge} cycle"
    codes = coarse[first:last + 1]
    if np.any(codes != codes[0]):
        return f"the coarse code moves from {codes[0]} to {codes[codes != codes[0]][0]} inside the window"
    return None


def minus_3db(frequencies, gains):
    """Frequency at which |H| first falls through 1/sqrt(2) above its peak.

    The crossing is interpolated in decibels against the logarithm of
    frequency between the two points that bracket it.
    """
    frequencies, gains = sweep(frequencies, gains)
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    level = 20 * np.log10(gains)
    peak = int(np.argmax(level))
    below = np.nonzero(level[peak:] < -20 * math.log10(math.sqrt(2)))[0]
    if below.size == 0:
        raise MeasureError("|H| never falls 3 dB below its low-frequency value within the sweep")
    index = peak + int(below[0])
    target = -20 * math.log10(math.sqrt(2))
    share = (target - level[index - 1]) / (level[index] - level[index - 1])
    return float(math.exp(math.log(frequencies[index - 1])
                          + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))))


def peaking_db(frequencies, gains):
    """Largest |H| of the sweep in dB, the closed loop passing 0 dB at low frequency."""
    _, gains = sweep(frequencies, gains)
    return float(20 * math.log10(gains.max()))


def sweep(frequencies, gains):
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 3:
        raise MeasureError("a sweep needs at least three frequencies with one gain each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise MeasureError("a sweep holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(gains <= 0):
        raise MeasureError("frequencies and gains must be positive")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasureError("a frequency appears twice in the sweep")
    return frequencies, gains


def refine(frequencies, gains):
    """Frequencies to add: two beside the peak and two inside the -3 dB bracket."""
    frequencies, gains = sweep(frequencies, gains)
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    peak = int(np.argmax(gains))
    extra = []
    if peak > 0:
        extra.append(math.sqrt(frequencies[peak - 1] * frequencies[peak]))
    if peak < frequencies.size - 1:
        extra.append(math.sqrt(frequencies[peak] * frequencies[peak + 1]))
    below = np.nonzero(gains[peak:] < 1 / math.sqrt(2))[0]
    if below.size:
        index = peak + int(below[0])
        low, high = frequencies[index - 1], frequencies[index]
        extra += [low * (high / low) ** (1 / 3), low * (high / low) ** (2 / 3)]
    known = list(frequencies)
    return [value for value in extra if all(abs(value / other - 1) > 1e-3 for other in known)]


def parabola_peak(frequencies, gains, points=PEAK_POINTS):
    """Peak of |H| as (frequency, dB), from a least-squares parabola in dB against
    log frequency through the highest point of the sweep and its nearest
    neighbours, points in all, within a factor PEAK_SPAN of it."""
    frequencies, gains = sweep(frequencies, gains)
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    level = 20 * np.log10(gains)
    top = int(np.argmax(level))
    if top in (0, frequencies.size - 1):
        raise MeasureError(f"the sweep's highest point, {frequencies[top] / 1e6:.3f} MHz, lies at its end, "
                           "so its peak is not bracketed")
    offset = np.log(frequencies / frequencies[top])
    nearest = [index for index in np.argsort(np.abs(offset), kind="stable")[:points]
               if abs(offset[index]) <= math.log(PEAK_SPAN)]
    if not (np.any(offset[nearest] < 0) and np.any(offset[nearest] > 0)):
        raise MeasureError(f"no point within a factor {PEAK_SPAN} on both sides of the highest, "
                           f"{frequencies[top] / 1e6:.3f} MHz")
    curve, slope, height = np.polyfit(offset[nearest], level[nearest], 2)
    if curve >= 0:
        return float(frequencies[top]), float(level[top])
    vertex = min(max(-slope / (2 * curve), offset[nearest].min()), offset[nearest].max())
    return float(frequencies[top] * math.exp(vertex)), float(height + slope * vertex + curve * vertex ** 2)


def peak_bracket(frequencies, gains):
    """A frequency that brackets the sweep's highest point within PEAK_SPAN, or None when it is bracketed.

    The point lies beyond the sweep's end when the highest point is its
    end, else halfway to the neighbour on a side that has no point close
    enough.
    """
    order = np.argsort(frequencies)
    ordered = np.asarray(frequencies, dtype=float)[order]
    top = int(np.argmax(np.asarray(gains, dtype=float)[order]))
    if top == 0:
        return ordered[0] / PEAK_SPAN ** 0.8
    if top == ordered.size - 1:
        return ordered[-1] * PEAK_SPAN ** 0.8
    for side in (top - 1, top + 1):
        if abs(math.log(ordered[side] / ordered[top])) > math.log(PEAK_SPAN):
            return math.sqrt(ordered[side] * ordered[top])
    return None


def refine_peak(frequencies, gains, measure, tolerance=PEAK_TOLERANCE_DB, rounds=PEAK_ROUNDS):
    """Peaking in dB, with points added until two successive estimates agree within tolerance.

    Each round adds a point at the parabola's vertex, or beside it in steps
    of PEAK_STEP when a measured point lies closer than that. A round first
    adds the point that peak_bracket asks for, if any. measure(frequency)
    gives |H|. Returns the estimate and the sweep with the added points.
    """
    frequencies, gains = (list(values) for values in sweep(frequencies, gains))
    previous = None
    for _ in range(rounds + 1):
        added = peak_bracket(frequencies, gains)
        if added is not None:
            log(f"peaking: the highest point is not bracketed within a factor {PEAK_SPAN}, so the sweep "
                f"adds {added / 1e6:.3f} MHz")
        else:
            at, estimate = parabola_peak(frequencies, gains)
            log(f"peaking: {estimate:.3f} dB at {at / 1e6:.3f} MHz from {len(frequencies)} points")
            if previous is not None and abs(estimate - previous) <= tolerance:
                return estimate, frequencies, gains
            previous = estimate
            candidates = [at * PEAK_STEP ** (sign * step) for step in range(4) for sign in (1, -1)]
            added = next((candidate for candidate in candidates
                          if all(abs(math.log(candidate / known)) >= 0.5 * math.log(PEAK_STEP)
                                 for known in frequencies)), None)
            if added is None:
                raise MeasureError(f"no frequency is left to measure near the peak at {at / 1e6:.3f} MHz")
        frequencies.append(float(added))
        gains.append(float(measure(added)))
    raise MeasureError(f"the peak's estimates did not agree within {tolerance} dB after {rounds} added points")


# The model's DCO table
def ramp_start_fine(table, plusargs):
    """The fine code at which a ramp starts: near the rail that its drift approaches.

    The capacitance grows by dco_tempco a kelvin, so with a positive
    coefficient a rising temperature lowers the frequency and the loop
    lowers the fine code.
    """
    try:
        tempco = float(table["dco_tempco"])
        rising = plusargs["ramp_to_c"] > plusargs["temp_c"]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"a ramp needs dco_tempco in the parameters and its two temperatures: {error}") from error
    if not (math.isfinite(tempco) and tempco != 0):
        raise MeasureError(f"dco_tempco {tempco} gives the ramp no direction")
    return RAMP_LOW_FINE if (tempco > 0) == rising else RAMP_HIGH_FINE


def dco_frequency(table, coarse, fine):
    """DCO frequency in Hz at the codes, from a parameter set as the model reads it at its own temperature."""
    if not (0 <= coarse <= 31 and 0 <= fine <= 255):
        raise MeasureError(f"codes coarse {coarse} and fine {fine} lie outside 0 to 31 and 0 to 255")
    try:
        weights = table["dco_fine_weights"]
        capacitance = fit.fine_capacitance(fine, weights)
        column = table.get(f"dco_f_{coarse}")
        if column is None:
            inverse = table["dco_law_a"] + table["dco_law_b"] * coarse + table["dco_law_c"] * capacitance
        else:
            knots = [fit.fine_capacitance(int(code), weights) for code in table["dco_table_fine"]]
            if len(knots) < 2 or len(column) != len(knots):
                raise MeasureError(f"band {coarse} of the table does not hold one frequency a fine knot")

            # interpolate 1/f^2 in the band, and extend its end segments
            for index in range(len(knots) - 1):
                if capacitance <= knots[index + 1] or index == len(knots) - 2:
                    low, high = 1 / column[index] ** 2, 1 / column[index + 1] ** 2
                    share = (capacitance - knots[index]) / (knots[index + 1] - knots[index])
                    inverse = low + share * (high - low)
                    break
    except (KeyError, TypeError) as error:
        raise MeasureError(f"the parameter set lacks the DCO's {error}") from error
    if not (math.isfinite(inverse) and inverse > 0):
        raise MeasureError(f"the table gives no frequency at coarse {coarse} fine {fine}")
    return 1 / math.sqrt(inverse)


def quiet_reference(table, band, ratio):
    """REF in Hz that puts the lock halfway between fine QUIET_FINE and the next code of the band.

    On a code's own frequency the loop would sit still even without its
    sigma-delta and dither, and so hide the limit cycle across a TDC bin.
    """
    return (dco_frequency(table, band, QUIET_FINE) + dco_frequency(table, band, QUIET_FINE + 1)) / (2 * ratio)


# Model runs
class Runs:
    """Runs of one model image on one parameter set, counted, with their traces in one folder."""

    def __init__(self, params, folder, image=None):
        self.params = Path(params)
        self.folder = Path(folder)
        self.image = image
        self.count = 0
        self.cycles = 0

    def __call__(self, scenario, seed, tag, **plusargs):
        trace = model_run.run(self.params, scenario, seed, self.trace(scenario, tag), image=self.image, **plusargs)
        self.count += 1
        self.cycles += int(trace.cycle.size)
        return trace

    def trace(self, scenario, tag):
        return self.folder / f"{scenario}_{tag}.txt"

    def discard(self, scenario, tag):
        """Remove a run's trace, keeping its log."""
        self.trace(scenario, tag).unlink(missing_ok=True)


def clean_gain(modulation_run, table, frequency, ratio=31):
    """|H| at the frequency from a window in lock with no trade.

    modulation_run(frequency, reference) gives a trace and the start of its
    window, None when the modulation never started. A run that is not clean
    runs again with REF from quiet_reference for the band that it was in,
    and the frequency fails after SWEEP_TRIES runs or when REF would not move.
    """
    tried = []
    reference = REF_HZ
    while True:
        trace, start = modulation_run(frequency, reference)
        tried.append(reference)
        if start is None:
            fault = "the loop never locked, so the modulation never started"
            band = int(trace.coarse[-1])
        else:
            window = modulation_window(trace.time, frequency, start)
            fault = window_fault(trace.lock, trace.lol, trace.coarse, window)
            band = int(trace.coarse[np.nonzero(window)[0][0]])
        if fault is None:
            break
        moved = quiet_reference(table, band, ratio)
        if len(tried) == SWEEP_TRIES or any(abs(moved / other - 1) < 1e-9 for other in tried):
            raise MeasureError(f"modulation at {frequency / 1e6:.3f} MHz: {fault} at REF "
                               f"{reference / 1e6:.4f} MHz, after {len(tried)} runs")
        log(f"modulation {frequency / 1e6:.3f} MHz at REF {reference / 1e6:.4f} MHz: {fault}, so it runs "
            f"again with REF at {moved / 1e6:.4f} MHz for a lock at fine {QUIET_FINE + 0.5} of band {band}")
        reference = moved
    gain = abs(transfer_at(trace.time, trace.ref_phase, trace.div_phase, frequency, start))
    codes = trace.fine[window]
    log(f"modulation {frequency / 1e6:.3f} MHz, {MODULATION_PS:.0f} ps: |H| {gain:.4f} "
        f"({20 * math.log10(gain):+.2f} dB) at REF {reference / 1e6:.4f} MHz, locked at coarse "
        f"{trace.coarse[window][0]}, fine {codes.min()} to {codes.max()}")
    return gain


def wander_figure(runs, table, ratio=WANDER_RATIO):
    """rms of the locked DIV phase in the jitter band, in seconds.

    A cold start at 125 MHz finds the band, and a long one with REF placed
    by quiet_reference for that band gives the last WANDER_CYCLES cycles.
    REF carries no noise, so the DIV phase against REF's ideal grid is the
    loop's own wander.
    """
    probe = runs("cold_start", 1, f"wander_probe_n{ratio}", n31=int(ratio == 31), cycles=COLD_CYCLES)
    band = int(probe.coarse[-1])
    reference = quiet_reference(table, band, ratio)
    log(f"wander: the cold start at 125 MHz ends in band {band} at fine {probe.summary['end_fine']}, so REF "
        f"moves to {reference / 1e6:.4f} MHz for a lock at fine {QUIET_FINE + 0.5}")
    trace = runs("cold_start", 1, f"wander_n{ratio}", n31=int(ratio == 31), cycles=COLD_CYCLES + WANDER_CYCLES,
                 ref_hz=float(reference), ref_noise_ps=0.0)
    if trace.cycle.size < COLD_CYCLES + WANDER_CYCLES:
        raise MeasureError(f"wander: the run holds {trace.cycle.size} cycles, "
                           f"{COLD_CYCLES + WANDER_CYCLES} asked")
    last = slice(trace.cycle.size - WANDER_CYCLES, None)
    try:
        rms = wander.locked_wander(trace.time[last], trace.div_phase[last], trace.lock[last], trace.coarse[last])
    except wander.WanderError as error:
        raise MeasureError(f"wander: {error}") from error
    phase = trace.div_phase[last]
    log(f"wander N = {ratio}: {rms * 1e12:.3f} ps rms from {wander.BAND_LOW / 1e3:.0f} kHz to "
        f"{wander.BAND_HIGH / 1e6:.1f} MHz over {WANDER_CYCLES} cycles ({WANDER_CYCLES / reference * 1e6:.1f} us) "
        f"at coarse {trace.coarse[last][0]}, fine {trace.fine[last].min()} to {trace.fine[last].max()}, "
        f"DIV phase {np.ptp(phase) * 1e12:.2f} ps peak to peak, states {trace.summary['state_path']}")
    return rms


# Bench
class Bench:
    def __init__(self, args):
        self.corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        self.run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.run_dir or
                            ROOT / "build" / "model_bench" / self.corner).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER")
        if header:
            self.header = Path(header)
        else:
            self.header = self.run_dir / "header.spice"
            self.header.write_text(fit.corner_header(self.corner))
        netlist = os.environ.get("SIGNOFF_NETLIST")
        parents = [ROOT / "build" / "netlist" / f"{parent}.spice" for parent in ("tdc", "divider")]
        if netlist:
            self.netlists = [Path(netlist)] + parents
        else:
            leaves = [path for path in sorted((ROOT / "build" / "netlist").glob("*.spice"))
                      if path.stem not in ("pll", "divider", "tdc")]
            self.netlists = leaves + parents
        self.fits = fit.Fits(self.header, self.netlists, self.run_dir / "fits")
        self.params = self.run_dir / "model.params"
        self.runs = Runs(self.params, self.run_dir / "traces")
        self.table = None

    @property
    def ramps(self):
        return self.corner in RAMP_CORNERS

    def fit(self):
        # Fit the DCO's temperature coefficient only where the ramps run. The
        # rows are judged against the model's own middle-code point.
        tdc, dco, release, dither = fit.fit_all(self.fits, temperature=self.ramps,
                                                tolerance=fit.MODEL_TDC_TOLERANCE,
                                                boundaries=fit.MODEL_TDC_BOUNDARIES)
        fit.write_params(self.params, tdc, dco, release,
                         {"comment": f"Made by the model bench at {self.corner}", "corner": self.corner,
                          "temp": self.fits.temp, "tempco_not_measured": not self.ramps}, dither)
        self.table = fit.read_params(self.params)
        log(f"model: the TDC dither is the fitted cell's, {dither.span(tdc.step):.3f} fitted steps over the eight "
            "codes, " + " ".join(f"{delay * 1e12:+.2f}" for delay in dither.relative) + " ps from their mean")
        log(f"model: fits took {self.fits.cpu_minutes:.2f} CPU minutes and {self.fits.steps} time steps in "
            f"{self.fits.runs} ngspice runs, parameters in {self.params}")
        return tdc, dco, release, dither

    def relock(self):
        results = {}
        for ratio in RATIOS:
            for seed in SEEDS:
                trace = self.runs("relock", seed, f"n{ratio}_seed{seed}", n31=int(ratio == 31),
                                  cycles=RELOCK_CYCLES, loss_ns=LOSS_NS)
                back = trace.summary["ref_return_s"]
                if back > 0:
                    settle = bounded(settling_time(trace.time, trace.phase, back), trace.time, back,
                                     f"relock N = {ratio} seed {seed}")
                else:
                    # The harness drops REF only once the loop has locked
                    start = trace.summary["reset_release_s"]
                    settle = float(trace.time[-1] - start)
                    log(f"relock N = {ratio} seed {seed}: the loop never locked, so REF was never dropped and "
                        f"the figure is the run's length after reset, {settle * 1e6:.3f} us")
                results[f"N = {ratio}, seed {seed}"] = settle
                log(f"relock N = {ratio} seed {seed}: {settle * 1e6:.3f} us from the first returning REF edge, "
                    f"states {trace.summary['state_path']}")
        return worst(results)

    def modulation_run(self, frequency, reference):
        """One modulated run at N = 31, and the start of its measurement, None when it never started."""
        settle = max(MODULATION_SETTLE, 1 / frequency)
        periods = max(2, math.ceil(MODULATION_SPAN * frequency))
        cycles = math.ceil((settle + periods / frequency) * reference) + 8
        tag = f"{frequency / 1e6:.4f}MHz" if reference == REF_HZ else \
            f"{frequency / 1e6:.4f}MHz_ref{reference / 1e6:.4f}MHz"
        trace = self.runs("modulation", 1, tag, n31=1, fm_hz=float(frequency), amp_ps=MODULATION_PS,
                          cycles=cycles, ref_hz=float(reference))
        start_cycle = trace.summary["modulation_cycle"]
        if start_cycle < 0:
            return trace, None
        starts = trace.time[trace.cycle == start_cycle]
        if starts.size != 1:
            raise MeasureError(f"modulation at {frequency / 1e6:.3f} MHz: no cycle {start_cycle} in the trace")
        return trace, float(starts[0]) + settle

    def gain_at(self, frequency):
        return clean_gain(self.modulation_run, self.table, frequency)

    def bandwidth(self):
        frequencies = list(np.geomspace(SWEEP_LOW, SWEEP_HIGH, SWEEP_POINTS))
        gains = [self.gain_at(frequency) for frequency in frequencies]
        for frequency in refine(frequencies, gains):
            frequencies.append(frequency)
            gains.append(self.gain_at(frequency))
        peaking, frequencies, gains = refine_peak(frequencies, gains, self.gain_at)
        return minus_3db(frequencies, gains), peaking, len(frequencies)

    def measure(self):
        cold_case, cold, cal_fails = cold_starts(self.runs)
        relock_case, relock = self.relock()
        bandwidth, peaking, points = self.bandwidth()
        wander_rms = wander_figure(self.runs, self.table)

        figures = {}
        if self.ramps:
            figures["ramp_phase_codes"], figures["ramp_trade_pct"] = ramp.run_ramps(
                lambda tag, plusargs: self.runs("cold_start", 1, f"ramp_{tag}",
                                                **dict(plusargs, cycles=plusargs["cycles"] + RAMP_MOVE_CYCLES),
                                                ramp_fine=ramp_start_fine(self.table, plusargs)),
                self.table["tdc_step"], log)
        latency = 1 + self.table["ckr_delay"] / REF_PERIOD
        expected = zdomain.bandwidth_peaking(2.5, 1 / 32, 0.030, latency)
        log(f"model: sampled loop at the normalised gains, K = 0.030 and {latency:.2f} cycles of latency: "
            f"{expected[0] / 1e6:.3f} MHz, {expected[1]:.2f} dB; the sweep gave {bandwidth / 1e6:.3f} MHz and "
            f"{peaking:.2f} dB from {points} frequencies")
        log(f"model: cold start worst at {cold_case} ({cal_fails} runs in CAL_FAIL), relock worst at {relock_case}, "
            f"{self.runs.count} model runs, {self.runs.cycles} REF cycles")
        return {"cold_start_us": cold * 1e6, "relock_us": relock * 1e6,
                "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking, "wander_ps": wander_rms * 1e12, **figures}


def cost_figures(minutes, steps):
    """The bench's CPU minutes and its fits' time steps, as printed figures."""
    if not (isinstance(minutes, float) and math.isfinite(minutes) and minutes > 0):
        raise MeasureError(f"the CPU time {minutes!r} is not a positive number of minutes")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise MeasureError(f"the fits' step count {steps!r} is not a positive whole number")
    return {"cpu_min": f"{minutes:.6g}", "steps": str(steps)}


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: fits at the corner, then the model")
    parser.add_argument("--corner", default=os.environ.get("CORNER", "tt"))
    parser.add_argument("--run-dir", default=None)
    args = parser.parse_args(argv)
    try:
        bench = Bench(args)
        log(f"model bench at {bench.corner}, header {bench.header}")
        bench.fit()
        model_run.build()
        figures = bench.measure()
    except (fit.FitError, model_run.ModelError, MeasureError, zdomain.LoopError, ramp.RampError,
            OSError) as error:
        log(f"model: {error}")
        return 1
    try:
        costs = cost_figures(cpu_minutes(), bench.fits.steps)
    except MeasureError as error:
        log(f"model: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in costs.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
