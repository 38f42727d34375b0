import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from epidom import cells, measure, spice
from epidom.characterise import CharacteriseError, netlist_pins

WIDTHS = (30e-12, 300e-12, 1e-9, 10e-9)
POSITIONS = (0.0, 20e-12, 40e-12, 100e-12, 200e-12)
LOADS = (1e-15, 23.4e-15)
MUST_CROSS = (1e-9, 10e-9)
STEPS = 24
RESOLUTION = 2e-3
ROUND_LIMIT = 60

# 18.6 ps from 20% to 80% is a 31 ps full ramp; pulses have 10 ps full edges
CLOCK_RAMP = 18.6e-12 / 0.6
PULSE_EDGE = 10e-12
SETTLE = 0.4e-9
PRECHARGE = 1.0e-9
START = 1.0e-9
SETTLED_SHARE = 0.1

LIFT_LOAD = 23.4e-15
LIFT_FALL = 0.1
DROOP_TIME = 1e-6
KICK_SETTLE = 1e-9
SHARE_EVALUATION = 1e-9
SHARE_DELAY = KICK_SETTLE + 100e-12
SHARE_TIME = 2.5e-9

TIME_STEP = 10e-12
MAX_STEP = 100e-12
WRITE_SETTINGS = ("set wr_singlescale", "set wr_vecnames")


class BenchError(RuntimeError):
    pass


# unity noise gain search of one condition

@dataclass
class Search:
    """Upward scan in VDD/24 steps to the first step whose X peak reaches the amplitude, then bisection."""

    vdd: float
    must_cross: bool = False
    steps: int = STEPS
    resolution: float = RESOLUTION
    step: int = 0
    top_peak: float = None
    low: float = None
    high: float = None
    trials: list = field(default_factory=list)
    result: float = None
    above: bool = False

    @property
    def done(self):
        return self.result is not None or self.above

    def amplitude(self, step):
        return self.vdd * step / self.steps

    def next(self):
        """The amplitude to try next, or None when the search has ended."""
        if self.done:
            return None
        if self.top_peak is None:
            return self.vdd
        if self.low is None:
            return self.amplitude(self.step + 1)
        return (self.low + self.high) / 2

    def record(self, amplitude, peak):
        if self.done or amplitude != self.next():
            raise BenchError(f"search was given {amplitude!r}, expected {self.next()!r}")
        if not (math.isfinite(peak) and -0.5 * self.vdd < peak < 1.5 * self.vdd):
            raise BenchError(f"X peak {peak!r} V at {amplitude:.4g} V is not a reading")
        self.trials.append((amplitude, peak))
        crossed = peak >= amplitude

        # the top end bounds the scan: the X peak grows with the amplitude, so no step
        # above the full-supply peak can reach unity gain
        if self.top_peak is None:
            self.top_peak = peak
            return
        if self.low is None:
            self.step += 1
            if crossed:
                if self.step == 1:
                    raise BenchError(f"X peak {peak:.4g} V reaches the first step {amplitude:.4g} V, so the gain is not measured")
                if self.step == self.steps:
                    raise BenchError(f"first crossing at the top step {amplitude:.4g} V, on the bound")
                self.low, self.high = self.amplitude(self.step - 1), amplitude
            elif self.step == self.steps or self.amplitude(self.step + 1) > self.top_peak:
                if self.must_cross:
                    raise BenchError(f"no amplitude up to {self.vdd:.4g} V reaches unity gain (full-supply X peak {self.top_peak:.4g} V)")
                self.above = True
                return
            else:
                return
        elif crossed:
            self.high = amplitude
        else:
            self.low = amplitude
        if self.high - self.low <= self.resolution:
            self.result = (self.low + self.high) / 2


@dataclass(frozen=True)
class Case:
    """Which data pins are held high while the pulse drives every other one."""

    name: str
    held: tuple = ()


EVERY_INPUT = Case("all")


@dataclass(frozen=True)
class Condition:
    width: float
    position: float
    load: float
    case: Case = EVERY_INPUT

    @property
    def label(self):
        text = f"{self.width * 1e12:g} ps at {self.position * 1e12:g} ps, {self.load * 1e15:g} fF"
        return text if self.case == EVERY_INPUT else f"{text}, {self.case.name}"


def conditions(reduced=False, positions=POSITIONS):
    if reduced:
        return [Condition(width, POSITIONS[0], LOADS[0]) for width in WIDTHS]
    return [Condition(width, position, load) for load in LOADS for width in WIDTHS for position in positions]


def peaks_inside(position, window):
    """Whether a pulse starting at position after CLK crosses VDD/2 reaches its top before CLKD does."""
    return position + PULSE_EDGE < window


def with_window(positions, window):
    """The positions, and one more whose pulse tops out in the middle of the window where none of them does."""
    if window <= 0:
        raise BenchError(f"CLKD crosses VDD/2 {-window * 1e12:.1f} ps before CLK")
    if any(peaks_inside(position, window) for position in positions):
        return tuple(positions)
    added = round(window / 2 - PULSE_EDGE, 13)
    return tuple(sorted((*positions, added)))


def lowest(results):
    """The lowest UNG of a mapping of condition to UNG (None where it lies above VDD)."""
    found = {condition: value for condition, value in results.items() if value is not None}
    if not found:
        raise BenchError("no condition reached unity gain")
    condition = min(sorted(found, key=lambda c: (c.width, c.position, c.load, c.case.name)), key=lambda c: found[c])
    return condition, found[condition]


def lowest_by_case(results):
    """The lowest UNG and its condition for each case, in the order the cases first appear."""
    cases = list(dict.fromkeys(condition.case for condition in results))
    found = {}
    for case in cases:
        try:
            found[case] = lowest({c: v for c, v in results.items() if c.case == case})
        except BenchError:
            raise BenchError(f"no condition of case {case.name} reached unity gain") from None
    return found


# internal nets of each topology

@dataclass(frozen=True)
class Topology:
    dynamic: str
    delayed_clock: str
    others: tuple
    lift_gate: str = None
    late_keeper: bool = False

    @property
    def nets(self):
        named = (self.dynamic, self.delayed_clock, self.lift_gate, *self.others)
        return tuple(net for net in named if net is not None)


# the HS keeper is off until CLKD rises, so its bench must hold a pulse peak inside that window
TOPOLOGIES = {
    "footer_feedback": Topology("DYN", "CLKD", ("FOOT", "CLKB", "NKP", "N4"), lift_gate="KG"),
    "conditional_keeper": Topology("DYN", "CLKD", ("FOOT", "CLKB", "KG", "NN")),
    "hs_domino": Topology("DYN", "CLKD", ("FOOT", "CLKB", "KG", "NN"), late_keeper=True),
}


def topology_of(cell, rows):
    """The topology that the cell table lists for the cell."""
    topology = next((row.topology for row in rows if row.name == cell), None)
    if topology is None:
        raise BenchError(f"{cell} is not in the cell table")
    if topology not in TOPOLOGIES:
        raise BenchError(f"{cell} is a {topology} cell, which has no noise benches")
    return topology


def check_nets(path, cell, topology):
    try:
        found = spice.subckt_nets(path, cell)
    except (OSError, spice.NetlistError) as error:
        raise BenchError(f"cannot read the nets of {cell}: {error}") from error
    missing = [net for net in TOPOLOGIES[topology].nets if net.lower() not in found]
    if missing:
        nets = "net" if len(missing) == 1 else "nets"
        raise BenchError(f"{cell} ({topology}) in {path} has no {nets} {', '.join(missing)}")


# cell and deck

@dataclass(frozen=True)
class Setting:
    cell: str
    pins: tuple
    netlist: Path
    header: Path
    folder: Path
    vdd: float
    topology: str = "footer_feedback"
    paths: tuple = ()

    @property
    def nets(self):
        return TOPOLOGIES[self.topology]

    @property
    def pull_downs(self):
        """The series paths from DYN to FOOT, the pin next to DYN first; one pin each unless given."""
        return self.paths or tuple((pin,) for pin in self.pins)

    @property
    def series(self):
        return tuple(path for path in self.pull_downs if len(path) > 1)

    @property
    def cases(self):
        """Every input pulsed, and for each series path its pin next to DYN held high with the rest pulsed."""
        return (EVERY_INPUT, *(Case(f"{path[0]}_held", (path[0],)) for path in self.series))


def setting_from(arguments):
    netlist = Path(arguments.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    header = Path(arguments.header or os.environ.get("SIGNOFF_HEADER", ""))
    # Path("") is the working folder, so an empty setting is caught before it becomes a path
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR", "")
    vdd = arguments.vdd or os.environ.get("SIGNOFF_VDD")
    for name, path in (("netlist", netlist), ("header", header)):
        if not str(path) or not path.is_file():
            raise BenchError(f"no {name} file: give --{name} or set SIGNOFF_{name.upper()}")
    if not folder:
        raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise BenchError(f"supply {vdd!r} is not a number: give --vdd or set SIGNOFF_VDD") from None
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"supply {vdd} V is outside the sg13_lv range")
    try:
        pins = netlist_pins(netlist, arguments.cell)
    except CharacteriseError as error:
        raise BenchError(str(error)) from error
    try:
        rows = cells.load()
    except cells.CellTableError as error:
        raise BenchError(str(error)) from error
    topology = topology_of(arguments.cell, rows)
    check_nets(netlist, arguments.cell, topology)
    paths = cells.find(arguments.cell, rows).paths
    check_paths(arguments.cell, pins, paths)
    return Setting(arguments.cell, pins, netlist.resolve(), header.resolve(), folder.resolve(), vdd, topology, paths)


def check_paths(cell, pins, paths):
    listed = [pin for path in paths for pin in path]
    if len(set(listed)) != len(listed) or set(listed) != set(pins):
        raise BenchError(f"the pull-down paths {paths} of {cell} in the cell table do not match "
                         f"its netlist pins {', '.join(pins)}")


def deck_head(setting, title):
    return f"""* {title} {setting.cell}
.include "{setting.header}"
.include "{setting.netlist}"
{spice.OPTIONS}

vvdd vdd 0 {setting.vdd:g}
vvss vss 0 0
"""


def instance(setting, name, output, clock, inputs):
    nodes = [output, clock, *inputs, "vdd", "vss"]
    return f"{name} {' '.join(nodes)} {setting.cell}"


def voltages(folder, name, nodes):
    waves = measure.read_columns(folder / name, [f"v({node})" for node in nodes])
    return {node: waves[f"v({node})"] for node in nodes}


def transient(stop, largest_step, name, nodes):
    """Commands for one transient whose node voltages go to the file name."""
    return [*WRITE_SETTINGS, f"tran {TIME_STEP:g} {stop:.6e} 0 {largest_step:g}",
            f"wrdata {name} {' '.join(f'v({node})' for node in nodes)}"]


def single_run(setting, text, stop, largest_step, name, nodes):
    with spice.Session(text, setting.folder) as session:
        session.command(*transient(stop, largest_step, name, nodes))
    return voltages(setting.folder, name, nodes)


def pwl(name, node, points):
    values = " ".join(f"{time:.6e} {level}" for time, level in points)
    return f"{name} {node} 0 pwl({values})"


@dataclass
class Cycle:
    condition: Condition
    rise: float
    pulse: float
    fall: float


def noise_timeline(chosen, vdd):
    """CLK edges and pulse starts, one evaluation per condition of the first load."""
    cycles = []
    clock = [(0.0, 0.0)]
    now = START
    for condition in chosen:
        rise = now
        pulse = rise + CLOCK_RAMP / 2 + condition.position
        fall = pulse + condition.width + PULSE_EDGE + SETTLE
        clock += [(rise, 0.0), (rise + CLOCK_RAMP, vdd), (fall, vdd), (fall + CLOCK_RAMP, 0.0)]
        cycles.append(Cycle(condition, rise, pulse, fall))
        now = fall + CLOCK_RAMP + PRECHARGE
    return cycles, clock, now


def pulse_points(cycles, parameters):
    points = [(0.0, 0.0)]
    for cycle, parameter in zip(cycles, parameters):
        start, width = cycle.pulse, cycle.condition.width
        points += [(start, 0.0), (start + PULSE_EDGE, f"{{{parameter}}}"),
                   (start + width, f"{{{parameter}}}"), (start + width + PULSE_EDGE, 0.0)]
    return points


class NoiseDeck:
    """One instance per case and load, each with its own pulse source, driven by one CLK."""

    def __init__(self, setting, chosen, folder=None):
        self.setting = setting
        self.folder = Path(folder or setting.folder)
        loads = sorted({condition.load for condition in chosen})
        cases = list(dict.fromkeys(condition.case for condition in chosen))
        present = {(condition.case, condition.load) for condition in chosen}
        self.instances = [(case, load) for case in cases for load in loads if (case, load) in present]
        for case in cases:
            unknown = [pin for pin in case.held if pin not in setting.pins]
            if unknown:
                raise BenchError(f"case {case.name} holds {', '.join(unknown)}, which {setting.cell} does not have")
        shapes = []
        for condition in chosen:
            shape = (condition.width, condition.position)
            if shape not in shapes:
                shapes.append(shape)
        self.cycles, clock, self.stop = noise_timeline(
            [Condition(width, position, None) for width, position in shapes], setting.vdd)
        self.parameters = {}
        lines = [deck_head(setting, "noise bench"), pwl("vclk", "clk", clock)]
        names = []
        for index, (case, load) in enumerate(self.instances):
            parameters = []
            for number, cycle in enumerate(self.cycles):
                parameter = f"amp_{index}_{number}"
                condition = Condition(cycle.condition.width, cycle.condition.position, load, case)
                self.parameters[condition] = parameter
                parameters.append(parameter)
            lines.append(".param " + " ".join(f"{parameter}=0" for parameter in parameters))
            lines.append(pwl(f"vin{index}", f"in{index}", pulse_points(self.cycles, parameters)))
            inputs = ["vdd" if pin in case.held else f"in{index}" for pin in setting.pins]
            lines.append(instance(setting, f"xdut{index}", f"x{index}", "clk", inputs))
            lines.append(f"cload{index} x{index} 0 {load:.4g}")
            names += [f"x{index}", self.probe(index, setting.nets.dynamic)]
        self.columns = ["clk", self.probe(0, setting.nets.delayed_clock)] + names
        self.text = "\n".join(lines) + "\n.end\n"

    @staticmethod
    def probe(index, net):
        return f"xdut{index}.{net.lower()}"

    def run(self, session, amplitudes, name):
        """One transient with the given amplitude per condition (zero for the rest); X peak per condition."""
        # reset keeps parameters altered earlier, so every condition is set each time
        commands = [f"alterparam {parameter}={amplitudes.get(condition, 0.0):.6g}"
                    for condition, parameter in self.parameters.items()]
        session.command(*commands, "reset", *transient(self.stop, MAX_STEP, name, self.columns), "destroy all")
        waves = voltages(self.folder, name, self.columns)
        return self.peaks(waves, amplitudes), waves

    def peaks(self, waves, amplitudes):
        vdd = self.setting.vdd
        found = {}
        for index, (case, load) in enumerate(self.instances):
            output, dynamic = waves[f"x{index}"], waves[self.probe(index, self.setting.nets.dynamic)]
            for cycle in self.cycles:
                if output.at(cycle.rise) > SETTLED_SHARE * vdd or dynamic.at(cycle.rise) < (1 - SETTLED_SHARE) * vdd:
                    raise BenchError(f"{self.setting.cell} ({case.name}) is not precharged at {cycle.rise:.4g} s "
                                     f"(X {output.at(cycle.rise):.3f} V, DYN {dynamic.at(cycle.rise):.3f} V)")
                condition = Condition(cycle.condition.width, cycle.condition.position, load, case)
                if condition in amplitudes:
                    first, last = output.window(cycle.pulse, cycle.fall)
                    found[condition] = max(output.value[first:last + 1])
        return found

    def window(self, waves):
        """Shortest time from CLK at VDD/2 to CLKD at VDD/2 over the run's evaluations."""
        vdd = self.setting.vdd
        delayed_clock = waves[self.probe(0, self.setting.nets.delayed_clock)]
        gaps = []
        for cycle in self.cycles:
            clock = measure.crossing(waves["clk"], vdd / 2, True, cycle.rise, cycle.fall)
            delayed = measure.crossing(delayed_clock, vdd / 2, True, cycle.rise, cycle.fall)
            gaps.append(delayed - clock)
        return min(gaps)


def run_searches(deck, session, chosen, vdd, log):
    searches = {condition: Search(vdd, must_cross=condition.width in MUST_CROSS) for condition in chosen}
    window = None
    for number in range(ROUND_LIMIT):
        amplitudes = {condition: search.next() for condition, search in searches.items() if not search.done}
        if not amplitudes:
            break
        peaks, waves = deck.run(session, amplitudes, f"round{number:02d}.txt")
        if window is None:
            window = deck.window(waves)
        for condition, amplitude in amplitudes.items():
            try:
                searches[condition].record(amplitude, peaks[condition])
            except BenchError as error:
                raise BenchError(f"{condition.label}: {error}") from error
        log(f"{deck.folder.name} round {number}: {len(amplitudes)} searches")
    else:
        raise BenchError(f"searches still open after {ROUND_LIMIT} transients")
    return searches, window


def check_window(window, deck):
    if not any(peaks_inside(cycle.condition.position, window) for cycle in deck.cycles):
        raise BenchError(f"no pulse peaks inside the CLKD window of {window * 1e12:.1f} ps")


def clkd_window(setting, folder):
    """The CLKD window of one evaluation with every input low, ahead of the searches."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = NoiseDeck(setting, [Condition(WIDTHS[0], POSITIONS[0], LOADS[0])], folder)
    with spice.Session(deck.text, folder) as session:
        _, waves = deck.run(session, {}, "window.txt")
    return deck.window(waves)


def positions_for(setting, reduced, log):
    if reduced or not setting.nets.late_keeper:
        return POSITIONS
    window = clkd_window(setting, setting.folder / "window")
    positions = with_window(POSITIONS, window)
    log(f"clkd window {window * 1e12:.1f} ps before the searches; positions "
        f"{', '.join(f'{position * 1e12:g}' for position in positions)} ps")
    return positions


def table(searches, vdd):
    lines = ["width_ps position_ps load_fF ung_V full_supply_x_peak_V case"]
    for condition, search in searches.items():
        value = "above_vdd" if search.above else f"{search.result:.4f}"
        lines.append(f"{condition.width * 1e12:g} {condition.position * 1e12:g} {condition.load * 1e15:g} "
                     f"{value} {search.top_peak:.4f} {condition.case.name}")
    return lines


def groups_of(chosen, reduced):
    """One ngspice process per load and width, or one for the whole reduced set of a mismatch sample."""
    if reduced:
        return [chosen]
    keys = sorted({(condition.load, condition.width) for condition in chosen})
    return [[c for c in chosen if (c.load, c.width) == key] for key in keys]


def search_group(setting, chosen, folder, log):
    folder.mkdir(parents=True, exist_ok=True)
    deck = NoiseDeck(setting, chosen, folder)
    with spice.Session(deck.text, folder) as session:
        searches, window = run_searches(deck, session, chosen, setting.vdd, log)
    check_window(window, deck)
    return searches, window


def noise(setting, reduced, gap, log, workers=None):
    # the held cases share each transient with the all-pulsed case, so they add no rounds
    base = conditions(reduced, positions_for(setting, reduced, log))
    chosen = [replace(condition, case=case) for case in setting.cases for condition in base]
    groups = groups_of(chosen, reduced)
    workers = max(1, min(len(groups), workers or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(search_group, setting, group, setting.folder / f"group{index}", log)
                   for index, group in enumerate(groups)]
        outcomes = [future.result() for future in futures]
    searches = {}
    for found, _ in outcomes:
        searches.update(found)
    searches = {condition: searches[condition] for condition in chosen}
    window = min(window for _, window in outcomes)

    lines = table(searches, setting.vdd)
    (setting.folder / "ung_table.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        log(line)
    log(f"clkd window {window * 1e12:.1f} ps")

    results = {condition: search.result for condition, search in searches.items()}
    by_case = lowest_by_case(results)
    if len(by_case) > 1:
        for case, (condition, value) in by_case.items():
            log(f"case {case.name}: UNG {value:.4f} V at {condition.label}")
    worst, ung = lowest(results)
    log(f"lowest: {worst.label}")
    figures = {"ung": ung}
    if not reduced:
        short = {c: v for c, v in results.items() if c.width == WIDTHS[0] and v is not None}
        if short:
            figures["ung_30ps"] = min(short.values())
        peak = max(search.top_peak for c, search in searches.items() if c.width == WIDTHS[0])
        figures["x_peak_30ps_pct"] = 100 * peak / setting.vdd
        if gap:
            reduced_set = {c: v for c, v in results.items() if c.position == POSITIONS[0] and c.load == LOADS[0]}
            figures["reduced_gap_mv"] = 1000 * (lowest(reduced_set)[1] - ung)
    return figures


# keeper lift and droop

def lift(setting, log):
    """KG at the moment DYN has fallen by 10% of VDD with the first pull-down path rising at the CLK edge,
    less KG with every input low."""
    gate = setting.nets.lift_gate
    if gate is None:
        raise BenchError(f"keeper_lift is a footer-feedback figure, and {setting.cell} is {setting.topology}")
    dynamic = setting.nets.dynamic.lower()
    vdd = setting.vdd
    rise = START
    stop = rise + 2e-9
    rising = setting.pull_downs[0]
    clock = [(0.0, 0.0), (rise, 0.0), (rise + CLOCK_RAMP, vdd)]
    lines = [deck_head(setting, "keeper lift"), pwl("vclk", "clk", clock), pwl("vrising", "rising", clock)]
    lines.append(instance(setting, "xrise", "xr", "clk", ["rising" if pin in rising else "vss" for pin in setting.pins]))
    lines.append(instance(setting, "xlow", "xl", "clk", ["vss"] * len(setting.pins)))
    lines += [f"cloadr xr 0 {LIFT_LOAD:.4g}", f"cloadl xl 0 {LIFT_LOAD:.4g}"]
    roles = {"xrise.dyn": f"xrise.{dynamic}", "xrise.kg": f"xrise.{gate.lower()}",
             "xlow.kg": f"xlow.{gate.lower()}", "xlow.dyn": f"xlow.{dynamic}"}
    text = "\n".join(lines) + "\n.end\n"
    waves = single_run(setting, text, stop + MAX_STEP, MAX_STEP, "lift.txt", list(roles.values()))
    return lift_figure({role: waves[net] for role, net in roles.items()}, vdd, rise, stop, log, rising)


def lift_figure(waves, vdd, rise, stop, log, rising=("A0",)):
    start = waves["xrise.dyn"].at(rise)
    if start < (1 - SETTLED_SHARE) * vdd:
        raise BenchError(f"DYN is not precharged at the CLK edge ({start:.3f} V)")
    moment = measure.crossing(waves["xrise.dyn"], (1 - LIFT_FALL) * vdd, False, rise, stop)
    switched = waves["xrise.kg"].at(moment)
    reference = waves["xlow.kg"].at(moment)
    log(f"DYN at {100 * (1 - LIFT_FALL):g}% of VDD {(moment - rise) * 1e12:.1f} ps after the CLK edge: "
        f"KG {switched:.4f} V with {' and '.join(rising)} rising, {reference:.4f} V with every input low")
    return {"keeper_lift": switched - reference}


def droop(setting, log):
    """Largest fall of DYN over 1 us of evaluation with every input low, as a share of VDD, and the worse
    charge-sharing droop where the cell has series paths."""
    vdd = setting.vdd
    rise = START
    stop = rise + CLOCK_RAMP + DROOP_TIME
    clock = [(0.0, 0.0), (rise, 0.0), (rise + CLOCK_RAMP, vdd)]
    lines = [deck_head(setting, "hold droop"), pwl("vclk", "clk", clock),
             instance(setting, "xdut", "x", "clk", ["vss"] * len(setting.pins)),
             f"cload x 0 {LOADS[0]:.4g}"]
    text = "\n".join(lines) + "\n.end\n"
    probe = f"xdut.{setting.nets.dynamic.lower()}"
    waves = single_run(setting, text, stop + MAX_STEP, 10 * MAX_STEP, "droop.txt", [probe])
    figures = droop_figure(waves[probe], vdd, rise, stop, log)
    if setting.series:
        figures.update(share(setting, share_orders(setting.series), log))
    return figures


def dynamic_fall(dynamic, vdd, rise, stop):
    """Fall of DYN after a CLK edge, and DYN at the edge, 1 ns after it, at its lowest and at its lowest after that."""
    start = dynamic.at(rise)
    if start < (1 - SETTLED_SHARE) * vdd:
        raise BenchError(f"DYN is not precharged at the CLK edge ({start:.3f} V)")
    first, last = dynamic.window(rise, stop)
    lowest_value = min(dynamic.value[first:last + 1])

    # the CLK edge couples a floating DYN above VDD, so the later fall is counted from there too
    settled = rise + KICK_SETTLE
    reference = dynamic.at(settled)
    first, last = dynamic.window(settled, stop)
    lowest_after = min(dynamic.value[first:last + 1])
    return max(vdd - lowest_value, reference - lowest_after), (start, reference, lowest_value, lowest_after)


def droop_figure(dynamic, vdd, rise, stop, log):
    fall, (start, reference, lowest_value, _) = dynamic_fall(dynamic, vdd, rise, stop)
    log(f"DYN {start:.4f} V at the CLK edge and {reference:.4f} V {KICK_SETTLE * 1e9:g} ns later, "
        f"lowest {lowest_value:.4f} V within {DROOP_TIME * 1e6:g} us")
    return {"droop_pct": 100 * fall / vdd}


# charge sharing in the series paths

@dataclass(frozen=True)
class Order:
    """Pins high through one evaluation and low from the next precharge, then pins rising after CLK in the
    evaluation after that."""

    name: str
    early: tuple
    late: tuple


def share_orders(series):
    """Inner pins first, which discharges the inner nodes and then joins them to DYN, and the mirror with the
    pins next to DYN first, which does the same for a stack drawn the other way round."""
    inner = tuple(pin for path in series for pin in path[1:])
    outer = tuple(path[0] for path in series)
    return [Order(f"{'+'.join(inner)} then {'+'.join(outer)}", inner, outer),
            Order(f"{'+'.join(outer)} then {'+'.join(inner)}", outer, inner)]


def share_timeline(vdd):
    """CLK, early-pin and late-pin points, and the CLK edge of the measured evaluation."""
    first = START
    first_fall = first + CLOCK_RAMP + SHARE_EVALUATION
    second = first_fall + CLOCK_RAMP + PRECHARGE
    # the late pins rise once the CLK kick has settled, so a kept DYN shares from VDD, the lower start,
    # and the fall from DYN 1 ns after the edge is the share alone, even where DYN floats
    late = second + CLOCK_RAMP / 2 + SHARE_DELAY
    clock = [(0.0, 0.0), (first, 0.0), (first + CLOCK_RAMP, vdd), (first_fall, vdd), (first_fall + CLOCK_RAMP, 0.0),
             (second, 0.0), (second + CLOCK_RAMP, vdd)]
    early_start = first / 2
    early_fall = first_fall + CLOCK_RAMP + PRECHARGE / 2
    early = [(0.0, 0.0), (early_start, 0.0), (early_start + CLOCK_RAMP, vdd),
             (early_fall, vdd), (early_fall + CLOCK_RAMP, 0.0)]
    rising = [(0.0, 0.0), (late - CLOCK_RAMP / 2, 0.0), (late + CLOCK_RAMP / 2, vdd)]
    return clock, early, rising, second


def share(setting, orders, log):
    """The worse DYN fall over the orders, counted from the CLK edge of the evaluation where the late pins rise."""
    vdd = setting.vdd
    clock, early, rising, rise = share_timeline(vdd)
    stop = rise + SHARE_TIME
    lines = [deck_head(setting, "charge sharing"), pwl("vclk", "clk", clock),
             pwl("vearly", "early", early), pwl("vlate", "late", rising)]
    probes = []
    for index, order in enumerate(orders):
        unknown = [pin for pin in (*order.early, *order.late) if pin not in setting.pins]
        if unknown:
            raise BenchError(f"order {order.name} drives {', '.join(unknown)}, which {setting.cell} does not have")
        inputs = ["early" if pin in order.early else "late" if pin in order.late else "vss" for pin in setting.pins]
        lines += [instance(setting, f"xshare{index}", f"x{index}", "clk", inputs), f"cload{index} x{index} 0 {LOADS[0]:.4g}"]
        probes.append(f"xshare{index}.{setting.nets.dynamic.lower()}")
    text = "\n".join(lines) + "\n.end\n"
    # a folder of its own, so that the hold droop's deck and log stay beside its waveforms
    own = replace(setting, folder=setting.folder / "share")
    waves = single_run(own, text, stop + MAX_STEP, MAX_STEP, "share.txt", probes)
    return share_figure({order: waves[probe] for order, probe in zip(orders, probes)}, vdd, rise, stop, log)


def share_figure(waves, vdd, rise, stop, log):
    falls = {}
    for order, dynamic in waves.items():
        fall, (start, reference, lowest_value, lowest_after) = dynamic_fall(dynamic, vdd, rise, stop)
        falls[order] = fall
        log(f"charge sharing, {order.name}: DYN {start:.4f} V at the CLK edge, {reference:.4f} V "
            f"{KICK_SETTLE * 1e9:g} ns later, lowest {lowest_value:.4f} V and {lowest_after:.4f} V after that, "
            f"droop {100 * fall / vdd:.3f}% of VDD")
    order = worse_order(falls)
    log(f"charge sharing: {order.name} is the worse order")
    return {"share_droop_pct": 100 * falls[order] / vdd}


def worse_order(falls):
    if not falls:
        raise BenchError("no charge-sharing order to pick from")
    return max(sorted(falls, key=lambda order: order.name), key=lambda order: falls[order])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epidom.noise")
    parser.add_argument("bench", choices=("noise", "lift", "droop"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--reduced", action="store_true", help="every width at the first position and 1 fF only")
    parser.add_argument("--gap", action="store_true", help="also print reduced_gap_mv")
    parser.add_argument("--netlist")
    parser.add_argument("--header")
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: one per core)")
    arguments = parser.parse_args(argv)

    def log(line):
        print(f"# {line}", file=sys.stderr)

    try:
        setting = setting_from(arguments)
        setting.folder.mkdir(parents=True, exist_ok=True)
        if arguments.bench == "noise":
            figures = noise(setting, arguments.reduced, arguments.gap, log, arguments.workers)
        elif arguments.bench == "lift":
            figures = lift(setting, log)
        else:
            figures = droop(setting, log)
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
