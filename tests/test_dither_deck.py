"""Dither bench span on synthetic cell and TDC waveforms"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dither.sp"
SUPPLY = 1.2
EDGE = 20e-12
STAGES = 40
REF_EDGE = 0.3e-9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")].splitlines()


def ramp(time, rising):
    """PWL text of one edge through half the supply at the given time."""
    low, high = (0, SUPPLY) if rising else (SUPPLY, 0)
    return f"pwl(0 {low} {time - EDGE / 2:.6e} {low} {time + EDGE / 2:.6e} {high})"


def synthetic_deck(delays, step, missing_output=None, missing_stage=None):
    """Cells whose outputs rise delays[k] after their REF pins, and TDC lines whose margin falls by step a stage.

    Stage k's slow tap falls at 2.5 ns + 50 ps k and its fast tap rises
    800 ps - k step later, so every margin is positive, as with every arbiter set.
    """
    # Each stage's slow tap sits inside its stage instance, as in the TDC parent (node xtdc.xK.sm).
    lines = ["dither deck check", f".param vdd={SUPPLY}", ".csparam vsup={vdd}",
             ".subckt slowtap ground at=0",
             f"Vsm sm 0 pwl(0 {SUPPLY} {{at-{EDGE / 2:.6e}}} {SUPPLY} {{at+{EDGE / 2:.6e}}} 0)", ".ends",
             ".subckt taps ground"]
    for k in range(STAGES):
        slow = 2.5e-9 + k * 50e-12
        lines.append(f"x{k} 0 slowtap at={slow:.6e}")
        if k != missing_stage:
            lines.append(f"Vfq{k} fq{k} 0 {ramp(slow + 800e-12 - k * step, True)}")
        else:
            lines.append(f"Vfq{k} fq{k} 0 0")
    lines += [".ends", "Xtdc 0 taps"]
    for k, delay in enumerate(delays):
        lines.append(f"Vref{k} ref{k} 0 {ramp(REF_EDGE, True)}")
        lines.append(f"Vout{k} out{k} 0 {ramp(REF_EDGE + delay, True) if k != missing_output else 0}")
    return "\n".join(lines + control_block() + [".end"]) + "\n"


def run(tmp_path, delays, step, **missing):
    path = tmp_path / "dither.sp"
    path.write_text(synthetic_deck(delays, step, **missing))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)$", output, re.M)}
    return figures, output


def uniform(first=80e-12, code_step=1.5e-12):
    return [first + k * code_step for k in range(8)]


def test_known_span_and_delays(tmp_path):
    print("checking 1.5 ps code steps against an 11 ps TDC step: span 8 x 1.5 / 11 = 1.0909")
    figures, output = run(tmp_path, uniform(), 11e-12)
    assert figures["dither_span"] == pytest.approx(8 * 1.5 / 11, abs=2e-3), output[-2000:]
    assert figures["tdc_step_ps"] == pytest.approx(11.0, abs=0.01)
    assert figures["delay_0_ps"] == pytest.approx(80.0, abs=0.01)
    assert figures["delay_7_ps"] == pytest.approx(90.5, abs=0.01)
    assert figures["mean_delay_ps"] == pytest.approx(85.25, abs=0.01)
    assert figures["code4_offset_ps"] == pytest.approx(0.75, abs=0.01)
    assert figures["code_step_min"] == pytest.approx(1.0, abs=2e-3)
    assert figures["code_step_max"] == pytest.approx(1.0, abs=2e-3)
    assert "ngspice cpu time" in output


def test_twice_the_tdc_step_halves_the_span(tmp_path):
    figures, _ = run(tmp_path, uniform(), 22e-12)
    assert figures["dither_span"] == pytest.approx(8 * 1.5 / 22, abs=2e-3)


@pytest.mark.parametrize("code", [2, 5])
def test_an_uneven_code_sets_the_least_and_largest_step(tmp_path, code):
    print(f"checking code {code} 0.6 ps late: its step reads wide and the next one narrow, in either half")
    delays = uniform()
    delays[code] += 0.6e-12
    figures, _ = run(tmp_path, delays, 11e-12)
    assert figures["code_step_max"] == pytest.approx(2.1 / 1.5, abs=5e-3)
    assert figures["code_step_min"] == pytest.approx(0.9 / 1.5, abs=5e-3)
    assert figures["dither_span"] == pytest.approx(8 * 1.5 / 11, abs=2e-3)


def test_codes_in_reverse_order_fail(tmp_path):
    figures, output = run(tmp_path, uniform()[::-1], 11e-12)
    assert figures["dither_span"] == 99 and "code 7 is no later than code 0" in output


def test_a_missing_output_edge_fails(tmp_path):
    figures, output = run(tmp_path, uniform(), 11e-12, missing_output=3)
    assert figures["dither_span"] == 99 and figures["failures"] >= 1
    assert "code 3 has no REF or output edge" in output


def test_a_missing_tdc_tap_fails(tmp_path):
    figures, output = run(tmp_path, uniform(), 11e-12, missing_stage=39)
    assert figures["dither_span"] == 99 and "TDC stage 39 has no fast or slow edge" in output
