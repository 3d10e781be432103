"""Closed-loop bench at N = 31"""

import argparse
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
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

RATIO = 31
REF_HZ = 125e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = RATIO * REF_HZ
STEP = 5e-12
REF_START = 1e-9
PHASE_STEP = 55e-12

# DIV edges after the release in each loop run
SETTLE_CYCLES = 28
SETTLED_CYCLES = 16
TRANSISTOR_CYCLES = 12

# Stand-in checks: the drift run's fine offset, and the bounds on the DIV
# phase's distance from a straight line and on the landing's fit error
DRIFT_FINE = 16
DRIFT_CYCLES = 12
GRID_LIMIT = 0.5e-12
LANDING_LIMIT = 1e-12

# Start-code run: the first fine code held until the DCO's bias has
# settled, with the bias and DCO nodes recorded over the last STATE_WINDOW
# of that segment, then two more, each measured over the end of its segment.
BAND_CODES = {"first": 70e-9, "segment": 4.5e-9, "settle": 1.5e-9}
# The DCO fit picks the band whose target fine code lies above this one by
# at most about a band's step of 160 codes, so the start lies near mid-range
DECIDE_FINE = 48
STATE_WINDOW = 8e-9

RUNS_AT_ONCE = 3
MODEL_SEED = 1

STAND_IN_CELLS = ("coil", "dco", "dco_buffer", "divider", "div2", "fabric_buffer", "wdclk")
FRONT_CELLS = ("tdc", "retime")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE_MODELS = ("cparasitic", "cap_cmim", "rppd", "rsil", "rhigh")
DECKS = ("loop_codes", "loop_logic", "loop_stand_in", "loop_settle", "loop_transistor")
FRAGMENTS = ("loop_ref.sp", "loop_pins.sp", "logic_cosim.inc")
LOGIC_OUTPUTS = ["arm", "s", "gear", "lock"] + [f"coarse_{k}" for k in range(5)] + \
    [f"fine_{k}" for k in range(8)] + [f"e_{k}" for k in range(6)] + [f"state_{k}" for k in range(3)]

_log_lock = threading.Lock()


def log(message):
    with _log_lock:
        print(message, file=sys.stderr, flush=True)


class Failure(RuntimeError):
    pass


# Netlists
@dataclass
class Element:
    name: str
    nodes: list
    model: str
    line: str


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict
    elements: list


def statements(text):
    """Lines with their continuations joined, the PININFO comment kept whole."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("*+") and joined and joined[-1].lower().startswith("*.pininfo"):
            joined[-1] += " " + line[2:]
        elif line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line:
            joined.append(line)
    return joined


def parse_element(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise Failure(f"instance without a subcircuit: {line}")
        return Element(words[0], plain[:-1], plain[-1].lower(), line)
    if kind in "rclvib":
        return Element(words[0], words[1:3], kind, line)
    if kind in "eg":
        return Element(words[0], words[1:5], kind, line)
    raise Failure(f"element of unknown kind in a netlist: {line}")


def read_subckts(text):
    """Every subcircuit of a netlist text, by lower-case name."""
    found = {}
    current = None
    for line in statements(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, {}, [])
            found[current.name] = current
        elif lower.startswith(".ends"):
            current = None
        elif current is None:
            continue
        elif lower.startswith("*.pininfo"):
            for item in line.split()[1:]:
                port, _, direction = item.rpartition(":")
                bus = re.match(r"(\S+)\[(\d+):(\d+)\]$", port)
                if bus:
                    first, last = int(bus.group(2)), int(bus.group(3))
                    step = 1 if last >= first else -1
                    for index in range(first, last + step, step):
                        current.directions[f"{bus.group(1)}[{index}]"] = direction.upper()
                else:
                    current.directions[port] = direction.upper()
        elif line[0] in "*.$":
            continue
        else:
            current.elements.append(parse_element(line))
    return found


def node_name(port):
    """Deck node for a subcircuit port: brackets become an underscore, vss is ground."""
    if port.lower() == "vss":
        return "0"
    return re.sub(r"\[(\d+)\]$", r"_\1", port)


def instance_line(ports, subckt):
    return f"xpll {' '.join(node_name(port) for port in ports)} {subckt}"


def is_passive(element):
    return element.model in PASSIVE_MODELS or element.model in ("r", "c", "l")


def gate_loads(subckts, cell, nets, ports, prefix):
    """Copies of the devices that load the given ports of a cell, at any depth.

    nets are the nets outside on the cell's ports. Each MOS device whose gate
    sits on one of the ports is copied with drain and source on its bulk, so
    it keeps its gate capacitance. Passives from such a port to a supply are
    copied as they are.
    """
    supplies = {"vdd", "vss", "0"}
    lines = []

    def visit(name, mapping, path):
        for element in subckts[name].elements:
            words = element.line.split()
            rest = " ".join(words[1 + len(element.nodes):])
            copy = f"{element.name[0]}{prefix}{path}{element.name}"
            if element.model in MOS_MODELS:
                gate, bulk = mapping.get(element.nodes[1]), mapping.get(element.nodes[3])
                if gate is not None and gate not in supplies:
                    if bulk not in supplies:
                        raise Failure(f"{path}{element.name} of {cell} has its bulk on {element.nodes[3]}")
                    lines.append(f"{copy} {bulk} {gate} {bulk} {bulk} {rest}")
            elif is_passive(element):
                ends = [mapping.get(node) for node in element.nodes[:2]]
                if None not in ends and any(end in supplies for end in ends) \
                        and any(end not in supplies for end in ends):
                    lines.append(f"{copy} {' '.join(ends)} {rest}")
            elif element.model in subckts:
                child = subckts[element.model]
                inner = {port: mapping[net] for port, net in zip(child.ports, element.nodes) if net in mapping}
                if any(net not in supplies for net in inner.values()):
                    visit(element.model, inner, f"{path}{element.name}_")

    outer = dict(zip(subckts[cell].ports, nets))
    visit(cell, {port: net for port, net in outer.items() if port in ports or net in supplies}, "")
    return lines


def derive(subckts, top, name, removed, stand_in=None):
    """A copy of subcircuit top without the instances of the removed cells.

    Every input port of a removed instance whose net still joins the rest is
    loaded by copies of its gate devices. With stand_in, one instance of that
    stand-in takes the place of the DCO, its buffers and the divider, on the
    nets that the removed dco, divider and wdclk instances used. Nets left
    joining nothing active lose their wire loads, and ports on such nets go.
    Returns the subcircuit text and its ports.
    """
    parent = subckts[top]
    supplies = {"vdd", "vss", "0"}
    gone = [element for element in parent.elements if element.model in removed]
    kept = [element for element in parent.elements if element.model not in removed]
    active_nets = {node for element in kept if not is_passive(element) for node in element.nodes}
    added = []

    # Stand-in on the nets of the blocks it replaces
    if stand_in:
        def nets_of(cell):
            found = [element for element in gone if element.model == cell]
            if len(found) > 1:
                raise Failure(f"{top} holds {len(found)} {cell} instances")
            return dict(zip(subckts[cell].ports, found[0].nodes)) if found else {}

        dco, divider, wdclk = nets_of("dco"), nets_of("divider"), nets_of("wdclk")
        if not dco or not divider:
            raise Failure(f"{top} needs a dco and a divider instance for the stand-in")
        pins = [dco[f"coarse[{k}]"] for k in range(4, -1, -1)] + [dco[f"fine[{k}]"] for k in range(7, -1, -1)]
        pins += [divider[port] for port in ("s", "ref", "arm", "div")]
        pins += [divider.get(f"ring[{k}]", f"stand_in_ring_{k}") for k in range(7, -1, -1)]
        pins += [wdclk.get("wdclk", "stand_in_wdclk"), "vdd", "vss"]
        added.append(f"xstand_in {' '.join(pins)} {stand_in}")
        active_nets.update(pins)

    # Gate loads of the removed blocks' inputs
    for element in gone:
        cell = subckts[element.model]
        inputs = [port for port, net in zip(cell.ports, element.nodes)
                  if cell.directions.get(port) == "I" and net in active_nets and net not in supplies]
        if inputs:
            added += gate_loads(subckts, element.model, element.nodes, inputs, f"load_{element.name}_")

    lines = [element.line for element in kept
             if not is_passive(element) or any(node in active_nets for node in element.nodes if node not in supplies)]
    ports = [port for port in parent.ports if port in active_nets or port in supplies]
    text = "\n".join([f".subckt {name} {' '.join(ports)}"] + lines + added + [".ends", ""])
    return text, ports


# Logic pins
@dataclass
class LogicPins:
    inputs: list
    outputs: list
    image: str


def read_logic_pins(text):
    """Input and output nodes of the logic's d_cosim fragment, and its image path."""
    lines = statements(text)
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


def driven_nodes(texts):
    """Nodes that any element of the given deck texts connects to."""
    nodes = set()
    for text in texts:
        for line in statements(text):
            if line[0] in "*.":
                continue
            try:
                element = parse_element(line)
            except Failure:
                continue
            nodes.update(element.nodes)
    return nodes


# Waveforms
def pwl_points(time, value, tolerance=1e-6):
    """Corners of a piecewise-linear waveform, the points where its slope changes."""
    time, value = measure._check_signal(time, value)
    keep = [0]
    for index in range(1, time.size - 1):
        start = keep[-1]
        slope = (value[index + 1] - value[start]) / (time[index + 1] - time[start])
        if abs(value[start] + slope * (time[index] - time[start]) - value[index]) > tolerance:
            keep.append(index)
    keep.append(time.size - 1)
    return [(float(time[index]), float(value[index])) for index in keep]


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


@dataclass
class DcoLaw:
    """1/f^2 = a + b*coarse + c*fine, fitted from the DCO runs of this bench."""

    a: float
    b: float
    c: float

    def frequency(self, coarse, fine):
        return 1 / np.sqrt(self.a + self.b * np.asarray(coarse) + self.c * np.asarray(fine))

    def fine_for(self, coarse, frequency):
        return (frequency**-2 - self.a - self.b * coarse) / self.c


@dataclass
class Run:
    data: dict
    cpu_min: float
    sim_ns: float


def ones(word):
    return bin(int(word)).count("1")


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
        self.deck_locks = {deck: threading.Lock() for deck in DECKS}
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
        """Copy the decks into the run folder and write the files they include."""
        (self.run_dir / ".spiceinit").write_text(SPICEINIT.read_text())
        for deck in DECKS:
            shutil.copy(BENCHES / f"{deck}.sp", self.run_dir)
        for fragment in FRAGMENTS:
            shutil.copy(BENCHES / fragment, self.run_dir)
        shutil.copy(BENCHES / "behavioural" / "dco_divider.sp", self.run_dir)
        shutil.copy(self.header, self.run_dir / "corner.spice")
        if self.netlist != (self.run_dir / "leaves.spice").resolve():
            shutil.copy(self.netlist, self.run_dir / "leaves.spice")
        for parent in ("divider", "pll"):
            source = NETLISTS / f"{parent}.spice"
            if not source.is_file():
                raise Failure(f"{source} is missing: run make netlist")
            shutil.copy(source, self.run_dir / f"{parent}.spice")
        (self.run_dir / "netlists.spice").write_text("\n".join([
            "* block netlists of this run",
            ".include leaves.spice",
            ".include divider.spice",
            ".include pll.spice",
            ".include dco_divider.sp", ""]))

        # Parents and their ports
        text = "\n".join(path.read_text() for path in (self.run_dir / "leaves.spice", self.run_dir / "divider.spice",
                                                       self.run_dir / "pll.spice"))
        self.subckts = read_subckts(text)
        for cell in ("pll", "divider", "dco", "tdc", "retime", "bias"):
            if cell not in self.subckts:
                raise Failure(f"the netlists define no {cell}")
        stand_in = read_subckts((self.run_dir / "dco_divider.sp").read_text())
        self.subckts.update(stand_in)
        pll = self.subckts["pll"]
        log(f"pll ports: {' '.join(pll.ports)}")
        missing = [port for port in ("refr", "wdclk", "ring[0]") if port not in pll.ports]
        if missing:
            log(f"pll lacks the ports {', '.join(missing)} of the new port list")

        # Transistor, front, stand-in and settling forms of the PLL
        law = "law_a={law_a} law_b={law_b} law_c={law_c} lead={lead}"
        forms = {
            "transistor": (None, None),
            "front": (FRONT_CELLS, None),
            "stand_in": (FRONT_CELLS + STAND_IN_CELLS, f"dco_divider {law}"),
            "settle": (STAND_IN_CELLS, f"dco_divider {law}"),
        }
        self.ports = {}
        for form, (removed, stand_in_line) in forms.items():
            if removed is None:
                subckt, body, ports = "pll", "", pll.ports
            else:
                subckt = f"pll_{form}"
                body, ports = derive(self.subckts, "pll", subckt, set(removed), stand_in_line)
            self.ports[form] = ports
            comment = {"transistor": "every block on transistors",
                       "front": "without tdc and retime, whose inputs load REF and DIV",
                       "stand_in": "the stand-in for DCO and dividers, without tdc and retime",
                       "settle": "the stand-in for DCO and dividers, bias, tdc and retime on transistors"}[form]
            (self.run_dir / f"{form}.spice").write_text(
                f"* pll, {comment}\n{body}{instance_line(ports, subckt)}\n")
        log("settling run: bias, tdc and retime on transistors, the logic as RTL in d_cosim, and "
            f"{', '.join(STAND_IN_CELLS)} replaced by the stand-in dco_divider fitted at {self.corner}")
        log("transistor run: every block on transistors, the logic as RTL in d_cosim")

    def prepare_logic(self):
        """Copy the logic's image beside the decks and check its pins against them."""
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
        self.check_logic_inputs()

    def check_logic_inputs(self):
        """Each logic input is driven by the deck or a pll port, in every deck with the logic."""
        pins = (self.run_dir / "loop_pins.sp").read_text()
        for deck, form in (("loop_settle", "settle"), ("loop_transistor", "transistor"), ("loop_logic", None)):
            texts = [pins, (self.run_dir / f"{deck}.sp").read_text()]
            nodes = driven_nodes(texts)
            if form:
                nodes.update(node_name(port) for port in self.ports[form])
            missing = [name for name in self.logic.inputs if name not in nodes]
            if missing:
                raise Failure(f"{deck} drives no logic input {', '.join(missing)}")
        log("logic pins: register bus tied low, amp_ok tied high at the logic's pin (the amplitude loop is "
            "built later), strap_n31 and preset_en high with the preset codes")

    # Running
    def simulate(self, deck, label, params):
        """Run one deck in the run folder with its parameters, and read its waveforms."""
        with self.deck_locks[deck]:
            lines = [f"* {label}: values of this run, written by python3 -m hatlo.loop"]
            lines += [f".param {name}={value:.10g}" if isinstance(value, float) else f".param {name}={value}"
                      for name, value in params.items()]
            text = "\n".join(lines) + "\n"
            (self.run_dir / f"{deck}.param").write_text(text)
            (self.run_dir / f"{label}.param").write_text(text)
            output = self.run_dir / f"{deck}.txt"
            if output.exists():
                output.unlink()
            environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
            with open(self.run_dir / f"{label}.log", "w") as stream:
                process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=self.run_dir, env=environment,
                                           stdout=stream, stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            minutes = (usage.ru_utime + usage.ru_stime) / 60
            text = (self.run_dir / f"{label}.log").read_text(errors="replace")
            if process.returncode or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small",
                                               text, re.M):
                found = [line for line in text.splitlines() if re.search(r"error|abort|too small", line, re.I)]
                raise Failure(f"{label}: ngspice failed (exit {process.returncode}): " + " | ".join(found[:5]))
            if not output.is_file():
                raise Failure(f"{label}: ngspice wrote no {output.name}")
            output.rename(self.run_dir / f"{label}.txt")
        data = measure.read_wrdata(self.run_dir / f"{label}.txt")
        sim_ns = data["time"][-1] * 1e9
        self.runs[label] = Run(data, minutes, sim_ns)
        log(f"{label}: sim_ns {sim_ns:.1f}, steps {data['time'].size}, cpu_min {minutes:.2f}, "
            f"{sim_ns / max(minutes, 1e-9):.1f} ns per CPU minute")
        return data

    def edges(self, data, name, rising=True):
        return measure.edges(data["time"], data[f"v({name})"], self.vdd / 2, rising)

    def dco_edges(self, data):
        return measure.edges(data["time"], data["v(dco_p)"] - data["v(dco_n)"], 0.0)

    # Start codes
    def codes_run(self, label, coarse, fines, timing, save_from=0.0):
        """DCO frequency at three fine codes of one band, each from the settled end of its segment."""
        params = {"time_step": STEP, "first": timing["first"], "segment": timing["segment"], "save_from": save_from,
                  "ref_start": REF_START, "ref_shift": 0.0, "period": REF_PERIOD, "release_edge": 1,
                  "coarse": coarse}
        params.update({f"fine_{letter}": fine for letter, fine in zip("abc", fines)})
        data = self.simulate("loop_codes", label, params)
        edges = measure.edges(data["time"], data["dco_p"] - data["dco_n"], 0.0)
        found = []
        for number, fine in enumerate(fines):
            end = timing["first"] + number * timing["segment"]
            inside = edges[(edges > end - timing["segment"] + timing["settle"]) & (edges < end)]
            if inside.size < 6:
                raise Failure(f"{label}: the DCO gives {inside.size} edges at coarse {coarse} fine {fine}")
            frequency = (inside.size - 1) / (inside[-1] - inside[0])
            log(f"{label}: coarse {coarse:2d} fine {fine:3d} -> {frequency / 1e9:.6f} GHz")
            found.append(frequency)
        return np.array(found), data, edges

    def state_nodes(self):
        """Nodes of the bias and DCO instances of pll, and the nets on the bias outputs."""
        pll = self.subckts["pll"]
        nodes = []
        for cell in ("bias", "dco"):
            found = [element for element in pll.elements if element.model == cell]
            if len(found) != 1:
                raise Failure(f"pll holds {len(found)} {cell} instances")
            inside = self.subckts[cell]
            nets = sorted({node for element in inside.elements for node in element.nodes}
                          - set(inside.ports) - {"0"})
            nodes += [f"xpll.{found[0].name}.{net}".lower() for net in nets if "[" not in net]
            if cell == "bias":
                nodes += [f"xpll.{net}".lower() for net in found[0].nodes if net not in ("vdd", "vss")]
        return nodes

    def start_codes(self, dco):
        """Start codes nearest the target, the DCO law near them, and the DCO's running state.

        The DCO fit of this bench gives the band and the first estimate. The
        band holds the estimate on the loop's front until the DCO's bias has
        settled, which gives the state that the transistor decks start from,
        and then two more fine codes for the law near the start codes, with
        its worst error at the three.
        """
        from hatlo import fit
        nodes = self.state_nodes()
        (self.run_dir / "state_save.spice").write_text(
            "* vectors that the start-code runs keep\n.save v(dco_p) v(dco_n)\n"
            + "".join(f"+ v({node})\n" for node in nodes))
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
        save_from = BAND_CODES["first"] - STATE_WINDOW
        measured, data, edges = self.codes_run("codes_band", coarse, [int(code) for code in near], BAND_CODES,
                                               save_from)
        window = edges[edges < BAND_CODES["first"]]
        grid = np.linspace(window[0], window[-1], 4001)
        lines = [f"* bias and DCO nodes at coarse {coarse} fine {fine} after {BAND_CODES['first'] * 1e9:.0f} ns "
                 "on the front, averaged over whole DCO periods"]
        lines += [f".ic v({node})={np.mean(np.interp(grid, data['time'], data[node])):.6g}" for node in nodes]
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
        return coarse, start, law, error

    # Logic alone up to the release
    def logic_run(self, coarse, fine, tdc):
        refr_delay = getattr(tdc, "refr_delay", None)
        if refr_delay is None or not math.isfinite(refr_delay):
            log("logic run: the TDC fit gives no refr delay, so refr follows REF directly (only BAND reads it)")
            refr_delay = 0.0
        params = {"time_step": STEP, "stop_time": REF_START + 10 * REF_PERIOD, "ref_start": REF_START,
                  "period": REF_PERIOD, "ckr_delay": tdc.ckr_delay, "refr_delay": refr_delay,
                  "coarse": coarse, "fine": fine}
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

        # Arm and s for the stand-in deck, held after the release
        stop = np.searchsorted(time, release + 1e-9)

        def sources(names):
            lines = []
            for name in names:
                points = pwl_points(time[:stop], data[f"v({name})"][:stop])
                lines.append(f"v{name} {name} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
            return lines

        (self.run_dir / "logic_arm.spice").write_text(
            "\n".join(["* arm and s from the logic's own run"] + sources(["arm", "s"])) + "\n")
        return release_edge

    # Restart on transistors
    def restart_run(self, coarse, fine, release_edge):
        """The transistor deck itself up to its first DIV edge, with REF unshifted.

        The loop run differs from it only in REF edges after the release, so
        its first DIV edge lands where this one does. A front alone can land
        a whole DCO period apart where the prescaler's first edge falls close
        to the release.
        """
        params = self.loop_params(coarse, fine, release_edge, 0.0, 1)
        data = self.simulate("loop_transistor", "restart", params)
        landing = self.landing("restart", data, release_edge)
        dco = self.dco_edges(data)
        release = REF_START + release_edge * REF_PERIOD
        period = float(np.median(np.diff(dco[(dco > release - 2e-9) & (dco < release)])))
        log(f"restart: first DIV lands {landing * 1e12:.1f} ps after the REF edge after the release, "
            f"DCO period {period * 1e12:.2f} ps")
        return landing

    def landing(self, label, data, release_edge):
        ref = self.edges(data, "ref")
        div = self.edges(data, "div")
        fall = self.edges(data, "arm", rising=False)
        if fall.size == 0:
            raise Failure(f"{label}: arm never falls")
        release, _, landing = measure.restart_landing(ref, div, fall[0], REF_PERIOD)
        if not np.isclose(release, ref[release_edge], atol=1e-12):
            raise Failure(f"{label}: another REF edge than edge {release_edge} released the divider")
        return landing

    # Stand-in fit
    def fit_stand_in(self, coarse, fine, law, landing, release_edge):
        """Lead of the divider stand-in from the transistor landing, and its phase check.

        The first run holds the fine code DRIFT_FINE steps off, so DIV walks
        against REF: its phase must lie on a straight line, not on the step
        grid. The landing there gives the stand-in's fixed delay, and the lead
        follows for the start codes, which the second run checks.
        """
        trial = 33.5
        stop = REF_START + (release_edge + 1 + DRIFT_CYCLES) * REF_PERIOD + 1e-9
        params = {"time_step": STEP, "stop_time": stop, "ref_start": REF_START, "ref_shift": 0.0,
                  "period": REF_PERIOD, "release_edge": release_edge, "coarse": coarse, "fine": fine,
                  "drift_fine": DRIFT_FINE, "law_a": law.a, "law_b": law.b, "law_c": law.c, "lead": trial}
        data = self.simulate("loop_stand_in", "stand_in_drift", params)
        first = self.landing("stand_in_drift", data, release_edge)
        phase = measure.phase_errors(self.edges(data, "ref"), self.edges(data, "div"))
        phase = phase[-DRIFT_CYCLES:]
        residual = measure.line_residual(phase)
        drift = float(np.mean(np.diff(phase)))
        log(f"stand-in drift: DIV walks {drift * 1e12:+.3f} ps per cycle at fine {fine + DRIFT_FINE}, "
            f"largest distance from a straight line {residual * 1e12:.3f} ps over {phase.size} cycles "
            f"against {GRID_LIMIT * 1e12:.1f} ps allowed, so the DIV phase is "
            + ("not quantised to the 5 ps step" if residual <= GRID_LIMIT else "held to the time step"))
        if residual > GRID_LIMIT:
            raise Failure("stand-in: the DIV phase sits on the time-step grid")

        # Lead for the start codes
        offset = first - trial / law.frequency(coarse, fine + DRIFT_FINE)
        lead = float((landing - offset) * law.frequency(coarse, fine))
        params.update(drift_fine=0, lead=lead, stop_time=REF_START + (release_edge + 2) * REF_PERIOD + 1e-9)
        data = self.simulate("loop_stand_in", "stand_in_fit", params)
        fitted = self.landing("stand_in_fit", data, release_edge)
        log(f"stand-in fit: lead {lead:.4f} DCO cycles from the release to the first DIV edge, landing "
            f"{fitted * 1e12:.2f} ps against {landing * 1e12:.2f} ps on transistors")
        if abs(fitted - landing) > LANDING_LIMIT:
            raise Failure(f"stand-in: landing off the transistors' by {(fitted - landing) * 1e12:.2f} ps")
        return lead, fitted, residual

    # Loop runs
    def loop_params(self, coarse, fine, release_edge, shift, cycles):
        stop = REF_START + (release_edge + cycles) * REF_PERIOD + 2e-9
        return {"time_step": STEP, "stop_time": stop, "ref_start": REF_START, "ref_shift": shift,
                "period": REF_PERIOD, "release_edge": release_edge, "coarse": coarse, "fine": fine}

    def trajectory(self, label, data, release_edge, middle, cycles):
        """DIV phases at the pins after the release, against the middle-code point, with a log table."""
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
        log(f"{label}: cycle, DIV after REF less the middle code point (ps), then at the next CKR edge the "
            "codes, e, gear, state and the ones of the captured word")
        for number, edge in enumerate(div):
            later = ckr[ckr > edge]
            if later.size == 0:
                break
            sample = min(np.searchsorted(time, later[0] + 1e-9), time.size - 1)
            word = (int(round(data["word_upper"][sample])) << 20) | int(round(data["word_lower"][sample]))
            log(f"{label}: {number:3d} {(phase[number] - middle) * 1e12:8.2f}  coarse {coarse[sample]:2d} "
                f"fine {fine[sample]:3d} e {errors[sample]:+3d} gear {int(data['v(gear)'][sample] > high)} "
                f"state {state[sample]} ones {ones(word):2d}")
        return div, phase, release

    @staticmethod
    def check_start(label, phase, tdc):
        log(f"{label}: first DIV {(phase - tdc.middle) * 1e12:+.1f} ps from the middle code point, "
            f"{PHASE_STEP * 1e12:.0f} ps planned")
        if not tdc.high < phase < tdc.low:
            raise Failure(f"{label}: the first DIV edge lands outside the TDC's range")

    def settle_run(self, coarse, fine, law, lead, release_edge, landing, tdc):
        middle = tdc.middle
        shift = landing - middle - PHASE_STEP
        params = self.loop_params(coarse, fine, release_edge, shift, SETTLE_CYCLES)
        params.update(law_a=law.a, law_b=law.b, law_c=law.c, lead=lead)
        log(f"settle: REF edges after the release move {shift * 1e12:+.1f} ps so DIV starts "
            f"{PHASE_STEP * 1e12:.0f} ps late, {SETTLE_CYCLES} cycles")
        data = self.simulate("loop_settle", "settle", params)
        div, phase, _ = self.trajectory("settle", data, release_edge, middle, SETTLE_CYCLES)
        self.check_start("settle", phase[0], tdc)
        grid = np.mod(div, STEP)
        log(f"settle: DIV edges fall at {np.unique(np.round(grid * 1e15)).size} distinct places within the "
            f"5 ps step over {div.size} edges")
        settled = measure.settled_distance(phase, middle, SETTLED_CYCLES)
        run = self.runs["settle"]
        log(f"settle: {run.sim_ns / run.cpu_min:.1f} ns of simulated time per CPU minute")
        return settled

    def transistor_run(self, coarse, fine, law, release_edge, landing, tdc):
        middle = tdc.middle
        shift = landing - middle - PHASE_STEP
        params = self.loop_params(coarse, fine, release_edge, shift, TRANSISTOR_CYCLES)
        log(f"transistor: REF edges after the release move {shift * 1e12:+.1f} ps so DIV starts "
            f"{PHASE_STEP * 1e12:.0f} ps late, {TRANSISTOR_CYCLES} cycles")
        data = self.simulate("loop_transistor", "transistor", params)
        div, phase, release = self.trajectory("transistor", data, release_edge, middle, TRANSISTOR_CYCLES)
        self.check_start("transistor", phase[0], tdc)
        time = data["time"]
        dco = self.dco_edges(data)
        figures = {"miscounts": measure.miscounts(dco, div, RATIO)}
        log(f"transistor: DCO periods per DIV period {list(measure.dco_counts(dco, div))}")

        # First correction, its sign and rate from the pins
        high = self.vdd / 2
        codes = code_values(data, "coarse", 5, high) * 256 + code_values(data, "fine", 8, high)
        before = codes[np.searchsorted(time, release)]
        changes, after = code_changes(time, codes, release)
        if changes.size == 0:
            log("transistor: the codes never move after the release, so sign_ok = 0")
            figures["sign_ok"] = 0
            correction_time = div[0]
        else:
            values = np.concatenate(([before], after))
            frequencies = law.frequency(values // 256, values % 256)
            result = measure.first_correction(div, phase, dco, middle, changes, frequencies, RATIO, REF_PERIOD)
            figures["sign_ok"] = int(result.ok)
            correction_time = result.change_time
            log(f"transistor: first correction at {result.change_time * 1e9:.2f} ns, codes "
                f"{before // 256}/{before % 256} -> {after[0] // 256}/{after[0] % 256}, DIV phase error "
                f"{result.error * 1e12:+.1f} ps, DIV phase move per cycle {result.drift_before * 1e12:+.2f} ps "
                f"before and {result.drift_after * 1e12:+.2f} ps after, DCO move over {RATIO} periods "
                f"{result.dco_move * 1e12:+.2f} ps against {result.expected * 1e12:+.2f} ps that the codes give "
                f"({result.pull * 1e12:+.2f} ps of it from the change), all at the pins")

        # Power and spur after the first correction
        ref = self.edges(data, "ref")
        window = ref[(ref > correction_time) & (ref < div[-1])]
        if window.size < 2:
            raise Failure("transistor: less than a REF period after the first correction")
        start, stop = window[0], window[-1]
        power = -measure.average_power(time, data["v(vdd)"], data["i(vdd)"], start, stop)
        figures["power_mw"] = power * 1e3
        figures["ref_spur_dbc"] = measure.reference_spur_dbc(dco[(dco >= start) & (dco <= stop)], REF_HZ)
        log(f"transistor: power and spur over {window.size - 1} REF periods from {start * 1e9:.2f} ns, "
            "the logic excluded since it runs as RTL")
        run = self.runs["transistor"]
        log(f"transistor: {run.sim_ns / run.cpu_min:.1f} ns of simulated time per CPU minute")
        return figures, phase - middle

    # Fits and model
    def fits(self, name):
        try:
            from hatlo import fit
        except ImportError as error:
            raise Failure(f"hatlo.fit is missing ({error}), so this corner's fits cannot run") from error
        folder = self.run_dir / f"fit_{name}"
        folder.mkdir(exist_ok=True)
        netlists = [self.run_dir / name for name in ("leaves.spice", "divider.spice", "pll.spice")]
        return fit, fit.Fits(self.header, netlists, folder)

    def fit_tdc(self):
        fit, fits = self.fits("tdc")
        try:
            tdc = fits.tdc(tolerance=fit.LOOP_TDC_TOLERANCE)
        except fit.FitError as error:
            raise Failure(f"TDC fit: {error}") from error
        log(f"TDC fit: step {tdc.step * 1e12:.2f} ps, middle code point DIV {tdc.middle * 1e12:.2f} ps after REF "
            f"at the pins, all set below {tdc.high * 1e12:.1f} ps and all clear from {tdc.low * 1e12:.1f} ps, CKR "
            f"{tdc.ckr_delay * 1e9:.3f} ns after REF, {fits.cpu_minutes:.2f} CPU minutes")
        return tdc

    def fit_dco(self):
        """The DCO fit of this corner, for the start codes and the model.

        Its first band is the one whose fine code for the target lies nearest
        mid-range, where the loop starts, so that the model reads that band
        from its table. The phase-step run stays at the corner's temperature.
        """
        fit, fits = self.fits("dco")
        try:
            dco = fits.dco(temperature=False, decide_fine=DECIDE_FINE)
        except fit.FitError as error:
            raise Failure(f"DCO fit: {error}") from error
        log(f"DCO fit: bands {' '.join(str(band) for band in dco.table)}, {fits.cpu_minutes:.2f} CPU minutes")
        return dco

    def model_params(self, tdc, dco, coarse, fine):
        """Fits of this corner for the model, written as its parameter file."""
        fit, fits = self.fits("model")
        try:
            release = fits.release(coarse, fine)
            params = self.run_dir / f"{self.corner}.params"
            fit.write_params(params, tdc, dco, release,
                             {"comment": f"fits of the loop bench at {self.corner}, python3 -m hatlo.loop",
                              "corner": self.corner, "temp": fits.temp, "tempco_not_measured": True})
        except fit.FitError as error:
            raise Failure(f"fits for the model: {error}") from error
        log(f"model: parameters in {params}, fits for the model took {fits.cpu_minutes:.2f} CPU minutes")
        return params

    def model_trajectory(self, params, coarse, fine, start_phase):
        """The model's phase-step response from the transistor run's codes and first phase."""
        try:
            from hatlo import model_run
        except ImportError as error:
            raise Failure(f"hatlo.model_run is missing ({error})") from error
        try:
            image = model_run.build()
            trace = model_run.run(params, "phase_step", MODEL_SEED, self.run_dir / "model_phase_step.trace",
                                  image=image, n31=1, coarse=int(coarse), fine=int(fine),
                                  phase_ps=float(start_phase * 1e12),
                                  cycles=TRANSISTOR_CYCLES + 8)
        except model_run.ModelError as error:
            raise Failure(f"model: {error}") from error
        landed = np.nonzero(np.isfinite(trace.phase))[0]
        if landed.size < TRANSISTOR_CYCLES or np.any(np.diff(landed[:TRANSISTOR_CYCLES]) != 1):
            raise Failure(f"model: {landed.size} cycles with a DIV edge, {TRANSISTOR_CYCLES} in a row wanted")
        phase = trace.phase[landed[:TRANSISTOR_CYCLES]]
        if abs(phase[0] - start_phase) > 1e-12:
            raise Failure(f"model: first phase {phase[0] * 1e12:.2f} ps, not the {start_phase * 1e12:.2f} ps asked")
        return phase

    # Bench
    def run(self):
        total_before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log(f"loop bench at {self.corner}, vdd {self.vdd} V, header {self.header}")
        self.prepare()
        self.prepare_logic()
        with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
            tdc_job = pool.submit(self.fit_tdc)
            dco = self.fit_dco()
            coarse, fine, law, law_error = self.start_codes(dco)
            tdc = tdc_job.result()
            middle = tdc.middle
            release_edge = self.logic_run(coarse, fine, tdc)
            landing = self.restart_run(coarse, fine, release_edge)
            lead, stand_in_landing, _ = self.fit_stand_in(coarse, fine, law, landing, release_edge)

            settle_job = pool.submit(self.settle_run, coarse, fine, law, lead, release_edge, stand_in_landing, tdc)
            transistor_job = pool.submit(self.transistor_run, coarse, fine, law, release_edge, landing, tdc)
            params_job = pool.submit(self.model_params, tdc, dco, coarse, fine)
            try:
                transistor, measured = transistor_job.result()
                self.figures.update(transistor)
                for name in transistor:
                    log(f"{name}: {transistor[name]:.6g} from the transistor run")
            except (Failure, measure.MeasureError) as error:
                self.fail(f"transistor run: {error}")
                measured = None
            if measured is not None:
                try:
                    model = self.model_trajectory(params_job.result(), coarse, fine, measured[0])
                    agreement = measure.trajectory_difference(measured, model, measured[0])
                    self.figures["agreement_pct"] = agreement * 100
                    for number, (ours, theirs) in enumerate(zip(measured, model)):
                        log(f"agreement: {number:3d} transistors {ours * 1e12:+8.2f} ps, "
                            f"model {theirs * 1e12:+8.2f} ps")
                    log(f"agreement_pct: {agreement * 100:.3g} from the transistor run and the model's phase_step")
                except (Failure, measure.MeasureError) as error:
                    self.fail(f"agreement: {error}. No agreement figure is printed, and the bench fails")
            try:
                self.figures["settled_ps"] = settle_job.result() * 1e12
                log(f"settled_ps: {self.figures['settled_ps']:.4g} from the settling run, last "
                    f"{SETTLED_CYCLES} cycles against the middle code point {middle * 1e12:.2f} ps")
            except (Failure, measure.MeasureError) as error:
                self.fail(f"settling run: {error}")

        # CPU
        total_after = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = (total_after.ru_utime + total_after.ru_stime - total_before.ru_utime - total_before.ru_stime) / 60
        ours = sum(run.cpu_min for run in self.runs.values())
        for label, run in self.runs.items():
            log(f"cpu_min {run.cpu_min:7.2f}  {label}")
        log(f"cpu_min {total - ours:7.2f}  fits, model and builds")
        log(f"cpu_min {total:7.2f}  total of the loop bench at {self.corner}")
        self.figures["cpu_min"] = total
        for name, value in self.figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        if self.failures:
            log("loop: failed: " + "; ".join(self.failures))
            return 1
        return 0

    def fail(self, message):
        log(f"loop: {message}")
        self.failures.append(message)


def captured_words(data, settle=1e-9):
    """The retimed word a settle time after each CKR edge, from its two packed 20-bit halves."""
    for name in ("v(ckr)", "word_upper", "word_lower"):
        if name not in data:
            raise Failure(f"the waveforms hold no {name}")
    time = data["time"]
    high = 0.5 * float(np.max(data["v(ckr)"]))
    words = []
    for edge in measure.edges(time, data["v(ckr)"], high):
        if edge + settle > time[-1]:
            break
        index = int(np.searchsorted(time, edge + settle))
        halves = [float(data[name][index]) for name in ("word_upper", "word_lower")]
        if any(half != round(half) or not 0 <= half < 2**20 for half in halves):
            raise Failure(f"the word after the CKR edge at {edge * 1e9:.2f} ns is not two 20-bit numbers")
        words.append((int(halves[0]) << 20) | int(halves[1]))
    return words


@dataclass(frozen=True)
class Comparison:
    """Two runs of one settling deck, cycle by cycle.

    differing holds the numbers of the cycles whose captured words differ,
    largest_phase the largest difference of the DIV phases.
    """

    words: int
    differing: list
    phases: int
    largest_phase: float


def compare_captures(words, other_words, phases, other_phases, partial=False):
    """Captured words and DIV phases of two runs compared in order.

    With partial, the other run may have stopped early and only the cycles
    it reached count. Otherwise both must hold as many words and phases.
    """
    for found in (words, other_words):
        if not found or any(not isinstance(word, (int, np.integer)) or not 0 <= word < 2**40 for word in found):
            raise Failure("compare: each run needs at least one captured word, each a 40-bit number")
    phases, other_phases = np.asarray(phases, dtype=float), np.asarray(other_phases, dtype=float)
    for found in (phases, other_phases):
        if found.ndim != 1 or found.size == 0 or not np.all(np.isfinite(found)):
            raise Failure("compare: each run needs at least one finite DIV phase")
    if partial:
        if len(other_words) > len(words) or other_phases.size > phases.size:
            raise Failure("compare: the shorter run holds more cycles than the full one")
    elif len(words) != len(other_words) or phases.size != other_phases.size:
        raise Failure(f"compare: {len(words)} and {len(other_words)} words, {phases.size} and "
                      f"{other_phases.size} DIV phases")
    count = min(len(words), len(other_words))
    differing = [index for index in range(count) if words[index] != other_words[index]]
    span = min(phases.size, other_phases.size)
    largest = float(np.max(np.abs(phases[:span] - other_phases[:span])))
    return Comparison(count, differing, span, largest)


def settle_captures(path):
    """Captured words and DIV phases after the release of a settling run's waveforms."""
    data = measure.read_wrdata(path)
    high = 0.5 * float(np.max(data["v(ckr)"]))
    ref = measure.edges(data["time"], data["v(ref)"], high)
    div = measure.edges(data["time"], data["v(div)"], high)
    fall = measure.edges(data["time"], data["v(arm)"], high, rising=False)
    if fall.size == 0:
        raise Failure(f"{path}: arm never falls")
    release = ref[ref > fall[0]]
    if release.size == 0:
        raise Failure(f"{path}: no REF edge follows the fall of arm")
    return captured_words(data), measure.phase_errors(ref, div[div > release[0]]), data["time"].size


def param_value(text, name):
    found = re.findall(rf"^\.param {name}=(\S+)$", text, flags=re.M)
    if len(found) != 1:
        raise Failure(f"the settling parameters set {name} {len(found)} times")
    return float(found[0])


def compare_words(source, folder, step, cycles=None, against=None, phase_limit=None):
    """Compare the captured words and DIV phases of a settling run with another run of its deck.

    Without against, the deck reruns in folder at a fixed step, for all its
    cycles or the first given number. With against, two finished runs are
    compared as they are.
    """
    source = Path(source).resolve()
    if against:
        other = Path(against).resolve() / "settle.txt"
        label = f"run in {other.parent}"
        minutes = None
    else:
        folder = Path(folder).resolve()
        if folder.exists():
            raise Failure(f"{folder} exists already")

        def ignore(_, names):
            return [name for name in names if name.startswith(("fit_", "model_"))
                    or (name.endswith(".txt") and name != "settle.txt")]

        shutil.copytree(source, folder, ignore=ignore)
        text = (folder / "settle.param").read_text()
        text, count = re.subn(r"^\.param time_step=\S+$", f".param time_step={step:.6g}", text, flags=re.M)
        if count != 1:
            raise Failure(f"{source / 'settle.param'} sets no time_step")
        if cycles:
            stop = param_value(text, "ref_start") + (param_value(text, "release_edge") + cycles) \
                * param_value(text, "period") + 2e-9
            text = re.sub(r"^\.param stop_time=\S+$", f".param stop_time={stop:.6g}", text, flags=re.M)
        (folder / "loop_settle.param").write_text(text)
        label = f"rerun at a fixed {step * 1e12:g} ps step"
        log(f"compare: running loop_settle.sp in {folder} at a fixed {step * 1e12:g} ps step, "
            + (f"{cycles} cycles" if cycles else "all cycles"))
        with open(folder / "settle_reference.log", "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", "loop_settle.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT),
                                                                          PDK="ihp-sg13g2"))
            _, status, usage = os.wait4(process.pid, 0)
        minutes = (usage.ru_utime + usage.ru_stime) / 60
        if os.waitstatus_to_exitcode(status):
            raise Failure(f"compare: ngspice failed, see {folder / 'settle_reference.log'}")
        other = folder / "loop_settle.txt"
    words, phases, points = settle_captures(source / "settle.txt")
    other_words, other_phases, other_points = settle_captures(other)
    result = compare_captures(words, other_words, phases, other_phases, partial=bool(cycles) and not against)
    log(f"compare: run in {source}, {points} time points, against the {label}, {other_points} time points")
    for index in range(result.words):
        log(f"compare: word {index:3d} run {words[index]:010x} ({ones(words[index]):2d} ones), "
            f"other {other_words[index]:010x} ({ones(other_words[index]):2d} ones)"
            + ("  differs" if index in result.differing else ""))
    for index in range(result.phases):
        log(f"compare: DIV {index:3d} after REF {phases[index] * 1e12:9.3f} ps run, "
            f"{other_phases[index] * 1e12:9.3f} ps other, difference "
            f"{(other_phases[index] - phases[index]) * 1e12:+.3f} ps")
    print(f"words_compared = {result.words}")
    print(f"words_differing = {len(result.differing)}")
    print(f"phases_compared = {result.phases}")
    print(f"largest_phase_difference_ps = {result.largest_phase * 1e12:.4g}")
    if minutes is not None:
        print(f"reference_cpu_min = {minutes:.4g}")
    failed = bool(result.differing) or (phase_limit is not None and result.largest_phase > phase_limit)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare-words", metavar="RUN_DIR",
                        help="rerun the settling deck of a finished run at a fixed --step-ps and compare its "
                             "captured words and DIV phases")
    parser.add_argument("--into", default="/tmp/hatlo/loop/reference", help="folder for the rerun")
    parser.add_argument("--step-ps", type=float, default=1.0)
    parser.add_argument("--cycles", type=int, help="rerun only this many cycles after the release")
    parser.add_argument("--against", metavar="OTHER_RUN_DIR",
                        help="compare with the settling run of another finished folder instead of a rerun")
    parser.add_argument("--phase-limit-ps", type=float,
                        help="fail when a DIV phase differs by more than this as well")
    args = parser.parse_args(argv)
    try:
        if args.compare_words:
            limit = None if args.phase_limit_ps is None else args.phase_limit_ps * 1e-12
            return compare_words(args.compare_words, args.into, args.step_ps * 1e-12, args.cycles,
                                 args.against, limit)
        return Bench().run()
    except (Failure, measure.MeasureError, OSError) as error:
        log(f"loop: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
