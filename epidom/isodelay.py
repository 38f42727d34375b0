import argparse
import math
import os
import sys
from pathlib import Path

from epidom import cells, characterise, measure, noise, spice, sweep

CELLS = ("epidom_or8_fb_1", "epidom_or8_ck_1", "epidom_or8_hs_1")
BASELINE = CELLS[0]
RATIOS = {"ung_ratio_ck": "epidom_or8_ck_1", "ung_ratio_hs": "epidom_or8_hs_1"}


class IsodelayError(RuntimeError):
    pass


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise IsodelayError(f"{what} is {value!r}, not a positive number")
    return value


def figures(delays, ungs):
    """The largest spread of the reference delays over the footer-feedback delay, and its UNG over each peer's."""
    for cell in CELLS:
        if cell not in delays:
            raise IsodelayError(f"no reference delay of {cell}")
        if cell not in ungs:
            raise IsodelayError(f"no ung of {cell}")
        positive(delays[cell], f"the reference delay of {cell}")
        positive(ungs[cell], f"the ung of {cell}")
    values = [delays[cell] for cell in CELLS]
    result = {"delay_mismatch_pct": 100 * (max(values) - min(values)) / delays[BASELINE]}
    for name, peer in RATIOS.items():
        result[name] = ungs[BASELINE] / ungs[peer]
    return result


def corner_of(name, vdd, temperature):
    """The project's corner that signoff runs, which must agree in supply and temperature."""
    if name not in spice.CORNERS:
        raise IsodelayError(f"corner {name!r} is none of {', '.join(spice.CORNERS)}")
    corner = spice.CORNERS[name]
    if abs(vdd - corner.vdd) > 1e-6 or abs(temperature - corner.temperature) > 1e-6:
        raise IsodelayError(f"{name} is {vdd:g} V and {temperature:g} C here, but {corner.vdd:g} V and "
                            f"{corner.temperature:g} C in the reference-delay deck")
    return name


def setting_for(cell, netlist, header, folder, vdd, rows):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise IsodelayError(f"missing netlist {netlist} of {cell}")
    try:
        pins = characterise.netlist_pins(netlist, cell)
    except characterise.CharacteriseError as error:
        raise IsodelayError(str(error)) from error
    topology = noise.topology_of(cell, rows)
    noise.check_nets(netlist, cell, topology)
    return noise.Setting(cell, pins, netlist.resolve(), Path(header).resolve(), Path(folder).resolve(), vdd, topology)


def measure_cell(setting, corner, log, workers):
    setting.folder.mkdir(parents=True, exist_ok=True)
    found = noise.noise(setting, False, False, lambda line: log(f"{setting.cell}: {line}"), workers)
    cell = sweep.variant(setting.netlist, setting.cell, [], setting.folder / "delay")
    reference, _ = sweep.run_point(cell, corner, setting.folder / "delay" / corner)
    return reference, found["ung"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epidom.isodelay",
                                     description="reference delays and UNG of the three OR8 in one run")
    parser.add_argument("--netlist", help=f"netlist of {BASELINE} (default SIGNOFF_NETLIST)")
    parser.add_argument("--peers", default="build/extracted", help="folder of the peers' extracted netlists")
    parser.add_argument("--header")
    parser.add_argument("--dir")
    parser.add_argument("--corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)

    def log(line):
        print(f"# {line}", file=sys.stderr)

    try:
        environment = {
            "netlist": arguments.netlist or os.environ.get("SIGNOFF_NETLIST", ""),
            "header": arguments.header or os.environ.get("SIGNOFF_HEADER", ""),
            "dir": arguments.dir or os.environ.get("SIGNOFF_DIR", ""),
            "corner": arguments.corner or os.environ.get("SIGNOFF_CORNER", ""),
        }
        missing = [name for name, value in environment.items() if not value]
        if missing:
            raise IsodelayError(f"no {', '.join(missing)}: give the option or set SIGNOFF_*")
        try:
            vdd = float(arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD"))
            temperature = float(arguments.temp if arguments.temp is not None else os.environ.get("SIGNOFF_TEMP"))
        except (TypeError, ValueError):
            raise IsodelayError("supply or temperature is not a number: give --vdd and --temp or set SIGNOFF_*") from None
        corner = corner_of(environment["corner"], vdd, temperature)
        try:
            rows = cells.load()
        except cells.CellTableError as error:
            raise IsodelayError(str(error)) from error

        folder = Path(environment["dir"])
        netlists = {BASELINE: Path(environment["netlist"])}
        netlists.update({cell: Path(arguments.peers) / f"{cell}.spice" for cell in CELLS[1:]})
        settings = [setting_for(cell, netlists[cell], environment["header"], folder / cell, vdd, rows) for cell in CELLS]
        delays, ungs = {}, {}
        for setting in settings:
            cell = setting.cell
            delays[cell], ungs[cell] = measure_cell(setting, corner, log, arguments.workers)
            log(f"{cell}: reference delay {delays[cell] * 1e12:.1f} ps, ung {ungs[cell]:.4f} V")
        result = figures(delays, ungs)
    except (IsodelayError, noise.BenchError, sweep.SweepError, spice.SpiceError, measure.MeasureError) as error:
        print(f"isodelay bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
