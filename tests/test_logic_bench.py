"""Loop logic reset bench tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hatlo import logic_bench

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "logic_reset_unknown.patch"


def run_bench(folder, *args, **environment):
    run_dir = folder / "run"
    header = folder / "header.sp"
    header.write_text("* tt corner\n.param vdd=1.2\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(header))
    env.update(environment)
    print(f"running the reset bench in {folder}")
    result = subprocess.run([sys.executable, "-m", "hatlo.logic_bench", *map(str, args)], cwd=folder,
                            env=env, capture_output=True, text=True, check=False, timeout=300)
    print(result.stdout + result.stderr[-3000:])
    return result


def figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("reset_unknowns = ")]
    assert len(lines) == 1, "the bench printed no single reset_unknowns figure"
    return int(lines[0].split("=")[1])


def copy_rtl(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder / "rtl"


def test_real_rtl_has_no_unknowns(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "reset_unknowns = 0"
    assert "header: * tt corner" in result.stderr
    assert "reset test: 21 checkpoints, 0 unknown outputs" in (tmp_path / "run" / "tb_reset.log").read_text()


def test_planted_fault_is_counted(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    rtl = copy_rtl(tmp_path)

    # Remove the reset of the lock flag
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)],
                             capture_output=True, text=True, check=False)
    print(patched.stdout + patched.stderr)
    assert patched.returncode == 0, "the fault does not apply to rtl/"

    result = run_bench(tmp_path, HATLO_RTL=str(rtl))
    assert result.returncode == 0
    assert figure(result) >= 1
    assert "unknown after reset: lock" in result.stderr


def test_missing_rtl_file_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "pi_filter.sv").unlink()
    result = run_bench(tmp_path, rtl)
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_empty_rtl_folder_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    result = run_bench(tmp_path, tmp_path / "empty")
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_unreadable_header_fails(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_HEADER=str(tmp_path / "missing.sp"))
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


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
