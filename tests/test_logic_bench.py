"""Loop logic bench tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hatlo import logic_bench, model_run

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "logic_reset_unknown.patch"
HOLD_FAULT = ROOT / "tests" / "faults" / "logic_hold_uncalibrated.patch"

START, BAND, ACQUIRE, NORMALISE, TRACK, LOCKED, HOLD, CAL_FAIL = range(8)


def run_bench(folder, *args, **environment):
    run_dir = folder / "run"
    header = folder / "header.sp"
    header.write_text("* tt corner\n.param vdd=1.2\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(header))
    env.update(environment)
    print(f"running the logic bench in {folder} with {' '.join(map(str, args))}")
    result = subprocess.run([sys.executable, "-m", "hatlo.logic_bench", *map(str, args)], cwd=folder,
                            env=env, capture_output=True, text=True, check=False, timeout=600)
    print(result.stdout + result.stderr[-3000:])
    return result


def figure(result, name):
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, f"the bench printed no single {name} figure"
    return int(lines[0].split("=")[1])


def copy_rtl(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder / "rtl"


@pytest.fixture(scope="module")
def image():
    print("building the model image")
    return model_run.build()


# Reset test in Icarus

def test_real_rtl_has_no_unknowns(tmp_path):
    result = run_bench(tmp_path, "--part", "reset")
    assert result.returncode == 0
    assert result.stdout.strip() == "reset_unknowns = 0"
    assert "header: * tt corner" in result.stderr
    log = (tmp_path / "run" / "tb_reset.log").read_text()
    found = re.search(r"reset test: (\d+) checkpoints, 0 unknown outputs", log)
    assert found and int(found.group(1)) >= logic_bench.MIN_CHECKPOINTS


def test_planted_fault_is_counted(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    rtl = copy_rtl(tmp_path)

    # Remove the reset of the lock flag
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)],
                             capture_output=True, text=True, check=False)
    print(patched.stdout + patched.stderr)
    assert patched.returncode == 0, "the fault does not apply to rtl/"

    result = run_bench(tmp_path, "--part", "reset", HATLO_RTL=str(rtl))
    assert result.returncode == 0
    assert figure(result, "reset_unknowns") >= 1
    assert "unknown after reset: lock" in result.stderr


def test_missing_rtl_file_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "pi_filter.sv").unlink()
    result = run_bench(tmp_path, rtl, "--part", "reset")
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_empty_rtl_folder_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    result = run_bench(tmp_path, tmp_path / "empty", "--part", "reset")
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_unreadable_header_fails(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_HEADER=str(tmp_path / "missing.sp"))
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout
    assert "failures" not in result.stdout


SAMPLE = """\
checked known case, reset without clock: 0 unknown at 1000 ps
UNKNOWN known released lock = x at 30001 ps
UNKNOWN random released lock = x at 30001 ps
UNKNOWN random reset held, edge 2 coarse[4] = z at 16001 ps
"""


def test_parse_counts_each_bit_once():
    text = SAMPLE + "reset test: 21 checkpoints, 2 unknown outputs\n"
    assert logic_bench.parse_log(text) == ["coarse[4]", "lock"]


def test_parse_clean_log():
    assert logic_bench.parse_log("reset test: 30 checkpoints, 0 unknown outputs\n") == []


@pytest.mark.parametrize("summary", [
    "",
    "reset test: 21 checkpoints, 1 unknown outputs\n",
    "reset test: 5 checkpoints, 2 unknown outputs\n",
])
def test_parse_rejects_bad_log(summary):
    with pytest.raises(logic_bench.Failure):
        logic_bench.parse_log(SAMPLE + summary)


# Checks of the model cases

def synthetic(phase_ps, **summary):
    """A trace of 8 ns cycles with the given phases, in ps, and summary."""
    phase = np.asarray(phase_ps, dtype=float) * 1e-12
    count = phase.size
    zeros = np.zeros(count, dtype=int)
    return model_run.Trace(cycle=np.arange(count), time=np.arange(count) * 8e-9, state=zeros + LOCKED,
                           coarse=zeros + 10, fine=zeros + 128, e=zeros, gear=zeros + 1, lock=zeros + 1,
                           lol=zeros, lor=zeros, cal_fail=zeros, phase=phase, ref_phase=np.zeros(count),
                           div_phase=phase, summary=summary)


def test_settle_time_known_answer():
    trace = synthetic([60.0] * 100 + [-4.0, 6.0] * 50)
    assert logic_bench.settle_time(trace, 0.0) == pytest.approx(100 * 8e-9)
    assert logic_bench.settle_time(trace, 200e-9) == pytest.approx(75 * 8e-9)


@pytest.mark.parametrize("tail", [[20.0] * 100, [-20.0] * 100, [9.0, -12.0] * 50, [5.0, float("nan")] * 50,
                                  [5.0] * 20])
def test_settle_time_rejects_unsettled_runs(tail):
    trace = synthetic([60.0] * 100 + tail)
    assert logic_bench.settle_time(trace, 0.0) is None


@pytest.mark.parametrize("path, entries", [
    ([START, BAND, ACQUIRE, NORMALISE, TRACK, LOCKED, HOLD, TRACK, LOCKED], 0),
    ([START, BAND, HOLD, TRACK], 1),
    ([START, BAND, ACQUIRE, NORMALISE, TRACK, LOCKED, BAND, HOLD, TRACK], 1),
    ([START, BAND, ACQUIRE, NORMALISE, HOLD, START, BAND, ACQUIRE, NORMALISE, TRACK], 0),
    ([START, HOLD, TRACK, LOCKED, HOLD, TRACK], 2),
])
def test_uncalibrated_tracking(path, entries):
    assert logic_bench.uncalibrated_tracking(path) == entries


def test_path_order_checks():
    path = [LOCKED, HOLD, START, BAND, TRACK]
    assert logic_bench.follows(path, [HOLD, BAND, TRACK])
    assert not logic_bench.follows(path, [BAND, HOLD])
    assert logic_bench.comes_before(path, START, TRACK)
    assert not logic_bench.comes_before([HOLD, TRACK, START], START, TRACK)
    assert not logic_bench.comes_before([HOLD, TRACK], START, TRACK)


def test_case_without_parameters_fails(tmp_path):
    case = logic_bench.Case("no_corner", "xx", "cold_start", {}, "a lock", logic_bench.each(logic_bench.judge_cold_start))
    verdict, cycles = logic_bench.run_case(case, tmp_path / "none", tmp_path)
    assert not verdict.passed
    assert cycles == 0
    assert "cannot run" in verdict.seen()


def test_case_with_garbled_image_fails(tmp_path):
    fake = tmp_path / "hatlo_model"
    fake.write_text("#!/bin/sh\necho scenario = cold_start\n")
    fake.chmod(0o755)
    case = logic_bench.CASES[0]
    verdict, cycles = logic_bench.run_case(case, fake, tmp_path)
    assert not verdict.passed
    assert cycles == 0


# Bench cases on the model

def run_cases(folder, image, *names):
    arguments = ["--part", "model", "--image", image]
    for name in names:
        arguments += ["--case", name]
    return run_bench(folder, *arguments)


def test_good_cases_pass(tmp_path, image):
    result = run_cases(tmp_path, image, "cold_start_n31", "amp_never")
    assert result.returncode == 0
    assert figure(result, "failures") == 0
    assert figure(result, "steps") > 400
    assert float(next(line for line in result.stdout.splitlines() if line.startswith("cpu_min = ")).split("=")[1]) >= 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("case ")]
    assert len(lines) == 2
    assert all(": pass | expected: " in line and " | seen: " in line for line in lines)


def test_judges_reject_the_wrong_outcome(tmp_path, image):
    print("judging a calibration failure as a cold start, and a cold start as a calibration failure")
    failed = model_run.run(logic_bench.params_file("tt"), "cold_start", 1, tmp_path / "a.trace", image=image,
                           amp_never=1, cycles=400)
    locked = model_run.run(logic_bench.params_file("tt"), "cold_start", 1, tmp_path / "b.trace", image=image)
    assert not logic_bench.judge_cold_start(failed).passed
    assert not logic_bench.judge_cal_fail(locked).passed
    assert not logic_bench.judge_loss_uncalibrated(locked).passed
    assert not logic_bench.judge_temperature([locked]).passed
    assert logic_bench.judge_cold_start(locked).passed


def test_unknown_case_fails(tmp_path, image):
    result = run_cases(tmp_path, image, "no_such_case")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_hold_fault_is_caught(tmp_path):
    assert HOLD_FAULT.is_file(), "the planted HOLD fault is missing"
    assert HOLD_FAULT.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    copy.mkdir()
    for name in ("rtl", "model", "hatlo", "tests"):
        shutil.copytree(ROOT / name, copy / name)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")

    # Let HOLD leave to TRACK without the calibrated flag
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(HOLD_FAULT)],
                             capture_output=True, text=True, check=False)
    print(patched.stdout + patched.stderr)
    assert patched.returncode == 0, "the fault does not apply"

    env = dict(os.environ, PYTHONPATH=str(copy), SIGNOFF_DIR=str(tmp_path / "run"))
    print("building the model of the faulty logic and running the REF loss cases")
    result = subprocess.run([sys.executable, "-m", "hatlo.logic_bench", "--part", "model",
                             "--case", "ref_loss_band", "--case", "ref_loss_normalise"],
                            cwd=copy, env=env, capture_output=True, text=True, check=False, timeout=900)
    print(result.stdout + result.stderr[-3000:])
    assert result.returncode == 0
    assert figure(result, "failures") >= 1
