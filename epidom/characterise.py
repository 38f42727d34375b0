import argparse
import itertools
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from epidom import cells, liberty, measure, spice

# the Liberty indices in s and F
SLEWS = tuple(slew / liberty.TIME for slew in liberty.SLEW_INDEX)
LOADS = tuple(load / liberty.CAPACITANCE for load in liberty.LOAD_INDEX)
CONSTRAINT_SLEWS = tuple(slew / liberty.TIME for slew in liberty.CONSTRAINT_INDEX)

# the kit's thresholds: 50% delay, 20% to 80% transition, so a full ramp is the index over 0.6
RAMP_SHARE = 0.6

# slot lengths after an edge's ramp, long enough for X to settle into any load of the grid
SETTLE = 0.8e-9
SETTLE_PER_FARAD = 14e-12 / 1e-15
QUIET = 0.5e-9
SETTLED_SHARE = 0.05

# CLK width searches: one coarse scan, then scans of four steps inside each bracket
SCAN_STEPS = (8, 4, 4, 4, 4)
# setup searches: a coarse scan of four steps finds a failing lead, then every lead from there to the top
# of the range runs at most SETUP_DENSE_STEP apart, so that no failing band above the entry that is as wide
# as that step or wider is stepped over, and bisection narrows the bracket to 2 ps or 1% of the entry,
# whichever is larger
SETUP_SCAN_STEPS = (4, 2)
SETUP_DENSE_STEP = 200e-12
SETUP_RESOLUTION = (2e-12, 0.01)
EVALUATION = 1.0e-9
GLITCH_SHARE = 0.1
# CLK low before the pins of a setup cycle start to rise, so that CLK stays low for longer than the
# table's CLK low width at every transition (at most 0.6 ns beyond the full CLK ramp)
SETUP_PRECHARGE = 1.0e-9
# how long the pins of a setup cycle have been high when CLK starts to rise or their own fall starts, by
# data transition: at once, which leaves FOOT lowest, and at the fastest data transition also 50 ps and
# 100 ps, by when the precharge device has removed part or all of what the fast rise coupled onto DYN
SETUP_AHEADS = ((0.0, 50e-12, 100e-12), (0.0,), (0.0,), (0.0,))

# the tolerances set the step and the ceiling seldom binds (1% to 3% of the steps of an arcs run at 100 ps)
TIME_STEP = 10e-12
MAX_STEP = 100e-12

LIBRARY = {"tt": "epidom_tt_1p20V_25C", "ss": "epidom_ss_1p08V_125C"}
WAVES = "waves.txt"


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    netlist: Path
    area: float

    @property
    def paths(self):
        return cells.paths_of(cells.function_of(self.name), self.pins)

    def ordered(self, pins):
        return tuple(pin for pin in self.pins if pin in pins)

    @property
    def buffer(self):
        return cells.function_of(self.name) == "clkbuf"


@dataclass(frozen=True)
class Plan:
    """What one arcs run measures: data arcs as (pin, side pins held high), and CLK arcs per set of high pins."""
    sequences: tuple
    clock: tuple


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    kind: str
    point: tuple = ()

    @property
    def label(self):
        return "_".join([self.cell, self.corner, self.kind] + [str(index) for index in self.point])


# netlist and views

def data_pins(ports, name):
    function = cells.function_of(name)
    if function == "clkbuf":
        if ports != ["X", "A", "VDD", "VSS"]:
            raise CharacteriseError(f"{name} ports are {' '.join(ports)}, expected X A VDD VSS")
        return ("A",)
    pins = ports[2:-2]
    expected = list(cells.pins_of(cells.paths_of(function, [f"A{index}" for index in range(len(pins))])))
    shown = " ".join(expected) if function == "ao22" else "A0.."
    if ports[:2] != ["X", "CLK"] or ports[-2:] != ["VDD", "VSS"] or pins != expected or not pins:
        raise CharacteriseError(f"{name} ports are {' '.join(ports)}, expected X CLK {shown} VDD VSS")
    return tuple(pins)


def netlist_pins(path, name):
    try:
        ports = spice.subckt_ports(path, name)
    except OSError as error:
        raise CharacteriseError(f"cannot read the netlist of {name}: {error}") from error
    except spice.NetlistError as error:
        raise CharacteriseError(str(error)) from error
    return data_pins(ports, name)


def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the LEF for the area: {error}") from error
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{path} has no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def load_cell(name, netlists, lefs):
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"missing netlist {netlist}: run signoff extract first")
    pins = netlist_pins(netlist, name)
    return Cell(name, pins, netlist.resolve(), lef_area(Path(lefs) / f"{name}.lef"))


# side states

def label(pins):
    return "_".join(pin.lower() for pin in pins)


def sequence_label(pin, side):
    return pin.lower() if not side else f"{pin.lower()}_with_{label(side)}"


def off_states(path):
    """Levels of one path that leave it off: every pin low, then each part of it, the pins next to DYN first."""
    return [combination for size in range(len(path)) for combination in itertools.combinations(path, size)]


def data_sides(cell, pin):
    """Every set of other pins under which the pin alone switches X: the rest of its path high, each other path off."""
    own = next(path for path in cell.paths if pin in path)
    rest = tuple(other for other in own if other != pin)
    others = [off_states(path) for path in cell.paths if path != own]
    return [cell.ordered(rest + tuple(itertools.chain.from_iterable(levels))) for levels in itertools.product(*others)]


def clock_states(cell):
    """Every set of high pins under which one path alone conducts."""
    states = []
    for pin in cell.pins:
        for side in data_sides(cell, pin):
            state = cell.ordered(side + (pin,))
            if state not in states:
                states.append(state)
    return states


def full_plan(cell):
    return Plan(tuple((pin, side) for pin in cell.pins for side in data_sides(cell, pin)), tuple(clock_states(cell)))


def chosen_plan(cell, sides, state):
    """Each pin under its own slowest side state, and CLK under the slowest set of high pins, as the reference point found them."""
    sequences = [(pin, sides[pin]) for pin in cell.pins]
    if not any(cell.ordered(side + (pin,)) == state for pin, side in sequences):
        sequences.append((state[0], state[1:]))
    return Plan(tuple(sequences), (state,))


def reference_choices(arcs):
    singles = {key: value for key, value in arcs["rise"].items() if key != "all"}
    return arcs["sides"], arcs["states"][measure.slowest(singles)[0]]


# deck text

def header(title, cell, corner):
    setting = spice.corner_setting(corner)
    return f"""* {title}
.lib cornerMOSlv.lib {setting.models}
.include "{cell.netlist}"
.temp {setting.temperature:g}
{spice.OPTIONS}

vvdd vdd 0 {setting.vdd:g}
vvss vss 0 0
"""


def instance(cell):
    nodes = ["x", "clk"] + [pin.lower() for pin in cell.pins] + ["vdd", "vss"]
    return f"xdut {' '.join(nodes)} {cell.name}"


class Timeline:
    """Piecewise-linear sources built edge by edge, with a measurement window per edge."""

    def __init__(self, sources, vdd, start=QUIET, high=()):
        self.vdd = vdd
        self.level = {source: vdd if source in high else 0.0 for source in sources}
        self.points = {source: [(0.0, self.level[source])] for source in sources}
        self.now = start
        self.windows = []
        self.states = {}

    def ramp(self, source, start, ramp, rising):
        target = self.vdd if rising else 0.0
        if self.level[source] == target:
            raise CharacteriseError(f"{source} is already at {target:g} V at {start:.4g} s")
        last = self.points[source][-1][0]
        # an edge may start where the last one ended, as a pulse does that reaches its rail only once
        if start < last or (start == last and len(self.points[source]) == 1):
            raise CharacteriseError(f"{source} edge at {start:.4g} s does not follow its last point")
        if start > last:
            self.points[source].append((start, self.level[source]))
        self.points[source].append((start + ramp, target))
        self.level[source] = target
        return start + ramp / 2

    def window(self, label, start, stop, expect=None):
        self.windows.append((label, start, stop, expect))

    def edge(self, label, sources, rising, ramp, length, expect=None, state=None):
        start = self.now
        for source in sources:
            self.ramp(source, start, ramp, rising)
        self.now = start + ramp + length
        self.window(label, start, self.now, expect)
        self.states[label] = state
        return start

    @property
    def stop(self):
        last = max(points[-1][0] for points in self.points.values())
        return max(self.now, last + QUIET)

    def pwl_values(self, source):
        return " ".join(f"{moment:.6e} {level:g}" for moment, level in self.points[source])

    def pwl(self, source):
        return f"v{source} {source} 0 pwl({self.pwl_values(source)})"


def control(names, runs):
    """ngspice control block: one transient per run of (source alterations, stop time, waveform file)."""
    columns = " ".join(names)
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"save {columns}"]
    for alterations, stop, waves in runs:
        lines += alterations
        lines.append(f"tran {TIME_STEP:g} {stop:.6e} 0 {MAX_STEP:g}")
        lines.append(f"wrdata {waves} {columns}")
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end", ""])


def ramp_of(slew):
    return slew / RAMP_SHARE


def settle_time(load):
    return SETTLE + SETTLE_PER_FARAD * load


# arcs, energy and capacitance at one grid point

def arcs_timeline(cell, vdd, slew, load, passive, plan=None):
    """Every planned data arc and CLK arc in one run, with the data edges in precharge where passive."""
    plan = plan or full_plan(cell)
    pins = [pin.lower() for pin in cell.pins]
    timeline = Timeline(["clk"] + pins, vdd)
    ramp = ramp_of(slew)
    long = settle_time(load)

    # the first idle cycle from the operating point charges FOOT and KG, and costs 16% more than the next
    timeline.edge("clock_rise_warm", ["clk"], True, ramp, QUIET, "low", "evaluate_low")
    timeline.edge("clock_fall_warm", ["clk"], False, ramp, QUIET, "low", "precharge_low")
    timeline.edge("clock_rise_idle", ["clk"], True, ramp, QUIET, "low", "evaluate_low")
    timeline.edge("clock_fall_idle", ["clk"], False, ramp, QUIET, "low", "precharge_low")
    waiting = list(plan.clock)
    for pin, side in plan.sequences:
        name = sequence_label(pin, side)
        state = cell.ordered(side + (pin,))
        if side:
            timeline.edge(f"side_rise_{name}", [other.lower() for other in side], True, ramp, QUIET, "low", "precharge_low")
        timeline.edge(f"clock_rise_idle_{name}", ["clk"], True, ramp, QUIET, "low", "evaluate_low")
        timeline.edge(f"data_{name}", [pin.lower()], True, ramp, long, "high", "evaluate_one")
        timeline.edge(f"fall_{name}", ["clk"], False, ramp, long, "low", "precharge_one")
        if state in waiting:
            waiting.remove(state)
            timeline.edge(f"rise_{label(state)}", ["clk"], True, ramp, long, "high", "evaluate_one")
            timeline.edge(f"fall_again_{label(state)}", ["clk"], False, ramp, long, "low", "precharge_one")
        timeline.edge(f"data_fall_again_{name}", [high.lower() for high in state], False, ramp, QUIET, "low", "precharge_low")
    if waiting:
        raise CharacteriseError(f"{cell.name}: no data arc leaves {', '.join(label(state) for state in waiting)} high for a CLK arc")
    timeline.edge("data_rise_all", pins, True, ramp, QUIET, "low", "precharge_all")
    timeline.edge("rise_all", ["clk"], True, ramp, long, "high", "evaluate_all")
    timeline.edge("fall_all", ["clk"], False, ramp, long, "low", "precharge_all")
    timeline.edge("data_fall_all", pins, False, ramp, QUIET, "low", "precharge_low")

    # data edges in precharge come last, so that they leave the arcs' history alone, and after one
    # pair that is not measured, so that the first pin sees the same foot charge as the others
    if passive:
        timeline.edge("data_rise_settle", pins[:1], True, ramp, QUIET, "low", "precharge_one")
        timeline.edge("data_fall_settle", pins[:1], False, ramp, QUIET, "low", "precharge_low")
        for pin in pins:
            timeline.edge(f"data_rise_{pin}", [pin], True, ramp, QUIET, "low", "precharge_one")
            timeline.edge(f"data_fall_{pin}", [pin], False, ramp, QUIET, "low", "precharge_low")
    return timeline


def arcs_deck(cell, corner, slew, load, passive=True, plan=None):
    vdd = spice.CORNERS[corner].vdd
    timeline = arcs_timeline(cell, vdd, slew, load, passive, plan)
    sources = ["clk"] + [pin.lower() for pin in cell.pins]
    lines = [header(f"{cell.name} arcs at {corner}, slew {slew * 1e12:.1f} ps, load {load * 1e15:.1f} fF", cell, corner)]
    lines += [timeline.pwl(source) for source in sources]
    lines.append(instance(cell))
    lines.append(f"cload x 0 {load:.6e}")
    names = ["v(x)"] + [f"v({source})" for source in sources] + ["i(vvdd)"] + [f"i(v{source})" for source in sources]
    lines.append(control(names, [([], timeline.stop + QUIET, WAVES)]))
    return "\n".join(lines), timeline, names


def check_settled(waves, timeline, vdd):
    x = waves["v(x)"]
    for label, _, stop, expect in timeline.windows:
        level = x.at(stop)
        target = vdd if expect == "high" else 0.0
        if abs(level - target) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"X is at {level:.3f} V at the end of {label}, not settled {expect}")


def energy(waves, vdd, start, stop, load_charged, load, leakage):
    """Supply energy over the window, less the leakage of the state it ends in and the load's CV2 where X rose."""
    drawn = -vdd * measure.integral(waves["i(vvdd)"], start, stop)
    return drawn - leakage * (stop - start) - (load * vdd * vdd if load_charged else 0.0)


def charge(waves, source, start, stop, rising):
    flowing = measure.integral(waves[f"i(v{source})"], start, stop)
    return -flowing if rising else flowing


def measure_arcs(waves, timeline, cell, vdd, load, leakage, plan=None):
    """Delays, transitions, energies and pin charges; leakage maps each state to its power.

    A pin's data arc is its slowest over the side states run, and "sides" names that state.
    """
    plan = plan or full_plan(cell)
    check_settled(waves, timeline, vdd)
    windows = {name: (start, stop) for name, start, stop, _ in timeline.windows}
    x, clk = waves["v(x)"], waves["v(clk)"]
    result = {"rise": {}, "fall": {}, "data": {}, "pin": {}, "sides": {}, "states": {}, "side_arcs": {}}
    evaluating = {}

    def timing(source, rising_in, rising_out, name):
        start, stop = windows[name]
        return (
            measure.delay(source, x, vdd, rising_in, rising_out, start, stop),
            measure.transition(x, vdd, rising_out, start, stop),
            energy(waves, vdd, start, stop, rising_out, load, leakage[timeline.states[name]]),
        )

    for pin, side in plan.sequences:
        name, key = sequence_label(pin, side), pin.lower()
        arc = result["side_arcs"][name] = timing(waves[f"v({key})"], True, True, f"data_{name}")
        if key not in result["data"] or arc[0] > result["data"][key][0]:
            result["data"][key], result["sides"][pin], evaluating[key] = arc, side, name
        result["fall"][name] = timing(clk, False, False, f"fall_{name}")
    for state in plan.clock:
        key = label(state)
        result["states"][key] = state
        result["rise"][key] = timing(clk, True, True, f"rise_{key}")
        result["fall"][f"{key}_again"] = timing(clk, False, False, f"fall_again_{key}")
    result["rise"]["all"] = timing(clk, True, True, "rise_all")
    result["fall"]["all"] = timing(clk, False, False, "fall_all")

    def passive(source, label, rising):
        start, stop = windows[label]
        drawn = energy(waves, vdd, start, stop, False, 0.0, leakage[timeline.states[label]])
        return charge(waves, source, start, stop, rising) / vdd, drawn

    result["pin"]["clk"] = {
        "rise": passive("clk", "clock_rise_idle", True),
        "fall": passive("clk", "clock_fall_idle", False),
    }
    for pin in (name.lower() for name in cell.pins):
        if f"data_rise_{pin}" not in windows:
            continue
        result["pin"][pin] = {
            "rise": passive(pin, f"data_rise_{pin}", True),
            "fall": passive(pin, f"data_fall_{pin}", False),
            "rise_evaluating": passive(pin, f"data_{evaluating[pin]}", True),
        }
    return result


# leakage per state, drawn from every source, inputs held high included

def leakage_states(cell):
    """Levels of each leakage state; "one" holds the first path high, so X is high in evaluation."""
    pins = [pin.lower() for pin in cell.pins]
    first = {pin.lower(): 1 for pin in cell.paths[0]}
    return {
        "precharge_low": ({"clk": 0}, {}),
        "precharge_one": ({"clk": 0}, first),
        "precharge_all": ({"clk": 0}, {pin: 1 for pin in pins}),
        "evaluate_low": ({"clk": 1}, {}),
        "evaluate_one": ({"clk": 1}, first),
        "evaluate_all": ({"clk": 1}, {pin: 1 for pin in pins}),
    }


def leakage_deck(cell, corner):
    vdd = spice.CORNERS[corner].vdd
    pins = ["clk"] + [pin.lower() for pin in cell.pins]
    lines = [header(f"{cell.name} leakage at {corner}", cell, corner)]
    lines += [f"v{pin} {pin} 0 0" for pin in pins]
    lines.append(instance(cell))
    lines.append(f".nodeset v(xdut.dyn)={vdd:g}")
    lines.append(".control")
    for state, (clock, data) in leakage_states(cell).items():
        levels = {**{pin: 0 for pin in pins}, **clock, **data}
        for pin in pins:
            lines.append(f"alter v{pin} dc = {levels[pin] * vdd:g}")
        lines.append("op")
        drawn = " ".join(f"- v({pin}) * i(v{pin})" for pin in pins)
        lines.append(f"let leak_{state} = -i(vvdd) * {vdd:g} {drawn}")
        lines.append(f"let level_{state} = v(x)")
        lines.append(f"print leak_{state} level_{state}")
        lines.append("destroy all")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def run_leakage(cell, corner, folder):
    vdd = spice.CORNERS[corner].vdd
    names = []
    for state in leakage_states(cell):
        names += [f"leak_{state}", f"level_{state}"]
    figures = spice.run(leakage_deck(cell, corner), folder, names)
    result = {}
    for state, (clock, data) in leakage_states(cell).items():
        expect = vdd if clock["clk"] and data else 0.0
        level = figures[f"level_{state}"]
        if abs(level - expect) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{cell.name} at {corner}: X is {level:.3f} V in leakage state {state}")
        power = figures[f"leak_{state}"]
        if power <= 0:
            raise CharacteriseError(f"{cell.name} at {corner}: leakage in state {state} is {power:g} W")
        result[state] = power
    return result


# the clock buffer: one static arc from A

BUFFER_STATES = {"low": 0, "high": 1}


def buffer_timeline(vdd, slew, load):
    """A warm-up pulse from the operating point, then the measured rise and fall of A."""
    timeline = Timeline(["a"], vdd)
    ramp = ramp_of(slew)
    long = settle_time(load)
    timeline.edge("warm_rise", ["a"], True, ramp, long, "high", "high")
    timeline.edge("warm_fall", ["a"], False, ramp, long, "low", "low")
    timeline.edge("rise", ["a"], True, ramp, long, "high", "high")
    timeline.edge("fall", ["a"], False, ramp, long, "low", "low")
    return timeline


def buffer_deck(cell, corner, slew, load):
    vdd = spice.CORNERS[corner].vdd
    timeline = buffer_timeline(vdd, slew, load)
    lines = [header(f"{cell.name} arcs at {corner}, slew {slew * 1e12:.1f} ps, load {load * 1e15:.1f} fF", cell, corner),
             timeline.pwl("a"), f"xdut x a vdd vss {cell.name}", f"cload x 0 {load:.6e}"]
    names = ["v(x)", "v(a)", "i(vvdd)", "i(va)"]
    lines.append(control(names, [([], timeline.stop + QUIET, WAVES)]))
    return "\n".join(lines), timeline, names


def measure_buffer(waves, timeline, vdd, load, leakage):
    check_settled(waves, timeline, vdd)
    windows = {name: (start, stop) for name, start, stop, _ in timeline.windows}
    x, source = waves["v(x)"], waves["v(a)"]
    result = {}
    for edge, rising in (("rise", True), ("fall", False)):
        start, stop = windows[edge]
        result[edge] = (
            measure.delay(source, x, vdd, rising, rising, start, stop),
            measure.transition(x, vdd, rising, start, stop),
            energy(waves, vdd, start, stop, rising, load, leakage[timeline.states[edge]]),
        )
        result[f"{edge}_charge"] = charge(waves, "a", start, stop, rising) / vdd
    return result


def buffer_leakage_deck(cell, corner):
    vdd = spice.CORNERS[corner].vdd
    lines = [header(f"{cell.name} leakage at {corner}", cell, corner), "va a 0 0", f"xdut x a vdd vss {cell.name}",
             ".control"]
    for state, level in BUFFER_STATES.items():
        lines += [f"alter va dc = {level * vdd:g}", "op",
                  f"let leak_{state} = -i(vvdd) * {vdd:g} - v(a) * i(va)", f"let level_{state} = v(x)",
                  f"print leak_{state} level_{state}", "destroy all"]
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def run_buffer_leakage(cell, corner, folder):
    vdd = spice.CORNERS[corner].vdd
    names = [f"{kind}_{state}" for state in BUFFER_STATES for kind in ("leak", "level")]
    figures = spice.run(buffer_leakage_deck(cell, corner), folder, names)
    result = {}
    for state, level in BUFFER_STATES.items():
        if abs(figures[f"level_{state}"] - level * vdd) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{cell.name} at {corner}: X is {figures[f'level_{state}']:.3f} V with A {state}")
        if figures[f"leak_{state}"] <= 0:
            raise CharacteriseError(f"{cell.name} at {corner}: leakage with A {state} is {figures[f'leak_{state}']:g} W")
        result[state] = figures[f"leak_{state}"]
    return result


def buffer_tables(cell, corner, results):
    def pick(index, edge):
        return grid(results, cell.name, corner, lambda arcs: arcs[edge][index])

    reference = result(results, Job(cell.name, corner, "arcs", liberty.REFERENCE))
    passive = [result(results, Job(cell.name, corner, "arcs", (slew, 0))) for slew in range(len(SLEWS))]
    states = result(results, Job(cell.name, corner, "leakage"))
    return {
        "name": cell.name,
        "pins": ["A"],
        "logic": "A",
        "buffer": True,
        "area": cell.area,
        "leakage": {"!A": states["low"], "A": states["high"]},
        "arc": {"cell_rise": pick(0, "rise"), "rise_transition": pick(1, "rise"), "rise_power": pick(2, "rise"),
                "cell_fall": pick(0, "fall"), "fall_transition": pick(1, "fall"), "fall_power": pick(2, "fall")},
        "input": {"rise": reference["rise_charge"], "fall": reference["fall_charge"]},
        "footprint": footprint(cell.name),
    }


# constraint scans

def scan(trials, values, label):
    """Bracket the last failing value of one scan, which must start failing and end passing.

    The search keeps every value above the bracket passing, so a narrow failing band inside the passing
    side moves the result up rather than being stepped over within one scan.
    """
    verdicts = [trials[value] for value in values]
    if verdicts[0] or not verdicts[-1]:
        raise CharacteriseError(f"{label}: the scan from {values[0]:.4g} to {values[-1]:.4g} s does not go from fail to pass")
    last_fail = len(verdicts) - 1 - verdicts[::-1].index(False)
    return values[last_fail], values[last_fail + 1]


def steps_of(low, high, steps):
    return [low + (high - low) * step / steps for step in range(steps + 1)]


def key_search(low, high, label, steps, dense, resolution):
    """One search as a generator: it yields the values of each scan to run, takes their verdicts, and returns the entry.

    The first scan runs steps[0] steps over the range, ends included. With dense, the next scan runs from
    its last failure to the top of the range at steps no longer than dense: each step of the first scan is
    split evenly, so that the first scan's values keep their verdicts and only the new ones are yielded.
    Each later scan runs inside the last bracket, whose ends are known, so only its inner values are
    yielded: steps[1:] of them, or, with resolution (least width, share), scans of steps[1] steps until
    the bracket is no wider than the least width or the share of its upper end, whichever is larger.
    """
    values = steps_of(low, high, steps[0])
    trials = yield values
    low, high = scan(trials, values, label)
    if dense is not None:
        coarse = values[values.index(low):]
        values = [value for start, stop in zip(coarse, coarse[1:])
                  for value in steps_of(start, stop, max(1, math.ceil((stop - start) / dense)))[:-1]] + coarse[-1:]
        known = {value: trials[value] for value in coarse}
        low, high = scan({**known, **(yield [value for value in values if value not in known])}, values, label)
    least, share = resolution or (None, None)
    number = 1
    while (number < len(steps)) if resolution is None else (high - low > max(least, share * abs(high))):
        values = steps_of(low, high, steps[min(number, len(steps) - 1)])
        low, high = scan({values[0]: False, **(yield values[1:-1]), values[-1]: True}, values, label)
        number += 1
    return high


def search_all(run_pass, ranges, label, steps=SCAN_STEPS, dense=None, resolution=None):
    """Run key_search over each range of ranges in step; return the least value above every failure, by key.

    run_pass(asked, number) takes the values of one scan by key and returns their verdicts by key and
    value, so that the searches of several keys share each pass; a key whose search has ended drops out.
    """
    searches = {key: key_search(low, high, label(key), steps, dense, resolution) for key, (low, high) in ranges.items()}
    asked = {key: next(search) for key, search in searches.items()}
    found = {}
    number = 0
    while asked:
        verdicts = run_pass(asked, number)
        following = {}
        for key in asked:
            try:
                following[key] = searches[key].send(verdicts[key])
            except StopIteration as stop:
                found[key] = stop.value
        asked = following
        number += 1
    return {key: found[key] for key in ranges}


def search(run_pass, low, high, label, steps=SCAN_STEPS, dense=None, resolution=None):
    """search_all for one range, with run_pass(values, number)."""
    found = search_all(lambda asked, number: {None: run_pass(asked[None], number)}, {None: (low, high)}, lambda key: label,
                       steps, dense, resolution)
    return found[None]


def stays_low(waves, vdd, start, stop):
    """Through an evaluation with every input low, X stays under 10% of VDD and DYN is back over 90% at its end.

    The dip of DYN is not judged: sixteen data edges of 18.6 ps falling together couple 30% of VDD onto
    DYN even while CLK is still low and MPRE fully on, and the keeper or MPRE restores it.
    """
    x_high = measure.extreme(waves["v(x)"], start, stop, highest=True)
    return x_high < GLITCH_SHARE * vdd and waves["v(xdut.dyn)"].at(stop) > (1 - GLITCH_SHARE) * vdd


def evaluates(waves, vdd, start, stop):
    """X reaches 90% of VDD before CLK falls."""
    return measure.extreme(waves["v(x)"], start, stop, highest=True) > (1 - GLITCH_SHARE) * vdd


def setup_cycle(cell, vdd, data_slew, clock_slew, lead, ahead):
    """From an evaluation with every pin low, every pin rises late in the precharge and falls lead before CLK rises (50% to 50%).

    The run starts at the end of that evaluation, its operating point with DYN high (scan_deck sets the
    node, since the keeper loop also holds with DYN low, and scan_verdicts checks X). The evaluation has
    grounded FOOT, and the footer holds it there until CLK falls. The pins' rise ends ahead of the start
    of the CLK rise or of their own fall, whichever is first, so FOOT has little time to charge through
    the input devices: the later the pins rise, the lower FOOT is at the CLK rise and the sooner DYN
    discharges while the pins are still high.
    """
    pins = [pin.lower() for pin in cell.pins]
    timeline = Timeline(["clk"] + pins, vdd, high=["clk"])
    data_ramp, clock_ramp = ramp_of(data_slew), ramp_of(clock_slew)
    fall_middle = timeline.ramp("clk", timeline.now, clock_ramp, False)
    earliest_rise = fall_middle + clock_ramp / 2 + SETUP_PRECHARGE
    # CLK starts to rise once the pins have been high for ahead, and their fall starts no earlier
    clock_start = earliest_rise + data_ramp + ahead + max(0.0, lead + data_ramp / 2 - clock_ramp / 2)
    clock_middle = clock_start + clock_ramp / 2
    data_start = clock_middle - lead - data_ramp / 2
    rise_end = min(clock_start, data_start) - ahead
    for pin in pins:
        timeline.ramp(pin, rise_end - data_ramp, data_ramp, True)
        # rounding can leave the rise ending a hair after data_start when the two meet
        timeline.ramp(pin, max(data_start, timeline.points[pin][-1][0]), data_ramp, False)
    timeline.ramp("clk", clock_start, clock_ramp, True)
    stop = max(clock_start + clock_ramp, data_start + data_ramp) + EVALUATION
    timeline.window("judged", clock_start, stop, "stays_low")
    timeline.now = stop
    return timeline, True


def low_width_cycle(cell, vdd, clock_slew, setup, width):
    """From evaluation with every pin high, CLK is low for the width while the pins fall as late as setup allows."""
    pins = [pin.lower() for pin in cell.pins]
    timeline = Timeline(["clk"] + pins, vdd, high=["clk"] + pins)
    ramp = ramp_of(clock_slew)
    fall_middle = timeline.ramp("clk", timeline.now, ramp, False)
    rise_middle = fall_middle + width
    data_middle = min(rise_middle - ramp / 2, rise_middle - setup)
    if width <= ramp or data_middle < fall_middle:
        return timeline, False
    for pin in pins:
        timeline.ramp(pin, data_middle - ramp / 2, ramp, False)
    timeline.ramp("clk", rise_middle - ramp / 2, ramp, True)
    stop = rise_middle + ramp / 2 + EVALUATION
    timeline.window("judged", rise_middle - ramp / 2, stop, "stays_low")
    timeline.now = stop
    return timeline, True


def high_width_cycle(cell, vdd, clock_slew, state, width):
    """CLK is high for the width with the pins of state high from the operating point."""
    state = [pin.lower() for pin in state]
    timeline = Timeline(["clk", *state], vdd, high=state)
    ramp = ramp_of(clock_slew)
    if width <= ramp:
        return timeline, False
    rise_middle = timeline.ramp("clk", timeline.now, ramp, True)
    fall_middle = timeline.ramp("clk", rise_middle + width - ramp / 2, ramp, False)
    timeline.window("judged", rise_middle - ramp / 2, fall_middle, "evaluates")
    timeline.now = fall_middle + ramp / 2 + EVALUATION
    return timeline, True


def scan_deck(cell, corner, cycles, title):
    """One transient per cycle in one ngspice process, each from its own operating point.

    The operating point starts from DYN high, which picks the precharged state where CLK is high and no
    path conducts, since the keeper loop also holds with DYN low; where a path conducts or CLK is low the
    state is unique.
    """
    sources = ["clk"] + [pin.lower() for pin in cell.pins]
    names = ["v(x)", "v(xdut.dyn)", "v(clk)"]
    lines = [header(f"{cell.name} {title} at {corner}", cell, corner)]
    first = cycles[0]
    for source in sources:
        lines.append(first.pwl(source) if source in first.points else f"v{source} {source} 0 pwl(0 0 1 0)")
    lines.append(instance(cell))
    lines.append(f"cload x 0 {LOADS[0]:.6e}")
    lines.append(f".nodeset v(xdut.dyn)={spice.CORNERS[corner].vdd:g}")
    runs = []
    for index, timeline in enumerate(cycles):
        alterations = [
            f"alter @v{source}[pwl] = [ {timeline.pwl_values(source) if source in timeline.points else '0 0 1 0'} ]"
            for source in sources
        ]
        # a run ends one print step after its window, since nothing later is judged
        (_, _, stop, _), = timeline.windows
        runs.append((alterations, stop + TIME_STEP, f"{index}.{WAVES}"))
    lines.append(control(names, runs))
    return "\n".join(lines), names


def scan_verdicts(folder, cell, corner, cycles, title):
    vdd = spice.CORNERS[corner].vdd
    judges = {"stays_low": stays_low, "evaluates": evaluates}
    runnable = [timeline for timeline, feasible in cycles if feasible]
    verdicts = []
    if runnable:
        deck, names = scan_deck(cell, corner, runnable, title)
        spice.run(deck, folder)
    index = 0
    for timeline, feasible in cycles:
        if not feasible:
            verdicts.append(False)
            continue
        waves = measure.read_columns(Path(folder) / f"{index}.{WAVES}", names)
        index += 1
        check_start(waves, timeline, cell, vdd, f"{title}, run {index - 1}")
        (_, start, stop, kind), = timeline.windows
        verdicts.append(judges[kind](waves, vdd, start, stop))
    return verdicts


def starting_level(timeline, cell, vdd):
    """X at the operating point of a cycle: high when CLK is high with a whole path high."""
    high = {source for source, points in timeline.points.items() if points[0][1] == vdd}
    evaluating = "clk" in high and any(all(pin.lower() in high for pin in path) for path in cell.paths)
    return vdd if evaluating else 0.0


def check_start(waves, timeline, cell, vdd, what):
    """A cycle whose operating point is not the state it stands for stops the search."""
    expect = starting_level(timeline, cell, vdd)
    found = waves["v(x)"].value[0]
    if abs(found - expect) > SETTLED_SHARE * vdd:
        raise CharacteriseError(f"{cell.name} {what}: X starts at {found:.3f} V, not {expect:g} V")


def run_searches(cell, corner, ranges, cycles, title, folder, steps=SCAN_STEPS, dense=None, resolution=None):
    """The searches of one cell and corner in step, one ngspice process per pass and stage.

    cycles(key, value) lists the cycles that must all work for the value to pass, in stage order: a later
    stage runs only the values that passed every earlier one. steps, dense and resolution are those of
    key_search.
    """
    def run_pass(asked, number):
        waiting = {(key, value): cycles(key, value) for key, values in asked.items() for value in values}
        verdicts = {}
        stage = 0
        while waiting:
            items = list(waiting)
            found = scan_verdicts(Path(folder) / f"pass{number}" / f"stage{stage}", cell, corner,
                                  [waiting[item][stage] for item in items], f"{title} pass {number} stage {stage}")
            stage += 1
            for item, verdict in zip(items, found):
                if not verdict or stage == len(waiting[item]):
                    verdicts[item] = verdict
                    del waiting[item]
        return {key: {value: verdicts[key, value] for value in values} for key, values in asked.items()}

    return search_all(run_pass, ranges, lambda key: f"{cell.name} {corner} {title} {key}", steps, dense, resolution)


def clock_row(found):
    return tuple(found[clock] for clock in range(len(CONSTRAINT_SLEWS)))


def run_setup(cell, corner, data, folder):
    """The setup row of one data transition, at every CLK transition."""
    vdd = spice.CORNERS[corner].vdd
    data_slew = CONSTRAINT_SLEWS[data]
    ranges = {}
    for clock, clock_slew in enumerate(CONSTRAINT_SLEWS):
        data_ramp, clock_ramp = ramp_of(data_slew), ramp_of(clock_slew)
        ranges[clock] = (-(clock_ramp / 2 + data_ramp / 2 + 1e-9), data_ramp / 2 + clock_ramp / 2 + 0.3e-9)

    def cycles(clock, lead):
        return [setup_cycle(cell, vdd, data_slew, CONSTRAINT_SLEWS[clock], lead, ahead) for ahead in SETUP_AHEADS[data]]

    return clock_row(run_searches(cell, corner, ranges, cycles, f"setup {data}", folder, SETUP_SCAN_STEPS, SETUP_DENSE_STEP,
                                  SETUP_RESOLUTION))


def run_low_widths(cell, corner, setups, folder):
    """CLK low widths at every CLK transition, each with the setup at equal data and CLK transitions."""
    vdd = spice.CORNERS[corner].vdd
    ramps = [ramp_of(slew) for slew in CONSTRAINT_SLEWS]
    ranges = {clock: (ramp / 2, ramp + max(setups[clock], 0.0) + 3e-9) for clock, ramp in enumerate(ramps)}

    def cycles(clock, width):
        return [low_width_cycle(cell, vdd, CONSTRAINT_SLEWS[clock], setups[clock], width)]

    return clock_row(run_searches(cell, corner, ranges, cycles, "CLK low width", folder))


def run_high_widths(cell, corner, state, folder):
    vdd = spice.CORNERS[corner].vdd
    ramps = [ramp_of(slew) for slew in CONSTRAINT_SLEWS]
    ranges = {clock: (ramp / 2, ramp + 3e-9) for clock, ramp in enumerate(ramps)}

    def cycles(clock, width):
        return [high_width_cycle(cell, vdd, CONSTRAINT_SLEWS[clock], state, width)]

    return clock_row(run_searches(cell, corner, ranges, cycles, "CLK high width", folder))


# jobs and the pool

def leakage_jobs(cells, corners):
    return [Job(cell.name, corner, "leakage") for corner in corners for cell in cells]


def first_jobs(cells, corners):
    """Setup scans and the reference point, which runs every side state and chooses those of the other points."""
    jobs = []
    for corner in corners:
        for cell in cells:
            if not cell.buffer:
                for data in range(len(CONSTRAINT_SLEWS)):
                    jobs.append(Job(cell.name, corner, "setup", (data,)))
            jobs.append(Job(cell.name, corner, "arcs", liberty.REFERENCE))
    return jobs


def second_jobs(cells, corners):
    jobs = []
    for corner in corners:
        for cell in cells:
            for slew in range(len(SLEWS)):
                for load in range(len(LOADS)):
                    if (slew, load) != liberty.REFERENCE:
                        jobs.append(Job(cell.name, corner, "arcs", (slew, load)))
            if not cell.buffer:
                jobs.append(Job(cell.name, corner, "low_width"))
                jobs.append(Job(cell.name, corner, "high_width"))
    return jobs


def cost(job, cells):
    """Rough run time, so that the pool starts the longest runs first: the searches, which each run four
    grid points, then the cells with more pins, then the slower transitions."""
    search = job.kind in ("setup", "low_width", "high_width")
    if job.kind == "arcs":
        slew = SLEWS[job.point[0]]
    elif job.kind == "setup":
        slew = CONSTRAINT_SLEWS[job.point[0]] * len(SETUP_AHEADS[job.point[0]])
    else:
        slew = 0.0
    pins = len(cells[job.cell].pins) if job.cell in cells else 0
    return (search, pins, slew, job.label)


def job_folder(work, job):
    return Path(work) / job.corner / job.cell / job.label


def run_job(job, cells, work, results):
    """Run one job in its own folder, emptied first so that the folder holds this run's decks alone."""
    cell = cells[job.cell]
    folder = job_folder(work, job)
    shutil.rmtree(folder, ignore_errors=True)
    vdd = spice.CORNERS[job.corner].vdd
    if job.kind == "arcs" and cell.buffer:
        slew, load = SLEWS[job.point[0]], LOADS[job.point[1]]
        deck, timeline, names = buffer_deck(cell, job.corner, slew, load)
        spice.run(deck, folder)
        waves = measure.read_columns(folder / WAVES, names)
        return measure_buffer(waves, timeline, vdd, load, result(results, Job(job.cell, job.corner, "leakage")))
    if job.kind == "leakage" and cell.buffer:
        return run_buffer_leakage(cell, job.corner, folder)
    if job.kind == "arcs":
        slew, load = SLEWS[job.point[0]], LOADS[job.point[1]]
        passive = job.point[1] == 0 or job.point == liberty.REFERENCE
        if job.point == liberty.REFERENCE:
            plan = full_plan(cell)
        else:
            plan = chosen_plan(cell, *reference_choices(result(results, Job(job.cell, job.corner, "arcs", liberty.REFERENCE))))
        deck, timeline, names = arcs_deck(cell, job.corner, slew, load, passive, plan)
        spice.run(deck, folder)
        waves = measure.read_columns(folder / WAVES, names)
        return measure_arcs(waves, timeline, cell, vdd, load, result(results, Job(job.cell, job.corner, "leakage")), plan)
    if job.kind == "leakage":
        return run_leakage(cell, job.corner, folder)
    if job.kind == "setup":
        return run_setup(cell, job.corner, job.point[0], folder)
    if job.kind == "low_width":
        setups = [setup_entry(results, job.cell, job.corner, clock, clock) for clock in range(len(CONSTRAINT_SLEWS))]
        return run_low_widths(cell, job.corner, setups, folder)
    if job.kind == "high_width":
        _, state = reference_choices(result(results, Job(job.cell, job.corner, "arcs", liberty.REFERENCE)))
        return run_high_widths(cell, job.corner, state, folder)
    raise CharacteriseError(f"unknown job kind {job.kind}")


def run_pool(jobs, cells, work, results, workers, log=None):
    log = log or (lambda text: print(text, flush=True))
    ordered = sorted(jobs, key=lambda job: cost(job, cells), reverse=True)
    done = 0
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(timed, run_job, job, cells, work, results): job for job in ordered}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in sorted(finished, key=lambda item: futures[item].label):
                job = futures[future]
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise CharacteriseError(f"{job.label}: {error}") from error
                value, seconds = future.result()
                results[job] = value
                done += 1
                log(f"[{done}/{len(jobs)}] {job.label} {seconds:.1f} s ({time.monotonic() - began:.0f} s)")
    return results


def timed(function, *arguments):
    began = time.monotonic()
    value = function(*arguments)
    return value, time.monotonic() - began


# tables

def result(results, job):
    if job not in results:
        raise CharacteriseError(f"no result for {job.label}")
    return results[job]


def setup_entry(results, cell, corner, data, clock):
    return result(results, Job(cell, corner, "setup", (data,)))[clock]


def grid(results, cell, corner, pick):
    return [[pick(result(results, Job(cell, corner, "arcs", (slew, load)))) for load in range(len(LOADS))] for slew in range(len(SLEWS))]


def worst_delay(cases):
    return measure.slowest(cases)[1]


def costliest(cases):
    return max(value[2] for value in cases.values())


def data_conditions(cell):
    """Liberty conditions for X low and X high in evaluation, without the clock."""
    logic = cells.logic_of(cell.paths)
    if all(len(path) == 1 for path in cell.paths):
        return "&".join(f"!{pin}" for pin in cell.pins), f"({logic})"
    return f"!({logic})", f"({logic})"


def footprint(name):
    """The cells of one function and topology share a footprint, as the kit's drives do."""
    return re.sub(r"_\d+$", "", name)


def cell_tables(cell, corner, results):
    if cell.buffer:
        return buffer_tables(cell, corner, results)
    name = cell.name
    pins = [pin.lower() for pin in cell.pins]
    clock = {
        "cell_rise": grid(results, name, corner, lambda arcs: worst_delay(arcs["rise"])[0]),
        "rise_transition": grid(results, name, corner, lambda arcs: worst_delay(arcs["rise"])[1]),
        "rise_power": grid(results, name, corner, lambda arcs: costliest(arcs["rise"])),
        "cell_fall": grid(results, name, corner, lambda arcs: worst_delay(arcs["fall"])[0]),
        "fall_transition": grid(results, name, corner, lambda arcs: worst_delay(arcs["fall"])[1]),
        "fall_power": grid(results, name, corner, lambda arcs: costliest(arcs["fall"])),
    }
    data = {}
    for pin, key in zip(cell.pins, pins):
        data[pin] = {
            "cell_rise": grid(results, name, corner, lambda arcs: arcs["data"][key][0]),
            "rise_transition": grid(results, name, corner, lambda arcs: arcs["data"][key][1]),
            "rise_power": grid(results, name, corner, lambda arcs: arcs["data"][key][2]),
        }

    reference = result(results, Job(name, corner, "arcs", liberty.REFERENCE))["pin"]
    passive = [result(results, Job(name, corner, "arcs", (slew, 0)))["pin"] for slew in range(len(SLEWS))]
    widths = range(len(CONSTRAINT_SLEWS))
    clock_pin = {
        "rise": reference["clk"]["rise"][0],
        "fall": reference["clk"]["fall"][0],
        "rise_power": [point["clk"]["rise"][1] for point in passive],
        "fall_power": [point["clk"]["fall"][1] for point in passive],
        "high_width": list(result(results, Job(name, corner, "high_width"))),
        "low_width": list(result(results, Job(name, corner, "low_width"))),
    }
    setup = [[setup_entry(results, name, corner, data_index, clock_index) for clock_index in widths] for data_index in widths]
    hold = [[0.0 for _ in widths] for _ in widths]
    data_pins = {}
    for pin, key in zip(cell.pins, pins):
        data_pins[pin] = {
            "rise": max(reference[key]["rise"][0], reference[key]["rise_evaluating"][0]),
            "fall": reference[key]["fall"][0],
            "rise_power": [point[key]["rise"][1] for point in passive],
            "fall_power": [point[key]["fall"][1] for point in passive],
            "setup": setup,
            "hold": hold,
        }

    states = result(results, Job(name, corner, "leakage"))
    logic = cells.logic_of(cell.paths)
    low, high = data_conditions(cell)
    leakage = {
        f"!CLK&{low}": states["precharge_low"],
        f"!CLK&{high}": (states["precharge_one"] + states["precharge_all"]) / 2,
        f"CLK&{low}": states["evaluate_low"],
        f"CLK&{high}": (states["evaluate_one"] + states["evaluate_all"]) / 2,
    }
    return {
        "name": name,
        "pins": list(cell.pins),
        "logic": logic,
        "footprint": footprint(name),
        "area": cell.area,
        "leakage": leakage,
        "clock": clock,
        "data": data,
        "clock_pin": clock_pin,
        "data_pins": data_pins,
    }


def reference_delays(tables):
    slew, load = liberty.REFERENCE
    if tables.get("buffer"):
        return {"a_rise": tables["arc"]["cell_rise"][slew][load], "a_fall": tables["arc"]["cell_fall"][slew][load]}
    return {
        "clk_rise": tables["clock"]["cell_rise"][slew][load],
        "clk_fall": tables["clock"]["cell_fall"][slew][load],
        f"{tables['pins'][0].lower()}_rise": tables["data"][tables["pins"][0]]["cell_rise"][slew][load],
    }


# command line

def corner_of(name):
    setting = spice.CORNERS[name]
    return liberty.Corner(LIBRARY[name], setting.vdd, setting.temperature)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epidom.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=sorted(LIBRARY), choices=sorted(LIBRARY))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    began = time.monotonic()
    try:
        cells = {name: load_cell(name, arguments.netlists, arguments.lef) for name in arguments.cells}
        results = {}
        run_pool(leakage_jobs(cells.values(), arguments.corners), cells, arguments.work, results, arguments.workers)
        run_pool(first_jobs(cells.values(), arguments.corners), cells, arguments.work, results, arguments.workers)
        run_pool(second_jobs(cells.values(), arguments.corners), cells, arguments.work, results, arguments.workers)
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        for corner in arguments.corners:
            tables = [cell_tables(cells[name], corner, results) for name in arguments.cells]
            path = Path(arguments.out) / f"{LIBRARY[corner]}.lib"
            path.write_text(liberty.library(corner_of(corner), tables))
            print(f"wrote {path}")
            for table in tables:
                delays = reference_delays(table)
                print(f"{corner} {table['name']}: " + ", ".join(f"{key} {value * 1e12:.1f} ps" for key, value in delays.items()))
    except (CharacteriseError, measure.MeasureError, spice.SpiceError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    runs = sum(1 for job in results for _ in job_folder(arguments.work, job).rglob(spice.DECK))
    print(
        f"characterised {len(arguments.cells)} cells at {len(arguments.corners)} corners in"
        f" {time.monotonic() - began:.0f} s, {runs} ngspice runs on {arguments.workers} workers"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
