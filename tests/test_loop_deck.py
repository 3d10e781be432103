"""Loop bench deck and placement tests"""

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hatlo import loop, measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def body(lines, name):
    start = next(number for number, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(number for number, line in enumerate(lines) if number > start and line.lower().startswith(".ends"))
    return lines[start], lines[start + 1:end]


def pll_body():
    netlist = ROOT / "build" / "netlist" / "pll.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make netlist")
    return body(statements(netlist.read_text()), "pll")[1]


# Front of the start-code run
def test_front_holds_the_pll_without_tdc_retime_and_dither():
    print("checking the start-code front against the pll netlist, tdc, retime and dither and their nets left out")
    pll = pll_body()
    header, front = body(statements((loop.BENCHES / "loop_codes.sp").read_text()), "pll_front")
    kept = [line for line in pll if line.split()[-1] not in ("tdc", "retime", "dither")]
    active = {node for line in kept if not line.startswith("XC") for node in line.split()[1:-1]}
    expected = [line for line in kept if not line.startswith("XC") or line.split()[1] in active]
    assert sorted(front) == sorted(expected)
    ports = header.split()[2:]
    assert "ckr" not in ports and "refr" not in ports and "dco_p" in ports
    assert not any(port.startswith("dither") for port in ports)


def test_decks_place_the_pll_with_its_bias_and_dco_instances():
    print("checking that the state's instances are the pll's bias and dco")
    pll = pll_body()
    models = {line.split()[0].lower(): line.split()[-1] for line in pll if line.lower().startswith("x")}
    assert [models[name] for name in loop.STATE_INSTANCES] == ["bias", "dco"]
    transistor = statements((loop.BENCHES / "loop_transistor.sp").read_text())
    assert any(line.startswith("xpll ") and line.endswith(" pll") for line in transistor)
    assert not any(re.match(r"\.include (transistor|settle|stand_in)\.spice", line) for line in transistor)


def test_transistor_deck_joins_every_pll_port_by_name():
    print("checking that each pll port, the dither code included, meets the deck node of its name")
    netlist = ROOT / "build" / "netlist" / "pll.spice"
    ports = statements(netlist.read_text())[0].split()[2:]
    transistor = statements((loop.BENCHES / "loop_transistor.sp").read_text())
    nodes = next(line for line in transistor if line.startswith("xpll ")).split()[1:-1]
    expected = ["0" if port == "vss" else re.sub(r"\[(\d+)\]$", r"_\1", port) for port in ports]
    assert nodes == expected
    assert nodes[nodes.index("arm") + 1:nodes.index("arm") + 4] == ["dither_2", "dither_1", "dither_0"]
    logic = loop.read_logic_pins((loop.BENCHES / "logic_cosim.inc").read_text())
    assert {"dither_2", "dither_1", "dither_0"} <= set(logic.outputs)


# Logic pins
PLL_TEXT = """.subckt pll ref div vdd vss
x3 ref div a b
+ vdd vss tdc
x4 a b vdd vss retime
.ends
"""
TDC_TEXT = """.subckt tdc ref div vdd vss
x0 s0 f0 s1 f1 t0 vdd vss tdc_stage
x1 s1 f1 s2 f2 t1
+ vdd vss tdc_stage
XPd fe f2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_tdc_nodeset_names_every_stage_inside_the_pll():
    lines = loop.tdc_nodeset(PLL_TEXT, TDC_TEXT).splitlines()
    assert lines[0].startswith("*") and len(lines) == 3
    assert lines[1] == (".nodeset v(xpll.x3.x0.on)={vdd} v(xpll.x3.x0.op)={vdd} "
                        "v(xpll.x3.x0.xn)={vdd} v(xpll.x3.x0.xp)={vdd} v(xpll.x3.x0.tail)={vdd}")
    assert lines[2].startswith(".nodeset v(xpll.x3.x1.on)=")


def test_transistor_deck_includes_the_tdc_nodeset():
    assert ".include tdc_nodeset.spice" in statements((ROOT / "benches" / "loop_transistor.sp").read_text())


@pytest.mark.parametrize("pll, tdc", [
    (PLL_TEXT.replace("+ vdd vss tdc", "+ vdd vss other"), TDC_TEXT),
    (PLL_TEXT + "x5 ref div a b vdd vss tdc\n", TDC_TEXT),
    (PLL_TEXT, TDC_TEXT.replace("tdc_stage", "other_stage")),
])
def test_tdc_nodeset_fails_without_one_tdc_or_any_stage(pll, tdc):
    with pytest.raises(loop.Failure):
        loop.tdc_nodeset(pll, tdc)


def test_logic_pins_known_answer():
    pins = loop.read_logic_pins((CASES / "loop_logic.inc").read_text())
    assert pins.inputs == ["rst_n", "ckr", "word_1", "word_0"]
    assert pins.outputs == ["arm", "fine_0"]
    assert pins.image == "build/cosim/small.vvp"


def test_logic_pins_garbled_raise():
    text = (CASES / "loop_logic.inc").read_text()
    with pytest.raises(loop.Failure):
        loop.read_logic_pins(text.replace('sim_args=["build/cosim/small.vvp"]', ""))
    with pytest.raises(loop.Failure):
        loop.read_logic_pins(text.replace("small_dac dac_bridge", "small_dac other_bridge"))


# Waveforms
def test_code_values_and_changes():
    time = np.arange(6) * 1e-9
    data = {"time": time,
            "v(fine_1)": np.array([0, 0, 1.2, 1.2, 0, 0]),
            "v(fine_0)": np.array([1.2, 1.2, 0, 1.2, 1.2, 1.2])}
    values = loop.code_values(data, "fine", 2, 0.6)
    assert list(values) == [1, 1, 2, 3, 1, 1]
    changes, after = loop.code_changes(time, values, 1.5e-9)
    assert list(changes) == pytest.approx([2e-9, 3e-9, 4e-9], abs=1e-15)
    assert list(after) == [2, 3, 1]


def test_dco_law_inverse():
    law = loop.DcoLaw(5.755e-20, 7.83e-22, 5.80e-24)
    frequency = law.frequency(11, 74)
    assert law.fine_for(11, frequency) == pytest.approx(74)
    assert law.frequency(11, 75) < frequency < law.frequency(10, 74)


# Running state
def write_state(path, values):
    lines = ["* Intermediate Transient Solution", ".ic v(vdd) = 1.2"]
    lines += [f".ic v({node}) = {value}" for node, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def test_average_state_keeps_bias_and_dco_nets(tmp_path):
    print("checking the mean of three node files, inner device nodes and other blocks left out")
    samples = [{"xpll.x1.nb": 0.5, "xpll.x3.tail": 0.6, "xpll.x3.xc1.1": 9.0, "xpll.ib_dco": 0.52,
                "xpll.x6.rst": 1.2, "xpll.x31.tail": 7.0},
               {"xpll.x1.nb": 0.6, "xpll.x3.tail": 0.9, "xpll.x3.xc1.1": 9.0, "xpll.ib_dco": 0.54,
                "xpll.x6.rst": 0.0, "xpll.x31.tail": 7.0},
               {"xpll.x1.nb": 0.7, "xpll.x3.tail": 0.3, "xpll.x3.xc1.1": 9.0, "xpll.ib_dco": 0.56,
                "xpll.x6.rst": 0.0, "xpll.x31.tail": 7.0}]
    paths = []
    for number, values in enumerate(samples):
        paths.append(tmp_path / f"state_{number}")
        write_state(paths[-1], values)
    state = loop.average_state(paths)
    assert state == pytest.approx({"xpll.ib_dco": 0.54, "xpll.x1.nb": 0.6, "xpll.x3.tail": 0.6})


def test_average_state_rejects_missing_garbled_or_unequal_files(tmp_path):
    first = tmp_path / "first"
    write_state(first, {"xpll.x1.nb": 0.5, "xpll.x3.tail": 0.6})
    with pytest.raises(loop.Failure):
        loop.average_state([first, tmp_path / "missing"])
    garbled = tmp_path / "garbled"
    garbled.write_text(".ic v(xpll.x1.nb) = half\n")
    with pytest.raises(loop.Failure):
        loop.average_state([first, garbled])
    other = tmp_path / "other"
    write_state(other, {"xpll.x1.nb": 0.5})
    with pytest.raises(loop.Failure):
        loop.average_state([first, other])
    empty = tmp_path / "empty"
    write_state(empty, {"xpll.x6.rst": 0.5})
    with pytest.raises(loop.Failure):
        loop.average_state([empty])
    with pytest.raises(loop.Failure):
        loop.average_state([])


# Placing the phase step
PERIOD = 1 / 3.875e9
RELEASE = 20e-9
PIN_DELAY = 61e-12
TOGGLE = RELEASE + PIN_DELAY + 0.62e-9


def fitted(rising=True, lag=50e-12, div_delay=120e-12):
    return SimpleNamespace(counted="rising" if rising else "falling", toggle_lag=lag, div_delay=div_delay)


def halted_waves(phase=0.3, toggle=TOGGLE):
    """Tank, prescaler output and REF pin up to a halt 2 ns after the release."""
    time = np.arange(0.0, RELEASE + 2e-9, 1e-12)
    tank = 0.7 * np.sin(2 * np.pi * (time / PERIOD + phase))
    prescaler = np.where(time < toggle, -0.3, 0.3)
    ref = np.where(time < RELEASE + PIN_DELAY, 0.0, 1.2)
    ref = np.convolve(ref, np.ones(20) / 20, mode="same")
    return time, tank, prescaler, ref


def counted_before(rising, toggle, phase):
    """The last crossing of the given direction before toggle, from the tank's phase."""
    offset = 0.0 if rising else 0.5
    count = np.floor(toggle / PERIOD + phase - offset)
    return (count - phase + offset) * PERIOD


@pytest.mark.parametrize("rising", [True, False])
def test_place_ref_known_answer(rising):
    print(f"checking the REF placement from the {'rising' if rising else 'falling'} tank crossing")
    counted = counted_before(rising, TOGGLE, 0.3)
    time, tank, prescaler, ref = halted_waves()
    placement = loop.place_ref(time, tank, prescaler, ref, RELEASE, fitted(rising, TOGGLE - counted), 300e-12,
                               0.6, 31)
    assert placement.period == pytest.approx(PERIOD, abs=0.01e-12)
    assert placement.counted == pytest.approx(counted, abs=0.05e-12)
    assert placement.pin_delay == pytest.approx(PIN_DELAY - 0.5e-12, abs=1e-12)
    div = counted + 29 * PERIOD + 120e-12
    assert placement.div_edge == pytest.approx(div, abs=1e-12)
    assert placement.source_start == pytest.approx(div - 300e-12 - placement.pin_delay, abs=1e-15)


def test_place_ref_moves_with_the_tank_phase_and_the_edge_direction():
    print("checking that a quarter DCO period of tank phase, or the other edge direction, moves the placement")
    time, tank, prescaler, ref = halted_waves(phase=0.3)
    lag = TOGGLE - counted_before(True, TOGGLE, 0.3)
    rising = loop.place_ref(time, tank, prescaler, ref, RELEASE, fitted(True, lag), 300e-12, 0.6, 31)
    other = TOGGLE - counted_before(False, TOGGLE, 0.3)
    falling = loop.place_ref(time, tank, prescaler, ref, RELEASE, fitted(False, other), 300e-12, 0.6, 31)
    assert abs(rising.source_start - falling.source_start) > 0.2 * PERIOD
    time, tank, prescaler, ref = halted_waves(phase=0.55)
    counted = counted_before(True, TOGGLE, 0.55)
    moved = loop.place_ref(time, tank, prescaler, ref, RELEASE, fitted(True, TOGGLE - counted), 300e-12, 0.6, 31)
    assert moved.counted == pytest.approx(counted, abs=0.05e-12)


def test_place_ref_takes_the_crossing_nearest_the_fitted_lag():
    print("checking a toggle 1 ps after its crossing against a fitted lag of 4 ps, and a lag near a period")
    counted = counted_before(True, TOGGLE, 0.3)
    time, tank, prescaler, ref = halted_waves(toggle=counted + 1e-12)
    early = loop.place_ref(time, tank, prescaler, ref, RELEASE, fitted(True, 4e-12), 300e-12, 0.6, 31)
    assert early.counted == pytest.approx(counted, abs=0.05e-12)
    time, tank, prescaler, ref = halted_waves(toggle=counted + PERIOD - 1e-12)
    late = loop.place_ref(time, tank, prescaler, ref, RELEASE, fitted(True, PERIOD - 4e-12), 300e-12, 0.6, 31)
    assert late.counted == pytest.approx(counted, abs=0.05e-12)


def test_place_ref_fails_without_toggle_release_or_history():
    lag = TOGGLE - counted_before(True, TOGGLE, 0.3)
    time, tank, prescaler, ref = halted_waves(toggle=RELEASE + 3e-9)
    with pytest.raises(measure.MeasureError):
        loop.place_ref(time, tank, prescaler, ref, RELEASE, fitted(True, lag), 300e-12, 0.6, 31)
    time, tank, prescaler, ref = halted_waves()
    with pytest.raises(measure.MeasureError):
        loop.place_ref(time, tank, prescaler, np.zeros_like(ref), RELEASE, fitted(True, lag), 300e-12, 0.6, 31)
    with pytest.raises(measure.MeasureError):
        loop.place_ref(time, tank, prescaler, ref, RELEASE, fitted(True, -1e-12), 300e-12, 0.6, 31)
    with pytest.raises(measure.MeasureError):
        loop.place_ref(time, tank, prescaler, ref[:-5], RELEASE, fitted(True, lag), 300e-12, 0.6, 31)
    late = time > RELEASE + 1.5e-9
    with pytest.raises(measure.MeasureError):
        loop.place_ref(time[late], tank[late], prescaler[late], ref[late], RELEASE, fitted(True, lag), 300e-12,
                       0.6, 31)


def law_step(law, coarse, fine, gain):
    """TDC step that gives the loop the gain, from the slope of 1/f = sqrt(1/f^2)."""
    slope = law.c / (2 * np.sqrt(law.a + law.b * coarse + law.c * fine))
    return loop.RATIO * slope / gain


@pytest.mark.parametrize("gain, expected", [(0.030, 256), (0.015, 512), (0.060, 128), (0.024, 320)])
def test_preset_scale_known_answer(gain, expected):
    print(f"checking the preset gain scale at K = {gain}")
    law = loop.DcoLaw(5.755e-20, 7.83e-22, 5.80e-24)
    scale, found = loop.preset_scale(law, 11, 101, law_step(law, 11, 101, gain))
    assert scale == expected and found == pytest.approx(gain, rel=1e-3)


def test_preset_scale_grows_with_the_tdc_step():
    law = loop.DcoLaw(5.755e-20, 7.83e-22, 5.80e-24)
    step = law_step(law, 11, 101, 0.030)
    assert loop.preset_scale(law, 11, 101, 1.2 * step)[0] > 256 > loop.preset_scale(law, 11, 101, 0.8 * step)[0]


@pytest.mark.parametrize("law, step, message", [
    (loop.DcoLaw(5.755e-20, 7.83e-22, 5.80e-24), 0.0, "no step"),
    (loop.DcoLaw(5.755e-20, 7.83e-22, 5.80e-24), float("nan"), "no step"),
    (loop.DcoLaw(6.5e-20, 7.83e-22, -5.80e-24), 12e-12, "no gain"),
    (loop.DcoLaw(5.755e-20, 7.83e-22, 5.80e-24), 100e-12, "outside"),
])
def test_preset_scale_fails_without_a_usable_gain(law, step, message):
    with pytest.raises(loop.Failure, match=message):
        loop.preset_scale(law, 11, 101, step)
