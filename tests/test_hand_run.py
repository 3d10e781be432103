"""Hand run tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hatlo import hand_run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NEEDED = ("Makefile", "hatlo/__init__.py", "hatlo/hand_run.py", "signoff/hatlo.toml", "signoff/hatlo.limits.toml")
TOOLS = ("signoff", "ngspice", "xschem", "iverilog", "verilator")
TARGETS = ("loop", "fit", "model", "tdc-sweep", "budget", "layout", "flow", "datasheet", "netlist", "cosim", "model-build",
           "test", "clean")


@pytest.fixture
def project(tmp_path):
    """A copy of the files that make loop and make model read, with stand-ins that log every call of a tool."""
    copy = tmp_path / "project"
    for name in NEEDED:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)

    tools = tmp_path / "bin"
    tools.mkdir()
    for name in TOOLS:
        stand_in = tools / name
        stand_in.write_text(f"#!/bin/sh\necho {name} \"$@\" >>{tmp_path / 'calls'}\nexit 1\n")
        stand_in.chmod(0o755)
    return copy


def run_make(project, *arguments):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CORNER", "RUNS")}
    environment["PATH"] = f"{project.parent / 'bin'}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["make", "--no-print-directory", *arguments, f"PYTHON={sys.executable}"], cwd=project,
                          env=environment, capture_output=True, text=True)


def finished_folder(tmp_path, bench="loop", corner="tt", table=None, log=True):
    """A run's folder as signoff sim leaves it, with signoff's table and the bench's log."""
    folder = tmp_path / "runs" / bench / corner
    (folder / "spec").mkdir(parents=True)
    text = (CASES / f"hand_run_{bench}.md").read_text() if table is None else table
    hand_run.table_path(folder).write_text(text)
    if log:
        path = hand_run.log_path(folder, bench, corner)
        path.parent.mkdir(parents=True)
        shutil.copy(CASES / f"hand_run_{bench}.log", path)
    return folder


def loop_table(old, new):
    text = (CASES / "hand_run_loop.md").read_text()
    assert old in text
    return text.replace(old, new)


def row_of(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} is not in one line of the summary"
    return " ".join(found[0])


# Corners
def test_corners_come_from_the_limits_file(monkeypatch):
    monkeypatch.chdir(ROOT)
    names, files = hand_run.corners("signoff/hatlo.toml")
    assert names == ["tt", "ss", "ff"]
    assert files == [Path("signoff/hatlo.limits.toml")]


def test_corners_of_another_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("limits.toml").write_text('[[corner]]\nname = "slow"\n\n[[corner]]\nname = "fast"\n')
    Path("config.toml").write_text('include = ["limits.toml"]\n')
    assert hand_run.corners("config.toml") == (["slow", "fast"], [Path("limits.toml")])
    hand_run.check_corner("config.toml", "fast")
    with pytest.raises(hand_run.HandRunError, match="the corners are slow, fast"):
        hand_run.check_corner("config.toml", "tt")


def test_a_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("config.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(hand_run.HandRunError, match="limits.toml"):
        hand_run.corners("config.toml")


def test_a_garbled_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("config.toml").write_text('[[corner]\nname = "tt"\n')
    with pytest.raises(hand_run.HandRunError, match="cannot read"):
        hand_run.corners("config.toml")


def test_a_configuration_without_corners_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("config.toml").write_text('[[corner]]\nprocess = "tt"\n')
    with pytest.raises(hand_run.HandRunError, match="without a name"):
        hand_run.corners("config.toml")
    Path("config.toml").write_text('kind = "models"\n')
    with pytest.raises(hand_run.HandRunError, match="no corner"):
        hand_run.corners("config.toml")


# Make targets
@pytest.mark.parametrize("bench", ["loop", "model"])
def test_a_wrong_corner_fails_before_any_run_and_removes_nothing(project, bench):
    markers = [project / "build" / "signoff" / f"hatlo.sim.{bench}" / "marker",
               project / "build" / "runs" / bench / "nokit" / "marker",
               project / "build" / "runs" / bench / "tt" / "marker"]
    for marker in markers:
        marker.parent.mkdir(parents=True)
        marker.write_text("last run\n")

    done = run_make(project, bench, "CORNER=nokit")
    assert done.returncode != 0
    assert "there is no corner 'nokit' in signoff/hatlo.limits.toml; the corners are tt, ss, ff" in done.stderr
    assert not (project.parent / "calls").exists(), "a tool ran before the corner was rejected"
    for marker in markers:
        assert marker.read_text() == "last run\n"


def test_a_list_of_corners_is_not_a_corner(project):
    done = run_make(project, "loop", "CORNER=tt,ss")
    assert done.returncode != 0
    assert "the corners are tt, ss, ff" in done.stderr
    assert not (project.parent / "calls").exists()


def test_help_lists_every_target(project):
    done = run_make(project, "help")
    assert done.returncode == 0
    listed = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("make ")]
    assert listed == list(TARGETS)


# Summary
def test_summary_of_a_locked_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = finished_folder(tmp_path)
    lines = hand_run.summary("signoff/hatlo.toml", "loop", "tt", folder)
    assert lines[0] == f"The loop bench at tt, 30.8305 CPU minutes, in {folder}"
    assert lines[1].split() == ["Row", "Result", "Figure", "Run"]
    assert row_of(lines, "lock_typical") == \
        "lock_typical met on the schematic, locked 6.5451 ps (at most 10) at tt the transistor run"
    assert row_of(lines, "lock_corners") == \
        "lock_corners met on the schematic, locked 6.5451 ps (at most 10) at tt the transistor run"
    assert row_of(lines, "lock_count") == "lock_count met on the schematic 0 (at most 0) at tt the transistor run"
    assert row_of(lines, "lock_sign") == "lock_sign met on the schematic 1 (at least 1) at tt the transistor run"
    assert row_of(lines, "power") == "power met on the schematic 24.197 mW (at most 80) at tt the transistor run"
    assert row_of(lines, "agreement") == ("agreement met on the schematic 7.2297 % (at most 20) at tt the first 12 "
                                          "cycles of the transistor run and the model's phase_step from the same "
                                          "codes and phase")
    assert row_of(lines, "ref_spur") == \
        "ref_spur met on the schematic (stretch) -65.376 dBc (at most -45) at tt the transistor run"
    assert len(lines) == 9


def test_summary_of_a_run_that_missed_lock(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    table = loop_table("| at most 10 | 6.5451 | ps | tt | 6.5451 | 6.5451 | met on the schematic |",
                       "| at most 10 | 12.3 | ps | ss | 12.3 | 12.3 | missed on the schematic |")
    lines = hand_run.summary("signoff/hatlo.toml", "loop", "ss", finished_folder(tmp_path, corner="ss", table=table))
    assert row_of(lines, "lock_typical").startswith("lock_typical missed on the schematic, not locked 12.3 ps ")
    assert row_of(lines, "lock_corners").startswith("lock_corners missed on the schematic, not locked 12.3 ps ")
    assert "locked" not in row_of(lines, "power")


def test_summary_of_a_lock_row_without_a_figure(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    table = loop_table("| at most 10 | 6.5451 | ps | tt | 6.5451 | 6.5451 | met on the schematic |",
                       "| at most 10 |  | ps |  |  |  | not measured |")
    lines = hand_run.summary("signoff/hatlo.toml", "loop", "tt", finished_folder(tmp_path, table=table))
    assert row_of(lines, "lock_typical") == "lock_typical not measured, lock unknown the transistor run"


def test_summary_gives_the_spread_of_several_values(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    table = loop_table("| at most 80 | 24.197 | mW | tt | 24.197 | 24.197 |",
                       "| at most 80 | 31.5 | mW | ss | 22.1 | 31.5 |")
    lines = hand_run.summary("signoff/hatlo.toml", "loop", "tt", finished_folder(tmp_path, table=table))
    assert row_of(lines, "power") == \
        "power met on the schematic 31.5 mW (at most 80) at ss, 22.1 to 31.5 the transistor run"


def test_summary_of_a_model_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = finished_folder(tmp_path, bench="model", log=False)
    lines = hand_run.summary("signoff/hatlo.toml", "model", "tt", folder)
    assert lines[0] == f"The model bench at tt, in {folder}"
    assert lines[1].split() == ["Row", "Result", "Figure"]
    assert row_of(lines, "cold_start") == "cold_start met on the schematic 4.278 us (at most 8) at tt"
    assert row_of(lines, "bandwidth") == "bandwidth met on the schematic 1.9976 MHz (at least 1.5, at most 3) at tt"
    assert row_of(lines, "jitter") == "jitter not measured"
    assert lines[-1].endswith("command.log is missing, so no row names its run")
    assert not any("locked" in line or "lock unknown" in line for line in lines)


def test_summary_without_signoff_table_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(hand_run.HandRunError, match="did not end"):
        hand_run.summary("signoff/hatlo.toml", "loop", "tt", tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("| Row | Limit |", "| Name | Limit |", "does not begin with the columns"),
    ("| 24.197 | mW | tt | 24.197 | 24.197 |", "| 24.197 | mW |", "a line of 5 cells"),
    ("supply power of the locked loop", "power of the loop", "no row of the loop bench"),
    ("| 6.5451 | 6.5451 | met on the schematic |", "| 6.5451 | 6.5451 |  |", "lock_typical .* has no status"),
])
def test_summary_of_a_garbled_table_fails(tmp_path, monkeypatch, old, new, message):
    monkeypatch.chdir(ROOT)
    folder = finished_folder(tmp_path, table=loop_table(old, new))
    with pytest.raises(hand_run.HandRunError, match=message):
        hand_run.summary("signoff/hatlo.toml", "loop", "tt", folder)


def test_summary_of_an_empty_table_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    table = "\n".join((CASES / "hand_run_loop.md").read_text().splitlines()[:2]) + "\n"
    with pytest.raises(hand_run.HandRunError, match="holds no row"):
        hand_run.summary("signoff/hatlo.toml", "loop", "tt", finished_folder(tmp_path, table=table))


def test_cells_keep_an_escaped_bar():
    assert hand_run.split_cells(r"| a \| b | at most 1 |") == ["a | b", "at most 1"]


def test_runs_named_in_the_bench_log():
    runs = hand_run.named_runs((CASES / "hand_run_loop.log").read_text())
    assert runs["settled_ps"] == "the transistor run"
    assert runs["miscounts"] == "the transistor run"
    assert runs["agreement_pct"] == \
        "the first 12 cycles of the transistor run and the model's phase_step from the same codes and phase"
    assert set(runs) == {"settled_ps", "miscounts", "sign_ok", "power_mw", "ref_spur_dbc", "agreement_pct"}
    settling = "settled_ps: 7.87 from the settling run, last 16 cycles against the middle code point 541.40 ps"
    assert hand_run.named_runs(settling) == {"settled_ps": "the settling run"}


# Run
def test_a_run_says_where_its_progress_goes_then_gives_its_rows(project, monkeypatch, capfd):
    folder = project / "build" / "runs" / "loop" / "tt"
    stand_in = project.parent / "bin" / "signoff"
    stand_in.write_text(f"""#!{sys.executable}
import shutil
import sys
from pathlib import Path
arguments = sys.argv[1:]
Path({str(project.parent / 'calls')!r}).write_text(" ".join(arguments))
folder = Path(arguments[arguments.index("--out") + 1])
(folder / "spec" / "loop" / "tt").mkdir(parents=True)
shutil.copy({str(CASES / 'hand_run_loop.md')!r}, folder / "spec" / "table.md")
shutil.copy({str(CASES / 'hand_run_loop.log')!r}, folder / "spec" / "loop" / "tt" / "command.log")
print("row lock_typical, met on the schematic: 6.5451 ps (at most 10) at tt")
sys.exit(1)
""")
    monkeypatch.chdir(project)
    monkeypatch.setenv("PATH", f"{project.parent / 'bin'}{os.pathsep}{os.environ['PATH']}")

    code = hand_run.main(["signoff/hatlo.toml", "loop", "--corner", "tt", "--out", str(folder)])
    assert code == 1
    assert (project.parent / "calls").read_text() == f"sim signoff/hatlo.toml loop --corner tt --out {folder}"
    output = capfd.readouterr().out
    follow = output.index(f"tail -F {folder}/spec/loop/tt/command.log")
    assert follow < output.index("row lock_typical, met")
    assert output.index("row lock_typical, met") < output.index("The loop bench at tt, 30.8305 CPU minutes")
    assert "lock_typical  met on the schematic, locked" in output


def test_a_run_that_signoff_refuses_fails(project, monkeypatch, capfd):
    stand_in = project.parent / "bin" / "signoff"
    stand_in.write_text("#!/bin/sh\necho 'SIGNOFF ERROR: another run is using the folder'\nexit 2\n")
    monkeypatch.chdir(project)
    monkeypatch.setenv("PATH", f"{project.parent / 'bin'}{os.pathsep}{os.environ['PATH']}")
    code = hand_run.main(["signoff/hatlo.toml", "loop", "--corner", "tt", "--out", "build/runs/loop/tt"])
    assert code == 2
    captured = capfd.readouterr()
    assert "SIGNOFF ERROR" in captured.out
    assert "the run did not end" in captured.err


def test_a_run_at_a_wrong_corner_starts_nothing(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    monkeypatch.setenv("PATH", f"{project.parent / 'bin'}{os.pathsep}{os.environ['PATH']}")
    code = hand_run.main(["signoff/hatlo.toml", "loop", "--corner", "nokit", "--out", "build/runs/loop/nokit"])
    assert code == 2
    assert "the corners are tt, ss, ff" in capsys.readouterr().err
    assert not (project.parent / "calls").exists()
    assert not (project / "build").exists()
