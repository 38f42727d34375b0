import argparse
import math
import os
import resource
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from epidom import characterise, measure, noise, spice, sweep

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": spice.CORNERS["tt"],
    "ss": spice.CORNERS["ss"],
    "tt_125": spice.Corner("mos_tt", 1.20, 125.0),
}
CORNER_NAMES = {"tt": "tt", "ss": "ss", "tt_125": "tt at 125 C"}
LATE_CORNER = "ss"

TOPOLOGIES = ("footer_feedback", "conditional_keeper", "hs_domino")
SHORT_NAMES = {"footer_feedback": "fb", "conditional_keeper": "ck", "hs_domino": "hs"}
BASELINE = "footer_feedback"
FANINS = (8, 16)

SHORT_WIDTH = noise.WIDTHS[0]
MIDDLE_WIDTH = noise.WIDTHS[1]
LONG_WIDTHS = noise.WIDTHS[1:]
LEAST_SIZES = 5

# candidate keeper widths in um; rule R2 at ss decides which are swept
FEEDBACK_SIZES = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
LATE_SIZES = (0.15, 0.20, 0.25, 0.28, 0.30, 0.31, 0.32, 0.34, 0.40)

COLOURS = {"footer_feedback": "#1f5fa8", "conditional_keeper": "#c0392b", "hs_domino": "#2e8b57"}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gate:
    fanin: int
    topology: str
    cell: str
    netlist: Path
    keeper: str
    sizes: tuple

    @property
    def label(self):
        return f"OR{self.fanin} {SHORT_NAMES[self.topology]}"


GATES = (
    Gate(8, "footer_feedback", "epidom_or8_fb_1", ROOT / "cells" / "epidom_or8_fb_1.spice", "MK", FEEDBACK_SIZES),
    Gate(8, "conditional_keeper", "epidom_or8_ck_1", ROOT / "cells" / "epidom_or8_ck_1.spice", "MK2", LATE_SIZES),
    Gate(8, "hs_domino", "epidom_or8_hs_1", ROOT / "cells" / "epidom_or8_hs_1.spice", "MK", LATE_SIZES),
    Gate(16, "footer_feedback", "epidom_or16_fb_1", ROOT / "cells" / "epidom_or16_fb_1.spice", "MK", FEEDBACK_SIZES),
    Gate(16, "conditional_keeper", "epidom_or16_ck", ROOT / "study" / "epidom_or16_ck.spice", "MK2", LATE_SIZES),
    Gate(16, "hs_domino", "epidom_or16_hs", ROOT / "study" / "epidom_or16_hs.spice", "MK", LATE_SIZES),
)
EXTRACTED = ROOT / "build" / "extracted" / "epidom_or8_fb_1.spice"


def width_label(width):
    return f"{width * 1e9:g} ns" if width >= 1e-9 else f"{width * 1e12:g} ps"


def number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}, not a number")
    if positive and value <= 0:
        raise StudyError(f"{what} is {value!r}, not above zero")
    return value


# reading a sweep at the target delay

@dataclass(frozen=True)
class Reading:
    low: int
    high: int
    share: float
    keeper: float
    delay: float
    reached: bool

    def value(self, values):
        if len(values) <= self.high:
            raise StudyError(f"{len(values)} values for a sweep read at point {self.high}")
        low = number(values[self.low], f"value {self.low}")
        high = number(values[self.high], f"value {self.high}")
        return low + self.share * (high - low)


def locate(points, target):
    """Where a sweep of (keeper width, delay) meets the target delay.

    Every segment whose ends straddle the target is a crossing, and the one
    with the strongest interpolated keeper is taken. A sweep that never reaches
    the target gives its nearest point with its own delay, the stronger keeper
    on a tie, and is never extrapolated.
    """
    target = number(target, "the target delay", positive=True)
    points = list(points)
    if not points:
        raise StudyError("an empty sweep")
    for index, point in enumerate(points):
        if not isinstance(point, (tuple, list)) or len(point) != 2:
            raise StudyError(f"point {index} is {point!r}, not (keeper width, delay)")
        number(point[0], f"the keeper width of point {index}", positive=True)
        number(point[1], f"the delay of point {index}", positive=True)
    widths = [width for width, _ in points]
    if any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise StudyError("the keeper widths of a sweep must rise from point to point")

    crossings = []
    for index, (width, delay) in enumerate(points):
        if delay == target:
            crossings.append(Reading(index, index, 0.0, width, delay, True))
    for index in range(len(points) - 1):
        (width0, delay0), (width1, delay1) = points[index], points[index + 1]
        if delay0 != delay1 and min(delay0, delay1) < target < max(delay0, delay1):
            share = (target - delay0) / (delay1 - delay0)
            crossings.append(Reading(index, index + 1, share, width0 + share * (width1 - width0), target, True))
    if crossings:
        return max(crossings, key=lambda reading: reading.keeper)

    nearest = min(range(len(points)), key=lambda index: (abs(points[index][1] - target), -points[index][0]))
    width, delay = points[nearest]
    return Reading(nearest, nearest, 0.0, width, delay, False)


def ratio(baseline, peer, higher_is_better=True):
    """The footer-feedback figure over the peer's, turned so that above 1 favours footer feedback."""
    number(baseline, "the footer-feedback figure", positive=True)
    number(peer, "the peer's figure", positive=True)
    return baseline / peer if higher_is_better else peer / baseline


# runs

def header_file(folder, name):
    corner = CORNERS[name]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(f"* {CORNER_NAMES[name]}\n.lib cornerMOSlv.lib {corner.models}\n.temp {corner.temperature:g}\n")
    return path.resolve()


def gate_cell(gate, size, folder):
    return sweep.variant(gate.netlist, gate.cell, [(gate.keeper, size)], folder)


def short_conditions():
    return [noise.Condition(SHORT_WIDTH, position, load) for load in noise.LOADS for position in noise.POSITIONS]


def short_peak(setting, folder):
    """Highest X peak under a full-supply 30 ps pulse, over every position and load."""
    chosen = short_conditions()
    folder.mkdir(parents=True, exist_ok=True)
    deck = noise.NoiseDeck(setting, chosen, folder)
    with spice.Session(deck.text, folder) as session:
        peaks, _ = deck.run(session, {condition: setting.vdd for condition in chosen}, "short.txt")
    return max(peaks.values())


def search_conditions():
    """The reduced set without its 30 ps pulse, and every position at 300 ps, all at 1 fF."""
    chosen = [condition for condition in noise.conditions(reduced=True) if condition.width != SHORT_WIDTH]
    chosen += [noise.Condition(MIDDLE_WIDTH, position, noise.LOADS[0]) for position in noise.POSITIONS[1:]]
    return chosen


def lowest_by_width(results):
    """The lowest UNG of each width over its positions, None where every one lies above VDD."""
    found = {}
    for condition, value in results.items():
        if value is None:
            found.setdefault(condition.width, None)
            continue
        value = number(value, f"the UNG at {condition.label}", positive=True)
        if found.get(condition.width) is None or value < found[condition.width]:
            found[condition.width] = value
    return found


def noise_point(gate, cell, corner, header, folder):
    """The lowest UNG of each long width (None above VDD), and the 30 ps X peak as a share of VDD."""
    vdd = CORNERS[corner].vdd
    setting = noise.Setting(gate.cell, tuple(cell.pins), cell.netlist, header, folder.resolve(), vdd, gate.topology)
    noise.check_nets(cell.netlist, gate.cell, gate.topology)
    searches, _ = noise.search_group(setting, search_conditions(), folder / "search", lambda line: None)
    ungs = lowest_by_width({condition: search.result for condition, search in searches.items()})
    return ungs, short_peak(setting, folder / "short") / vdd


def run_jobs(jobs, workers, log):
    """Each job is (function, arguments); one ngspice process per job, workers at a time."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (StudyError, sweep.SweepError, noise.BenchError, spice.SpiceError, measure.MeasureError,
                    characterise.CharacteriseError) as error:
                for other in futures.values():
                    other.cancel()
                raise StudyError(f"{key}: {error}") from error
    log(f"{len(jobs)} runs done")
    return results


def check_gates(gates):
    for gate in gates:
        if not Path(gate.netlist).is_file():
            raise StudyError(f"missing netlist {gate.netlist} of {gate.cell}")
        try:
            characterise.netlist_pins(gate.netlist, gate.cell)
            noise.check_nets(gate.netlist, gate.cell, gate.topology)
        except (characterise.CharacteriseError, noise.BenchError) as error:
            raise StudyError(str(error)) from error
        if not any(size == sweep.SMALLEST[0] for size in gate.sizes):
            raise StudyError(f"the sweep of {gate.cell} leaves out the smallest keeper")


@dataclass
class Point:
    size: sweep.Size
    delays: dict
    late: float
    r2: float
    ungs: dict = None
    peaks: dict = None


def passing(gate, points, limit=sweep.RATIO_LIMIT, least=LEAST_SIZES):
    """The points whose late input evaluates within limit times the smallest keeper's delay at ss."""
    chosen = [point for point in points if point.r2 is not None and number(point.r2, "an R2 ratio") <= limit]
    if len(chosen) < least:
        shown = ", ".join(f"{point.size.width:.2f} {'no eval' if point.r2 is None else f'{point.r2:.3f}'}"
                          for point in points)
        raise StudyError(f"{gate.cell}: only {len(chosen)} keeper sizes pass R2 at {LATE_CORNER}, at least "
                         f"{least} are needed ({shown})")
    return chosen


def study(gates, target_netlist, work, workers, log):
    """Delays and R2 at ss of every candidate keeper, then the noise searches of those that pass R2."""
    work = Path(work)
    check_gates(gates)
    headers = {corner: header_file(work / "headers", corner) for corner in CORNERS}

    jobs = {}
    cells = {}
    for gate in gates:
        for width in gate.sizes:
            size = sweep.Size(width, sweep.SMALLEST[1])
            folder = work / "runs" / gate.cell / size.label.replace("/", "_")
            cells[gate, width] = gate_cell(gate, size, folder)
            for corner, setting in CORNERS.items():
                jobs["delay", gate.cell, width, corner] = (sweep.run_point, (cells[gate, width], setting, folder / corner))
    targets = {}
    for fanin in sorted({gate.fanin for gate in gates}):
        baseline = next(gate for gate in gates if gate.fanin == fanin and gate.topology == BASELINE)
        netlist = target_netlist if fanin == 8 and target_netlist else baseline.netlist
        targets[fanin] = netlist
        folder = work / "runs" / f"target_or{fanin}"
        cell = sweep.variant(netlist, baseline.cell, [], folder)
        for corner, setting in CORNERS.items():
            jobs["target", fanin, corner] = (sweep.run_point, (cell, setting, folder / corner))
    log(f"delays: {len(jobs)} runs")
    delays = run_jobs(jobs, workers, log)

    points = {}
    for gate in gates:
        smallest = delays["delay", gate.cell, sweep.SMALLEST[0], LATE_CORNER][1]
        found = []
        for width in gate.sizes:
            late = delays["delay", gate.cell, width, LATE_CORNER][1]
            found.append(Point(sweep.Size(width, sweep.SMALLEST[1]),
                               {corner: delays["delay", gate.cell, width, corner][0] for corner in CORNERS},
                               late, sweep.ratio(late, smallest)))
        points[gate] = found
    kept = {gate: passing(gate, found) for gate, found in points.items()}

    jobs = {}
    for gate, chosen in kept.items():
        for point in chosen:
            cell = cells[gate, point.size.width]
            for corner in CORNERS:
                folder = work / "runs" / gate.cell / point.size.label.replace("/", "_") / f"noise_{corner}"
                jobs["noise", gate.cell, point.size.width, corner] = (
                    noise_point, (gate, cell, corner, headers[corner], folder))
    log(f"noise: {len(jobs)} searches")
    searches = run_jobs(jobs, workers, log)
    for gate, chosen in kept.items():
        for point in chosen:
            point.ungs, point.peaks = {}, {}
            for corner in CORNERS:
                point.ungs[corner], point.peaks[corner] = searches["noise", gate.cell, point.size.width, corner]

    target_delays = {(fanin, corner): delays["target", fanin, corner][0] for fanin in targets for corner in CORNERS}
    return points, kept, target_delays, targets


# iso-delay table

@dataclass(frozen=True)
class Estimate:
    reading: Reading
    figures: dict


def figure_of(point, corner, width):
    if width == SHORT_WIDTH:
        return point.peaks[corner]
    value = point.ungs[corner].get(width)
    if value is None:
        raise StudyError(f"{point.size.label} at {corner}: no crossing up to VDD at {width * 1e12:g} ps")
    return value


def estimates(kept, target_delays):
    """Each gate's figures at the footer-feedback delay of its fan-in and corner."""
    result = {}
    for gate, chosen in kept.items():
        for corner in CORNERS:
            target = target_delays[gate.fanin, corner]
            reading = locate([(point.size.width, point.delays[corner]) for point in chosen], target)
            figures = {width: reading.value([figure_of(point, corner, width) for point in chosen])
                       for width in noise.WIDTHS}
            result[gate, corner] = Estimate(reading, figures)
    return result


def ratios(found, gates):
    """Per peer, fan-in and corner, the ratio at each width; a nearest point on either side is marked."""
    table = {}
    for gate in gates:
        if gate.topology == BASELINE:
            continue
        baseline = baseline_of(gate, gates)
        for corner in CORNERS:
            mine, theirs = found[gate, corner], found[baseline, corner]
            exact = mine.reading.reached and theirs.reading.reached
            table[gate, corner] = ({width: ratio(theirs.figures[width], mine.figures[width], width != SHORT_WIDTH)
                                    for width in noise.WIDTHS}, exact)
    return table


def baseline_of(gate, gates):
    return next(other for other in gates if other.fanin == gate.fanin and other.topology == BASELINE)


def at_peer_delay(kept, found, gates):
    """The footer-feedback sweep read at the delay that each peer reaches, so that both sides have one delay."""
    result = {}
    for gate in gates:
        if gate.topology == BASELINE:
            continue
        baseline = baseline_of(gate, gates)
        for corner in CORNERS:
            peer = found[gate, corner]
            chosen = kept[baseline]
            reading = locate([(point.size.width, point.delays[corner]) for point in chosen], peer.reading.delay)
            figures = {width: reading.value([figure_of(point, corner, width) for point in chosen])
                       for width in noise.WIDTHS}
            values = {width: ratio(figures[width], peer.figures[width], width != SHORT_WIDTH) for width in noise.WIDTHS}
            result[gate, corner] = (Estimate(reading, figures), values)
    return result


def equal_rows(gates, found, equal):
    rows = []
    for fanin in FANINS:
        for corner in CORNERS:
            for gate in gates:
                if gate.fanin != fanin or gate.topology == BASELINE:
                    continue
                estimate, values = equal[gate, corner]
                reading = estimate.reading
                mark = "" if reading.reached else "*"
                place = f"{reading.delay * 1e12:.1f}" + ("" if reading.reached else " nearest")
                keeper = baseline_of(gate, gates).keeper
                cells = [gate.label, CORNER_NAMES[corner], f"{found[gate, corner].reading.delay * 1e12:.1f}",
                         place, f"{keeper} {reading.keeper:.3f}", f"{100 * estimate.figures[SHORT_WIDTH]:.1f}"]
                cells += [f"{estimate.figures[width]:.3f}" for width in LONG_WIDTHS]
                cells += [f"{values[width]:.3f}{mark}" for width in noise.WIDTHS]
                rows.append(cells)
    heads = ["Peer", "Corner", "Peer delay ps", "fb delay ps", "fb keeper um", "fb X 30 ps %", "fb 300 ps V",
             "fb 1 ns V", "fb 10 ns V", "r 30 ps", "r 300 ps", "r 1 ns", "r 10 ns"]
    return simple_table(heads, rows)


def simple_table(heads, rows):
    widths = [max(len(str(row[index])) for row in [heads, *rows]) for index in range(len(heads))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(head).ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def iso_rows(gates, found, table):
    rows = []
    for fanin in FANINS:
        for corner in CORNERS:
            for gate in gates:
                if gate.fanin != fanin:
                    continue
                estimate = found[gate, corner]
                reading = estimate.reading
                place = f"{reading.delay * 1e12:.1f}" + ("" if reading.reached else " nearest")
                cells = [gate.label, CORNER_NAMES[corner], place, f"{gate.keeper} {reading.keeper:.3f}",
                         f"{100 * estimate.figures[SHORT_WIDTH]:.1f}"]
                cells += [f"{estimate.figures[width]:.3f}" for width in LONG_WIDTHS]
                if gate.topology == BASELINE:
                    cells += ["\\-"] * len(noise.WIDTHS)
                else:
                    values, exact = table[gate, corner]
                    mark = "" if exact else "*"
                    cells += [f"{values[width]:.3f}{mark}" for width in noise.WIDTHS]
                rows.append(cells)
    heads = ["Gate", "Corner", "Delay ps", "Keeper um", "X 30 ps %", "300 ps V", "1 ns V", "10 ns V",
             "r 30 ps", "r 300 ps", "r 1 ns", "r 10 ns"]
    return simple_table(heads, rows)


def sweep_rows(gates, points):
    rows = []
    for gate in gates:
        for point in points[gate]:
            swept = point.ungs is not None
            r2 = f"{point.r2:.3f}" if point.r2 is not None else "no eval"
            cells = [gate.label, f"{gate.keeper} {point.size.width:.2f}", r2]
            for corner in CORNERS:
                cells.append(f"{point.delays[corner] * 1e12:.1f}")
                if swept:
                    ungs = point.ungs[corner]
                    values = [f"{100 * point.peaks[corner]:.1f}"] + [
                        "above" if ungs[width] is None else f"{ungs[width]:.3f}" for width in LONG_WIDTHS]
                    cells.append(" / ".join(values))
                else:
                    cells.append("not swept")
            rows.append(cells)
    heads = ["Gate", "Keeper um", "R2 ss"]
    for corner in CORNERS:
        heads += [f"{CORNER_NAMES[corner]} ps", f"{CORNER_NAMES[corner]} X % / UNG V"]
    return simple_table(heads, rows)


def target_rows(target_delays, targets):
    rows = []
    for fanin in FANINS:
        if fanin not in targets:
            continue
        source = Path(targets[fanin])
        shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
        rows.append([f"OR{fanin}", f"``{shown}``"] +
                    [f"{target_delays[fanin, corner] * 1e12:.1f}" for corner in CORNERS])
    return simple_table(["Fan-in", "Footer-feedback netlist"] + [f"{CORNER_NAMES[c]} ps" for c in CORNERS], rows)


# plots

def svg_plot(width, gates, kept, target_delays):
    """UNG (X peak at 30 ps) against reference delay, one panel per fan-in and corner."""
    panel_width, panel_height, margin = 300, 220, 50
    columns, rows = len(CORNERS), len(FANINS)
    total_width = columns * (panel_width + margin) + margin
    total_height = rows * (panel_height + margin) + margin + 30
    name = "X peak under a full-supply 30 ps pulse, share of VDD" if width == SHORT_WIDTH else \
        f"UNG at {width_label(width)}, V"
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{total_width}" height="{total_height}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect width="{total_width}" height="{total_height}" fill="white"/>',
             f'<text x="{margin}" y="20" font-size="14">{name} against CLK-to-X reference delay, ps</text>']
    for row, fanin in enumerate(FANINS):
        for column, corner in enumerate(CORNERS):
            left = margin + column * (panel_width + margin)
            top = 30 + margin + row * (panel_height + margin)
            curves = {}
            for gate in gates:
                if gate.fanin == fanin:
                    curves[gate.topology] = [(point.delays[corner] * 1e12, figure_of(point, corner, width))
                                             for point in kept[gate]]
            target = target_delays[fanin, corner] * 1e12
            xs = [x for curve in curves.values() for x, _ in curve] + [target]
            ys = [y for curve in curves.values() for _, y in curve]
            x_low, x_high = min(xs), max(xs)
            y_low, y_high = min(ys), max(ys)
            x_span = (x_high - x_low) or 1.0
            y_span = (y_high - y_low) or 0.01
            x_low, x_high = x_low - 0.05 * x_span, x_high + 0.05 * x_span
            y_low, y_high = y_low - 0.1 * y_span, y_high + 0.1 * y_span

            def place(x, y):
                return (left + (x - x_low) / (x_high - x_low) * panel_width,
                        top + panel_height - (y - y_low) / (y_high - y_low) * panel_height)

            parts.append(f'<rect x="{left}" y="{top}" width="{panel_width}" height="{panel_height}" '
                         f'fill="none" stroke="black"/>')
            parts.append(f'<text x="{left}" y="{top - 6}">OR{fanin}, {CORNER_NAMES[corner]}</text>')
            for share in (0.0, 0.5, 1.0):
                x_value = x_low + share * (x_high - x_low)
                y_value = y_low + share * (y_high - y_low)
                x, _ = place(x_value, y_low)
                _, y = place(x_low, y_value)
                parts.append(f'<text x="{x:.1f}" y="{top + panel_height + 14}" text-anchor="middle">'
                             f'{x_value:.0f}</text>')
                parts.append(f'<text x="{left - 4}" y="{y + 4:.1f}" text-anchor="end">{y_value:.3f}</text>')
            x, _ = place(target, y_low)
            parts.append(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{top + panel_height}" '
                         f'stroke="gray" stroke-dasharray="4 3"/>')
            for topology, curve in curves.items():
                coordinates = " ".join(f"{x:.1f},{y:.1f}" for x, y in (place(*point) for point in curve))
                parts.append(f'<polyline points="{coordinates}" fill="none" stroke="{COLOURS[topology]}" '
                             f'stroke-width="1.5"/>')
                for point in curve:
                    x, y = place(*point)
                    parts.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="2.5" fill="{COLOURS[topology]}"/>')
    legend_left = total_width - 3 * 150
    for index, topology in enumerate(TOPOLOGIES):
        x = legend_left + index * 150
        parts.append(f'<line x1="{x}" y1="40" x2="{x + 20}" y2="40" stroke="{COLOURS[topology]}" stroke-width="2"/>')
        parts.append(f'<text x="{x + 24}" y="44">{topology}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# report

def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if changed else "")


def document(gates, points, found, table, equal, target_delays, targets, run):
    target_note = "the extracted netlist" if targets.get(8) == EXTRACTED else \
        "its schematic, because no extracted netlist was built"
    lines = [
        "Keeper sweep study",
        "==================",
        "",
        "The study sweeps the late keeper of each topology on schematics and reads",
        "every sweep at the reference delay of the footer-feedback gate of the same",
        "fan-in and corner, which is the iso-delay test of \"A high-speed,",
        "leakage-tolerant domino circuit with footer feedback\" (section Simulation",
        "results). The swept keeper is MK of the footer-feedback and HS gates and MK2",
        "of the conditional-keeper gate, whose MK1 stays at 0.15/0.13 um. The OR8",
        "gates are the cell schematics. The OR16 peers are the study schematics",
        "``study/epidom_or16_ck.spice`` (MFT two fingers of 0.41/0.13 um) and",
        "``study/epidom_or16_hs.spice`` (MFT 0.58/0.13 um), whose footers bring the",
        "reference delay at tt with the OR8 peers' keeper (0.31/0.13 um) within 1% of",
        "``cells/epidom_or16_fb_1.spice``. Their inputs stay at 0.74/0.13 um.",
        "",
        *textwrap.wrap(f"{run}.", 78, break_long_words=False, break_on_hyphens=False),
        "``make study`` is not part of ``.ci/run``, because its core-seconds would",
        "take the 2-core estimate of the CI run past its 48 minutes.",
        "",
        "Method",
        "------",
        "",
        "The reference delay is CLK to X rise with A0 high at 96.6 ps and 23.4 fF",
        "(``epidom/sweep.py``). Every candidate keeper is first run through the",
        "late-input rule R2 at ss, and only keepers whose A0-to-X delay stays within",
        f"{sweep.RATIO_LIMIT:g} times that with the 0.15/0.13 um keeper are swept.",
        "",
        "UNG is found by the search of the noise benches (``epidom/noise.py``) at",
        "1 fF, the worse load. The 1 ns and 10 ns pulses start at the first position",
        "only, as in the reduced set of the mismatch bench, because every position gives",
        "the same UNG there on the footer-feedback OR8 and a later pulse only finds a",
        "late keeper already on. The 300 ps pulse is searched at all five positions and the",
        "lowest is taken, because on the footer-feedback OR8 at tt a later position",
        "gives the lowest (0.579 V at 100 ps against 0.588 V at the first position).",
        "The 30 ps pulse reaches unity gain nowhere, so its column is the highest X",
        "peak under a full-supply 30 ps pulse over every position and both loads, as a",
        "share of VDD. The hot corner is the typical models at 125 C and 1.2 V.",
        "",
        "Each sweep is read as a curve of its figure against its delay. Where the",
        "target delay lies between two keeper sizes the figure and the keeper width are",
        "interpolated linearly, and where several segments cross the target the",
        "strongest keeper is taken, as rule R2 takes the strongest keeper that passes.",
        "A sweep that does not reach the target is never extrapolated. Its nearest point",
        "is given with its own delay (``nearest``), and every ratio that rests on such",
        "a point is marked with an asterisk. A ratio is the footer-feedback UNG over",
        "the peer's, and at 30 ps the peer's X peak over the footer-feedback gate's, so",
        "that above 1 favours footer feedback in every column.",
        "",
        *textwrap.wrap(f"The OR8 target is the footer-feedback OR8 on {target_note}, and the OR16 target is "
                       "``cells/epidom_or16_fb_1.spice``.", 78, break_long_words=False, break_on_hyphens=False),
        "",
        *target_rows(target_delays, targets),
        "",
        "Iso-delay figures",
        "-----------------",
        "",
        *iso_rows(gates, found, table),
        "",
        "Footer feedback at the peer's delay",
        "-----------------------------------",
        "",
        "A late keeper barely moves the reference delay, so a peer's sweep covers a few",
        "picoseconds and can miss the target. The footer-feedback sweep covers a wide",
        "range of delay, and read at the delay of each peer's reading above it gives",
        "the comparison at one delay on both sides. The ratios are formed as above.",
        "",
        *equal_rows(gates, found, equal),
        "",
        "Sweeps",
        "------",
        "",
        "Each row is one keeper size. R2 is the late-input delay at ss over that with",
        "the 0.15/0.13 um keeper, and a keeper above the bound is not swept. Each",
        "corner gives the reference delay, then the 30 ps X peak and the UNG at 300 ps,",
        "1 ns and 10 ns.",
        "",
        *sweep_rows(gates, points),
        "",
        "The plots of each figure against the delay are written to",
        "``build/study/ung_30ps.svg``, ``ung_300ps.svg``, ``ung_1ns.svg`` and",
        "``ung_10ns.svg``, one panel per fan-in and corner, with the target delay as a",
        "dashed line.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epidom.study")
    parser.add_argument("--target", help="netlist of the footer-feedback OR8 whose delay is the OR8 target "
                                         f"(default {EXTRACTED.relative_to(ROOT)} if it exists, else the schematic)")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--doc", default="doc/study.rst")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    def log(line):
        print(f"# {line}", file=sys.stderr, flush=True)

    # the commit is taken before the runs, so that editing files while they run does not change it
    made_at = revision()
    began = time.monotonic()
    try:
        target = Path(arguments.target) if arguments.target else (EXTRACTED if EXTRACTED.is_file() else None)
        if target is not None and not target.is_file():
            raise StudyError(f"missing target netlist {target}")
        out = Path(arguments.out)
        points, kept, target_delays, targets = study(GATES, target, out, arguments.workers, log)
        found = estimates(kept, target_delays)
        table = ratios(found, GATES)
        equal = at_peer_delay(kept, found, GATES)
        for width in noise.WIDTHS:
            (out / f"ung_{width_label(width).replace(' ', '')}.svg").write_text(svg_plot(width, GATES, kept, target_delays))
    except (StudyError, sweep.SweepError, noise.BenchError, spice.SpiceError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    wall = time.monotonic() - began
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cores = sum(item.ru_utime + item.ru_stime for item in usage)
    command = " ".join(["python3 -m epidom.study", *(argv if argv is not None else sys.argv[1:])])
    run = (f"The tables below were written by ``{command}`` (``make study``) at {made_at}, "
           f"in {wall:.0f} s of wall time and {cores:.0f} core-seconds on {arguments.workers} workers")
    text = document(GATES, points, found, table, equal, target_delays, targets, run)
    Path(arguments.doc).write_text(text)
    (out / "study.rst").write_text(text)
    print("\n".join(iso_rows(GATES, found, table)))
    print(f"{run}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
