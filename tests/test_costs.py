"""Simulation cost report tests"""

import shutil
from pathlib import Path

import pytest

from hatlo import costs

CASE = Path(__file__).parent / "cases" / "costs"


@pytest.fixture
def tree(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "hatlo"))


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def row(table, name, corner):
    return next(item for item in table if item.name == name and item.corner == corner)


# Sums
def test_deck_log_reads_ticks_and_every_analysis():
    minutes, steps = costs.read_deck_log(CASE / "spec" / "bias" / "tt_temp_-40" / "run.log")
    assert minutes == pytest.approx(0.2)
    assert steps == 1500


def test_deck_log_of_a_halted_transient_reads_its_time_points(tmp_path):
    print("checking a deck that ends inside a halted transient: 71548 time points from its rusage line")
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nTransient timepoints = 71548\nAccepted timepoints = 71548\n"
                   "ngspice cpu time: 8730 ticks, 100 a second\n")
    minutes, steps = costs.read_deck_log(log)
    assert minutes == pytest.approx(1.455)
    assert steps == 71548
    log.write_text("Transient timepoints = many\nngspice cpu time: 8730 ticks, 100 a second\n")
    with pytest.raises(costs.CostError):
        costs.read_deck_log(log)


def test_known_sum_over_benches_and_faults():
    report = costs.read_report(CASE)
    table = costs.rows(report)
    assert row(table, "bias", "tt").total.minutes == pytest.approx(0.5)
    assert row(table, "bias", "tt").total.runs == 2
    assert row(table, "share: block benches", "").total.minutes == pytest.approx(3.4)
    assert row(table, "share: block benches", "").total.steps == 76000
    assert row(table, "share: loop", "").total.minutes == pytest.approx(123.5)
    assert row(table, "share: faults", "").total.minutes == pytest.approx(22.5)
    assert row(table, "share: faults", "").total.steps == 15000

    lines = costs.summary(report)
    assert "sum: 170.90 CPU minutes and 373,500 steps in 16 runs, budget 259" in lines


def test_shares_over_budget_are_named():
    lines = costs.summary(costs.read_report(CASE))
    assert lines[-1] == "over their share: loop at ss (44.00 against 42), model at ss (8.00 against 7)"
    assert row(costs.rows(costs.read_report(CASE)), "share: noise budget, not built", "").budget == 12


# Serial path
def test_serial_path_takes_the_slowest_corner():
    serial = costs.longest_serial(costs.read_report(CASE).runs)
    assert (serial.corner, serial.serial_minutes, serial.serial_steps) == ("ss", 36.5, 46000)


def test_serial_path_in_the_other_order(tree):
    replace(tree / "spec" / "loop" / "tt" / "command.log", "serial_cpu_min = 33.0", "serial_cpu_min = 36.5")
    replace(tree / "spec" / "loop" / "ss" / "command.log", "serial_cpu_min = 36.5", "serial_cpu_min = 33.0")
    serial = costs.longest_serial(costs.read_report(tree).runs)
    assert (serial.corner, serial.serial_minutes, serial.serial_steps) == ("tt", 36.5, 50000)


def test_serial_path_over_its_share(tree):
    replace(tree / "spec" / "loop" / "ff" / "command.log", "serial_cpu_min = 32.0", "serial_cpu_min = 38.0")
    lines = costs.summary(costs.read_report(tree))
    assert "longest serial path: 38.00 CPU minutes and 52,000 steps" in lines[-3]
    assert "the serial path (38.00 against 37)" in lines[-1]


# Missing and garbled input
def test_missing_log_fails(tree):
    (tree / "spec" / "tdc" / "ss" / "run.log").unlink()
    with pytest.raises(costs.CostError, match="no run.log or command.log"):
        costs.read_report(tree)


def test_missing_fault_log_fails(tree):
    (tree / "faults" / "dco_fine_bit" / "run" / "spec" / "model" / "ff" / "command.log").unlink()
    with pytest.raises(costs.CostError, match="dco_fine_bit"):
        costs.read_report(tree)


def test_log_without_cost_line_fails(tree):
    replace(tree / "spec" / "bias" / "tt_temp_125" / "run.log", "ngspice cpu time: 1800 ticks, 100 a second", "")
    with pytest.raises(costs.CostError, match="no CPU time line"):
        costs.read_report(tree)


def test_command_log_without_steps_fails(tree):
    replace(tree / "spec" / "model" / "ss" / "command.log", "steps = 4000", "")
    with pytest.raises(costs.CostError, match="no steps line"):
        costs.read_report(tree)


@pytest.mark.parametrize("path, old, new", [
    ("spec/tdc/tt/run.log", "6000 ticks", "6OOO ticks"),
    ("spec/tdc/tt/run.log", "No. of Data Rows : 30000", "No. of Data Rows : many"),
    ("spec/loop/ff/command.log", "cpu_min = 39.0", "cpu_min = 39,0"),
    ("spec/loop/ff/command.log", "serial_steps = 52000", "serial_steps = 52000.5"),
    ("spec/logic/tt/command.log", "cpu_min = 1.0", "cpu_min = -1.0"),
])
def test_garbled_line_fails(tree, path, old, new):
    replace(tree / path, old, new)
    with pytest.raises(costs.CostError, match=path):
        costs.read_report(tree)


def test_unknown_command_bench_fails(tree):
    shutil.copytree(tree / "spec" / "logic", tree / "spec" / "sweep")
    with pytest.raises(costs.CostError, match="sweep has no share"):
        costs.rows(costs.read_report(tree))


def test_main_reports_failure(tree, capsys):
    assert costs.main([str(CASE)]) == 0
    assert "costs: over their share:" in capsys.readouterr().out
    shutil.rmtree(tree / "spec" / "loop")
    assert costs.main([str(tree)]) == 1
    assert "no run of the loop share" in capsys.readouterr().err
