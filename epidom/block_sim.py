import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

DESIGNS = ("epidom_block", "kit_block")
KIT = "ihp-sg13g2"
FLOW_HOME = "/opt/orfs/flow"

# kit and epidom Liberty files of each corner
CORNERS = {
    "tt": ("sg13g2_stdcell_typ_1p20V_25C", "epidom_tt_1p20V_25C"),
    "ss": ("sg13g2_stdcell_slow_1p08V_125C", "epidom_ss_1p08V_125C"),
}

TESTBENCH = "block/testbench.v"
MODELS = "verilog"
CYCLES = 400
DIRECTED = 66
COMPILE_TIMEOUT = 300
RUN_TIMEOUT = 600

# files of a run folder
SDF = "{design}_{corner}.sdf"
ANNOTATED_SDF = "annotated.sdf"
NETLIST = "netlist.v"
KIT_CELLS = "kit_cells.v"
PROGRAM = "sim.vvp"
STA_SCRIPT = "sdf.tcl"
STA_LOG = "sta.log"
COMPILE_LOG = "compile.log"
RUN_LOG = "run.log"

RESULT = re.compile(r"^RESULT (?:PASS (\d+) cycles|FAIL (\d+) mismatches)\s*$")
STA_PROBLEM = re.compile(r"\b(error|warning)\b", re.IGNORECASE)
SDF_MESSAGE = re.compile(r"^SDF (ERROR|WARNING): ")
SDF_LOADED = re.compile(r"^SDF INFO: Loading (.+) from ")

# Icarus reads the TIMINGCHECK entries but applies none of them, nor the
# $setuphold and $width checks of the models, so setup and hold rest on STA;
# any other SDF message (COND, an unmatched path or instance) fails the run
IGNORED_SDF = re.compile(r"^SDF WARNING: .*: TIMINGCHECK not supported\.$")

# a run prints these and nothing else
EXPECTED_LINE = re.compile(
    r"^(SDF INFO: |RESULT |MISMATCH |testbench: |VCD info: dumpfile .* opened for output\.$"
    r"|\S+:\d+: \$finish called at \d+ )"
)

KIT_TIMESCALE = "`timescale 1ns/10ps"
SIM_TIMESCALE = "`timescale 1ns/1ps"
ESCAPED = re.compile(r"\\(\S+)(?=\s)")
PLAIN = re.compile(r"[A-Za-z_][\w$]*")
SDF_ESCAPE = re.compile(r"\\(.)")
PLAIN_PATH = re.compile(r"^\s*\(IOPATH (\S+) (\S+) \(([^()]*)\) \(([^()]*)\)\)$", re.M)
CONDITIONAL_PATH = re.compile(r"^\s*\(COND ([^()\n]*)\n\s*\(IOPATH (\S+) (\S+) \(([^()]*)\) \(([^()]*)\)\)\)\n", re.M)


class BlockSimError(Exception):
    pass


@dataclass
class Result:
    line: str
    ignored_checks: int


# inputs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BlockSimError(f"{name} is not on PATH")
    return path


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise BlockSimError(f"missing {what} {path}")
    return path


def kit_models(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise BlockSimError("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    folder = Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return existing(folder / "sg13g2_stdcell.v", "kit model"), existing(folder / "sg13g2_udp.v", "kit model")


def epidom_models(project):
    models = sorted((Path(project) / MODELS).glob("epidom_*.v"))
    if not models:
        raise BlockSimError(f"missing epidom models: no epidom_*.v in {Path(project) / MODELS}")
    return models


def liberty_files(project, corner, flow_home=None):
    kit, epidom = CORNERS[corner]
    home = Path(flow_home or os.environ.get("FLOW_HOME") or FLOW_HOME)
    return [existing(home / "platforms" / KIT / "lib" / f"{kit}.lib", "kit Liberty file"),
            existing(Path(project) / "lib" / f"{epidom}.lib", "epidom Liberty file")]


# SDF of the routed netlist

def write_sdf(design, netlist, spef, sdc, libraries, sdf, folder):
    script = Path(folder) / STA_SCRIPT
    lines = [f"read_liberty {{{library}}}" for library in libraries]
    lines += [
        f"read_verilog {{{netlist}}}",
        f"link_design {design}",
        f"read_sdc {{{sdc}}}",
        f"read_spef {{{spef}}}",
        f"write_sdf -divider . -digits 4 -no_timestamp {{{sdf}}}",
    ]
    script.write_text("\n".join(lines) + "\n")
    log = Path(folder) / STA_LOG
    try:
        run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BlockSimError(f"sta did not finish in {COMPILE_TIMEOUT} s (see {script})") from None
    text = run.stdout + run.stderr
    log.write_text(text)
    problems = [line for line in text.splitlines() if STA_PROBLEM.search(line)]
    if run.returncode != 0 or problems:
        first = problems[0] if problems else f"exit status {run.returncode}"
        raise BlockSimError(f"sta could not write the SDF: {first} (see {log})")
    if not Path(sdf).is_file() or "(CELL" not in Path(sdf).read_text():
        raise BlockSimError(f"sta wrote no cells to {sdf} (see {log})")


# Icarus splits an SDF instance path at every dot, escaped or not, so an
# instance such as \nibble[0].gate is never annotated. The simulated copies of
# the netlist and SDF have the dot replaced by an underscore.
def undotted_netlist(text):
    escaped = set(ESCAPED.findall(text))
    used = escaped | set(PLAIN.findall(text))
    renamed = {}
    for name in escaped:
        if "." in name:
            new = name.replace(".", "_")
            if new in used:
                raise BlockSimError(f"cannot rename \\{name} to \\{new}, which the netlist already uses")
            renamed[name] = new
    text = ESCAPED.sub(lambda match: "\\" + renamed.get(match.group(1), match.group(1)), text)
    return text, len(renamed)


def undotted_sdf(text):
    return SDF_ESCAPE.sub(lambda match: "_" if match.group(1) == "." else match.group(0), text)


# Icarus skips a COND path with a warning. sta writes each conditional path
# beside an unconditional one with the largest delay of its states, so such a
# COND adds nothing to a run at the largest delays and is dropped; any other fails.
def unconditional_sdf(text):
    kept, dropped = [], 0
    for cell in re.split(r"(?=^ \(CELL\b)", text, flags=re.M):
        plain = {(match.group(1), match.group(2)): delays(match.group(3), match.group(4))
                 for match in PLAIN_PATH.finditer(cell)}

        def drop(match):
            nonlocal dropped
            path = (match.group(2), match.group(3))
            ceiling = plain.get(path)
            found = delays(match.group(4), match.group(5))
            if ceiling is None or any(value is not None and (limit is None or value > limit)
                                      for value, limit in zip(found, ceiling)):
                raise BlockSimError(f"COND {match.group(1).strip()} of IOPATH {' '.join(path)} is not covered "
                                    f"by an unconditional path with at least its delay")
            dropped += 1
            return ""

        kept.append(CONDITIONAL_PATH.sub(drop, cell))
    result = "".join(kept)
    if "(COND" in result:
        raise BlockSimError("the SDF holds a COND that is not a single IOPATH")
    return result, dropped


def delays(rise, fall):
    """Largest value of each triple; None where SDF leaves the edge empty."""
    values = []
    for triple in (rise, fall):
        parts = [part.strip() for part in triple.split(":") if part.strip()]
        try:
            values.append(max(float(part) for part in parts) if parts else None)
        except ValueError:
            raise BlockSimError(f"SDF delay ({triple}) is not a number") from None
    return values


# the kit models are written at 10 ps precision, which rounds every annotated
# cell delay to 10 ps, so the run reads a copy at 1 ps
def kit_cells(text):
    if KIT_TIMESCALE not in text:
        raise BlockSimError(f"the kit models have no {KIT_TIMESCALE} line")
    return text.replace(KIT_TIMESCALE, SIM_TIMESCALE)


# simulation

def compile_testbench(design, sources, folder, sdf=None, cycles=CYCLES, testbench=TESTBENCH):
    program = Path(folder) / PROGRAM
    # OpenSTA writes (min::max) triples with no typical value
    command = [tool("iverilog"), "-g2005", "-gspecify", "-ginterconnect", "-Tmax",
               f"-DDESIGN={design}", f"-Ptestbench.CYCLES={cycles}", "-s", "testbench", "-o", str(program)]
    if sdf is not None:
        command.append(f'-DSDF_FILE="{Path(sdf).resolve()}"')
    command += [str(existing(testbench, "testbench"))] + [str(source) for source in sources]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BlockSimError(f"iverilog did not finish in {COMPILE_TIMEOUT} s") from None
    log = Path(folder) / COMPILE_LOG
    text = run.stdout + run.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if run.returncode != 0 or not program.is_file():
        errors = [line for line in text.splitlines() if "error" in line.lower()]
        first = errors[0] if errors else f"exit status {run.returncode}"
        raise BlockSimError(f"iverilog failed: {first} (see {log})")
    return program


def check_log(text, cycles=CYCLES, sdf=None):
    lines = [line for line in text.splitlines() if line.strip()]
    messages = [line for line in lines if SDF_MESSAGE.match(line) and not IGNORED_SDF.match(line)]
    if messages:
        raise BlockSimError(f"SDF annotation incomplete, {len(messages)} messages, first {messages[0]!r}")
    for line in lines:
        if not IGNORED_SDF.match(line) and not EXPECTED_LINE.match(line):
            raise BlockSimError(f"the run printed {line.strip()!r}")
    if sdf is not None:
        loaded = [match.group(1) for match in map(SDF_LOADED.match, lines) if match]
        if str(Path(sdf).resolve()) not in loaded:
            raise BlockSimError(f"the run did not load {sdf}")

    results = [line.strip() for line in lines if line.startswith("RESULT")]
    if not results:
        raise BlockSimError("the testbench printed no RESULT line")
    if len(results) > 1:
        raise BlockSimError(f"the testbench printed {len(results)} RESULT lines")
    match = RESULT.match(results[0])
    if match is None:
        raise BlockSimError(f"unreadable result {results[0]!r}")
    if match.group(2) is not None:
        raise BlockSimError("\n".join(results + [line for line in lines if line.startswith("MISMATCH ")]))
    if int(match.group(1)) != cycles:
        raise BlockSimError(f"{results[0]!r} where {cycles} cycles were asked for")
    return Result(results[0], sum(1 for line in lines if IGNORED_SDF.match(line)))


def run_testbench(design, sources, folder, sdf=None, cycles=CYCLES, vcd=None, testbench=TESTBENCH):
    if cycles < DIRECTED:
        raise BlockSimError(f"{cycles} cycles is fewer than the {DIRECTED} directed words")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_testbench(design, sources, folder, sdf, cycles, testbench)

    # vvp prints the COND and unmatched path warnings only when asked
    command = [tool("vvp"), "-n", str(program), "-sdf-verbose"]
    if vcd is not None:
        Path(vcd).parent.mkdir(parents=True, exist_ok=True)
        command.append(f"+vcd={Path(vcd).resolve()}")
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BlockSimError(f"vvp did not finish in {RUN_TIMEOUT} s") from None
    text = run.stdout + run.stderr
    (folder / RUN_LOG).write_text(text)
    if run.returncode != 0:
        raise BlockSimError(f"vvp exit status {run.returncode} (see {folder / RUN_LOG})")

    result = check_log(text, cycles, sdf)
    if vcd is not None and not Path(vcd).is_file():
        raise BlockSimError(f"the run wrote no VCD at {vcd}")
    return result


def simulate(design, corner, project=".", vcd=None, pdk_root=None, flow_home=None, cycles=CYCLES):
    if design not in DESIGNS:
        raise BlockSimError(f"unknown design {design}, expected one of {', '.join(DESIGNS)}")
    if corner not in CORNERS:
        raise BlockSimError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    project = Path(project)
    routed = project / "build" / design
    netlist = existing(routed / "6_final.v", "netlist")
    spef = existing(routed / "6_final.spef", "parasitics file")
    sdc = existing(routed / "6_final.sdc", "constraints file")
    libraries = liberty_files(project, corner, flow_home)
    cells, primitives = kit_models(pdk_root)
    models = epidom_models(project)
    testbench = existing(project / TESTBENCH, "testbench")
    for name in ("sta", "iverilog", "vvp"):
        tool(name)

    folder = routed / f"sim_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    began = time.monotonic()
    sdf = folder / SDF.format(design=design, corner=corner)
    write_sdf(design, netlist, spef, sdc, libraries, sdf, folder)
    sdf_time = time.monotonic() - began

    began = time.monotonic()
    text, renamed = undotted_netlist(netlist.read_text())
    (folder / NETLIST).write_text(text)
    annotated, _ = unconditional_sdf(undotted_sdf(sdf.read_text()))
    (folder / ANNOTATED_SDF).write_text(annotated)
    (folder / KIT_CELLS).write_text(kit_cells(cells.read_text()))
    sources = [folder / NETLIST, *models, folder / KIT_CELLS, primitives]
    result = run_testbench(design, sources, folder, folder / ANNOTATED_SDF, cycles, vcd, testbench)
    return result, renamed, sdf_time, time.monotonic() - began


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epidom.block_sim")
    parser.add_argument("--design", required=True, choices=DESIGNS)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--vcd")
    parser.add_argument("--project", default=".")
    arguments = parser.parse_args(argv)

    label = f"block_sim {arguments.design} {arguments.corner}"
    try:
        result, renamed, sdf_time, run_time = simulate(arguments.design, arguments.corner,
                                                       arguments.project, arguments.vcd)
    except BlockSimError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    print(f"{label}: {result.line}")
    print(f"{label}: SDF in {sdf_time:.1f} s, compile and run in {run_time:.1f} s,"
          f" {renamed} dotted instance names renamed, {result.ignored_checks} TIMINGCHECK entries not applied")
    if arguments.vcd:
        print(f"{label}: VCD {arguments.vcd}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
