"""Loop logic reset bench"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "tb_reset.sv"
TOP = "tb_reset"
MIN_CHECKPOINTS = 21
SUMMARY = re.compile(r"^reset test: (\d+) checkpoints, (\d+) unknown outputs$")
UNKNOWN = re.compile(r"^UNKNOWN (\S+) (.+) (\S+) = ([xz]) at (\d+) ps$")


class Failure(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def log_header():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        log("no SIGNOFF_HEADER set, so no corner was given")
        return
    try:
        with open(path) as handle:
            first = handle.readline().rstrip("\n")
    except OSError as error:
        raise Failure(f"cannot read SIGNOFF_HEADER: {error}") from error
    log(f"header: {first}")


def parse_log(text):
    """Return the sorted names of the unknown output bits from the testbench's log."""
    names = set()
    summary = None
    for line in text.splitlines():
        found = UNKNOWN.match(line)
        if found:
            names.add(found.group(3))
            continue
        found = SUMMARY.match(line)
        if found:
            summary = (int(found.group(1)), int(found.group(2)))
    if summary is None:
        raise Failure("the reset test gave no summary")
    checkpoints, unknowns = summary
    if checkpoints < MIN_CHECKPOINTS:
        raise Failure(f"the reset test ran {checkpoints} checkpoints, want {MIN_CHECKPOINTS}")
    if unknowns != len(names):
        raise Failure(f"the reset test counts {unknowns} unknown outputs and lists {len(names)}")
    return sorted(names)


def run(rtl_dir, run_dir):
    sources = sorted(rtl_dir.glob("*.sv"))
    if not sources:
        raise Failure(f"no RTL in {rtl_dir}")
    if not TESTBENCH.is_file():
        raise Failure(f"{TESTBENCH} is missing")
    image = run_dir / "tb_reset.vvp"

    # Compile the logic with the testbench
    log(f"compiling {len(sources)} files from {rtl_dir} with {TESTBENCH.name}")
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
               *map(str, sources), str(TESTBENCH)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise Failure(f"cannot start iverilog: {error}") from error
    if result.stdout or result.stderr:
        log(result.stdout + result.stderr)
    if result.returncode or not image.is_file():
        raise Failure(f"iverilog failed with code {result.returncode}")

    # Run the reset test
    log("running the reset test in vvp")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                check=False, cwd=run_dir, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"vvp did not finish: {error}") from error
    (run_dir / "tb_reset.log").write_text(result.stdout + result.stderr)
    log(result.stdout + result.stderr)
    if result.returncode:
        raise Failure(f"vvp failed with code {result.returncode}")

    names = parse_log(result.stdout)
    for name in names:
        log(f"unknown after reset: {name}")
    return len(names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rtl", nargs="?", default=os.environ.get("HATLO_RTL", str(ROOT / "rtl")),
                        help="folder of the logic's RTL (default rtl/, or $HATLO_RTL)")
    parser.add_argument("--run-dir", help="work folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    try:
        log_header()
        rtl_dir = Path(args.rtl).resolve()
        given = os.environ.get("SIGNOFF_DIR") or args.run_dir
        if given:
            run_dir = Path(given).resolve()
            run_dir.mkdir(parents=True, exist_ok=True)
            unknowns = run(rtl_dir, run_dir)
        else:
            with tempfile.TemporaryDirectory(prefix="hatlo_reset_") as folder:
                unknowns = run(rtl_dir, Path(folder))
    except (Failure, OSError) as error:
        log(f"logic_bench: {error}")
        return 1
    print(f"reset_unknowns = {unknowns}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
