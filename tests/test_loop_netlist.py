"""Parent netlist filter tests"""

from pathlib import Path

import pytest

from hatlo.parent_netlist import main, own_subckt

CASES = Path(__file__).parent / "cases"


def test_keeps_parent_alone():
    text = own_subckt((CASES / "divider_hierarchy.spice").read_text(), "divider")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt divider clkp")
    assert lines[-1] == ".ends"
    assert "x2 clkp clkn mc rst psc_p psc_n ib vdd vss prescaler" in lines
    assert "phase_reset ref arm" not in text.replace("x1 ref arm rst vdd vss phase_reset", "")
    assert "XM1" not in text


def test_picks_the_named_block_either_order():
    text = (CASES / "divider_hierarchy.spice").read_text()
    assert own_subckt(text, "prescaler").splitlines()[1].startswith("XM1 outp clkp")
    assert own_subckt(text, "phase_reset").splitlines()[1].startswith("XM1 rst ref")


def test_rejects_missing_child_or_parent(tmp_path):
    text = (CASES / "divider_hierarchy.spice").read_text()
    with pytest.raises(ValueError):
        own_subckt(text + "*  x3 -  cml2cmos  IS MISSING !!!!\n", "divider")
    with pytest.raises(ValueError):
        own_subckt(text, "pll")
    with pytest.raises(ValueError):
        own_subckt(".subckt divider a b\nx1 a b c\n", "divider")
    assert main(["parent_netlist", "divider", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
