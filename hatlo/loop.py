"""Closed-loop bench at N = 31"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hatlo import measure

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
# The parents' netlists hold their own subcircuits alone, beside the leaves that signoff hands over.
PARENTS = ("tdc", "divider", "pll")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

RATIO = 31
REF_HZ = 125e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = RATIO * REF_HZ
STEP = 5e-12
REF_START = 1e-9
PHASE_STEP = 55e-12
# Preset gain scale: the logic's nominal loop gain in TDC codes per fine step
# per cycle, taken across 12 fine codes as NORMALISE's runs do, in 1/256
NOMINAL_GAIN = 0.030
GAIN_CODES = 12
SCALE_UNITY = 256
SCALE_RANGE = (128, 512)

# DIV edges after the release in the transistor run, the settled ones at
# its end, and the first ones that the model is held to
LOOP_CYCLES = 28
SETTLED_CYCLES = 16
AGREEMENT_CYCLES = 12

# The transistor run halts this long after the releasing REF edge, once the
# prescaler has toggled, and places the later REF edges from there.
STOP_AFTER_RELEASE = 2e-9

# Start-code run: the first fine code held until the DCO's bias has settled,
# the node voltages written at STATE_COUNT instants before the end of that
# segment, then two more codes, each measured over the end of its segment.
# The instants lie (k + 1/STATE_COUNT) DCO periods apart, so they sample the
# phases of the cycle evenly.
BAND_CODES = {"first": 70e-9, "segment": 4.5e-9, "settle": 1.5e-9}
STATE_COUNT = 16
# The DCO fit picks the band whose target fine code lies above this one by
# at most about a band's step of 160 codes, so the start lies near mid-range
DECIDE_FINE = 48

# Bias and DCO instances of the pll, whose nodes the transistor run starts from
STATE_INSTANCES = ("x1", "x3")
BIAS_NETS = ("ib_dco", "ib_buf1", "ib_buf0", "ib_psc", "ib_div2")

RUNS_AT_ONCE = 3
MODEL_SEED = 1

DECKS = ("loop_codes", "loop_logic", "loop_transistor")
FRAGMENTS = ("loop_ref.sp", "loop_pins.sp", "logic_cosim.inc")
# Guess the TDC stages' sense amplifiers at the supply for the operating point
# With the pair's sources resting on leakage the transient's operating point
# failed; the precharge now holds them at the supply while REF is low, and the
# guess starts the solver there.
STAGE_NODESET = (("on", "{vdd}"), ("op", "{vdd}"), ("xn", "{vdd}"), ("xp", "{vdd}"), ("tail", "{vdd}"))
LOGIC_OUTPUTS = ["arm", "s", "gear", "lock"] + [f"coarse_{k}" for k in range(5)] + \
    [f"fine_{k}" for k in range(8)] + [f"e_{k}" for k in range(6)] + [f"state_{k}" for k in range(3)] + \
    [f"dither_{k}" for k in range(3)]
SPICE_FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", re.M)

_log_lock = threading.Lock()


def log(message):
    with _log_lock:
        print(message, file=sys.stderr, flush=True)


class Failure(RuntimeError):
    pass


# Logic pins
@dataclass
class LogicPins:
    inputs: list
    outputs: list
    image: str


def read_logic_pins(text):
    """Input and output nodes of the logic's d_cosim fragment, and its image path."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    kinds = {}
    for line in lines:
        found = re.match(r"\.model\s+(\S+)\s+(\w+)", line, re.I)
        if found:
            kinds[found.group(1).lower()] = found.group(2).lower()
    inputs, outputs = [], []
    for line in lines:
        if not line.lower().startswith("a"):
            continue
        groups = re.findall(r"\[([^\]]*)\]", line)
        model = line.rsplit("]", 1)[-1].split()[0].lower() if "]" in line else ""
        if kinds.get(model) == "adc_bridge" and groups:
            inputs += groups[0].split()
        elif kinds.get(model) == "dac_bridge" and len(groups) >= 2:
            outputs += groups[1].split()
    images = re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)
    if not inputs or not outputs or len(images) != 1:
        raise Failure("the logic fragment holds no adc input list, dac output list or single image path")
    return LogicPins(inputs, outputs, images[0])


# Waveforms
def code_values(data, name, width, high):
    """Code on bit nets name_k, MSB first, at every time point."""
    value = np.zeros(data["time"].size, dtype=int)
    for index in range(width - 1, -1, -1):
        value = 2 * value + (data[f"v({name}_{index})"] > high)
    return value


def code_changes(time, values, after):
    """Instants after a given time at which a code changes, and the code after each."""
    index = np.nonzero((values[1:] != values[:-1]) & (time[1:] > after))[0] + 1
    return time[index], values[index]


def instances_of(netlist, cell):
    """Names of the instances of a subcircuit in a netlist's text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    return [words[0] for words in (line.split() for line in text.splitlines())
            if words and words[0][:1].lower() == "x" and words[-1] == cell]


def tdc_nodeset(pll, tdc, top="xpll"):
    """.nodeset lines for every TDC stage's sense amplifier inside the pll."""
    parents = instances_of(pll, "tdc")
    if len(parents) != 1:
        raise Failure(f"the pll netlist holds {len(parents)} tdc instances, not one")
    stages = instances_of(tdc, "tdc_stage")
    if not stages:
        raise Failure("the tdc netlist holds no tdc_stage instance")
    lines = [f"* a guess for the operating point of the sense amplifiers in {len(stages)} TDC stages"]
    for stage in stages:
        path = f"{top}.{parents[0]}.{stage}".lower()
        lines.append(".nodeset " + " ".join(f"v({path}.{node})={value}" for node, value in STAGE_NODESET))
    return "\n".join(lines) + "\n"


def average_state(paths, instances=STATE_INSTANCES, nets=BIAS_NETS, prefix="xpll"):
    """Mean node voltages of the bias and DCO over wrnodev files written across the DCO's cycle.

    Only the nets of the named instances (not the inner nodes of their
    devices) and the bias output nets are kept, the same set in every file.
    """
    pattern = re.compile(r"^\.ic v\(([^)]+)\) = (\S+)$")
    wanted = re.compile(rf"^{prefix}\.(({'|'.join(instances)})\.[^.]+|({'|'.join(nets)}))$")
    values = {}
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise Failure(f"cannot read the node voltages in {path}: {error}") from error
        found = {}
        for line in lines:
            match = pattern.match(line.strip())
            if match and wanted.match(match.group(1)):
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise Failure(f"{path}: {line.strip()} holds no number") from error
        if not found:
            raise Failure(f"{path} holds no node of {', '.join(instances)}")
        if values and set(found) != set(values):
            raise Failure(f"{path} holds other nodes than the first file")
        for node, value in found.items():
            values.setdefault(node, []).append(value)
    if not values:
        raise Failure("no node voltages were written")
    return {node: float(np.mean(samples)) for node, samples in sorted(values.items())}


@dataclass(frozen=True)
class Placement:
    """Late REF edges placed from the first prescaler toggle after the release.

    counted is the tank crossing that the first toggle follows, the second
    counted edge after the release, so the first DIV edge comes ratio - 2
    DCO periods and the fitted DIV delay after it. source_start is the
    start of the first late REF source edge that puts the REF pin edge the
    target before that DIV edge.
    """

    toggle: float
    counted: float
    period: float
    div_edge: float
    pin_delay: float
    source_start: float


def place_ref(time, tank, prescaler, ref_pin, release_source, release, target, threshold, ratio):
    """Start of the late REF train that lands the first DIV edge target after its REF pin edge.

    tank and prescaler are the differential tank and prescaler output up to
    the halt, ref_pin the REF pin voltage and release_source the start of
    the releasing REF edge at its source, which reaches the pin after the
    same delay as every later edge. release is the divider's fit: the tank
    crossings that the prescaler counts (rising or falling), the toggle's lag
    after its counted crossing and the DIV delay. The counted crossing is the
    one that lies nearest the lag before the first toggle, so a lag close to
    zero cannot pick a crossing a period away. The DCO period comes from the
    tank's last 16 counted crossings before the halt.
    """
    time = np.asarray(time, dtype=float)
    release_pin = measure.edges(time, ref_pin, threshold)
    release_pin = release_pin[release_pin > release_source]
    if release_pin.size == 0:
        raise measure.MeasureError("the releasing REF edge never reaches the pin before the halt")
    pin_delay = float(release_pin[0] - release_source)
    toggles = np.sort(np.concatenate((measure.edges(time, prescaler, 0.0, True),
                                      measure.edges(time, prescaler, 0.0, False))))
    toggles = toggles[toggles > release_pin[0]]
    if toggles.size == 0:
        raise measure.MeasureError("the prescaler never toggles between the release and the halt")
    crossings = measure.edges(time, tank, 0.0, release.counted == "rising")
    if crossings.size < 17:
        raise measure.MeasureError("fewer than 17 counted tank crossings before the halt")
    period = float((crossings[-1] - crossings[-17]) / 16)
    if not 0 <= release.toggle_lag < period:
        raise measure.MeasureError(f"a toggle lag of {release.toggle_lag * 1e12:.1f} ps is no part of a DCO period")
    counted = crossings[np.argmin(np.abs(crossings - (toggles[0] - release.toggle_lag)))]
    if not release_pin[0] < counted < toggles[0]:
        raise measure.MeasureError("no counted tank crossing between the release and the first toggle")
    div_edge = float(counted + (ratio - 2) * period + release.div_delay)
    return Placement(float(toggles[0]), float(counted), period, div_edge, pin_delay,
                     div_edge - target - pin_delay)


@dataclass
class DcoLaw:
    """1/f^2 = a + b*coarse + c*fine, near the start codes."""

    a: float
    b: float
    c: float

    def frequency(self, coarse, fine):
        return 1 / np.sqrt(self.a + self.b * np.asarray(coarse) + self.c * np.asarray(fine))

    def fine_for(self, coarse, frequency):
        return (frequency**-2 - self.a - self.b * coarse) / self.c


def preset_scale(law, coarse, fine, step):
    """Gain scale in 1/256 that NORMALISE would set, from the DCO law near the codes and the TDC step.

    The loop's gain K is the DIV phase move per cycle of one fine step, in
    TDC codes, and the scale is the nominal gain over K.
    """
    if not (math.isfinite(step) and step > 0):
        raise Failure(f"the TDC fit gives no step ({step})")
    low, high = law.frequency(coarse, fine - GAIN_CODES / 2), law.frequency(coarse, fine + GAIN_CODES / 2)
    gain = RATIO * (1 / high - 1 / low) / GAIN_CODES / step
    if not (math.isfinite(gain) and gain > 0):
        raise Failure(f"the DCO law gives the loop no gain at coarse {coarse} fine {fine}")
    scale = int(round(SCALE_UNITY * NOMINAL_GAIN / gain))
    if not SCALE_RANGE[0] <= scale <= SCALE_RANGE[1]:
        raise Failure(f"gain scale {scale / SCALE_UNITY:.2f} lies outside the logic's 0.5 to 2")
    return scale, gain


@dataclass
class Run:
    cpu_min: float
    steps: int
    sim_ns: float


def ones(word):
    return bin(int(word)).count("1")


def spice_failure(text):
    found = [line for line in text.splitlines() if re.search(r"error|abort|too small", line, re.I)]
    return " | ".join(found[:5])


class Bench:
    def __init__(self):
        self.header = self.environment("SIGNOFF_HEADER")
        self.netlist = self.environment("SIGNOFF_NETLIST")
        self.run_dir = self.environment("SIGNOFF_DIR", folder=True)
        self.corner = os.environ.get("SIGNOFF_CORNER") or self.run_dir.name
        found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", self.header.read_text(), re.M | re.I)
        if not found:
            raise Failure(f"{self.header} sets no vdd")
        self.vdd = float(found[-1])
        self.runs = {}
        self.figures = {}
        self.failures = []

    @staticmethod
    def environment(name, folder=False):
        value = os.environ.get(name)
        if not value:
            raise Failure(f"{name} is not set: run the bench through signoff sim (make loop CORNER=tt)")
        path = Path(value).resolve()
        if not (path.is_dir() if folder else path.is_file()):
            raise Failure(f"{name} names {path}, which does not exist")
        return path

    # Setup
    def prepare(self):
        """Copy the decks into the run folder with the netlists that they include."""
        (self.run_dir / ".spiceinit").write_text(SPICEINIT.read_text())
        for deck in DECKS:
            shutil.copy(BENCHES / f"{deck}.sp", self.run_dir)
        for fragment in FRAGMENTS:
            shutil.copy(BENCHES / fragment, self.run_dir)
        shutil.copy(self.header, self.run_dir / "corner.spice")
        if self.netlist != (self.run_dir / "leaves.spice").resolve():
            shutil.copy(self.netlist, self.run_dir / "leaves.spice")
        for parent in PARENTS:
            source = NETLISTS / f"{parent}.spice"
            if not source.is_file():
                raise Failure(f"{source} is missing: run make netlist")
            shutil.copy(source, self.run_dir / f"{parent}.spice")
        (self.run_dir / "netlists.spice").write_text("\n".join(
            ["* block netlists of this run", ".include leaves.spice"] + [f".include {parent}.spice" for parent in PARENTS]
            + [""]))
        (self.run_dir / "tdc_nodeset.spice").write_text(
            tdc_nodeset((self.run_dir / "pll.spice").read_text(), (self.run_dir / "tdc.spice").read_text()))
        log("start-code run: the pll without tdc, retime and dither cells (benches/loop_codes.sp), "
            "divider held")
        log("transistor run: every block on transistors, the logic as RTL in d_cosim (benches/loop_transistor.sp)")

    def prepare_logic(self):
        """Copy the logic's image beside the decks and check its outputs."""
        fragment = (self.run_dir / "logic_cosim.inc").read_text()
        self.logic = read_logic_pins(fragment)
        image = Path(self.logic.image)
        source = image if image.is_absolute() else ROOT / image
        if not source.is_file():
            raise Failure(f"{source} is missing: run make cosim")
        newest = max((path.stat().st_mtime for path in (ROOT / "rtl").glob("*.sv")), default=0)
        if source.stat().st_mtime < newest:
            raise Failure(f"{source} is older than rtl/: run make cosim")
        if not image.is_absolute():
            (self.run_dir / image).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, self.run_dir / image)
        missing = [name for name in LOGIC_OUTPUTS if name not in self.logic.outputs]
        if missing:
            raise Failure(f"the logic drives no {', '.join(missing)}")
        log("logic pins: register bus tied low, amp_ok tied high at the logic's pin (the amplitude loop is "
            "built later), strap_n31 and preset_en high with the preset codes")

    # Running
    @staticmethod
    def write_params(path, label, params):
        lines = [f"* {label}: values of this run, written by python3 -m hatlo.loop"]
        lines += [f".param {name}={value:.12g}" if isinstance(value, float) else f".param {name}={value}"
                  for name, value in params.items()]
        Path(path).write_text("\n".join(lines) + "\n")

    def environment_of_runs(self):
        return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")

    def simulate(self, deck, label, params):
        """Run one deck in batch mode in the run folder with its parameters, and read its waveforms."""
        self.write_params(self.run_dir / f"{deck}.param", label, params)
        output = self.run_dir / f"{deck}.txt"
        if output.exists():
            output.unlink()
        with open(self.run_dir / f"{label}.log", "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=self.run_dir,
                                       env=self.environment_of_runs(), stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        minutes = (usage.ru_utime + usage.ru_stime) / 60
        text = (self.run_dir / f"{label}.log").read_text(errors="replace")
        if code or SPICE_FAILURE.search(text):
            raise Failure(f"{label}: ngspice failed (exit {code}): {spice_failure(text)}")
        if not output.is_file():
            raise Failure(f"{label}: ngspice wrote no {output.name}")
        output.rename(self.run_dir / f"{label}.txt")
        return self.record(label, measure.read_wrdata(self.run_dir / f"{label}.txt"), minutes)

    def record(self, label, data, minutes):
        sim_ns = data["time"][-1] * 1e9
        self.runs[label] = Run(minutes, int(data["time"].size), sim_ns)
        log(f"{label}: sim_ns {sim_ns:.1f}, steps {data['time'].size}, cpu_min {minutes:.2f}, "
            f"{data['time'].size / max(minutes, 1e-9):.0f} steps per CPU minute")
        return data

    def edges(self, data, name, rising=True):
        return measure.edges(data["time"], data[f"v({name})"], self.vdd / 2, rising)

    def dco_edges(self, data):
        return measure.edges(data["time"], data["v(dco_p)"] - data["v(dco_n)"], 0.0)

    # Start codes
    def start_codes(self, dco):
        """Start codes nearest the target, the DCO law near them, and the DCO's running state.

        The DCO fit of this bench gives the band and the first estimate. The
        front holds the estimate until the DCO's bias has settled, which
        gives the state that the transistor run starts from, and then two
        more fine codes for the law near the start codes.
        """
        from hatlo import fit
        coarse = int(dco.target_bands[0])
        try:
            estimate = dco.target_fine(coarse, TARGET_HZ)
        except fit.FitError as error:
            raise Failure(f"start codes: {error}") from error
        fine = int(np.clip(round(estimate), 24, 231))
        b = dco.law[1]
        if b <= 0:
            raise Failure("the DCO fit's coarse codes do not lower the frequency")
        log(f"first estimate from the DCO fit: coarse {coarse} fine {fine} ({estimate:.1f} on the fit's deck)")

        # Settled state and law near the start codes
        near = np.array([fine, fine - 24, fine + 24], dtype=float)
        spacing = (1 + 1 / STATE_COUNT) / TARGET_HZ
        timing = BAND_CODES
        params = {"time_step": STEP, "first": timing["first"], "segment": timing["segment"], "coarse": coarse,
                  "fine_a": int(near[0]), "fine_b": int(near[1]), "fine_c": int(near[2]),
                  "state_start": timing["first"] - (STATE_COUNT + 1) * spacing, "state_spacing": spacing,
                  "state_count": STATE_COUNT}
        for stale in self.run_dir.glob("loop_codes_state_*"):
            stale.unlink()
        data = self.simulate("loop_codes", "codes", params)
        edges = self.dco_edges(data)
        measured = []
        for number, code in enumerate(near):
            end = timing["first"] + number * timing["segment"]
            inside = edges[(edges > end - timing["segment"] + timing["settle"]) & (edges < end)]
            if inside.size < 6:
                raise Failure(f"codes: the DCO gives {inside.size} edges at coarse {coarse} fine {int(code)}")
            measured.append((inside.size - 1) / (inside[-1] - inside[0]))
            log(f"codes: coarse {coarse:2d} fine {int(code):3d} -> {measured[-1] / 1e9:.6f} GHz")
        measured = np.array(measured)

        states = [self.run_dir / f"loop_codes_state_{count}" for count in range(STATE_COUNT)]
        state = average_state(states)
        lines = [f"* bias and DCO nodes at coarse {coarse} fine {fine} before {timing['first'] * 1e9:.0f} ns on "
                 f"the front, averaged over {STATE_COUNT} instants across the DCO's cycle"]
        lines += [f".ic v({node})={value:.6g}" for node, value in state.items()]
        (self.run_dir / "dco_state.spice").write_text("\n".join(lines) + "\n")

        slope, intercept = np.polyfit(near, measured**-2, 1)
        law = DcoLaw(intercept - b * coarse, b, slope)
        error = float(np.max(np.abs(law.frequency(coarse, near) / measured - 1)))
        start = int(round(law.fine_for(coarse, TARGET_HZ)))
        if not 0 <= start <= 255:
            raise Failure(f"fine code {start} for {TARGET_HZ / 1e9} GHz lies outside band {coarse}")
        step = float(law.frequency(coarse, start) - law.frequency(coarse, start + 1))
        log(f"DCO law near the start: 1/f^2 = {law.a:.6g} + {law.b:.6g}*coarse + {law.c:.6g}*fine, worst "
            f"error {error * 1e6:.1f} ppm at the three codes of band {coarse} "
            f"({error * TARGET_HZ / step:.2f} fine steps)")
        log(f"start codes: coarse {coarse} fine {start}, {law.frequency(coarse, start) / 1e9:.6f} GHz, "
            f"{step / 1e3:.0f} kHz per fine step")
        return coarse, start, law

    # Logic alone up to the release
    def logic_run(self, coarse, fine, tdc):
        refr_delay = getattr(tdc, "refr_delay", None)
        if refr_delay is None or not math.isfinite(refr_delay):
            raise Failure("the TDC fit gives no refr delay")
        params = {"time_step": STEP, "stop_time": REF_START + 10 * REF_PERIOD, "ref_start": REF_START,
                  "period": REF_PERIOD, "ckr_delay": tdc.ckr_delay, "refr_delay": refr_delay,
                  "coarse": coarse, "fine": fine, "scale": self.scale}
        data = self.simulate("loop_logic", "logic", params)
        time = data["time"]
        fall = self.edges(data, "arm", rising=False)
        rise = self.edges(data, "arm")
        if fall.size == 0:
            raise Failure("logic: arm never falls within ten REF periods")
        release_edge = int(math.floor((fall[0] - REF_START) / REF_PERIOD)) + 1
        release = REF_START + release_edge * REF_PERIOD
        if release - fall[0] < 1e-9 or np.any((rise > fall[0]) & (rise < release + 1e-9)):
            raise Failure(f"logic: arm falls at {fall[0] * 1e9:.2f} ns, too close to REF edge {release_edge}")
        sample = np.searchsorted(time, release)
        high = self.vdd / 2
        loaded = (code_values(data, "coarse", 5, high)[sample], code_values(data, "fine", 8, high)[sample])
        if loaded != (coarse, fine):
            raise Failure(f"logic: codes {loaded} at the release, not the presets {(coarse, fine)}")
        log(f"logic: arm falls at {fall[0] * 1e9:.3f} ns, so REF edge {release_edge} releases the divider")
        return release_edge

    # Transistor run
    def loop_params(self, coarse, fine, release_edge, shift):
        stop = REF_START + (release_edge + LOOP_CYCLES) * REF_PERIOD + 2e-9
        return {"time_step": STEP, "stop_time": stop, "ref_start": REF_START, "ref_shift": shift,
                "period": REF_PERIOD, "release_edge": release_edge, "coarse": coarse, "fine": fine,
                "scale": self.scale}

    def transistor_run(self, coarse, fine, release_edge, tdc, release_job):
        """The corner's whole transistor deck, halted after the release to place the phase step.

        The run goes on in one ngspice session: the later REF edges are moved
        at the halt, which no edge before it depends on, and the parameter
        file is then rewritten with the shift applied, so that a batch run of
        the deck repeats the session but for the time points of the halt.
        """
        from hatlo import fit
        label = "transistor"
        params = self.loop_params(coarse, fine, release_edge, 0.0)
        self.write_params(self.run_dir / "loop_transistor.param", label, params)
        deck = (self.run_dir / "loop_transistor.sp").read_text()
        try:
            netlist, control = fit.split_control(deck)
        except fit.FitError as error:
            raise Failure(f"{label}: {error}") from error
        runs = [number for number, line in enumerate(control) if line.strip().startswith("tran ")]
        if len(runs) != 1:
            raise Failure(f"{label}: the deck's control block holds {len(runs)} tran lines, one wanted")
        before, after = control[:runs[0]], control[runs[0] + 1:]
        release_source = REF_START + release_edge * REF_PERIOD
        halt = release_source + STOP_AFTER_RELEASE
        output = self.run_dir / "loop_transistor.txt"
        if output.exists():
            output.unlink()

        session = fit.Session(self.run_dir, "loop_transistor_session", netlist + ".end\n", self.environment_of_runs())
        try:
            text = session.send(before + [f"stop when time > {halt:.6e}", control[runs[0]].strip(), "delete all",
                                          "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                                          "wrdata loop_transistor_halt.txt v(dco_p) v(dco_n) v(ref) "
                                          "v(xpll.x6.psc_p) v(xpll.x6.psc_n)"])
            if SPICE_FAILURE.search(text):
                raise Failure(f"{label}: ngspice failed before the halt: {spice_failure(text)}")
            halted = measure.read_wrdata(self.run_dir / "loop_transistor_halt.txt")
            log(f"{label}: halted at {halted['time'][-1] * 1e9:.3f} ns; waiting for the release fit")
            try:
                release = release_job.result()
            except fit.FitError as error:
                raise Failure(f"release fit: {error}") from error
            target = tdc.middle + PHASE_STEP
            placement = place_ref(halted["time"], halted["v(dco_p)"] - halted["v(dco_n)"],
                                  halted["v(xpll.x6.psc_p)"] - halted["v(xpll.x6.psc_n)"], halted["v(ref)"],
                                  release_source, release, target, self.vdd / 2, RATIO)
            nominal = release_source + REF_PERIOD
            shift = placement.source_start - nominal
            log(f"{label}: first prescaler toggle {(placement.toggle - release_source) * 1e12:.1f} ps after the "
                f"releasing REF source edge, counted tank edge {(placement.counted - release_source) * 1e12:.1f} ps, "
                f"DCO period {placement.period * 1e12:.3f} ps, REF pin {placement.pin_delay * 1e12:.1f} ps after its "
                f"source, first DIV expected {(placement.div_edge - nominal) * 1e9:.4f} ns after the next REF period")
            log(f"{label}: later REF edges move {shift * 1e12:+.2f} ps so the first DIV edge lands "
                f"{PHASE_STEP * 1e12:.0f} ps after the middle-code point {tdc.middle * 1e12:.2f} ps")
            if abs(shift) > 0.5 * REF_PERIOD:
                raise Failure(f"{label}: a REF shift of {shift * 1e9:.3f} ns would move a whole REF period")
            if placement.source_start <= halted["time"][-1]:
                raise Failure(f"{label}: the first later REF edge would lie before the halt")
            ref = f"[ 0 {self.vdd:.6g} {placement.source_start:.12e} 50p 50p 3.95n {REF_PERIOD:.6e} ]"
            text = session.send([f"alter @vref_late[pulse] = {ref}", "resume"] + after)
            if SPICE_FAILURE.search(text):
                raise Failure(f"{label}: ngspice failed after the halt: {spice_failure(text)}")
        finally:
            minutes = session.close()
        transcript = (self.run_dir / "loop_transistor_session.log").read_text(errors="replace")
        if session.process.returncode or SPICE_FAILURE.search(transcript):
            raise Failure(f"{label}: ngspice failed (exit {session.process.returncode}): {spice_failure(transcript)}")
        if not output.is_file():
            raise Failure(f"{label}: ngspice wrote no {output.name}")
        params["ref_shift"] = shift
        self.write_params(self.run_dir / "loop_transistor.param", label, params)
        output.rename(self.run_dir / f"{label}.txt")
        data = self.record(label, measure.read_wrdata(self.run_dir / f"{label}.txt"), minutes)
        return data

    def trajectory(self, label, data, release_edge, middle, cycles):
        """DIV phases at the pins after the release, with a log table against the middle-code point."""
        ref = self.edges(data, "ref")
        div = self.edges(data, "div")
        ckr = self.edges(data, "ckr")
        fall = self.edges(data, "arm", rising=False)
        if fall.size == 0:
            raise Failure(f"{label}: arm never falls")
        release, _, _ = measure.restart_landing(ref, div, fall[0], REF_PERIOD)
        if not np.isclose(release, ref[release_edge], atol=1e-12):
            raise Failure(f"{label}: another REF edge than edge {release_edge} released the divider")
        div = div[div > release]
        if div.size < cycles:
            raise Failure(f"{label}: {div.size} DIV edges after the release, {cycles} wanted")
        div = div[:cycles]
        phase = measure.phase_errors(ref, div)
        high = self.vdd / 2
        time = data["time"]
        coarse = code_values(data, "coarse", 5, high)
        fine = code_values(data, "fine", 8, high)
        errors = code_values(data, "e", 6, high)
        errors = np.where(errors >= 32, errors - 64, errors)
        state = code_values(data, "state", 3, high)
        dither = code_values(data, "dither", 3, high)
        log(f"{label}: cycle, DIV after REF less the middle code point (ps), then at the next CKR edge the "
            "codes, e, gear, state and the ones of the captured word, and the dither code that its REF edge saw")
        for number, edge in enumerate(div):
            later = ckr[ckr > edge]
            if later.size == 0:
                break
            sample = min(np.searchsorted(time, later[0] + 1e-9), time.size - 1)
            word = (int(round(data["word_upper"][sample])) << 20) | int(round(data["word_lower"][sample]))
            seen = dither[min(np.searchsorted(time, edge), time.size - 1)]
            log(f"{label}: {number:3d} {(phase[number] - middle) * 1e12:8.2f}  coarse {coarse[sample]:2d} "
                f"fine {fine[sample]:3d} e {errors[sample]:+3d} gear {int(data['v(gear)'][sample] > high)} "
                f"state {state[sample]} ones {ones(word):2d} dither {seen}")
        return div, phase, release

    def loop_figures(self, data, law, release_edge, tdc):
        """Lock, count, sign, power and spur of the transistor run, all from the pins."""
        middle = tdc.middle
        div, phase, release = self.trajectory("transistor", data, release_edge, middle, LOOP_CYCLES)
        log(f"transistor: first DIV {(phase[0] - middle) * 1e12:+.1f} ps from the middle code point, "
            f"{PHASE_STEP * 1e12:.0f} ps planned")
        if not tdc.high < phase[0] < tdc.low:
            raise Failure("transistor: the first DIV edge lands outside the TDC's range")
        time = data["time"]
        dco = self.dco_edges(data)
        figures = {"settled_ps": measure.settled_distance(phase, middle, SETTLED_CYCLES) * 1e12,
                   "miscounts": measure.miscounts(dco, div, RATIO)}
        log(f"transistor: DCO periods per DIV period {list(measure.dco_counts(dco, div))}")
        log(f"transistor: settled_ps {figures['settled_ps']:.4g}, the largest distance of the last "
            f"{SETTLED_CYCLES} DIV phases from the middle code point {middle * 1e12:.2f} ps")

        # First correction, its sign and rate from the pins
        high = self.vdd / 2
        codes = code_values(data, "coarse", 5, high) * 256 + code_values(data, "fine", 8, high)
        before = codes[np.searchsorted(time, release)]
        changes, after = code_changes(time, codes, release)
        if changes.size == 0:
            log("transistor: the codes never move after the release, so sign_ok = 0")
            figures["sign_ok"] = 0
        else:
            values = np.concatenate(([before], after))
            frequencies = law.frequency(values // 256, values % 256)
            result = measure.first_correction(div, phase, dco, middle, changes, frequencies, RATIO, REF_PERIOD)
            figures["sign_ok"] = int(result.ok)
            log(f"transistor: first correction at {result.change_time * 1e9:.2f} ns, codes "
                f"{before // 256}/{before % 256} -> {after[0] // 256}/{after[0] % 256}, DIV phase error "
                f"{result.error * 1e12:+.1f} ps, DIV phase move per cycle {result.drift_before * 1e12:+.2f} ps "
                f"before and {result.drift_after * 1e12:+.2f} ps after, DCO move over {RATIO} periods "
                f"{result.dco_move * 1e12:+.2f} ps against {result.expected * 1e12:+.2f} ps that the codes give "
                f"({result.pull * 1e12:+.2f} ps of it from the change), all at the pins")

        # Power and spur over the settled cycles
        start, stop = div[-SETTLED_CYCLES - 1], div[-1]
        figures["power_mw"] = -measure.average_power(time, data["v(vdd)"], data["i(vdd)"], start, stop) * 1e3
        figures["ref_spur_dbc"] = measure.reference_spur_dbc(dco[(dco >= start) & (dco <= stop)], REF_HZ)
        log(f"transistor: power and spur over the {SETTLED_CYCLES} settled cycles from {start * 1e9:.2f} ns, "
            "the logic excluded since it runs as RTL")
        return figures, phase - middle

    # Fits and model
    def fits(self, name):
        try:
            from hatlo import fit
        except ImportError as error:
            raise Failure(f"hatlo.fit is missing ({error}), so this corner's fits cannot run") from error
        folder = self.run_dir / f"fit_{name}"
        folder.mkdir(exist_ok=True)
        netlists = [self.run_dir / name for name in ["leaves.spice"] + [f"{parent}.spice" for parent in PARENTS]]
        return fit, fit.Fits(self.header, netlists, folder)

    def fit_tdc(self):
        """The TDC fit with REF's and DIV's dither cells at the fit's code, and the dither cell's fit.

        The transistor run drives REF's cell from the logic's dither code, so
        its lock point is the middle-code point at the mean of the eight codes.
        """
        fit, fits = self.fits("tdc")
        try:
            tdc = fits.tdc(tolerance=fit.LOOP_TDC_TOLERANCE)
            dither = fits.dither()
        except fit.FitError as error:
            raise Failure(f"TDC fit: {error}") from error
        self.fit_costs["tdc"] = fits
        mean = fit.tdc_at_dither_mean(tdc, dither)
        log(f"TDC fit: step {tdc.step * 1e12:.2f} ps, middle code point DIV {tdc.middle * 1e12:.2f} ps after REF "
            f"at the pins with REF's dither cell at code {fit.TDC_DITHER_CODE}, all set below "
            f"{tdc.high * 1e12:.1f} ps and all clear from {tdc.low * 1e12:.1f} ps, CKR "
            f"{tdc.ckr_delay * 1e9:.3f} ns after REF, {fits.cpu_minutes:.2f} CPU minutes with the dither fit")
        log("dither fit: code delays " + " ".join(f"{delay * 1e12:.2f}" for delay in dither.delays)
            + f" ps, span {dither.span(tdc.step):.3f} TDC steps, so the middle code point at the mean code is "
            f"{mean.middle * 1e12:.2f} ps")
        return tdc, dither, mean

    def fit_dco(self):
        """The DCO fit of this corner, for the start codes and the model.

        Its first band is the one whose fine code for the target lies nearest
        mid-range, where the loop starts, so that the model reads that band
        from its table. The run stays at the corner's temperature.
        """
        fit, fits = self.fits("dco")
        try:
            dco = fits.dco(temperature=False, decide_fine=DECIDE_FINE)
        except fit.FitError as error:
            raise Failure(f"DCO fit: {error}") from error
        self.fit_costs["dco"] = fits
        log(f"DCO fit: bands {' '.join(str(band) for band in dco.table)}, {fits.cpu_minutes:.2f} CPU minutes")
        return dco

    def fit_release(self, dco):
        """The divider's restart at the DCO fit's estimate of the start codes."""
        fit, fits = self.fits("release")
        coarse = int(dco.target_bands[0])
        fine = int(np.clip(round(dco.target_fine(coarse, TARGET_HZ)), 0, 255))
        release = fits.release(coarse, fine)
        self.fit_costs["release"] = fits
        log(f"release fit: coarse {coarse} fine {fine}, DIV {release.div_delay * 1e12:.1f} ps after the last "
            f"counted ({release.counted}) tank edge of its period, {fits.cpu_minutes:.2f} CPU minutes")
        return release

    def model_params(self, tdc, dither, dco, release):
        """Fits of this corner for the model, written as its parameter file."""
        from hatlo import fit
        params = self.run_dir / f"{self.corner}.params"
        try:
            fit.write_params(params, tdc, dco, release,
                             {"comment": f"fits of the loop bench at {self.corner}, python3 -m hatlo.loop",
                              "corner": self.corner, "temp": self.fit_costs["dco"].temp,
                              "tempco_not_measured": True}, dither)
        except fit.FitError as error:
            raise Failure(f"fits for the model: {error}") from error
        log(f"model: parameters in {params}")
        return params

    def model_trajectory(self, params, coarse, fine, start_phase):
        """The model's phase-step response from the transistor run's codes and first phase.

        The model runs the same logic from reset, so it steps REF's dither
        through the same codes at the same cycles as the transistor run.
        """
        try:
            from hatlo import model_run
        except ImportError as error:
            raise Failure(f"hatlo.model_run is missing ({error})") from error
        try:
            image = model_run.build()
            trace = model_run.run(params, "phase_step", MODEL_SEED, self.run_dir / "model_phase_step.trace",
                                  image=image, n31=1, coarse=int(coarse), fine=int(fine), scale=int(self.scale),
                                  phase_ps=float(start_phase * 1e12), cycles=AGREEMENT_CYCLES + 8,
                                  dither_fixed=0)
        except model_run.ModelError as error:
            raise Failure(f"model: {error}") from error
        landed = np.nonzero(np.isfinite(trace.phase))[0]
        if landed.size < AGREEMENT_CYCLES or np.any(np.diff(landed[:AGREEMENT_CYCLES]) != 1):
            raise Failure(f"model: {landed.size} cycles with a DIV edge, {AGREEMENT_CYCLES} in a row wanted")
        phase = trace.phase[landed[:AGREEMENT_CYCLES]]
        if abs(phase[0] - start_phase) > 1e-12:
            raise Failure(f"model: first phase {phase[0] * 1e12:.2f} ps, not the {start_phase * 1e12:.2f} ps asked")
        return phase

    def agreement(self, params, coarse, fine, measured):
        model = self.model_trajectory(params, coarse, fine, measured[0])
        measured = measured[:AGREEMENT_CYCLES]
        agreement = measure.trajectory_difference(measured, model, measured[0])
        for number, (ours, theirs) in enumerate(zip(measured, model)):
            log(f"agreement: {number:3d} transistors {ours * 1e12:+8.2f} ps, model {theirs * 1e12:+8.2f} ps")
        log(f"agreement_pct: {agreement * 100:.3g} from the first {AGREEMENT_CYCLES} cycles of the transistor run "
            "and the model's phase_step from the same codes and phase")
        return agreement * 100

    # Bench
    def run(self):
        total_before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.fit_costs = {}
        log(f"loop bench at {self.corner}, vdd {self.vdd} V, header {self.header}")
        self.prepare()
        self.prepare_logic()
        with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
            tdc_job = pool.submit(self.fit_tdc)
            dco = self.fit_dco()
            release_job = pool.submit(self.fit_release, dco)
            coarse, fine, law = self.start_codes(dco)
            fitted, dither, tdc = tdc_job.result()
            self.scale, gain = preset_scale(law, coarse, fine, tdc.step)
            log(f"gain: {gain:.4f} codes per fine step per cycle, so the preset gain scale is "
                f"{self.scale}/{SCALE_UNITY}, as NORMALISE would set it")
            release_edge = self.logic_run(coarse, fine, tdc)
            measured = None
            try:
                data = self.transistor_run(coarse, fine, release_edge, tdc, release_job)
                transistor, measured = self.loop_figures(data, law, release_edge, tdc)
                self.figures.update(transistor)
                for name, value in transistor.items():
                    log(f"{name}: {value:.6g} from the transistor run")
            except (Failure, measure.MeasureError) as error:
                self.fail(f"transistor run: {error}")
            if measured is not None:
                try:
                    params = self.model_params(fitted, dither, dco, release_job.result())
                    self.figures["agreement_pct"] = self.agreement(params, coarse, fine, measured)
                except (Failure, measure.MeasureError) as error:
                    self.fail(f"agreement: {error}. No agreement figure is printed, and the bench fails")

        # Costs
        total_after = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = (total_after.ru_utime + total_after.ru_stime - total_before.ru_utime - total_before.ru_stime) / 60
        for label, run in self.runs.items():
            log(f"cost: {label:12s} {run.cpu_min:7.2f} CPU minutes {run.steps:8d} steps {run.sim_ns:7.1f} ns")
        for name, fits in self.fit_costs.items():
            log(f"cost: fit {name:8s} {fits.cpu_minutes:7.2f} CPU minutes {fits.steps:8d} steps in {fits.runs} "
                "ngspice runs")
        serial = [self.runs[label] for label in ("codes", "transistor") if label in self.runs]
        dco_fit = self.fit_costs.get("dco")
        serial_minutes = sum(run.cpu_min for run in serial) + (dco_fit.cpu_minutes if dco_fit else math.nan)
        serial_steps = sum(run.steps for run in serial) + (dco_fit.steps if dco_fit else 0)
        log(f"cost: {total:.2f} CPU minutes for the loop bench at {self.corner}, {serial_minutes:.2f} on its serial "
            "path (DCO fit, start codes, transistor run)")
        self.figures["cpu_min"] = total
        self.figures["steps"] = sum(run.steps for run in self.runs.values()) + \
            sum(fits.steps for fits in self.fit_costs.values())
        self.figures["serial_cpu_min"] = serial_minutes
        self.figures["serial_steps"] = serial_steps
        for name, value in self.figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        if self.failures:
            log("loop: failed: " + "; ".join(self.failures))
            return 1
        return 0

    def fail(self, message):
        log(f"loop: {message}")
        self.failures.append(message)


def main(argv=None):
    if argv:
        log("python3 -m hatlo.loop takes no arguments: run it through signoff sim (make loop CORNER=tt)")
        return 2
    try:
        return Bench().run()
    except (Failure, measure.MeasureError, OSError) as error:
        log(f"loop: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
