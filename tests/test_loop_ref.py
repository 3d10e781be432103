"""REF source tests"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hatlo import loop, measure

CASES = Path(__file__).parent / "cases"


def ref_edges(folder, shift, release_edge):
    """Rising REF edges at the pins from the loop decks' REF fragment."""
    folder.mkdir()
    shutil.copy(loop.SPICEINIT, folder / ".spiceinit")
    shutil.copy(loop.BENCHES / "loop_ref.sp", folder)
    (folder / "ref.sp").write_text("\n".join([
        "REF fragment test",
        f".include {CASES / 'loop_tt.spice'}",
        f".param ref_start=3n ref_shift={shift:g} period=8n release_edge={release_edge}",
        ".include loop_ref.sp",
        "cref ref 0 20f",
        ".control",
        "set num_threads=1",
        "tran 5p 45n 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata ref.txt v(ref)",
        ".endc",
        ".end", ""]))
    environment = dict(os.environ, PDK_ROOT=str(loop.PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "ref.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = measure.read_wrdata(folder / "ref.txt")
    return measure.edges(data["time"], data["v(ref)"], 0.6)


@pytest.mark.parametrize("shift, release_edge", [(300e-12, 1), (-200e-12, 1), (150e-12, 2)])
def test_edges_after_the_release_move_by_the_shift(tmp_path, shift, release_edge):
    print(f"checking REF at the pins with edges after edge {release_edge} moved by {shift * 1e12:+.0f} ps")
    edges = ref_edges(tmp_path / "run", shift, release_edge)
    assert edges.size == 6
    spacing = np.diff(edges)
    expected = np.full(spacing.size, 8e-9)
    expected[release_edge] += shift
    assert spacing == pytest.approx(expected, abs=0.05e-12)
    assert edges[0] == pytest.approx(3e-9, abs=100e-12)
