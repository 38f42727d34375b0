import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from epidom import ci_times
from epidom.ci_times import Step, TimesError

ROOT = Path(__file__).resolve().parent.parent
MARGIN = 1e-6


def record(tmp_path, text):
    path = tmp_path / "times"
    path.write_text(text)
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "epidom.ci_times", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# serial seconds

def test_serial_inside_bounds():
    assert ci_times.serial_seconds(8, 100.0, 450.0) == pytest.approx(50.0)


def test_serial_at_full_parallel_is_zero():
    assert ci_times.serial_seconds(8, 100.0, 800.0) == pytest.approx(0.0, abs=1e-12)


def test_serial_just_past_zero_is_clipped():
    assert ci_times.serial_seconds(8, 100.0, 800.0 + MARGIN) == 0.0


def test_serial_at_one_core_busy_is_wall():
    assert ci_times.serial_seconds(8, 100.0, 100.0) == pytest.approx(100.0)


def test_serial_just_past_wall_is_clipped():
    assert ci_times.serial_seconds(8, 100.0, 100.0 - MARGIN) == 100.0


def test_serial_on_one_core_is_wall():
    assert ci_times.serial_seconds(1, 100.0, 97.0) == 100.0


# 2-core estimate

PARALLEL = Step("characterisation", 8, 100.0, 650.0, 50.0)
SERIAL = Step("block", 8, 100.0, 90.0, 10.0)


def test_parallel_step_takes_half_its_core_seconds():
    assert PARALLEL.serial == pytest.approx(100 / 7)
    assert PARALLEL.two_core == pytest.approx(350.0)


def test_serial_step_takes_its_serial_seconds():
    assert SERIAL.core / 2 == pytest.approx(50.0)
    assert SERIAL.two_core == pytest.approx(100.0)


@pytest.mark.parametrize("steps", [[PARALLEL, SERIAL], [SERIAL, PARALLEL]])
def test_estimate_in_either_order(steps):
    assert ci_times.two_core_estimate(steps) == pytest.approx(450.0)


def test_estimate_on_the_budgets():
    assert ci_times.budget_estimate() == 2690


# budgets

def test_every_step_of_ci_run_has_a_budget():
    script = (ROOT / ".ci" / "run").read_text()
    steps = re.findall(r"^step (\S+) ", script, re.MULTILINE)
    assert steps == list(ci_times.ROWS)


def test_every_budget_row_has_a_step():
    rows = {row for group in ci_times.ROWS.values() for row in group}
    assert rows == set(ci_times.BUDGETS)


def test_signoff_answers_for_itself_and_the_faults():
    assert ci_times.budget_of("signoff") == ci_times.Budget(680, 2200, 250)


def budget_line(lines):
    return next(line for line in lines if "budget of" in line)


def test_wall_just_within_budget():
    lines = ci_times.step_report([Step("install", 8, 120.0, 50.0, 10.0)], "install")
    assert "wall 120.0 of 120 s within" in budget_line(lines)
    assert "core 60.0 of 60 s within" in budget_line(lines)


def test_wall_just_over_budget():
    lines = ci_times.step_report([Step("install", 8, 120.1, 50.0, 10.0)], "install")
    assert "wall 120.1 of 120 s over" in budget_line(lines)


def test_core_just_over_budget():
    lines = ci_times.step_report([Step("install", 8, 4.0, 50.0, 10.0 + 0.1)], "install")
    assert "core 60.1 of 60 s over" in budget_line(lines)
    assert "wall 4.0 of 120 s within" in budget_line(lines)


@pytest.mark.parametrize("first, second", [(80.0, 50.0), (50.0, 80.0)])
def test_steps_of_one_row_add_up(first, second):
    steps = [Step("block", 8, first, 100.0, 0.0), Step("twin", 8, second, 100.0, 0.0)]
    line = budget_line(ci_times.step_report(steps, "twin"))
    assert "routed block and kit twin (block, twin)" in line
    assert "wall 130.0 of 300 s within" in line
    assert "core 200.0 of 600 s within" in line


def test_other_core_count_is_named():
    lines = ci_times.step_report([Step("install", 2, 4.0, 3.0, 1.0)], "install")
    assert "holds for 8 cores, this run had 2" in lines[-1]


# record

def test_record_read(tmp_path):
    steps = ci_times.read_record(record(tmp_path, "install 8 4.5 3.25 0.75\nqa 8 13 60 4\n"))
    assert steps == [Step("install", 8, 4.5, 3.25, 0.75), Step("qa", 8, 13.0, 60.0, 4.0)]
    assert steps[0].core == 4.0


@pytest.mark.parametrize("text, message", [
    ("", None),
    ("install 8 4.5 3.25\n", "expected step, cores, wall, user and system"),
    ("install 8 4.5 3.25 0.75 1\n", "expected step, cores, wall, user and system"),
    ("install 8 4,5 3.25 0.75\n", "not numbers"),
    ("install 8.0 4.5 3.25 0.75\n", "not numbers"),
    ("install 0 4.5 3.25 0.75\n", "0 cores"),
    ("install 8 -0.001 3.25 0.75\n", "wall time"),
    ("install 8 4.5 nan 0.75\n", "user time"),
    ("install 8 4.5 3.25 inf\n", "system time"),
    ("dummy 8 4.5 3.25 0.75\n", "unknown step 'dummy'"),
    ("install 8 4.5 3.25 0.75\ninstall 8 4.5 3.25 0.75\n", "recorded twice"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = record(tmp_path, text)
    if message is None:
        with pytest.raises(TimesError, match="no step is recorded"):
            ci_times.total_report(ci_times.read_record(path))
    else:
        with pytest.raises(TimesError, match=message):
            ci_times.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(TimesError, match="cannot read"):
        ci_times.read_record(tmp_path / "times")


def test_estimate_just_over_target():
    steps = [Step("install", 8, 2880.1, 1.0, 0.0)]
    assert ci_times.total_report(steps)[-1].startswith("2-core estimate: 2880.1 s of 2880 s over")


def test_steps_not_run_are_named(tmp_path):
    lines = ci_times.total_report([Step("install", 8, 4.0, 3.0, 1.0)])
    assert any(line.startswith("   not run: layouts-lef-extraction, qa,") for line in lines)


# command line

def test_command_records_and_totals(tmp_path):
    path = record(tmp_path, "")
    first = run("step", path, "characterisation", "100", "650", "50", "--cores", "8")
    assert first.returncode == 0, first.stderr
    assert "8 cores, wall 100.0 s, core 700.0 s (user 650.0, system 50.0), serial 14.3 s" in first.stdout
    second = run("step", path, "block", "100", "90", "10", "--cores", "8")
    assert second.returncode == 0, second.stderr
    assert path.read_text() == "characterisation 8 100 650 50\nblock 8 100 90 10\n"

    total = run("total", path)
    assert total.returncode == 0, total.stderr
    assert "2-core estimate: 450.0 s of 2880 s within" in total.stdout
    assert "budget: wall 200.0 of 1760 s within, core 800.0 of 5320 s within" in total.stdout
    assert re.search(r"total\s+200\.0\s+800\.0\s+450\.0", total.stdout)


def test_command_fails_on_garbled_figures(tmp_path):
    path = record(tmp_path, "")
    result = run("step", path, "install", "4.5", "x", "0.75")
    assert result.returncode == 1
    assert "not numbers" in result.stderr
    assert path.read_text() == ""


def test_command_fails_on_repeated_step(tmp_path):
    path = record(tmp_path, "install 8 4.5 3.25 0.75\n")
    result = run("step", path, "install", "4.5", "3.25", "0.75")
    assert result.returncode == 1
    assert "already recorded" in result.stderr


@pytest.mark.parametrize("command", ["step", "total"])
def test_command_fails_on_missing_record(tmp_path, command):
    arguments = ["install", "4.5", "3.25", "0.75"] if command == "step" else []
    result = run(command, tmp_path / "times", *arguments)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


# the faults check inside the signoff step

def report(tmp_path, seconds):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"faults": {"seconds": seconds}}}))
    return path


def test_faults_split_from_the_signoff_step(tmp_path):
    steps = [Step("signoff", 8, 500.0, 2000.0, 100.0)]
    lines = ci_times.faults_report(steps, report(tmp_path, 180.0))
    assert lines == ["   faults check: wall 180.0 of 200 s within",
                     "   signoff run without faults: wall 320.0 of 480 s within"]


def test_faults_just_over_budget(tmp_path):
    lines = ci_times.faults_report([Step("signoff", 8, 500.0, 2000.0, 100.0)], report(tmp_path, 200.1))
    assert lines[0] == "   faults check: wall 200.1 of 200 s over"


@pytest.mark.parametrize("seconds", [-1, 500.1, "180", None, True])
def test_faults_seconds_outside_the_step_fail(tmp_path, seconds):
    with pytest.raises(ci_times.TimesError):
        ci_times.faults_report([Step("signoff", 8, 500.0, 2000.0, 100.0)], report(tmp_path, seconds))


@pytest.mark.parametrize("text", ["", "{", '{"checks": {}}', '{"checks": {"faults": {}}}', "[]"])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ci_times.TimesError):
        ci_times.faults_report([Step("signoff", 8, 500.0, 2000.0, 100.0)], path)


def test_faults_without_the_signoff_step_fail(tmp_path):
    with pytest.raises(ci_times.TimesError, match="signoff step is not recorded"):
        ci_times.faults_report([Step("test", 8, 60.0, 200.0, 10.0)], report(tmp_path, 10.0))


def test_faults_command_fails_on_missing_report(tmp_path):
    path = record(tmp_path, "signoff 8 500 2000 100\n")
    result = run("faults", path, tmp_path / "report.json")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
