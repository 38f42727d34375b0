import argparse
import datetime
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

from epidom import block_cells, block_sim
from epidom.block_sim import BlockSimError

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = block_sim.DESIGNS
CORNERS = tuple(block_sim.CORNERS)

SLACK_SECTIONS = ("domino data setup", "domino data hold", "domino capture setup", "domino capture hold")
PATH_SECTIONS = ("domino capture worst path", "design setup", "design hold")
WIDTH_SECTION = "domino clock pulse width"
RESULT_SECTION = "result setup"
DOMINO_SECTIONS = SLACK_SECTIONS + ("domino capture worst path", WIDTH_SECTION)
SECTIONS = (("design",) + SLACK_SECTIONS + ("domino capture worst path", RESULT_SECTION, "design setup", "design hold")
            + (WIDTH_SECTION, "area", "power", "end"))
SETUP_SECTIONS = ("domino data setup", "domino capture setup", RESULT_SECTION)
HOLD_SECTIONS = ("domino data hold", "domino capture hold")

DESIGN_KEYS = {"name": str, "corner": str, "libraries": str, "domino_cells": int, "data_pins": int,
               "clock_pins": int, "result_flops": int, "unannotated_nets": int, "setup_warnings": int}
PATH_KEYS = ("startpoint", "endpoint", "slack", "launch_edge", "arrival", "delay")
AREA_KEYS = {"cells": int, "fill_cells": int, "area": float}
POWER_KEYS = {"vcd": str, "annotated_pins": int, "unannotated_pins": int,
              "internal": float, "switching": float, "leakage": float, "total": float}

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INTEGER = re.compile(r"\d+")

# rounding of the six-digit figures in the log
TOLERANCE = 2e-6
# largest difference between the Liberty and the odb cell area, in um2
AREA_TOLERANCE = 0.01


class TimingError(Exception):
    pass


# log sections

def number(text, where):
    if not NUMBER.fullmatch(text):
        raise TimingError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise TimingError(f"{where}: {text!r} is not finite")
    return value


def negative(value):
    # a slack printed as -0.000000 was below zero before rounding
    return value < 0 or math.copysign(1.0, value) < 0


def integer(text, where):
    if not INTEGER.fullmatch(text):
        raise TimingError(f"{where}: {text!r} is not a count")
    return int(text)


def split_sections(text, source):
    sections = {}
    order = []
    current = None
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("== "):
            current = line[3:].strip()
            if current not in SECTIONS:
                raise TimingError(f"{source}, line {count}: unknown section {current!r}")
            if current in sections:
                raise TimingError(f"{source}, line {count}: section {current!r} appears twice")
            sections[current] = []
            order.append(current)
        elif current == "end":
            if line.strip():
                raise TimingError(f"{source}, line {count}: text after the end of the sections")
        elif current is not None and line.strip():
            sections[current].append((count, line.strip()))
    if not order:
        raise TimingError(f"{source}: no sections; sta stopped before printing them")
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise TimingError(f"{source}: missing section {', '.join(repr(name) for name in missing)}")
    if tuple(order) != SECTIONS:
        raise TimingError(f"{source}: sections out of order: {', '.join(order)}")
    return sections


def pairs(lines, keys, source, section):
    values = {}
    for count, line in lines:
        where = f"{source}, line {count}"
        key, _, rest = line.partition(" ")
        if key not in keys:
            raise TimingError(f"{where}: unknown entry {key!r} in section {section!r}")
        if key in values:
            raise TimingError(f"{where}: {key} is given twice in section {section!r}")
        if not rest:
            raise TimingError(f"{where}: {key} has no value")
        kind = keys[key]
        values[key] = number(rest, where) if kind is float else integer(rest, where) if kind is int else rest
    missing = [key for key in keys if key not in values]
    if missing:
        raise TimingError(f"{source}: section {section!r} lacks {', '.join(missing)}")
    return values


def slack_rows(lines, source):
    rows = []
    for count, line in lines:
        where = f"{source}, line {count}"
        fields = line.split()
        if len(fields) != 2:
            raise TimingError(f"{where}: expected an endpoint and a slack, found {line!r}")
        rows.append((fields[0], number(fields[1], where)))
    return rows


def width_rows(lines, source):
    rows = []
    for count, line in lines:
        where = f"{source}, line {count}"
        fields = line.split()
        if len(fields) != 5 or fields[1] not in ("high", "low"):
            raise TimingError(f"{where}: expected pin, high or low, required, actual and slack, found {line!r}")
        required, actual, slack = (number(field, where) for field in fields[2:])
        rows.append((f"{fields[0]} {fields[1]}", slack, required, actual))
    return rows


def launched(found, where):
    if abs(found["arrival"] - found["launch_edge"] - found["delay"]) > TOLERANCE:
        raise TimingError(f"{where}: delay {found['delay']} is not the arrival less the launch edge")
    return found


def result_rows(lines, source):
    rows = []
    for count, line in lines:
        where = f"{source}, line {count}"
        fields = line.split()
        if len(fields) != 8 or fields[5] not in ("rise", "fall"):
            raise TimingError(f"{where}: expected endpoint, slack, startpoint, launch time, clock, rise or fall, "
                              f"arrival and delay, found {line!r}")
        found = launched({
            "startpoint": fields[2],
            "endpoint": fields[0],
            "slack": number(fields[1], where),
            "launch_edge": number(fields[3], where),
            "clock": fields[4],
            "edge": fields[5],
            "arrival": number(fields[6], where),
            "delay": number(fields[7], where),
        }, where)
        rows.append((found["endpoint"], found["slack"], found))
    return rows


def path(lines, source, section):
    if not lines:
        return None
    keys = {key: str for key in PATH_KEYS}
    values = pairs(lines, keys, source, section)
    where = f"{source}, section {section!r}"
    edge = values["launch_edge"].split()
    if len(edge) != 3 or edge[2] not in ("rise", "fall"):
        raise TimingError(f"{where}: launch_edge {values['launch_edge']!r} is not a time, a clock and rise or fall")
    found = {
        "startpoint": values["startpoint"],
        "endpoint": values["endpoint"],
        "slack": number(values["slack"], where),
        "launch_edge": number(edge[0], where),
        "clock": edge[1],
        "edge": edge[2],
        "arrival": number(values["arrival"], where),
        "delay": number(values["delay"], where),
    }
    return launched(found, where)


def parse(text, source="log"):
    sections = split_sections(text, source)
    parsed = {"design": pairs(sections["design"], DESIGN_KEYS, source, "design")}
    for name in SLACK_SECTIONS:
        parsed[name] = slack_rows(sections[name], source)
    for name in PATH_SECTIONS:
        parsed[name] = path(sections[name], source, name)
    parsed[RESULT_SECTION] = result_rows(sections[RESULT_SECTION], source)
    parsed[WIDTH_SECTION] = width_rows(sections[WIDTH_SECTION], source)
    parsed["area"] = pairs(sections["area"], AREA_KEYS, source, "area")
    parsed["power"] = pairs(sections["power"], POWER_KEYS, source, "power")
    for name in ("design setup", "design hold"):
        if parsed[name] is None:
            raise TimingError(f"{source}: section {name!r} is empty")
    if not parsed[RESULT_SECTION]:
        raise TimingError(f"{source}: section {RESULT_SECTION!r} is empty, so no setup path reaches a result flop")
    return parsed


# figures and checks

def worst(rows):
    least = None
    for row in rows:
        if least is None or row[1] < least[1]:
            least = row
    return least


def check(parsed, domino_cells, design, corner):
    problems = []
    summary = {"checks": {}}
    found = parsed["design"]
    if found["name"] != design or found["corner"] != corner:
        problems.append(f"the log is of {found['name']} at {found['corner']}, not {design} at {corner}")
    if found["domino_cells"] != domino_cells:
        problems.append(f"sta linked {found['domino_cells']} epidom cells, the netlist holds {domino_cells}")
    if found["unannotated_nets"]:
        problems.append(f"{found['unannotated_nets']} nets have no parasitics from the SPEF")
    if found["setup_warnings"]:
        problems.append(f"check_setup gave {found['setup_warnings']} warnings, see the log")
    if found["clock_pins"] != found["domino_cells"]:
        problems.append(f"{found['clock_pins']} domino CLK pins on {found['domino_cells']} epidom cells")
    for name in ("domino data setup", "domino data hold"):
        if len(parsed[name]) != found["data_pins"]:
            problems.append(f"{name}: {len(parsed[name])} checks on {found['data_pins']} data pins")
    if len(parsed[RESULT_SECTION]) != found["result_flops"]:
        problems.append(f"{RESULT_SECTION}: {len(parsed[RESULT_SECTION])} paths into {found['result_flops']} result flops")
    if len(parsed[WIDTH_SECTION]) != 2 * found["clock_pins"]:
        problems.append(f"{WIDTH_SECTION}: {len(parsed[WIDTH_SECTION])} checks on {found['clock_pins']} CLK pins, "
                        "two expected on each")

    for name in SLACK_SECTIONS + (RESULT_SECTION, WIDTH_SECTION):
        rows = parsed[name]
        least = worst(rows)
        summary["checks"][name] = None if least is None else {"slack": least[1], "at": least[0], "count": len(rows)}
        for row in rows:
            if negative(row[1]):
                problems.append(f"{name}: slack {row[1]:.6f} ns at {row[0]}")
    for name in PATH_SECTIONS:
        found = parsed[name]
        if found is not None and negative(found["slack"]):
            problems.append(f"{name}: slack {found['slack']:.6f} ns from {found['startpoint']} to {found['endpoint']}")
    for name in ("design setup", "design hold"):
        found = parsed[name]
        summary["checks"][name] = {"slack": found["slack"], "at": found["endpoint"], "count": None}

    empty = [name for name in DOMINO_SECTIONS if not parsed[name]]
    if domino_cells and empty:
        problems.append(f"{', '.join(empty)}: empty although the design holds {domino_cells} epidom cells")
    if not domino_cells and len(empty) != len(DOMINO_SECTIONS):
        problems.append("domino sections have entries although the design holds no epidom cells")

    # the worst paths must agree with the rows they were picked from
    capture = parsed["domino capture worst path"]
    least = worst(parsed["domino capture setup"])
    if (capture is None) != (least is None) or (
            capture is not None and (abs(capture["slack"] - least[1]) > TOLERANCE or capture["endpoint"] != least[0])):
        problems.append("the domino capture worst path is not the least slack of the domino capture setup rows")
    for name, group in (("design setup", SETUP_SECTIONS), ("design hold", HOLD_SECTIONS)):
        rows = [row for section in group for row in parsed[section]]
        least = worst(rows)
        if least is not None and parsed[name]["slack"] > least[1] + TOLERANCE:
            problems.append(f"{name} slack {parsed[name]['slack']:.6f} ns exceeds {least[1]:.6f} ns at {least[0]}")

    area = parsed["area"]
    if area["cells"] <= 0 or area["area"] <= 0:
        problems.append(f"cell area {area['area']} um2 over {area['cells']} cells")

    power = parsed["power"]
    if power["annotated_pins"] == 0:
        problems.append(f"no pin activity annotated from {power['vcd']}")
    if power["unannotated_pins"]:
        problems.append(f"{power['unannotated_pins']} pins have no activity from {power['vcd']}")
    parts = power["internal"] + power["switching"] + power["leakage"]
    if power["total"] <= 0 or not math.isclose(parts, power["total"], rel_tol=1e-4):
        problems.append(f"total power {power['total']:.6e} W is not the sum of its parts {parts:.6e} W")

    setup = parsed["design setup"]
    result = worst(parsed[RESULT_SECTION])[2]
    summary.update({
        "domino_cells": domino_cells,
        "worst_path": setup,
        "worst_path_delay": setup["delay"],
        "result_path": result,
        "result_path_delay": result["delay"],
        "worst_setup_slack": setup["slack"],
        "worst_hold_slack": parsed["design hold"]["slack"],
        "domino_capture_path": capture,
        "area": {"cells": area["cells"], "fill_cells": area["fill_cells"], "liberty": area["area"]},
        "power": {key: power[key] for key in ("vcd", "annotated_pins", "unannotated_pins",
                                              "internal", "switching", "leakage", "total")},
    })
    return summary, problems


def evaluate(text, domino_cells, design, corner, source="log"):
    return check(parse(text, source), domino_cells, design, corner)


# runs

def netlist_domino_cells(netlist):
    try:
        counts = block_cells.instance_counts(netlist)
    except block_cells.BlockError as error:
        raise TimingError(str(error)) from None
    return sum(count for master, count in counts.items() if master.startswith("epidom_"))


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise TimingError(f"{name} is not installed or not on PATH")
    return found


ODB_AREA = """\
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set area 0.0
set counts [dict create]
set sizes [dict create]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![$master isFiller]} {
    set size [expr {double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
    set area [expr {$area + $size}]
    dict incr counts [$master getName]
    dict set sizes [$master getName] $size
  }
}
dict for {name count} $counts {
  puts [format "odb_master %s %d %.4f" $name $count [dict get $sizes $name]]
}
puts [format "odb_area %.4f" $area]
"""
ODB_MASTER = re.compile(r"^odb_master (\S+) (\d+) (\S+)$", re.MULTILINE)
LIBERTY_AREA = r'^\s*cell\s*\(\s*"?{name}"?\s*\)\s*\{{[^{{}}]*?^\s*area\s*:\s*([^;\s]+)\s*;' 


def odb_area(openroad, odb, folder):
    script = folder / "odb_area.tcl"
    script.write_text(ODB_AREA)
    env = dict(os.environ, BLOCK_ODB=str(odb))
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", script.name], cwd=folder, env=env,
                         capture_output=True, text=True)
    (folder / "odb_area.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^odb_area (\S+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or found is None:
        raise TimingError(f"openroad could not sum the cell area of {odb}, see {folder / 'odb_area.log'}")
    where = f"{folder / 'odb_area.log'}"
    masters = {name: (int(count), number(size, where)) for name, count, size in ODB_MASTER.findall(run.stdout)}
    if not masters:
        raise TimingError(f"openroad listed no cell masters of {odb}, see {where}")
    return number(found.group(1), where), masters


def liberty_areas(names, libraries):
    """Each master's area from the first Liberty file that holds it."""
    texts = [Path(library).read_text() for library in libraries]
    areas = {}
    for name in names:
        for text in texts:
            found = re.search(LIBERTY_AREA.format(name=re.escape(name)), text, re.MULTILINE)
            if found:
                areas[name] = number(found.group(1), f"the Liberty area of {name}")
                break
        else:
            raise TimingError(f"no Liberty file of {', '.join(map(str, libraries))} gives an area for {name}")
    return areas


def area_problems(liberty_total, odb_total, masters, areas):
    """The kit's own Liberty areas may differ from its LEF and are listed; the project's must agree, and so must the totals."""
    problems, kit = [], []
    for name, (count, size) in sorted(masters.items()):
        if abs(areas[name] - size) > AREA_TOLERANCE / 10:
            if name.startswith("epidom_"):
                problems.append(f"{name}: Liberty area {areas[name]:.4f} um2 differs from its LEF's {size:.4f} um2")
            else:
                kit.append({"cell": name, "count": count, "liberty": areas[name], "lef": size})
    expected = sum(count * areas[name] for name, (count, _) in masters.items())
    if abs(expected - liberty_total) > AREA_TOLERANCE:
        problems.append(f"Liberty cell area {liberty_total:.4f} um2 differs from {expected:.4f} um2 over the odb's cells")
    if abs(sum(count * size for count, size in masters.values()) - odb_total) > AREA_TOLERANCE:
        problems.append(f"the odb's cell area {odb_total:.4f} um2 is not the sum over its masters")
    return problems, kit


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def run(design, corner, vcd, out, sta="sta", openroad="openroad", project=ROOT):
    results = project / "build" / design
    folder = out / f"timing_{corner}"
    record_path = out / f"timing_{corner}.json"
    record_path.unlink(missing_ok=True)

    sta_path = tool(sta)
    openroad_path = tool(openroad)
    vcd = Path(vcd).resolve()
    if not vcd.is_file():
        raise TimingError(f"no activity file {vcd}; the gate-level testbench writes it, or give --vcd")
    for view in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / view).is_file():
            raise TimingError(f"{results / view} is missing; run make block and make twin first")

    try:
        libraries = block_sim.liberty_files(project, corner)
    except BlockSimError as error:
        raise TimingError(str(error)) from None

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(project / "block" / "timing.tcl", folder / "timing.tcl")
    settings = {"BLOCK_PROJECT": str(project), "BLOCK_DESIGN": design, "BLOCK_CORNER": corner,
                "BLOCK_RESULTS": str(results), "BLOCK_VCD": str(vcd),
                "BLOCK_LIBRARIES": " ".join(str(library) for library in libraries)}
    command = [sta_path, "-no_init", "-no_splash", "-exit", "timing.tcl"]
    line = " ".join([f"cd {shlex.quote(str(folder))} &&"] + [f"{key}={shlex.quote(value)}" for key, value in settings.items()]
                    + [shlex.quote(part) for part in command])
    (folder / "command.sh").write_text(line + "\n")

    date = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    start = time.monotonic()
    log = folder / "timing.log"
    with open(log, "w") as stream:
        finished = subprocess.run(command, cwd=folder, env=dict(os.environ, **settings),
                                  stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if finished.returncode != 0:
        raise TimingError(f"sta exited with status {finished.returncode}, see {log}")

    domino_cells = netlist_domino_cells(results / "6_final.v")
    summary, problems = evaluate(log.read_text(), domino_cells, design, corner, str(log))
    area, masters = odb_area(openroad_path, results / "6_final.odb", folder)
    summary["area"]["odb"] = area
    found, kit = area_problems(summary["area"]["liberty"], area, masters, liberty_areas(masters, libraries))
    problems += found
    summary["area"]["kit_liberty_differs"] = kit

    record = {
        "design": design,
        "corner": corner,
        "date": date,
        "command": line,
        "seconds": round(seconds, 2),
        "activity": {"vcd": str(vcd), "bytes": vcd.stat().st_size,
                     "modified": datetime.datetime.fromtimestamp(vcd.stat().st_mtime, datetime.timezone.utc)
                     .isoformat(timespec="seconds")},
        **summary,
        "problems": problems,
        "passed": not problems,
    }
    record_path.write_text(json.dumps(record, indent=2) + "\n")
    table = text_table(record)
    (folder / "summary.txt").write_text(table + "\n")
    return record, table


# tables

def text_table(record):
    lines = [f"{record['design']} at {record['corner']}: {'passed' if record['passed'] else 'FAILED'}"]
    lines.append(f"{'check':28} {'count':>6} {'worst slack ns':>15}  at")
    for name, found in record["checks"].items():
        if found is None:
            lines.append(f"{name:28} {'':>6} {'none':>15}")
        else:
            count = "" if found["count"] is None else str(found["count"])
            lines.append(f"{name:28} {count:>6} {found['slack']:15.6f}  {found['at']}")
    setup = record["worst_path"]
    lines.append(f"{'worst path delay':28} {setup['delay']:.6f} ns from the {setup['clock']} {setup['edge']} edge at "
                 f"{setup['launch_edge']:.6f} ns, {setup['startpoint']} to {setup['endpoint']}")
    result = record["result_path"]
    lines.append(f"{'result path delay':28} {result['delay']:.6f} ns from the {result['clock']} {result['edge']} edge at "
                 f"{result['launch_edge']:.6f} ns, {result['startpoint']} to {result['endpoint']}")
    capture = record["domino_capture_path"]
    if capture is None:
        lines.append(f"{'domino capture arrival':28} none")
    else:
        lines.append(f"{'domino capture arrival':28} {capture['delay']:.6f} ns after the {capture['clock']} {capture['edge']} edge at "
                     f"{capture['launch_edge']:.6f} ns, {capture['startpoint']} to {capture['endpoint']}")
    area = record["area"]
    odb = f", odb {area['odb']:.4f}" if "odb" in area else ""
    lines.append(f"{'cell area':28} {area['liberty']:.4f} um2 over {area['cells']} cells{odb}")
    for entry in area.get("kit_liberty_differs", []):
        lines.append(f"{'':28} kit Liberty area of {entry['cell']} is {entry['liberty']:.4f} um2 against its LEF's "
                     f"{entry['lef']:.4f} um2 ({entry['count']} placed)")
    power = record["power"]
    lines.append(f"{'total power':28} {power['total'] * 1e3:.4f} mW (internal {power['internal'] * 1e3:.4f}, "
                 f"switching {power['switching'] * 1e3:.4f}, leakage {power['leakage'] * 1e3:.6f}) from {power['vcd']}")
    for problem in record["problems"]:
        lines.append(f"problem: {problem}")
    return "\n".join(lines)


def load(build, design, corner):
    path = Path(build) / design / f"timing_{corner}.json"
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}; run python -m epidom.block_timing first") from error
    except json.JSONDecodeError as error:
        raise TimingError(f"{path}: {error}") from error
    if record.get("design") != design or record.get("corner") != corner:
        raise TimingError(f"{path} is not of {design} at {corner}")
    if record.get("passed") is not True:
        raise TimingError(f"{path}: the run failed: {'; '.join(record.get('problems', ['no verdict']))}")
    try:
        figures = {
            "area": float(record["area"]["liberty"]),
            "delay": float(record["worst_path_delay"]),
            "endpoint": str(record["worst_path"]["endpoint"]),
            "result_delay": float(record["result_path_delay"]),
            "result_start": str(record["result_path"]["startpoint"]),
            "result_edge": f"{record['result_path']['clock']} {record['result_path']['edge']}",
            "result_end": str(record["result_path"]["endpoint"]),
            "setup": float(record["worst_setup_slack"]),
            "hold": float(record["worst_hold_slack"]),
            "power": float(record["power"]["total"]),
            "vcd": str(record["activity"]["vcd"]),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise TimingError(f"{path}: no figure {error}") from error
    return figures


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


def compare(build):
    figures = {(design, corner): load(build, design, corner) for design in DESIGNS for corner in CORNERS}
    for design in DESIGNS:
        areas = {figures[(design, corner)]["area"] for corner in CORNERS}
        if len(areas) != 1:
            raise TimingError(f"{design}: the cell area differs between corners: {sorted(areas)}")

    rows = [["Figure", *DESIGNS]]
    rows.append(["Cell area (µm²)", *(f"{figures[(design, 'tt')]['area']:.1f}" for design in DESIGNS)])
    for label, key, scale in (("Worst path delay", "delay", 1), ("Result path delay", "result_delay", 1),
                              ("Worst setup slack", "setup", 1), ("Worst hold slack", "hold", 1),
                              ("Total power", "power", 1e3)):
        unit = "mW" if key == "power" else "ns"
        for corner in CORNERS:
            rows.append([f"{label} at {corner} ({unit})",
                         *(f"{figures[(design, corner)][key] * scale:.3f}" for design in DESIGNS)])
    for corner in CORNERS:
        rows.append([f"Worst setup endpoint at {corner}",
                     *(f"``{figures[(design, corner)]['endpoint']}``" for design in DESIGNS)])
    for corner in CORNERS:
        rows.append([f"Result path start at {corner}",
                     *(f"``{figures[(design, corner)]['result_start']}`` on the {figures[(design, corner)]['result_edge']}"
                       for design in DESIGNS)])
        rows.append([f"Result path end at {corner}",
                     *(f"``{figures[(design, corner)]['result_end']}``" for design in DESIGNS)])

    activity = sorted({shown(figures[key]["vcd"]) for key in figures})
    note = ("The result path is the worst setup path into the flip-flops that drive the output ports, and its delay "
            "is counted from the clock edge that launches it. "
            "The power of both corners is computed from the switching activity in "
            + " and ".join(f"``{path}``" for path in activity) + ".")
    return rst_table(rows) + "\n\n" + note + "\n"


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compare"]:
        parser = argparse.ArgumentParser(prog="python -m epidom.block_timing compare",
                                         description="epidom_block against kit_block from the timing JSON files")
        parser.add_argument("--build", default=str(ROOT / "build"))
        parser.add_argument("--out", help="write the table here instead of to stdout")
        args = parser.parse_args(argv[1:])
        try:
            table = compare(args.build)
        except TimingError as error:
            print(f"block_timing: {error}", file=sys.stderr)
            return 1
        if args.out:
            Path(args.out).write_text(table)
        else:
            print(table, end="")
        return 0

    parser = argparse.ArgumentParser(prog="python -m epidom.block_timing",
                                     description="timing, area and power of a routed block with OpenSTA")
    parser.add_argument("--design", required=True, choices=DESIGNS)
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--vcd", help="activity of the gate-level run (default build/<design>/sim_tt/activity.vcd)")
    parser.add_argument("--out", help="folder of the run and its JSON (default build/<design>)")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    out = Path(args.out) if args.out else ROOT / "build" / args.design
    vcd = args.vcd or ROOT / "build" / args.design / "sim_tt" / "activity.vcd"
    try:
        record, table = run(args.design, args.corner, vcd, out, args.sta, args.openroad)
    except TimingError as error:
        print(f"block_timing: {error}", file=sys.stderr)
        return 1
    print(table)
    return 0 if record["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
