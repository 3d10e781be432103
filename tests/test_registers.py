"""Register block tests in Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "registers.sv", ROOT / "tests" / "cases" / "tb_registers.sv"]
SUMMARY = re.compile(r"^registers testbench, (\w+): (\d+) checks, (\d+) failures$")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so the register block cannot be tested"
    return path


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    output = tmp_path_factory.mktemp("registers") / "tb_registers.vvp"
    print("compiling tb_registers with iverilog")
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_registers", "-o", str(output),
                             *map(str, SOURCES)], capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "iverilog failed on tb_registers"
    return output


def run_case(image, *arguments):
    print(f"running tb_registers {' '.join(arguments)}")
    result = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True,
                            check=False, timeout=120)
    print(result.stdout + result.stderr)
    return result


@pytest.mark.parametrize("case, minimum", [("stopped", 9), ("running", 6), ("trade", 10)])
def test_case(image, case, minimum):
    """Writes while CKR is stopped, back-to-back writes while it runs, and the trade override."""
    result = run_case(image, f"+case={case}")
    assert result.returncode == 0, f"tb_registers stopped with an error in case {case}"
    assert not [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]
    summaries = [found for found in map(SUMMARY.match, result.stdout.splitlines()) if found]
    assert len(summaries) == 1, "no single summary line"
    name, checks, failures = summaries[0].group(1), int(summaries[0].group(2)), int(summaries[0].group(3))
    assert name == case
    assert checks >= minimum, f"only {checks} checks ran"
    assert failures == 0


@pytest.mark.parametrize("arguments", [(), ("+case=no_such_case",)])
def test_missing_or_unknown_case_fails(image, arguments):
    result = run_case(image, *arguments)
    assert result.returncode != 0
    assert not any(SUMMARY.match(line) for line in result.stdout.splitlines())
