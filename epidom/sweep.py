import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from epidom import characterise, measure, spice

ROOT = Path(__file__).resolve().parent.parent

# the late keeper of each OR8, the one that rule R2 sizes
KEEPERS = {"epidom_or8_fb_1": "MK", "epidom_or8_ck_1": "MK2", "epidom_or8_hs_1": "MK"}
BASELINE = "epidom_or8_fb_1"

SLEW = 96.6e-12
LOAD = 23.4e-15
LATE = 200e-12
RATIO_LIMIT = 1.25
MATCH_LIMIT = 0.05
FINGER_LIMIT = 0.74
SMALLEST = (0.15, 0.13, 1)

PHASE = 1e-9
LATE_PHASE = 2e-9
SETTLED_SHARE = 0.1

NAMES = ("v(x)", "v(clk)", "v(a0)")
DEVICE = re.compile(r"^(X\S+)(\s.*\ssg13_lv_[np]mos)(\s.*)$", re.IGNORECASE)
# diffusion of a single finger as the schematics write it: 0.34 um beside the gate
DIFFUSION = 0.34


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True, order=True)
class Size:
    width: float
    length: float
    fingers: int = 1

    @property
    def strength(self):
        return self.fingers * self.width / self.length

    @property
    def label(self):
        text = f"{self.width:.2f}/{self.length:.2f}"
        return text if self.fingers == 1 else f"{self.fingers}x{text}"


@dataclass(frozen=True)
class Point:
    size: Size
    reference: float
    late: float | None


def parse_size(text):
    """W/L in um, optionally with a finger count (2x0.74/0.13); W alone means L = 0.13."""
    match = re.fullmatch(r"(?:(\d+)x)?(\d*\.?\d+)(?:/(\d*\.?\d+))?", text.strip())
    if not match:
        raise SweepError(f"size {text!r} is not W/L, W or NxW/L in um")
    fingers = int(match.group(1) or 1)
    size = Size(float(match.group(2)), float(match.group(3) or 0.13), fingers)
    check_size(size)
    return size


def check_size(size):
    if not (isinstance(size.fingers, int) and size.fingers >= 1):
        raise SweepError(f"{size.label}: the finger count must be a whole number of at least 1")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (size.width, size.length)):
        raise SweepError(f"{size!r} is not a finite size")
    if not 0.13 <= size.length <= 10 or not 0.15 <= size.width <= FINGER_LIMIT:
        raise SweepError(f"{size.label}: each finger must be 0.15 to {FINGER_LIMIT} um wide and 0.13 to 10 um long")


# netlists

def device_line(line, width, length):
    match = DEVICE.match(line)
    words = match.group(3).split()
    values = {
        "w": f"{width:.2f}u",
        "l": f"{length:.2f}u",
        "ad": f"{width * DIFFUSION:.4f}".rstrip("0").rstrip(".") + "p",
        "pd": f"{2 * width + 2 * DIFFUSION:.2f}u",
    }
    values["as"], values["ps"] = values["ad"], values["pd"]
    seen = set()
    for index, word in enumerate(words):
        key = word.split("=", 1)[0].lower()
        if key in values:
            words[index] = f"{key}={values[key]}"
            seen.add(key)
    missing = sorted(set(values) - seen)
    if missing:
        raise SweepError(f"{match.group(1)} sets no {', '.join(missing)}")
    return f"{match.group(1)}{match.group(2)} {' '.join(words)}"


def resize(text, device, size):
    """The netlist with device set to size, its extra fingers as copies named DEVICE_F2 and on."""
    check_size(size)
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [f"X{device}"]]
    if len(found) != 1:
        raise SweepError(f"the netlist holds {len(found)} devices named X{device}, expected one")
    index = found[0]
    if not DEVICE.match(lines[index]):
        raise SweepError(f"X{device} is not an sg13_lv device line")
    if any(line.split()[:1] and line.split()[0].startswith(f"X{device}_F") for line in lines):
        raise SweepError(f"the netlist already holds extra fingers of X{device}")

    line = device_line(lines[index], size.width, size.length)
    name, rest = line.split(None, 1)
    copies = [line] + [f"{name}_F{finger} {rest}" for finger in range(2, size.fingers + 1)]
    return "\n".join(lines[:index] + copies + lines[index + 1:]) + "\n"


def variant(source, name, changes, folder):
    """A copy of the netlist in the run folder with each (device, size) applied."""
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {source}: {error.strerror}") from error
    for device, size in changes:
        text = resize(text, device, size)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text)
    pins = characterise.netlist_pins(path, name)
    return characterise.Cell(name, pins, path.resolve(), 0.0)


# deck

def timeline(cell, vdd):
    """An idle cycle, the late-input cycle, then CLK rising twice with A0 held high; the second rise is the reference."""
    pins = [pin.lower() for pin in cell.pins]
    line = characterise.Timeline(["clk"] + pins, vdd)
    ramp = characterise.ramp_of(SLEW)

    line.edge("idle", ["clk"], True, ramp, PHASE, "low")
    line.edge("idle_precharge", ["clk"], False, ramp, PHASE, "low")

    clock_start = line.now
    line.ramp("clk", clock_start, ramp, True)
    line.ramp("a0", clock_start + LATE, ramp, True)
    line.now = clock_start + ramp + LATE_PHASE
    line.window("late", clock_start, line.now, "high")

    line.edge("precharge_one", ["clk"], False, ramp, PHASE, "low")
    line.edge("evaluate_one", ["clk"], True, ramp, PHASE, "high")
    line.edge("precharge_again", ["clk"], False, ramp, PHASE, "low")
    line.edge("reference", ["clk"], True, ramp, PHASE, "high")
    line.edge("precharge_last", ["clk"], False, ramp, PHASE, "low")
    return line


def deck(cell, corner):
    setting = spice.corner_setting(corner)
    label = corner if isinstance(corner, str) else f"{setting.models} at {setting.temperature:g} C"
    line = timeline(cell, setting.vdd)
    sources = ["clk"] + [pin.lower() for pin in cell.pins]
    lines = [characterise.header(f"{cell.name} late input and reference delay at {label}", cell, corner)]
    lines += [line.pwl(source) for source in sources]
    lines.append(characterise.instance(cell))
    lines.append(f"cload x 0 {LOAD:.6e}")
    lines.append(characterise.control(list(NAMES), [([], line.stop + characterise.QUIET, characterise.WAVES)]))
    return "\n".join(lines), line


def measure_run(waves, line, vdd):
    """The reference CLK-to-X delay and the late A0-to-X delay; the late one is None where X never reaches 90%."""
    windows = {label: (start, stop) for label, start, stop, _ in line.windows}
    x = waves["v(x)"]
    for label, start, stop, expect in line.windows:
        if expect == "low" and x.at(stop) > SETTLED_SHARE * vdd:
            raise SweepError(f"X is at {x.at(stop):.3f} V at the end of {label}, not low")
        if label != "late" and expect == "high" and x.at(stop) < (1 - SETTLED_SHARE) * vdd:
            raise SweepError(f"X is at {x.at(stop):.3f} V at the end of {label}, not high")

    reference = measure.delay(waves["v(clk)"], x, vdd, True, True, *windows["reference"])
    start, stop = windows["late"]
    late = None
    if measure.extreme(x, start, stop, highest=True) >= (1 - SETTLED_SHARE) * vdd:
        late = measure.delay(waves["v(a0)"], x, vdd, True, True, start, stop)
    return reference, late


def run_point(cell, corner, folder):
    text, line = deck(cell, corner)
    spice.run(text, folder)
    waves = measure.read_columns(Path(folder) / characterise.WAVES, NAMES)
    return measure_run(waves, line, spice.corner_setting(corner).vdd)


# pick

def delay_value(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SweepError(f"{what} is {value!r}, not a positive delay")
    return value


def ratio(late, smallest):
    """Late-input delay over that with the smallest keeper; None where the gate does not evaluate."""
    smallest = delay_value(smallest, "the late-input delay with the smallest keeper")
    if late is None:
        return None
    return delay_value(late, "a late-input delay") / smallest


def pick(lates, smallest, limit=RATIO_LIMIT):
    """The strongest keeper whose late input evaluates within limit times the smallest keeper's delay."""
    if not lates:
        raise SweepError("no keeper size to pick from")
    inside = []
    for size, late in lates.items():
        if not isinstance(size, Size):
            raise SweepError(f"{size!r} is not a keeper size")
        check_size(size)
        value = ratio(late, smallest)
        if value is not None and value <= limit:
            inside.append(size)
    if not inside:
        raise SweepError(f"no keeper evaluates a late input within {limit:g} times the smallest keeper's delay")
    return max(inside, key=strength_order)


def strength_order(size):
    return size.strength, size.width, size.fingers


def mismatch(delay, baseline):
    return (delay_value(delay, "the reference delay") - delay_value(baseline, "the baseline delay")) / baseline


def matched(delay, baseline, limit=MATCH_LIMIT):
    return abs(mismatch(delay, baseline)) <= limit


# runs

def run_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run_point, *job) for key, job in jobs.items()}
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (SweepError, measure.MeasureError, spice.SpiceError, characterise.CharacteriseError) as error:
                for other in futures.values():
                    other.cancel()
                raise SweepError(f"{key}: {error}") from error
    return results


def sweep(name, netlist, keeper, sizes, changes, work, workers, baseline=None):
    """Every size of the keeper at tt and ss, the smallest keeper always among them, and the baseline cell at tt."""
    sizes = sorted(set(sizes) | {Size(*SMALLEST)}, key=strength_order)
    jobs = {}
    for size in sizes:
        label = size.label.replace("/", "_")
        folder = Path(work) / name / label
        cell = variant(netlist, name, list(changes) + [(keeper, size)], folder)
        for corner in ("tt", "ss"):
            jobs[size, corner] = (cell, corner, folder / corner)
    if baseline is not None:
        base_name, base_netlist = baseline
        folder = Path(work) / base_name / "as_drawn"
        jobs["baseline", "tt"] = (variant(base_netlist, base_name, [], folder), "tt", folder / "tt")
    results = run_all(jobs, workers)
    points = {corner: {size: Point(size, *results[size, corner]) for size in sizes} for corner in ("tt", "ss")}
    return points, results.get(("baseline", "tt"), (None, None))[0]


def drawn(netlists, work, workers):
    """Reference delay at tt and late-input delay at ss of each OR8 as extracted, with no device changed."""
    jobs = {}
    for name in KEEPERS:
        folder = Path(work) / "drawn" / name
        cell = variant(Path(netlists) / f"{name}.spice", name, [], folder)
        for corner in ("tt", "ss"):
            jobs[name, corner] = (cell, corner, folder / corner)
    results = run_all(jobs, workers)
    return {name: (results[name, "tt"][0], results[name, "ss"][1]) for name in KEEPERS}


def drawn_table(delays):
    """One row per cell; the peers' reference delays against the footer-feedback gate's."""
    if BASELINE not in delays:
        raise SweepError(f"no delays of {BASELINE}")
    baseline = delays[BASELINE][0]
    rows = ["cell               ref tt ps  vs fb %   late ss ps"]
    outside = []
    for name, (reference, late) in delays.items():
        share = mismatch(reference, baseline)
        shown = f"{late * 1e12:10.1f}" if late is not None else "   no eval"
        rows.append(f"{name:<18} {reference * 1e12:9.1f}  {100 * share:+7.1f}  {shown}")
        if not matched(reference, baseline):
            outside.append(name)
    return "\n".join(rows), outside


def table(points, baseline, chosen):
    smallest = points["ss"][Size(*SMALLEST)].late
    rows = ["keeper       ref tt ps  vs fb %   late tt ps  late ss ps  R2 ss"]
    for size, point in points["tt"].items():
        late_ss = points["ss"][size].late
        share = f"{100 * mismatch(point.reference, baseline):+8.1f}" if baseline else "       -"
        shown = f"{late_ss * 1e12:10.1f}" if late_ss is not None else "    no eval"
        value = ratio(late_ss, smallest)
        r2 = f"{value:6.3f}" if value is not None else "     -"
        tt_late = f"{point.late * 1e12:10.1f}" if point.late is not None else "   no eval"
        mark = " chosen" if size == chosen else ""
        rows.append(f"{size.label:<12} {point.reference * 1e12:9.1f}  {share}  {tt_late}  {shown}  {r2}{mark}")
    if baseline:
        rows.append(f"epidom_or8_fb_1 as drawn, ref tt {baseline * 1e12:.1f} ps")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epidom.sweep")
    parser.add_argument("--cell", choices=sorted(KEEPERS))
    parser.add_argument("--drawn", metavar="FOLDER",
                        help="measure the extracted netlists FOLDER/CELL.spice of the three OR8 as drawn instead")
    parser.add_argument("--netlist", help="schematic to sweep (default cells/CELL.spice)")
    parser.add_argument("--keeper", help="device to sweep (default the cell's late keeper)")
    parser.add_argument("--sizes", nargs="+", default=["0.15", "0.30", "0.45", "0.60", "0.74"],
                        help="keeper sizes as W/L, W or NxW/L in um")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE=W/L",
                        help="another device's size for every point")
    parser.add_argument("--baseline", default=str(ROOT / "cells" / f"{BASELINE}.spice"),
                        help=f"{BASELINE} netlist whose reference delay the table compares with")
    parser.add_argument("--work", default="build/sweep")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    if (arguments.cell is None) == (arguments.drawn is None):
        parser.error("give exactly one of --cell and --drawn")

    began = time.monotonic()
    if arguments.drawn is not None:
        return main_drawn(arguments, began)
    try:
        keeper = arguments.keeper or KEEPERS[arguments.cell]
        sizes = [parse_size(text) for text in arguments.sizes]
        changes = []
        for text in arguments.set:
            device, _, size = text.partition("=")
            if not device or not size:
                raise SweepError(f"--set {text!r} is not DEVICE=W/L")
            changes.append((device, parse_size(size)))
        netlist = arguments.netlist or ROOT / "cells" / f"{arguments.cell}.spice"
        points, baseline = sweep(arguments.cell, netlist, keeper, sizes, changes, arguments.work,
                                 arguments.workers, (BASELINE, arguments.baseline))
        smallest = points["ss"][Size(*SMALLEST)].late
        lates = {size: point.late for size, point in points["ss"].items() if size in sizes}
        chosen = pick(lates, smallest)
    except (SweepError, characterise.CharacteriseError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    settings = ", ".join(f"{device} {size.label}" for device, size in changes)
    print(f"{arguments.cell}, {keeper} swept" + (f", {settings}" if settings else ""))
    print(f"reference: CLK to X rise with A0 high at tt, late: A0 rising {LATE * 1e12:.0f} ps after CLK,"
          f" {SLEW * 1e12:.1f} ps edges, {LOAD * 1e15:.1f} fF")
    print(table(points, baseline, chosen))
    print(f"strongest keeper within {RATIO_LIMIT} of the smallest at ss: {keeper} {chosen.label}")
    print(f"{2 * len(points['tt']) + 1} ngspice runs on {arguments.workers} workers in {time.monotonic() - began:.0f} s")

    delay = points["tt"][chosen].reference
    if not matched(delay, baseline):
        print(f"sweep: with {keeper} {chosen.label} the reference delay is {delay * 1e12:.1f} ps,"
              f" {100 * mismatch(delay, baseline):+.1f}% against {BASELINE}, outside {100 * MATCH_LIMIT:g}%",
              file=sys.stderr)
        return 1
    return 0


def main_drawn(arguments, began):
    try:
        delays = drawn(arguments.drawn, arguments.work, arguments.workers)
        text, outside = drawn_table(delays)
    except (SweepError, characterise.CharacteriseError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"as drawn in {arguments.drawn}: CLK to X rise with A0 high at tt, A0 rising {LATE * 1e12:.0f} ps"
          f" after CLK at ss, {SLEW * 1e12:.1f} ps edges, {LOAD * 1e15:.1f} fF")
    print(text)
    print(f"{2 * len(delays)} ngspice runs on {arguments.workers} workers in {time.monotonic() - began:.0f} s")
    if outside:
        print(f"sweep: {', '.join(outside)} outside {100 * MATCH_LIMIT:g}% of {BASELINE}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
