"""TDC bench word checks on known tap waveforms"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent.parent / "benches" / "tdc.sp"
SUPPLY = 1.2
EDGE = 20e-12
TAPS = 40

# Times of the synthetic second cycle; tap k decides at 9.05 ns + k x 100 ps. In the
# third cycle tap k clears at 17.05 ns + k x 100 ps unless a case moves it.
TREF2 = 8e-9
SAMPLE1 = 6e-9
SAMPLE2 = 14e-9
SETTLE1 = 7e-9
SETTLE2 = 14.8e-9
TCKR2 = 14.2e-9
TCKPF2 = 14.75e-9
TCLOSED = 14.9e-9
CLEAR3 = 17.05e-9
LAST_DECISION = 9.05e-9 + 39 * 100e-12 - TREF2

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def block(text, first, stop):
    lines = text.splitlines()
    start = lines.index(first)
    end = next(i for i in range(start + 1, len(lines)) if lines[i].startswith(stop))
    return lines[start:end]


def deck_blocks():
    text = DECK.read_text()
    taps = block(text, "* tap margins, decisions and captured words", "* arbiter balance point")
    valid = block(text, "* word valid before CKR: the latest decision with the slowest last change seen",
                  "* figures, none when a measure found nothing")
    return taps + valid


def pwl(start, edges):
    """PWL text from a start level and (crossing time, new level) pairs with 20 ps ramps."""
    points = [(0.0, start)]
    level = start
    for time, new in edges:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"


def synthetic_deck(t_edges, w_edges, missing=(), clears=None):
    """Taps whose slow line falls 50 ps before the fast line rises, t and w high unless given.

    Each tap's slow tap sm sits inside a stage instance x<k> of the tdc, as in the parent. A
    tap clears in the third cycle at its time in clears, at CLEAR3 + k x 100 ps by default, or
    never where that time is None.
    """
    lines = ["tdc word check cases"]
    for k in range(TAPS):
        slow1, slow2 = 1.0e-9 + k * 100e-12, 9.0e-9 + k * 100e-12
        edges = [] if f"sm{k}" in missing else [(slow1, 0), (5e-9, SUPPLY), (slow2, 0)]
        lines += [f".subckt stage{k} ground", f"Vsm sm ground {pwl(SUPPLY, edges)}", ".ends"]
    lines.append(".subckt taps ground")
    for k in range(TAPS):
        lines.append(f"x{k} ground stage{k}")
        fast1, fast2 = 1.1e-9 + k * 100e-12, 9.05e-9 + k * 100e-12
        lines.append(f"Vfq{k} fq{k} 0 {pwl(0, [(fast1, SUPPLY), (5e-9, 0), (fast2, SUPPLY)])}")
    lines += [".ends", "Xtdc 0 taps"]
    clears = clears or {}
    for k in range(TAPS):
        clear = clears.get(k, CLEAR3 + k * 100e-12)
        edges = t_edges.get(k, []) + ([(clear, 0)] if clear is not None else [])
        if f"t{k}" not in missing:
            lines.append(f"Vt{k} t{k} 0 {pwl(SUPPLY, edges)}")
        lines.append(f"Vw{k} w{k} 0 {pwl(SUPPLY, w_edges.get(k, []))}")
    lines += [".control", "tran 10p 22n", f"let vh = {SUPPLY / 2}", "let missing = 0"]
    for name, value in [("tref2", TREF2), ("sample1", SAMPLE1), ("sample2", SAMPLE2),
                        ("settle1", SETTLE1), ("settle2", SETTLE2), ("tckr2", TCKR2),
                        ("tckpf2", TCKPF2), ("tclosed", TCLOSED)]:
        lines.append(f"let {name} = {value}")
    lines += deck_blocks()
    lines += ["print changes_found word_errors missing holds_found", "if changes_found > 0.5",
              "  print word_valid_margin_ps tcq_ps", "end", "if holds_found > 0.5",
              "  print hold_margin_ps hold_time_ps first_change_ps", "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, t_edges, w_edges=None, missing=(), clears=None):
    path = tmp_path / "words.sp"
    path.write_text(synthetic_deck(t_edges, w_edges or {}, missing, clears))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, result.stdout


def test_still_taps_leave_the_latest_decision(tmp_path):
    print("checking a word that only holds: margin from the last decision alone")
    figures, _ = run(tmp_path, {})
    assert figures["changes_found"] == 1
    assert figures["word_errors"] == 0
    assert figures["tcq_ps"] == pytest.approx(0, abs=0.5)
    assert figures["word_valid_margin_ps"] == pytest.approx((TCKR2 - TREF2 - LAST_DECISION) * 1e12, abs=1)


def test_late_flip_of_the_top_tap_counts_from_its_last_crossing(tmp_path):
    print("checking a top arbiter that falls, then flips back 900 ps after its decision")
    decision39 = TREF2 + LAST_DECISION
    decision38 = decision39 - 100e-12
    t_edges = {39: [(decision39 + 100e-12, 0), (decision39 + 900e-12, SUPPLY)],
               38: [(decision38 + 50e-12, 0), (decision38 + 300e-12, SUPPLY)]}
    figures, _ = run(tmp_path, t_edges)
    assert figures["changes_found"] == 1
    assert figures["tcq_ps"] == pytest.approx(900, abs=1)
    assert figures["word_valid_margin_ps"] == pytest.approx(350, abs=1)


def test_slowest_change_wins_from_an_upstream_tap(tmp_path):
    print("checking the other order: a tap below the top changes last")
    decision39 = TREF2 + LAST_DECISION
    decision38 = decision39 - 100e-12
    t_edges = {39: [(decision39 + 100e-12, 0)],
               38: [(decision38 + 50e-12, 0), (decision38 + 1100e-12, SUPPLY)]}
    w_edges = {39: [(14.5e-9, 0)]}
    figures, _ = run(tmp_path, t_edges, w_edges)
    assert figures["word_errors"] == 0
    assert figures["tcq_ps"] == pytest.approx(1100, abs=1)
    assert figures["word_valid_margin_ps"] == pytest.approx(150, abs=1)


def test_captured_word_against_the_tap(tmp_path):
    print("checking that a word captured high against a low tap is an error")
    decision39 = TREF2 + LAST_DECISION
    figures, _ = run(tmp_path, {39: [(decision39 + 100e-12, 0)]})
    assert figures["word_errors"] == 1


def test_missing_tap_gives_no_margin(tmp_path):
    print("checking that a missing tap withholds the word valid margin")
    figures, output = run(tmp_path, {}, missing=("t39",))
    assert figures["changes_found"] == 0
    assert "word_valid_margin_ps" not in figures
    assert "bit 39 has no level in the second cycle" in output


def test_hold_margin_from_the_first_tap_to_clear(tmp_path):
    print("checking the hold margin: tap 0 clears first, 2.15 ns after the capture pulse closes")
    figures, _ = run(tmp_path, {})
    assert figures["missing"] == 0
    assert figures["holds_found"] == 40
    assert figures["hold_time_ps"] == pytest.approx((TCLOSED - TCKR2) * 1e12, abs=0.5)
    assert figures["hold_margin_ps"] == pytest.approx((CLEAR3 - TCLOSED) * 1e12, abs=1)


def test_hold_margin_takes_the_earliest_change_in_either_order(tmp_path):
    print("checking that a later tap clearing first sets the margin, and a flip just after the capture")
    figures, _ = run(tmp_path, {}, clears={25: 15.4e-9})
    assert figures["hold_margin_ps"] == pytest.approx((15.4e-9 - TCLOSED) * 1e12, abs=1)
    figures, _ = run(tmp_path, {}, clears={3: 14.85e-9})
    assert figures["hold_margin_ps"] == pytest.approx((14.85e-9 - TCLOSED) * 1e12, abs=1)
    assert figures["hold_margin_ps"] < 0


def test_tap_that_never_clears_is_missing(tmp_path):
    print("checking that a tap set in the second cycle that never clears is caught")
    figures, output = run(tmp_path, {}, clears={12: None})
    assert figures["missing"] == 1
    assert "bit 12 is set in the second cycle and does not clear in the third" in output


def test_missing_slow_edge_is_caught(tmp_path):
    print("checking that a slow tap without its second edge is caught rather than taking an old value")
    figures, output = run(tmp_path, {}, missing=("sm7",))
    assert figures["missing"] == 1
    assert "bit 7, a line edge or a level was not found" in output
