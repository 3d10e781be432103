"""Dither cell fit and its place in the model's parameters"""

import re
from pathlib import Path

import pytest

from hatlo import fit

ROOT = Path(__file__).resolve().parent.parent
DELAYS = tuple((80 + 1.5 * code) * 1e-12 for code in range(8))


def dither_log(delays=DELAYS, skip=None):
    lines = ["No. of Data Rows : 3201", "steps = 3.201000000000e+03"]
    for code, delay in enumerate(delays):
        if code != skip:
            lines.append(f"fit_dither: code {code} delay {delay:.6e}")
    return "\n".join(lines) + "\n"


def test_dither_log_known_answer():
    print("checking delays of 80 + 1.5 k ps: mean 85.25 ps, code 4 0.75 ps late, span 8 x 1.5 / 11.5 steps")
    dither = fit.parse_dither_log(dither_log())
    assert dither.delays == pytest.approx(DELAYS, abs=1e-18)
    assert dither.mean == pytest.approx(85.25e-12, abs=1e-18)
    assert dither.relative[0] == pytest.approx(-5.25e-12, abs=1e-18)
    assert dither.relative[fit.TDC_DITHER_CODE] == pytest.approx(0.75e-12, abs=1e-18)
    assert dither.span(11.5e-12) == pytest.approx(8 * 1.5 / 11.5)
    assert dither.span(23e-12) == pytest.approx(dither.span(11.5e-12) / 2)


@pytest.mark.parametrize("text, message", [
    (dither_log(skip=3), "expected 0 to 7"),
    (dither_log(DELAYS[::-1]), "no later than code 0"),
    (dither_log().replace("fit_dither: code 5 delay", "fit_dither: code 5 delay x"), "expected 0 to 7"),
    (dither_log() + "fit_dither: code 6 has no REF or output edge\n", "code 6 has no REF"),
    (dither_log(tuple(2e-9 for _ in DELAYS)), "outside 0 to 1 ns"),
    ("", "expected 0 to 7"),
])
def test_dither_logs_that_fail(text, message):
    with pytest.raises(fit.FitError, match=message):
        fit.parse_dither_log(text)


def tdc_fit():
    return fit.TdcFit(11.5e-12, 535e-12, 776e-12, 327e-12, 4.48e-9, 0.59e-9, 0.3e-12, 14)


def test_tdc_moves_to_the_mean_code():
    print("checking that a fit made with REF's cell 0.75 ps late moves 0.75 ps earlier at the mean code")
    dither = fit.parse_dither_log(dither_log())
    moved = fit.tdc_at_dither_mean(tdc_fit(), dither)
    assert moved.middle == pytest.approx(535e-12 - 0.75e-12, abs=1e-18)
    assert moved.low == pytest.approx(776e-12 - 0.75e-12, abs=1e-18)
    assert moved.high == pytest.approx(327e-12 - 0.75e-12, abs=1e-18)
    assert (moved.step, moved.ckr_delay, moved.refr_delay) == (11.5e-12, 4.48e-9, 0.59e-9)
    late = fit.parse_dither_log(dither_log(tuple(DELAYS[0] + 0.5 * (DELAYS[code] - DELAYS[0]) for code in range(8))))
    assert fit.tdc_at_dither_mean(tdc_fit(), late).middle == pytest.approx(535e-12 - 0.375e-12, abs=1e-18)


def test_params_carry_the_dither_delays(tmp_path):
    from tests.test_fit import lc_points
    weights = (1, 2, 4, 8, 16, 32, 64, 128)
    dco = fit.dco_result(lc_points(weights, [10], [0] + [1 << bit for bit in range(8)] + [255])
                         + lc_points(weights, [16], [0, 128, 255]), 10)
    dco = fit.DcoFit(**{**dco.__dict__, "tempco": 3.7e-5})
    release = fit.ReleaseFit(296e-12, 379e-12, 639e-12, "falling", 21e-12, 258e-12, 119e-12, 7)
    path = tmp_path / "tt.params"
    extra = {"comment": "Made by a test", "corner": "tt", "temp": 27}
    fit.write_params(path, tdc_fit(), dco, release, extra, fit.parse_dither_log(dither_log()))
    params = fit.read_params(path)
    assert params["dither_delays"] == pytest.approx([(1.5 * code - 5.25) * 1e-12 for code in range(8)], abs=1e-16)
    assert params["tdc_middle"] == pytest.approx(534.25e-12)
    assert params["tdc_range_low"] == pytest.approx(775.25e-12)
    fit.write_params(path, tdc_fit(), dco, release, extra)
    params = fit.read_params(path)
    assert "dither_delays" not in params and params["tdc_middle"] == pytest.approx(535e-12)


def cell_code(line):
    """The code of a dither instance line, from its code[2] to code[0] nodes."""
    bits = line.split()[2:5]
    return sum(1 << (2 - index) for index, node in enumerate(bits) if node in ("high", "vdd"))


def test_fit_deck_and_pll_hold_their_cells_at_the_fit_code():
    print("checking that the TDC and release fits' cells and the pll's DIV cell sit at the fit's code")
    deck = (fit.BENCHES / "fit_tdc.sp").read_text()
    cells = [line for line in deck.splitlines() if line.startswith("X") and line.split()[-1] == "dither"]
    assert [line.split()[1] for line in cells] == ["ref", "div"]
    assert [cell_code(line) for line in cells] == [fit.TDC_DITHER_CODE] * 2
    assert re.search(r"^Xtdc ref_tdc div_tdc ", deck, re.M)
    release = (fit.BENCHES / "fit_release.sp").read_text()
    loads = [line for line in release.splitlines() if line.startswith("X") and line.split()[-1] == "dither"]
    assert [line.split()[1] for line in loads] == ["div"] and cell_code(loads[0]) == fit.TDC_DITHER_CODE
    pll = (ROOT / "build" / "netlist" / "pll.spice").read_text()
    on_div = [line for line in pll.splitlines() if line.startswith("x") and line.split()[1] == "div"
              and line.split()[-1] == "dither"]
    assert len(on_div) == 1 and cell_code(on_div[0]) == fit.TDC_DITHER_CODE
    on_ref = [line for line in pll.splitlines() if line.startswith("x") and line.split()[1] == "ref"
              and line.split()[-1] == "dither"]
    assert len(on_ref) == 1 and on_ref[0].split()[2:5] == ["dither[2]", "dither[1]", "dither[0]"]
