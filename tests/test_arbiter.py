"""Arbiter resolve time and late change tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from hatlo import arbiter
from hatlo.measure import MeasureError

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2
PERIOD = 2.4e-9
START = 0.5e-9
HIGH = 1.6e-9
EDGE = 20e-12
STEP = 10e-12
STOP = START + 4 * PERIOD


def ramp(time, events, first):
    """A waveform from level first that ramps over EDGE to the other rail at each event."""
    value = np.full(time.shape, SUPPLY * first, dtype=float)
    level = first
    for instant in sorted(events):
        target = 1 - level
        share = np.clip((time - instant) / EDGE, 0.0, 1.0)
        value = np.where(time >= instant, SUPPLY * (level + (target - level) * share), value)
        level = target
    return value


def record(fast_delay=250e-12, slow_delays=(450e-12, 300e-12, 50e-12, 300e-12), outputs=None):
    """Time, supply, REF, the fast tap, the slow tap and the output of one sweep point.

    outputs lists the output's change instants after each REF edge, cycle by cycle. By
    default the late preset clears it, the first test sets it 400 ps after REF, the early
    preset leaves it set and the second test clears it 450 ps after REF.
    """
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    refs = [START + n * PERIOD for n in range(4)]
    ref = ramp(time, [e for r in refs for e in (r, r + HIGH)], 0)
    fast = ramp(time, [e for r in refs for e in (r + fast_delay, r + fast_delay + HIGH)], 0)
    slow = ramp(time, [e for r, d in zip(refs, slow_delays) for e in (r + d, r + d + HIGH)], 1)
    if outputs is None:
        outputs = ([400e-12], [400e-12], [], [450e-12])
    out = ramp(time, [r + d for r, ds in zip(refs, outputs) for d in ds], 1)
    return time, {"v(vdd)": np.full(time.shape, SUPPLY), "v(f0)": ref, "v(f2)": fast, "v(x2.sm)": slow,
                  "v(t2)": out}


def write(path, time, data):
    names = ["time"] + list(data)
    table = np.column_stack([time] + [data[name] for name in data])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


# Both tests set the output (DIV early), or both clear it (DIV late).
BOTH_SET = ([400e-12], [400e-12], [], [])
BOTH_CLEAR = ([400e-12], [], [400e-12], [450e-12])


def folder_of(tmp_path, count=arbiter.POINTS, first=BOTH_SET, last=BOTH_CLEAR, **kwargs):
    """A sweep whose first point sets in both tests, whose last clears in both, and the given record between."""
    for index in range(count):
        outputs = first if index == 0 else last if index == count - 1 else kwargs.get("outputs")
        time, data = record(**{**kwargs, "outputs": outputs})
        write(tmp_path / f"arbiter_{index}.txt", time, data)
    return tmp_path


def test_resolve_from_the_later_edge():
    # the slow edge comes 300 ps after REF and the fast 250 ps, so the slow one is the later
    windows = arbiter.windows(arbiter.read_wrdata(CASES / "arbiter_record.txt"))
    rising, falling = windows
    assert rising.level == 1 and falling.level == 0
    assert rising.later == pytest.approx(START + PERIOD + 300e-12 + EDGE / 2, abs=1e-12)
    assert rising.resolve * 1e12 == pytest.approx(100 + 0.9 * 20 - 10, abs=0.5)
    assert falling.resolve * 1e12 == pytest.approx(150 + 0.9 * 20 - 10, abs=0.5)
    assert rising.late_changes == 0 and falling.late_changes == 0


def test_later_edge_in_both_orders():
    # the fast tap later than the slow one, then the slow one later, by unequal amounts
    time, data = record(fast_delay=350e-12, slow_delays=(450e-12, 300e-12, 50e-12, 200e-12))
    first, second = arbiter.windows({"time": time, **data})
    assert first.later == pytest.approx(START + PERIOD + 350e-12 + EDGE / 2, abs=1e-12)
    assert second.later == pytest.approx(START + 3 * PERIOD + 350e-12 + EDGE / 2, abs=1e-12)
    time, data = record(fast_delay=150e-12, slow_delays=(450e-12, 300e-12, 50e-12, 200e-12))
    first, second = arbiter.windows({"time": time, **data})
    assert first.later == pytest.approx(START + PERIOD + 300e-12 + EDGE / 2, abs=1e-12)
    assert second.later == pytest.approx(START + 3 * PERIOD + 200e-12 + EDGE / 2, abs=1e-12)


def test_late_flip_is_counted():
    # the output rises, falls back and rises again: two changes after the first
    outputs = ([400e-12], [400e-12, 600e-12, 900e-12], [], [450e-12])
    time, data = record(outputs=outputs)
    first, second = arbiter.windows({"time": time, **data})
    assert first.crossings == 3 and first.late_changes == 2
    assert first.resolve * 1e12 == pytest.approx(600 + 0.9 * 20 - 10, abs=0.5)
    assert second.late_changes == 0


def test_glitch_on_a_held_output_is_counted():
    # after the early preset the output should stay high, but dips through half supply
    outputs = ([400e-12], [400e-12], [], [500e-12, 560e-12])
    time, data = record(outputs=outputs)
    _, second = arbiter.windows({"time": time, **data})
    assert second.level == 1
    assert second.late_changes == 1


def test_held_output_resolves_at_once():
    outputs = ([400e-12], [400e-12], [], [])
    time, data = record(outputs=outputs)
    _, second = arbiter.windows({"time": time, **data})
    assert second.level == 1 and second.resolve == 0.0 and second.crossings == 0


def test_unresolved_output_fails():
    time, data = record()
    data["v(t2)"] = np.where(time > START + 3 * PERIOD + 300e-12, SUPPLY / 2, data["v(t2)"])
    with pytest.raises(MeasureError, match="not within 10% of a rail"):
        arbiter.windows({"time": time, **data})


def test_missing_slow_edge_fails():
    time, data = record()
    data["v(x2.sm)"] = np.where(time > START + 3 * PERIOD - 0.2e-9, SUPPLY, data["v(x2.sm)"])
    with pytest.raises(MeasureError, match="no falling edge"):
        arbiter.windows({"time": time, **data})


def test_coarse_time_step_fails():
    time, data = record()
    keep = np.arange(0, time.size, 2)
    with pytest.raises(MeasureError, match="longest time step"):
        arbiter.windows({"time": time[keep], **{name: value[keep] for name, value in data.items()}})


def test_sweep_figures(tmp_path, capsys):
    assert arbiter.main([str(folder_of(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "arbiter_resolve_ps = 158.0" in printed
    assert "arbiter_late_changes = 0" in printed


def test_missing_sweep_point_fails(tmp_path, capsys):
    folder = folder_of(tmp_path)
    (folder / "arbiter_17.txt").unlink()
    assert arbiter.main([str(folder)]) == 1
    assert "[17]" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    folder = folder_of(tmp_path)
    text = (folder / "arbiter_3.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (folder / "arbiter_3.txt").write_text("\n".join(text) + "\n")
    assert arbiter.main([str(folder)]) == 1
    assert "arbiter_3.txt" in capsys.readouterr().err


def test_case_record_is_the_generated_one(tmp_path):
    time, data = record()
    write(tmp_path / "record.txt", time, data)
    shutil.copy(CASES / "arbiter_record.txt", tmp_path / "case.txt")
    assert (tmp_path / "record.txt").read_text() == (tmp_path / "case.txt").read_text()


def test_step_alone_gives_no_sweep_figures(tmp_path, capsys):
    (tmp_path / arbiter.STEP_ONLY).write_text("")
    assert arbiter.main([str(tmp_path)]) == 0
    assert "arbiter_resolve_ps" not in capsys.readouterr().out


def test_no_sweep_and_no_mark_fails(tmp_path, capsys):
    assert arbiter.main([str(tmp_path)]) == 1
    assert "lacks the sweep points" in capsys.readouterr().err


def test_preset_that_does_not_take_fails():
    # the late preset leaves the output high, so the first test starts from 1
    time, data = record(outputs=([], [], [], [450e-12]))
    with pytest.raises(MeasureError, match="late preset left the output at 1"):
        arbiter.windows({"time": time, **data})
    time, data = record(outputs=([400e-12], [], [], []))
    with pytest.raises(MeasureError, match="early preset left the output at 0"):
        arbiter.windows({"time": time, **data})


def test_stuck_output_fails(tmp_path, capsys):
    # an output held at 1 throughout gives no resolve time and no change, and must not pass
    time, data = record()
    data["v(t2)"] = np.full(time.shape, SUPPLY)
    for index in range(arbiter.POINTS):
        write(tmp_path / f"arbiter_{index}.txt", time, data)
    assert arbiter.main([str(tmp_path)]) == 1
    assert "preset left the output" in capsys.readouterr().err


def test_decisions_against_div_fail(tmp_path, capsys):
    # the stage clears with DIV early and sets with DIV late: the sign is swapped
    folder = folder_of(tmp_path, first=BOTH_CLEAR, last=BOTH_SET)
    assert arbiter.main([str(folder)]) == 1
    assert "does not follow DIV" in capsys.readouterr().err


def test_decisions_in_order_pass_and_one_wrong_end_fails(tmp_path, capsys):
    (tmp_path / "good").mkdir()
    (tmp_path / "bad").mkdir()
    assert arbiter.main([str(folder_of(tmp_path / "good"))]) == 0
    capsys.readouterr()
    assert arbiter.main([str(folder_of(tmp_path / "bad", last=BOTH_SET))]) == 1
    assert "+2.0 ps from the balance" in capsys.readouterr().err
