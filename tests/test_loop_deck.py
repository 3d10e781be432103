"""Loop bench deck construction tests"""

from pathlib import Path

import numpy as np
import pytest

from hatlo import loop

CASES = Path(__file__).parent / "cases"
STAND_IN = "dco_divider lead={lead}"


def subckts():
    text = (CASES / "loop_pll.spice").read_text()
    text += (Path(loop.BENCHES) / "behavioural" / "dco_divider.sp").read_text()
    return loop.read_subckts(text)


def lines_of(text):
    return text.splitlines()


# Reading netlists
def test_ports_directions_and_buses():
    print("checking ports and PININFO directions, buses expanded")
    cells = subckts()
    pll = cells["pll"]
    assert pll.ports[:3] == ["ref", "coarse[4]", "coarse[3]"]
    assert pll.ports[-2:] == ["vdd", "vss"]
    assert pll.directions["coarse[2]"] == "I"
    assert pll.directions["fine[0]"] == "I"
    assert pll.directions["dco_n"] == "O"
    assert cells["dco"].directions["coarse[0]"] == "I"
    assert cells["divider"].directions["ring[1]"] == "O"
    assert [element.model for element in pll.elements][:3] == ["bias", "dco", "divider"]


def test_instance_line_names_nodes():
    line = loop.instance_line(["ref", "word[12]", "ring[0]", "vdd", "vss"], "pll")
    assert line == "xpll ref word_12 ring_0 vdd 0 pll"


def test_unknown_element_raises():
    with pytest.raises(loop.Failure):
        loop.read_subckts(".subckt a x y\nq1 x y 0 npn\n.ends\n")
    with pytest.raises(loop.Failure):
        loop.read_subckts(".subckt a x y\nx1 w=1\n.ends\n")


# Derived forms
def test_front_loads_ref_and_div_and_drops_the_outputs():
    print("checking the front: tdc and retime gone, their inputs kept as gate loads")
    text, ports = loop.derive(subckts(), "pll", "pll_front", set(loop.FRONT_CELLS))
    lines = lines_of(text)
    assert "ckr" not in ports and "word[0]" not in ports and "refr" not in ports
    assert {"ref", "div", "dco_p", "ring[0]", "wdclk"} <= set(ports)
    assert not any(line.endswith(" tdc") or line.endswith(" retime") for line in lines)
    assert "Xload_x7_XMR vss ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in lines
    assert "Xload_x7_XMD vss div vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in lines
    assert "Xload_x8_XMR vss ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in lines
    assert not any(line.startswith("XCt") for line in lines)
    assert "XCw3 div vss cparasitic C=5f" in lines


def test_settle_places_the_stand_in_on_the_removed_nets():
    print("checking the settling form: stand-in on the DCO's and divider's nets, loads on their inputs")
    text, ports = loop.derive(subckts(), "pll", "pll_settle", set(loop.STAND_IN_CELLS), STAND_IN)
    lines = lines_of(text)
    stand_in = [line for line in lines if line.startswith("xstand_in")]
    assert stand_in == ["xstand_in coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[7] fine[6] fine[5] "
                        "fine[4] fine[3] fine[2] fine[1] fine[0] s ref arm div stand_in_ring_7 stand_in_ring_6 "
                        "stand_in_ring_5 stand_in_ring_4 stand_in_ring_3 stand_in_ring_2 ring[1] ring[0] "
                        "wdclk vdd vss dco_divider lead={lead}"]
    assert {"ckr", "word[1]", "refr", "div", "ring[1]", "wdclk"} <= set(ports)
    assert "dco_p" not in ports and "dco_n" not in ports
    assert not any(line.split()[-1] in ("dco", "divider", "wdclk", "coil") for line in lines if line[0] in "xX")
    assert "Xload_x3_XMC0 vss coarse[0] vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in lines
    assert "Xload_x3_XMF7 vdd fine[7] vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1" in lines
    assert "Xload_x3_XMT vss ib_dco vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=55" in lines
    assert "Xload_x3_XCw1 ib_dco vss cparasitic C=10f" in lines
    assert "Xload_x6_x1_XM1 vss ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in lines
    assert "Xload_x6_x1_XM2 vdd arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1" in lines
    assert "Xload_x6_x2_XM2 vss s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in lines
    assert "Xload_x6_XMT vss ib_psc vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=3" in lines
    assert not any("XMP" in line for line in lines if "load" in line)
    assert "XCw2 dco_p vss cparasitic C=5f" not in lines
    assert "x7 ref div t[1] t[0] refr vdd vss tdc" in lines


def test_stand_in_needs_a_dco_and_a_divider():
    cells = subckts()
    cells["pll"].elements = [element for element in cells["pll"].elements if element.model != "divider"]
    with pytest.raises(loop.Failure):
        loop.derive(cells, "pll", "pll_settle", set(loop.STAND_IN_CELLS), STAND_IN)


def test_gate_load_with_a_bulk_off_the_supplies_raises():
    cells = subckts()
    cells["tdc"].elements.append(loop.parse_element("XMX t[0] ref well vss sg13_lv_nmos w=1u l=0.13u"))
    cells["tdc"].elements[-1].nodes[3] = "well"
    with pytest.raises(loop.Failure):
        loop.derive(cells, "pll", "pll_front", set(loop.FRONT_CELLS))


# Logic pins and deck nodes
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


def test_driven_nodes_of_the_pins_fragment():
    nodes = loop.driven_nodes([(Path(loop.BENCHES) / "loop_pins.sp").read_text()])
    assert {"rst_n", "amp_ok", "strap_n31", "preset_en", "pclk", "paddr_0", "pwdata_15", "preset_fine_0"} <= nodes
    assert "word_0" not in nodes


# Waveforms
def test_pwl_points_keep_only_corners():
    time = np.linspace(0.0, 10e-9, 1001)
    value = np.interp(time, [0, 2e-9, 2.03e-9, 6e-9, 6.03e-9, 10e-9], [0, 0, 1.2, 1.2, 0, 0])
    points = loop.pwl_points(time, value)
    assert len(points) == 6
    rebuilt = np.interp(time, [t for t, _ in points], [v for _, v in points])
    assert np.max(np.abs(rebuilt - value)) < 1e-6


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


def test_captured_words_known_answer():
    print("checking the words read a nanosecond after each CKR edge")
    time = np.arange(0, 20e-9, 0.1e-9)
    ckr = np.where((time % 8e-9) > 4e-9, 1.2, 0.0)
    upper = np.where(time < 9e-9, 3.0, 1.0)
    lower = np.where(time < 9e-9, 5.0, 2.0**20 - 1)
    words = loop.captured_words({"time": time, "v(ckr)": ckr, "word_upper": upper, "word_lower": lower})
    assert words == [(3 << 20) | 5, (1 << 20) | (2**20 - 1)]


def test_captured_words_garbled_raise():
    time = np.arange(0, 20e-9, 0.1e-9)
    ckr = np.where((time % 8e-9) > 4e-9, 1.2, 0.0)
    with pytest.raises(loop.Failure):
        loop.captured_words({"time": time, "v(ckr)": ckr, "word_upper": np.zeros_like(time)})
    with pytest.raises(loop.Failure):
        loop.captured_words({"time": time, "v(ckr)": ckr, "word_upper": np.full_like(time, 0.5),
                             "word_lower": np.zeros_like(time)})


# Word comparison
def test_compare_captures_known_answer_either_order():
    print("checking the comparison of words and DIV phases, either run first")
    words, other = [1, 2, 3, 2**40 - 1], [1, 2, 5, 2**40 - 1]
    phases, shifted = np.array([50e-12, 40e-12, 30e-12]), np.array([50.02e-12, 39.9e-12, 30e-12])
    for first, second, one, two in ((words, other, phases, shifted), (other, words, shifted, phases)):
        result = loop.compare_captures(first, second, one, two)
        assert result.words == 4 and result.differing == [2] and result.phases == 3
        assert result.largest_phase == pytest.approx(0.1e-12, rel=1e-6)


def test_compare_captures_partial_reference():
    print("checking that a reference that stopped early is compared over the cycles it reached")
    result = loop.compare_captures([1, 2, 3], [1, 2], [1e-12, 2e-12, 3e-12], [1e-12, 2.5e-12], partial=True)
    assert result.words == 2 and result.differing == [] and result.phases == 2
    assert result.largest_phase == pytest.approx(0.5e-12)
    with pytest.raises(loop.Failure):
        loop.compare_captures([1, 2, 3], [1, 2], [1e-12, 2e-12], [1e-12, 2e-12])
    with pytest.raises(loop.Failure):
        loop.compare_captures([1, 2], [1, 2, 3], [1e-12], [1e-12], partial=True)


def test_compare_captures_rejects_garbled():
    with pytest.raises(loop.Failure):
        loop.compare_captures([], [], [1e-12], [1e-12])
    with pytest.raises(loop.Failure):
        loop.compare_captures([1.5], [1], [1e-12], [1e-12])
    with pytest.raises(loop.Failure):
        loop.compare_captures([2**40], [1], [1e-12], [1e-12])
    with pytest.raises(loop.Failure):
        loop.compare_captures([1], [1], [float("nan")], [1e-12])


def test_param_value_known_answer_and_garbled():
    text = "* settle\n.param time_step=5e-12\n.param release_edge=1\n"
    assert loop.param_value(text, "time_step") == pytest.approx(5e-12)
    assert loop.param_value(text, "release_edge") == 1
    with pytest.raises(loop.Failure):
        loop.param_value(text, "stop_time")
    with pytest.raises(loop.Failure):
        loop.param_value(text + ".param time_step=1e-12\n", "time_step")
