"""Reference source tests"""

import re

import pytest

from hatlo.loop import REF_PERIOD, RELEASE_EDGE, ref_driver


def rising_edges(deck):
    source = next(line for line in deck.splitlines() if line.startswith("vref_source"))
    values = re.search(r"pwl\((.*)\)", source).group(1).split()
    points = list(zip(values[0::2], values[1::2]))
    return [float(time) for (time, level), (_, after) in zip(points, points[1:])
            if level == "0" and after == "{vdd}"]


def test_edges_after_the_release_move_by_the_shift():
    print("checking REF edges with a shift of 300 ps")
    edges = rising_edges(ref_driver(3e-9, 300e-12, 40e-9))
    assert edges[:RELEASE_EDGE + 1] == pytest.approx([3e-9 + k * REF_PERIOD for k in range(RELEASE_EDGE + 1)])
    assert edges[RELEASE_EDGE + 1] - edges[RELEASE_EDGE] == pytest.approx(REF_PERIOD + 300e-12)
    assert edges[-1] - edges[-2] == pytest.approx(REF_PERIOD)


def test_early_shift_and_no_shift():
    print("checking REF edges with no shift and with -200 ps")
    plain = rising_edges(ref_driver(3e-9, 0.0, 40e-9))
    early = rising_edges(ref_driver(3e-9, -200e-12, 40e-9))
    assert len(plain) == 5
    assert [b - a for a, b in zip(plain, early)] == pytest.approx([0, 0, -200e-12, -200e-12, -200e-12])
