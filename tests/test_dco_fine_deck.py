"""Fine-bank DNL of the dco_fine deck on synthetic tank waveforms"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent.parent / "benches" / "dco_fine.sp"
CODES = [0, 1, 2, 1, 3, 4, 3, 7, 8, 7, 15, 16, 15, 31, 32, 31, 63, 64, 63, 127, 128, 127, 255]
TOP_HZ = 3.9e9
STEP_HZ = 180e3

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def deck_parameters():
    """settle, fine_settle and window of the deck, in seconds."""
    line = next(line for line in DECK.read_text().splitlines() if line.startswith(".param settle="))
    units = {"n": 1e-9, "p": 1e-12}
    return {name: float(value[:-1]) * units[value[-1]] for name, value in re.findall(r"(\w+)=([\d.]+[np])", line)}


def binary_frequencies(extra=None):
    """Frequency of each code for a bank of binary bits, bit b given extra[b] more steps."""
    extra = extra or {}
    weights = [2 ** bit + extra.get(bit, 0) for bit in range(8)]
    return {code: TOP_HZ - STEP_HZ * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in set(CODES)}


def expected_dnl(frequencies):
    mean = (frequencies[0] - frequencies[255]) / 255
    return [(frequencies[2 ** k - 1] - frequencies[2 ** k]) / mean - 1 for k in range(1, 8)]


def synthetic_deck(frequencies, amplitude=0.4, window_shift=None):
    """The deck's parameters and control block around a tank that runs at each
    code's frequency from the end of the window before it.

    window_shift gives a window index and a frequency change (Hz) that applies
    to that window alone.
    """
    text = DECK.read_text()
    times = deck_parameters()
    kept = [line for line in text[:text.index(".control")].splitlines()
            if line.startswith((".param", ".csparam", ".option"))]
    edges = [times["settle"] + times["window"] + step * (times["fine_settle"] + times["window"])
             for step in range(len(CODES))]
    phase, now, points = 0.0, 0.0, ["0", "0"]
    for step, code in enumerate(CODES):
        frequency = frequencies[code]
        if window_shift and window_shift[0] == step:
            frequency += window_shift[1]
        phase += frequency * (edges[step] - now)
        now = edges[step]
        points += [f"{now:.6e}", f"{phase:.12e}"]
    points += [f"{now + 1e-9:.6e}", f"{phase + frequencies[CODES[-1]] * 1e-9:.12e}"]
    lines = ["dco_fine deck check", *kept]
    lines += [f"Vf{bit} f{bit} 0 0" for bit in range(8)]
    lines += [f"R{bit} f{bit} 0 1k" for bit in range(8)]
    lines.append(f"Bp outp 0 V = {amplitude / 2}*sin(6.283185307179586*pwl(time, {', '.join(points)}))")
    lines.append(f"Bn outn 0 V = -{amplitude / 2}*sin(6.283185307179586*pwl(time, {', '.join(points)}))")
    return "\n".join(lines) + "\n" + text[text.index(".control"):]


def run(tmp_path, deck):
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = {}
    for name, value in re.findall(r"^(?:\w+\.)?(\w+)\s*=\s*(\S+)", done.stdout, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values, done.stdout


def test_binary_bank_reads_zero(tmp_path):
    values, log = run(tmp_path, synthetic_deck(binary_frequencies()))
    print(log[-600:])
    assert "failures" not in values
    assert values["fine_dnl"] == pytest.approx(0, abs=0.005)
    assert values["fine_step_khz"] == pytest.approx(STEP_HZ / 1e3, rel=1e-3)
    assert values["fine_repeat_steps"] < 0.005


@pytest.mark.parametrize("extra", [{6: 0.3, 2: -0.2}, {6: -0.3, 2: 0.2}])
def test_worst_carry_by_magnitude(tmp_path, extra):
    frequencies = binary_frequencies(extra)
    expected = expected_dnl(frequencies)
    values, _ = run(tmp_path, synthetic_deck(frequencies))
    worst = max(expected, key=abs)
    print(f"expected {expected}, read {values['fine_dnl']}")
    assert "failures" not in values
    assert values["fine_dnl"] == pytest.approx(worst, abs=0.005)
    assert values["fine_dnl_max"] == pytest.approx(max(expected), abs=0.005)
    assert values["fine_dnl_min"] == pytest.approx(min(expected), abs=0.005)


def test_heavy_upper_bit_reads_positive(tmp_path):
    frequencies = binary_frequencies({7: 0.6})
    values, _ = run(tmp_path, synthetic_deck(frequencies))
    assert expected_dnl(frequencies)[6] == pytest.approx(0.596, abs=0.001)
    assert values["fine_dnl"] == pytest.approx(0.596, abs=0.005)


def test_rising_frequency_fails(tmp_path):
    frequencies = {code: 2 * TOP_HZ - frequency for code, frequency in binary_frequencies().items()}
    values, log = run(tmp_path, synthetic_deck(frequencies))
    assert "does not lower the frequency" in log
    assert values["fine_dnl"] == 99


def test_small_swing_fails(tmp_path):
    values, log = run(tmp_path, synthetic_deck(binary_frequencies(), amplitude=0.05))
    assert "no oscillation over 0.1 V" in log
    assert values["fine_dnl"] == 99


def test_no_crossing_fails(tmp_path):
    deck = synthetic_deck(binary_frequencies()).replace("*sin(", "*0.5+0*sin(")
    values, log = run(tmp_path, deck)
    assert values["fine_dnl"] == 99
    assert values["failures"] > 0


def test_drifting_lower_code_fails(tmp_path):
    values, log = run(tmp_path, synthetic_deck(binary_frequencies(), window_shift=(21, 0.1 * STEP_HZ)))
    assert "repeats only within" in log
    assert values["fine_dnl"] == 99
