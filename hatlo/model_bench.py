"""Model bench"""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from hatlo import fit, model_run, zdomain

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 8e-9
LOCK_LIMIT = 10e-12
HOLD_CYCLES = 32
SEEDS = range(1, 9)
RATIOS = (30, 31)
LOSS_NS = 2000.0
COLD_CYCLES = 1500
RELOCK_CYCLES = 2500

# Sinusoidal phase modulation of REF
# 100 ps is about eight TDC steps, so the word's quantisation flattens the
# response less than at a few steps, while the phase stays inside the range.
SWEEP_LOW = 0.3e6
SWEEP_HIGH = 10e6
SWEEP_POINTS = 8
MODULATION_PS = 100.0
MODULATION_SETTLE = 1e-6
MODULATION_SPAN = 2e-6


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


def transfer_at(time, ref_phase, div_phase, frequency, start):
    """DIV phase over REF phase at the modulation frequency, a complex number.

    Both phases are taken from start over the largest whole number of
    modulation periods that the trace holds, with their means removed, and
    compared by their discrete Fourier components at the frequency.
    """
    time, ref_phase = series(time, ref_phase, "REF phase")
    _, div_phase = series(time, div_phase, "DIV phase")
    if not (frequency > 0 and math.isfinite(start)):
        raise MeasureError("the modulation frequency must be positive and the start finite")
    periods = math.floor((time[-1] - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("the trace holds no whole modulation period after the start")
    window = (time >= start) & (time < start + periods / frequency - 0.5 * REF_PERIOD)
    if np.count_nonzero(window) < 8:
        raise MeasureError("the window holds fewer than eight cycles")
    if not (np.all(np.isfinite(ref_phase[window])) and np.all(np.isfinite(div_phase[window]))):
        raise MeasureError("a cycle inside the window has no DIV or REF phase")
    rotation = np.exp(-2j * math.pi * frequency * time[window])
    reference = np.sum((ref_phase[window] - ref_phase[window].mean()) * rotation)
    feedback = np.sum((div_phase[window] - div_phase[window].mean()) * rotation)
    if abs(reference) <= 1e-6 * np.sum(np.abs(ref_phase[window])):
        raise MeasureError("REF carries no modulation at the frequency")
    return complex(feedback / reference)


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
        parents = [ROOT / "build" / "netlist" / "divider.spice"]
        if netlist:
            self.netlists = [Path(netlist)] + parents
        else:
            leaves = [path for path in sorted((ROOT / "build" / "netlist").glob("*.spice"))
                      if path.stem not in ("pll", "divider")]
            self.netlists = leaves + parents
        self.fits = fit.Fits(self.header, self.netlists, self.run_dir / "fits")
        self.params = self.run_dir / "model.params"
        self.model_runs = 0

    def fit(self):
        # No run of this bench moves the temperature, and its rows are judged
        # against the model's own middle-code point
        tdc, dco, release = fit.fit_all(self.fits, temperature=False, tolerance=fit.MODEL_TDC_TOLERANCE,
                                        boundaries=fit.MODEL_TDC_BOUNDARIES)
        fit.write_params(self.params, tdc, dco, release,
                         {"comment": f"Made by the model bench at {self.corner}", "corner": self.corner,
                          "temp": self.fits.temp, "tempco_not_measured": True})
        log(f"model: fits took {self.fits.cpu_minutes:.2f} CPU minutes and {self.fits.steps} time steps in "
            f"{self.fits.runs} ngspice runs, parameters in {self.params}")
        return tdc, dco, release

    def run(self, scenario, seed, tag, **plusargs):
        out = self.run_dir / "traces" / f"{scenario}_{tag}.txt"
        trace = model_run.run(self.params, scenario, seed, out, **plusargs)
        self.model_runs += 1
        return trace

    def cold_start(self):
        results = {}
        for ratio in RATIOS:
            for seed in SEEDS:
                trace = self.run("cold_start", seed, f"n{ratio}_seed{seed}", n31=int(ratio == 31),
                                 cycles=COLD_CYCLES)
                start = trace.summary["reset_release_s"]
                settle = bounded(settling_time(trace.time, trace.phase, start), trace.time, start,
                                 f"cold_start N = {ratio} seed {seed}")
                results[f"N = {ratio}, seed {seed}"] = settle
                log(f"cold_start N = {ratio} seed {seed}: {settle * 1e6:.3f} us from reset, "
                    f"states {trace.summary['state_path']}, ends at coarse {trace.summary['end_coarse']} "
                    f"fine {trace.summary['end_fine']}")
        return worst(results)

    def relock(self):
        results = {}
        for ratio in RATIOS:
            for seed in SEEDS:
                trace = self.run("relock", seed, f"n{ratio}_seed{seed}", n31=int(ratio == 31),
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

    def gain_at(self, frequency):
        settle = max(MODULATION_SETTLE, 1 / frequency)
        periods = max(2, math.ceil(MODULATION_SPAN * frequency))
        cycles = math.ceil((settle + periods / frequency) / REF_PERIOD) + 8
        trace = self.run("modulation", 1, f"{frequency / 1e6:.4f}MHz", n31=1, fm_hz=float(frequency),
                         amp_ps=MODULATION_PS, cycles=cycles)
        start_cycle = trace.summary["modulation_cycle"]
        starts = trace.time[trace.cycle == start_cycle]
        if starts.size != 1:
            raise MeasureError(f"modulation at {frequency / 1e6:.3f} MHz: no cycle {start_cycle} in the trace")
        start = float(starts[0]) + settle
        gain = abs(transfer_at(trace.time, trace.ref_phase, trace.div_phase, frequency, start))
        log(f"modulation {frequency / 1e6:.3f} MHz, {MODULATION_PS:.0f} ps: |H| {gain:.4f} "
            f"({20 * math.log10(gain):+.2f} dB)")
        return gain

    def bandwidth(self):
        frequencies = list(np.geomspace(SWEEP_LOW, SWEEP_HIGH, SWEEP_POINTS))
        gains = [self.gain_at(frequency) for frequency in frequencies]
        for frequency in refine(frequencies, gains):
            frequencies.append(frequency)
            gains.append(self.gain_at(frequency))
        return minus_3db(frequencies, gains), peaking_db(frequencies, gains)

    def measure(self):
        cold_case, cold = self.cold_start()
        relock_case, relock = self.relock()
        bandwidth, peaking = self.bandwidth()
        latency = 1 + fit.read_params(self.params)["ckr_delay"] / REF_PERIOD
        expected = zdomain.bandwidth_peaking(2.5, 1 / 32, 0.030, latency)
        log(f"model: sampled loop at the normalised gains, K = 0.030 and {latency:.2f} cycles of latency: "
            f"{expected[0] / 1e6:.3f} MHz, {expected[1]:.2f} dB")
        log(f"model: cold start worst at {cold_case}, relock worst at {relock_case}, {self.model_runs} model runs")
        return {"cold_start_us": cold * 1e6, "relock_us": relock * 1e6,
                "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking}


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
    except (fit.FitError, model_run.ModelError, MeasureError, zdomain.LoopError, OSError) as error:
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
