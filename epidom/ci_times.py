import argparse
import json
import math
import os
import sys
from dataclasses import dataclass


class TimesError(Exception):
    pass


@dataclass(frozen=True)
class Budget:
    wall: float
    core: float
    serial: float

    def __add__(self, other):
        return Budget(self.wall + other.wall, self.core + other.core, self.serial + other.serial)


# release budgets: wall on 8 cores (s), core-seconds, serial (s)
BUDGETS = {
    "install": Budget(120, 60, 60),
    "layouts, LEF, extraction, QA deck": Budget(120, 300, 60),
    "characterisation": Budget(300, 1800, 20),
    "routed block and kit twin": Budget(300, 600, 200),
    "block checks": Budget(60, 60, 30),
    "signoff run without faults": Budget(480, 1800, 150),
    "faults": Budget(200, 400, 100),
    "tests": Budget(180, 300, 120),
}
BUDGET_CORES = 8
LIMIT = 3600
MARGIN = 0.2

# `make` runs signoff with its faults, so that step answers for both rows
ROWS = {
    "install": ("install",),
    "layouts-lef-extraction": ("layouts, LEF, extraction, QA deck",),
    "qa": ("layouts, LEF, extraction, QA deck",),
    "characterisation": ("characterisation",),
    "block": ("routed block and kit twin",),
    "twin": ("routed block and kit twin",),
    "block-checks": ("block checks",),
    "signoff": ("signoff run without faults", "faults"),
    "test": ("tests",),
}


def serial_seconds(cores, wall, core):
    """Part of a step that did not run in parallel, from its wall and core-seconds."""
    if cores == 1:
        return wall
    serial = (cores * wall - core) / (cores - 1)
    return min(max(serial, 0.0), wall)


@dataclass(frozen=True)
class Step:
    name: str
    cores: int
    wall: float
    user: float
    system: float

    @property
    def core(self):
        return self.user + self.system

    @property
    def serial(self):
        return serial_seconds(self.cores, self.wall, self.core)

    @property
    def two_core(self):
        return max(self.core / 2, self.serial)


def two_core_estimate(steps):
    return sum(step.two_core for step in steps)


def budget_estimate():
    return sum(max(budget.core / 2, budget.serial) for budget in BUDGETS.values())


def parse_step(fields, where):
    if len(fields) != 5:
        raise TimesError(f"{where}: expected step, cores, wall, user and system, got {' '.join(fields)!r}")
    name = fields[0]
    if name not in ROWS:
        raise TimesError(f"{where}: unknown step {name!r}")
    try:
        cores = int(fields[1])
        wall, user, system = (float(field) for field in fields[2:])
    except ValueError:
        raise TimesError(f"{where}: {name}: figures are not numbers: {' '.join(fields[1:])}") from None
    if cores < 1:
        raise TimesError(f"{where}: {name}: {cores} cores")
    for label, value in (("wall", wall), ("user", user), ("system", system)):
        if not math.isfinite(value) or value < 0:
            raise TimesError(f"{where}: {name}: {label} time {value}")
    return Step(name, cores, wall, user, system)


def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TimesError(f"cannot read {path}: {error.strerror}") from error

    steps = []
    for number, line in enumerate(lines, 1):
        step = parse_step(line.split(), f"{path}:{number}")
        if any(earlier.name == step.name for earlier in steps):
            raise TimesError(f"{path}:{number}: step {step.name} is recorded twice")
        steps.append(step)
    return steps


def group(steps, name):
    """Steps recorded so far that share the budget rows of step name."""
    return [step for step in steps if ROWS[step.name] == ROWS[name]]


def budget_of(name):
    return sum((BUDGETS[row] for row in ROWS[name]), Budget(0, 0, 0))


def verdict(value, limit):
    return "over" if value > limit else "within"


def step_report(steps, name):
    step = next(step for step in steps if step.name == name)
    members = group(steps, name)
    budget = budget_of(name)
    wall = sum(member.wall for member in members)
    core = sum(member.core for member in members)
    serial = sum(member.serial for member in members)

    label = " and ".join(ROWS[name])
    if len(members) > 1:
        label += f" ({', '.join(member.name for member in members)})"
    lines = [
        f"   {step.cores} cores, wall {step.wall:.1f} s, core {step.core:.1f} s "
        f"(user {step.user:.1f}, system {step.system:.1f}), serial {step.serial:.1f} s",
        f"   budget of {label}: wall {wall:.1f} of {budget.wall:g} s {verdict(wall, budget.wall)}, "
        f"core {core:.1f} of {budget.core:g} s {verdict(core, budget.core)}, "
        f"serial {serial:.1f} of {budget.serial:g} s {verdict(serial, budget.serial)}",
    ]
    if step.cores != BUDGET_CORES:
        lines.append(f"   the wall budget holds for {BUDGET_CORES} cores, this run had {step.cores}")
    return lines


def total_report(steps):
    if not steps:
        raise TimesError("no step is recorded")

    lines = [f"   {'step':24} {'cores':>5} {'wall s':>8} {'core s':>8} {'serial s':>8} {'2-core s':>8}"]
    for step in steps:
        lines.append(f"   {step.name:24} {step.cores:5d} {step.wall:8.1f} {step.core:8.1f} "
                     f"{step.serial:8.1f} {step.two_core:8.1f}")
    wall = sum(step.wall for step in steps)
    core = sum(step.core for step in steps)
    estimate = two_core_estimate(steps)
    lines.append(f"   {'total':24} {'':5} {wall:8.1f} {core:8.1f} {'':8} {estimate:8.1f}")

    budget = sum(BUDGETS.values(), Budget(0, 0, 0))
    lines.append(f"   budget: wall {wall:.1f} of {budget.wall:g} s {verdict(wall, budget.wall)}, "
                 f"core {core:.1f} of {budget.core:g} s {verdict(core, budget.core)}")
    missing = [name for name in ROWS if name not in {step.name for step in steps}]
    if missing:
        lines.append(f"   not run: {', '.join(missing)}")
    target = LIMIT * (1 - MARGIN)
    lines.append(f"2-core estimate: {estimate:.1f} s of {target:g} s {verdict(estimate, target)} "
                 f"({MARGIN:.0%} margin on {LIMIT} s), {budget_estimate():g} s on the budgets")
    return lines


def faults_report(steps, report_path):
    """Split the signoff step into the faults check and the rest, by the check's own wall time."""
    step = next((step for step in steps if step.name == "signoff"), None)
    if step is None:
        raise TimesError("the signoff step is not recorded")
    try:
        with open(report_path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise TimesError(f"cannot read {report_path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise TimesError(f"{report_path} is not JSON: {error}") from error
    try:
        seconds = report["checks"]["faults"]["seconds"]
    except (KeyError, TypeError):
        raise TimesError(f"{report_path} holds no seconds of the faults check") from None
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not 0 <= seconds <= step.wall:
        raise TimesError(f"{report_path}: faults took {seconds!r} s, not within the step's {step.wall:.1f} s")

    faults, rest = BUDGETS["faults"], BUDGETS["signoff run without faults"]
    other = step.wall - seconds
    return [
        f"   faults check: wall {seconds:.1f} of {faults.wall:g} s {verdict(seconds, faults.wall)}",
        f"   signoff run without faults: wall {other:.1f} of {rest.wall:g} s {verdict(other, rest.wall)}",
    ]


def record_step(path, fields):
    steps = read_record(path)
    step = parse_step(fields, "figures")
    if any(earlier.name == step.name for earlier in steps):
        raise TimesError(f"{path}: step {step.name} is already recorded")
    with open(path, "a") as handle:
        handle.write(" ".join(fields) + "\n")
    return step_report(steps + [step], step.name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epidom.ci_times",
                                     description="wall time, core-seconds and the 2-core estimate of .ci/run")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("step", help="record one step's times and print them beside its budget")
    step.add_argument("record")
    step.add_argument("name")
    step.add_argument("wall", help="wall time (s)")
    step.add_argument("user", help="user time of the step and its children (s)")
    step.add_argument("system", help="system time of the step and its children (s)")
    step.add_argument("--cores", default=str(len(os.sched_getaffinity(0))))
    total = commands.add_parser("total", help="print every step and the 2-core estimate")
    total.add_argument("record")
    faults = commands.add_parser("faults", help="split the signoff step by the faults check's wall time")
    faults.add_argument("record")
    faults.add_argument("report", help="report.json of the signoff run")
    args = parser.parse_args(argv)

    try:
        if args.command == "step":
            lines = record_step(args.record, [args.name, args.cores, args.wall, args.user, args.system])
        elif args.command == "faults":
            lines = faults_report(read_record(args.record), args.report)
        else:
            lines = total_report(read_record(args.record))
    except TimesError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
