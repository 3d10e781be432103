"""Simulation costs of a sign-off run"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class CostError(ValueError):
    pass


# Budgets
# From the plan's "Budgets" section, in CPU minutes. The block benches share one
# line, and so do the reruns of every planted fault. A share with no bench yet
# is printed as not built.
@dataclass(frozen=True)
class Share:
    title: str
    minutes: float
    benches: tuple = ()
    corner_minutes: float = None
    built: bool = True


BLOCK_BENCHES = "block benches"
FAULTS = "faults"
SHARES = (
    Share("loop", 126, ("loop",), corner_minutes=42),
    Share("model", 21, ("model",), corner_minutes=7),
    Share("noise budget", 12, ("noise",), built=False),
    Share(BLOCK_BENCHES, 60),
    Share("logic, flow and the drawn prescaler", 15, ("logic", "flow")),
    Share(FAULTS, 25),
)
TOTAL_MINUTES = 259
SERIAL_BENCH = "loop"
SERIAL_MINUTES = 37
CI_MINUTES = 40
CI_CORES = 8
SPECIFICATION_CI_MINUTES = 30
CORNER_ORDER = ("tt", "ss", "ff")

# Log lines
# cpu_time.sh prints the CPU line at the end of every block deck.
DECK_LOG = "run.log"
COMMAND_LOG = "command.log"
CPU_LINE = re.compile(r"ngspice cpu time: (\d+) ticks, (\d+) a second")
ROWS_LINE = re.compile(r"No\. of Data Rows : (\d+)")
POINTS_LINE = re.compile(r"Transient timepoints = (\d+)")
FIGURE_LINE = re.compile(r"\s*(serial_cpu_min|serial_steps|cpu_min|steps)\s*=(.*)")
NUMBER = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    command: bool
    minutes: float
    steps: int
    serial_minutes: float = None
    serial_steps: int = None


@dataclass
class Total:
    runs: int = 0
    minutes: float = 0.0
    steps: int = 0

    def add(self, runs):
        for run in runs:
            self.runs += 1
            self.minutes += run.minutes
            self.steps += run.steps
        return self


@dataclass
class Report:
    folder: Path
    runs: list = field(default_factory=list)
    faults: dict = field(default_factory=dict)


def read_text(path):
    try:
        return path.read_bytes().decode("utf-8", errors="replace")
    except OSError as error:
        raise CostError(f"cannot read {path}: {error}") from error


def parse_number(text, path, line):
    match = NUMBER.fullmatch(text)
    if not match:
        raise CostError(f"{path}: unparsed cost line '{line.strip()}'")
    value = float(match.group(1))
    if not math.isfinite(value) or value < 0:
        raise CostError(f"{path}: cost out of range in '{line.strip()}'")
    return value


def parse_steps(text, path, line):
    value = parse_number(text, path, line)
    if value != int(value):
        raise CostError(f"{path}: step count is not whole in '{line.strip()}'")
    return int(value)


def read_deck_log(path):
    """CPU minutes and steps of one block deck run, from ngspice's own log.

    Steps are the data rows of every analysis in the run. A run that ends
    inside a halted transient prints no data rows, and its steps are then the
    transient time points of its last rusage line.
    """
    ticks = []
    steps = 0
    found_rows = False
    points = None
    for line in read_text(path).splitlines():
        text = line.strip()
        if text.startswith("error: cpu_time.sh"):
            raise CostError(f"{path}: {text}")
        if text.startswith("ngspice cpu time"):
            match = CPU_LINE.fullmatch(text)
            if not match or int(match.group(2)) <= 0:
                raise CostError(f"{path}: unparsed cost line '{text}'")
            ticks.append(int(match.group(1)) / int(match.group(2)))
        elif "Data Rows" in text:
            match = ROWS_LINE.fullmatch(text)
            if not match:
                raise CostError(f"{path}: unparsed cost line '{text}'")
            steps += int(match.group(1))
            found_rows = True
        elif text.startswith("Transient timepoints"):
            match = POINTS_LINE.fullmatch(text)
            if not match:
                raise CostError(f"{path}: unparsed cost line '{text}'")
            points = int(match.group(1))
    if not found_rows and points:
        steps, found_rows = points, True
    if not ticks:
        raise CostError(f"{path}: no CPU time line, so the deck does not run cpu_time.sh or stopped before it")
    if len(ticks) > 1:
        raise CostError(f"{path}: {len(ticks)} CPU time lines where one is expected")
    if not found_rows:
        raise CostError(f"{path}: no data rows, so the run simulated nothing")
    return ticks[0] / 60, steps


def read_command_log(path, serial):
    """Figures that a command bench prints about its own cost."""
    names = ("cpu_min", "steps") + (("serial_cpu_min", "serial_steps") if serial else ())
    values = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            raise CostError(f"{path}: {name} printed twice")
        values[name] = parse_steps(text, path, line) if name.endswith("steps") else parse_number(text, path, line)
    missing = [name for name in names if name not in values]
    if missing:
        raise CostError(f"{path}: no {' or '.join(missing)} line")
    return values


def corner_of(folder):
    """The corner of a run folder such as tt or tt_temp_-40_sample_1."""
    return folder.name.split("_", 1)[0]


def read_run(bench, folder):
    command = folder / COMMAND_LOG
    deck = folder / DECK_LOG
    if command.exists() or (folder / (COMMAND_LOG + ".cmd")).exists():
        values = read_command_log(command, bench == SERIAL_BENCH)
        return Run(bench, corner_of(folder), folder, True, values["cpu_min"], values["steps"],
                   values.get("serial_cpu_min"), values.get("serial_steps"))
    if deck.exists() or (folder / (DECK_LOG + ".cmd")).exists():
        minutes, steps = read_deck_log(deck)
        return Run(bench, corner_of(folder), folder, False, minutes, steps)
    raise CostError(f"{folder}: no {DECK_LOG} or {COMMAND_LOG}")


def read_spec(folder):
    """Every run under a spec folder, one bench folder each."""
    if not folder.is_dir():
        raise CostError(f"{folder} is missing")
    runs = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise CostError(f"{bench}: no run folder")
        runs.extend(read_run(bench.name, run) for run in folders)
    if not runs:
        raise CostError(f"{folder}: no bench ran")
    return runs


def read_report(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder} is missing")
    report = Report(folder, read_spec(folder / "spec"))
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            report.faults[fault.name] = read_spec(fault / "run" / "spec")
    return report


def share_of(bench, command):
    for share in SHARES:
        if bench in share.benches:
            return share
    if not command:
        return next(share for share in SHARES if share.title == BLOCK_BENCHES)
    raise CostError(f"bench {bench} has no share in the budget")


def corner_key(corner):
    return (CORNER_ORDER.index(corner), "") if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def longest_serial(runs):
    """The run of the serial bench with the most serial CPU minutes."""
    serial = [run for run in runs if run.bench == SERIAL_BENCH]
    if not serial:
        raise CostError(f"no run of the {SERIAL_BENCH} bench, so no serial path")
    return max(serial, key=lambda run: run.serial_minutes)


@dataclass
class Row:
    name: str
    corner: str
    total: Total
    budget: float = None

    @property
    def over(self):
        return self.budget is not None and self.total.minutes > self.budget


def rows(report):
    """Table rows: each bench by corner, then its share, then the faults."""
    table = []
    grouped = {}
    for run in report.runs:
        grouped.setdefault(share_of(run.bench, run.command).title, {}).setdefault(run.bench, []).append(run)

    for share in SHARES:
        if share.title == FAULTS:
            total = Total()
            for fault, runs in report.faults.items():
                benches = ", ".join(sorted({run.bench for run in runs}))
                table.append(Row(f"fault {fault} ({benches})", "all", Total().add(runs)))
                total.add(runs)
            table.append(Row(f"share: {share.title}", "", total, share.minutes))
            continue
        benches = grouped.get(share.title, {})
        if not benches:
            if share.built:
                raise CostError(f"no run of the {share.title} share ({', '.join(share.benches)})")
            table.append(Row(f"share: {share.title}, not built", "", Total(), share.minutes))
            continue
        total = Total()
        for bench in sorted(benches):
            runs = benches[bench]
            for corner in sorted({run.corner for run in runs}, key=corner_key):
                picked = [run for run in runs if run.corner == corner]
                table.append(Row(bench, corner, Total().add(picked), share.corner_minutes))
            if len(benches) > 1:
                table.append(Row(bench, "all", Total().add(runs)))
            total.add(runs)
        table.append(Row(f"share: {share.title}", "", total, share.minutes))
    return table


def format_table(table):
    lines = [f"{'Bench':<44} {'Corner':<7} {'Runs':>5} {'CPU min':>9} {'Steps':>12} {'Budget':>7}"]
    for row in table:
        budget = "" if row.budget is None else f"{row.budget:g}"
        lines.append(f"{row.name:<44} {row.corner:<7} {row.total.runs:>5} {row.total.minutes:>9.2f} "
                     f"{row.total.steps:>12,} {budget:>7}{'  over' if row.over else ''}")
    return lines


def summary(report):
    """Table, sum, serial path and the shares that are over, as printed lines."""
    table = rows(report)
    total = Total().add(report.runs)
    for runs in report.faults.values():
        total.add(runs)
    serial = longest_serial(report.runs)
    ci_floor = max(serial.serial_minutes, total.minutes / CI_CORES)

    over = [f"{row.name}{' at ' + row.corner if row.corner not in ('', 'all') else ''} "
            f"({row.total.minutes:.2f} against {row.budget:g})" for row in table if row.over]
    if total.minutes > TOTAL_MINUTES:
        over.append(f"the sum ({total.minutes:.2f} against {TOTAL_MINUTES})")
    if serial.serial_minutes > SERIAL_MINUTES:
        over.append(f"the serial path ({serial.serial_minutes:.2f} against {SERIAL_MINUTES})")
    if ci_floor > CI_MINUTES:
        over.append(f"sign-off's least time ({ci_floor:.1f} against {CI_MINUTES})")

    lines = format_table(table)
    lines.append(f"sum: {total.minutes:.2f} CPU minutes and {total.steps:,} steps in {total.runs} runs, "
                 f"budget {TOTAL_MINUTES}")
    lines.append(f"longest serial path: {serial.serial_minutes:.2f} CPU minutes and {serial.serial_steps:,} steps, "
                 f"{SERIAL_BENCH} start codes and transistor run at {serial.corner}, budget {SERIAL_MINUTES}")
    lines.append(f"sign-off needs at least {ci_floor:.1f} minutes on {CI_CORES} cores (the serial path, or the sum "
                 f"shared by the cores if longer), budget {CI_MINUTES} for CI, and the specification aims CI at "
                 f"{SPECIFICATION_CI_MINUTES}{'' if ci_floor <= SPECIFICATION_CI_MINUTES else ', which this misses'}")
    lines.append(f"over their share: {', '.join(over) if over else 'none'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the simulation cost of a sign-off run against the budget.")
    parser.add_argument("folder", help="the run's folder, such as build/signoff/hatlo")
    args = parser.parse_args(argv)
    print(f"costs: reading the logs under {args.folder}", flush=True)
    try:
        lines = summary(read_report(args.folder))
    except CostError as error:
        print(f"costs: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"costs: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
