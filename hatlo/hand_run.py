"""Hand runs of a bench"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

LOCK_FIGURE = "settled_ps"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


class HandRunError(RuntimeError):
    pass


# Configuration
def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandRunError(f"cannot read {path}: {error}") from error


def configuration(config):
    """(path, table) of the configuration and of every file it includes, in order."""
    found, waiting = [], [Path(config)]
    while waiting:
        path = waiting.pop(0)
        table = read_toml(path)
        found.append((path, table))
        included = table.get("include", [])
        waiting += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return found


def corners(config):
    """(names, files) of the corners that the configuration and its includes define."""
    names, files = [], []
    for path, table in configuration(config):
        for corner in table.get("corner", []):
            if not isinstance(corner, dict) or "name" not in corner:
                raise HandRunError(f"{path} holds a corner without a name")
            names.append(str(corner["name"]))
            files += [] if path in files else [path]
    if not names:
        raise HandRunError(f"{config} and its includes define no corner")
    return names, files


def check_corner(config, corner):
    names, files = corners(config)
    if corner not in names:
        raise HandRunError(f"there is no corner {corner!r} in {' and '.join(map(str, files))}; "
                           f"the corners are {', '.join(names)}")


def rows_of_bench(config, bench):
    """{row name: (figure name, text of its line in signoff's table)} of the rows that the bench feeds."""
    rows = {}
    for _, table in configuration(config):
        for row in table.get("spec", []):
            source, _, figure = str(row.get("figure", "")).partition(".")
            if source == bench and "name" in row:
                rows[row["name"]] = (figure, row.get("about") or row["name"])
    return rows


# Results of a finished run
def log_path(folder, bench, corner):
    return Path(folder) / "spec" / bench / corner / "command.log"


def table_path(folder):
    return Path(folder) / "spec" / "table.md"


def signoff_table(path):
    """[{column: cell}] of the rows of the table that signoff sim writes, in its order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise HandRunError(f"cannot read {path}, so the run did not end: {error}") from error
    if len(lines) < 2 or split_cells(lines[0]) != list(TABLE_COLUMNS):
        raise HandRunError(f"{path} does not begin with the columns {', '.join(TABLE_COLUMNS)}")
    rows = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise HandRunError(f"{path} holds a line of {len(cells)} cells: {line}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def split_cells(line):
    inner = line.strip().removeprefix("|").removesuffix("|")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def named_runs(log_text):
    """{figure: run} from the bench's lines 'NAME: VALUE from RUN', the last line of a name."""
    runs = {}
    for name, run in re.findall(r"(?m)^(\w+): \S+ from (.+)$", log_text):
        runs[name] = run.split(", ")[0].strip()
    return runs


def figure_text(row):
    if not row["Worst"]:
        return ""
    text = f"{row['Worst']} {row['Unit']}".strip() + f" ({row['Limit']}) at {row['Where']}"
    if row["Least"] != row["Greatest"]:
        text += f", {row['Least']} to {row['Greatest']}"
    return text


def summary(config, bench, corner, folder):
    """Lines that give each row of a finished run with signoff's result, its figure and the run that made it."""
    rows = rows_of_bench(config, bench)
    names = {about: name for name, (_, about) in rows.items()}
    log = log_path(folder, bench, corner)
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    runs = named_runs(log_text)

    # match signoff's lines to the bench's rows
    table = []
    for line in signoff_table(table_path(folder)):
        name = names.get(line["Row"])
        if name is None:
            raise HandRunError(f"the row {line['Row']!r} of {table_path(folder)} is no row of the {bench} bench")
        figure = rows[name][0]
        result = line["Status"]
        if not result:
            raise HandRunError(f"the row {name} of {table_path(folder)} has no status")
        if figure == LOCK_FIGURE:
            words = {"met": "locked", "missed": "not locked"}.get(result.split()[0], "lock unknown")
            result = f"{result}, {words}"
        table.append((name, result, figure_text(line), runs.get(figure, "")))
    if not table:
        raise HandRunError(f"{table_path(folder)} holds no row")

    # align the columns, without Run where the log names none
    table.insert(0, ("Row", "Result", "Figure", "Run"))
    if not any(line[3] for line in table[1:]):
        table = [line[:3] for line in table]
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]) - 1)]
    cpu = re.search(r"(?m)^cpu_min = (\S+)$", log_text)
    lines = [f"The {bench} bench at {corner}" + (f", {cpu[1]} CPU minutes" if cpu else "") + f", in {folder}"]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, [*widths, 0])).rstrip() for line in table]
    if not log.is_file():
        lines.append(f"{log} is missing, so no row names its run")
    return lines


# Run
def run(config, bench, corner, folder):
    """Run the bench at one corner into its own folder, print where its progress goes, then its rows."""
    print(f"The {bench} bench at {corner} runs in {folder}, and signoff prints nothing here until it ends.",
          flush=True)
    print(f"Follow its progress with\n    tail -F {log_path(folder, bench, corner)}", flush=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    try:
        code = subprocess.run(command).returncode
    except OSError as error:
        raise HandRunError(f"cannot start signoff: {error}") from error
    print()
    print("\n".join(summary(config, bench, corner, folder)))
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench at one corner into a folder of its own")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="the corner's folder, which signoff empties first")
    parser.add_argument("--check", action="store_true", help="check the corner's name, and run nothing")
    parser.add_argument("--summary", action="store_true", help="print the rows of the finished run in --out")
    args = parser.parse_args(argv)
    try:
        check_corner(args.config, args.corner)
        if args.check:
            return 0
        if args.summary:
            print("\n".join(summary(args.config, args.bench, args.corner, args.out)))
            return 0
        return run(args.config, args.bench, args.corner, args.out)
    except HandRunError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print(f"{args.bench}: stopped", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
