"""Oscillator and divider stand-in tests"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hatlo import loop, measure

CASES = Path(__file__).parent / "cases"

# The kit inverters that buffer DIV switch within a few 5 ps steps, which
# leaves about 0.2 ps of step-dependent error on each edge.
EDGE_ERROR = 0.5e-12
LAW = loop.DcoLaw(5.755e-20, 7.83e-22, 5.80e-24)
COARSE = 11
PERIOD = 8e-9


def run_stand_in(folder, fine, lead, swallow=1):
    """The stand-in with held codes through one restart by REF edge 1, and its DIV and REF edges."""
    folder.mkdir()
    shutil.copy(loop.SPICEINIT, folder / ".spiceinit")
    shutil.copy(loop.BENCHES / "loop_ref.sp", folder)
    codes = [f"vcoarse_{k} coarse_{k} 0 {1.2 * ((COARSE >> k) & 1):g}" for k in range(4, -1, -1)]
    codes += [f"vfine_{k} fine_{k} 0 {1.2 * ((fine >> k) & 1):g}" for k in range(7, -1, -1)]
    pins = " ".join([f"coarse_{k}" for k in range(4, -1, -1)] + [f"fine_{k}" for k in range(7, -1, -1)])
    (folder / "stand_in.sp").write_text("\n".join([
        "Stand-in test",
        f".include {CASES / 'loop_tt.spice'}",
        f".include {loop.BENCHES / 'behavioural' / 'dco_divider.sp'}",
        ".param ref_start=3n ref_shift=0 period=8n release_edge=1",
        ".include loop_ref.sp",
        "vdd vdd 0 1.2",
        f"vs s 0 {1.2 * swallow:g}",
        "varm arm 0 pwl(0 1.2 7.7n 1.2 7.73n 0)",
        *codes,
        f"xstand_in {pins} s ref arm div r7 r6 r5 r4 r3 r2 r1 r0 wdclk vdd 0 dco_divider "
        f"law_a={LAW.a:g} law_b={LAW.b:g} law_c={LAW.c:g} lead={lead:.10g}",
        "cdiv div 0 10f",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "tran 5p 100n 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata stand_in.txt v(ref) v(div)",
        ".endc",
        ".end", ""]))
    environment = dict(os.environ, PDK_ROOT=str(loop.PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = measure.read_wrdata(folder / "stand_in.txt")
    ref = measure.edges(data["time"], data["v(ref)"], 0.6)
    div = measure.edges(data["time"], data["v(div)"], 0.6)
    return ref, div[div > ref[1]]


def test_div_period_follows_the_law_and_the_swallow(tmp_path):
    print("checking DIV periods against 31 and 30 periods of the fitted law")
    for swallow, ratio in ((1, 31), (0, 30)):
        _, div = run_stand_in(tmp_path / f"n{ratio}", 90, 33.5, swallow)
        assert np.diff(div) == pytest.approx(np.full(div.size - 1, ratio / LAW.frequency(COARSE, 90)),
                                             abs=EDGE_ERROR)


def test_div_phase_is_not_quantised_to_the_step(tmp_path):
    print("checking that DIV walks steadily against REF between 5 ps time points")
    ref, div = run_stand_in(tmp_path / "drift", 90, 33.5)
    phase = measure.phase_errors(ref, div)
    assert np.mean(np.diff(phase)) == pytest.approx(31 / LAW.frequency(COARSE, 90) - PERIOD, abs=0.1e-12)
    assert abs(np.mean(np.diff(phase))) > 1e-12
    assert measure.line_residual(phase) < EDGE_ERROR
    assert np.unique(np.round(np.mod(div, 5e-12) * 1e15)).size == div.size


def test_lead_moves_the_first_edge_by_whole_dco_cycles(tmp_path):
    print("checking that one more cycle of lead moves the first DIV edge by one DCO period")
    _, early = run_stand_in(tmp_path / "early", 74, 33.5)
    _, late = run_stand_in(tmp_path / "late", 74, 34.5)
    assert late[0] - early[0] == pytest.approx(1 / LAW.frequency(COARSE, 74), abs=EDGE_ERROR)
    assert late[0] - early[0] != pytest.approx(2 / LAW.frequency(COARSE, 74), abs=10e-12)
