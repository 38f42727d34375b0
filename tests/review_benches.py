import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from epidom import cells as table
from epidom import spice

import netlists

REPO = Path(__file__).resolve().parents[1]

EDGE = 96.6e-12
RAMP = EDGE / 0.6
LOAD = "23.4f"
CLK_FALL = 0.3e-9
LOW_WIDTH = 2e-9
EVALUATION = 1e-9
CLKD_RISE = 0.5e-9

# ngspice bounds its step by the print step unless a maximum step is given, so the
# tolerances set the accuracy (the characteriser's, within 1 ps of reltol=1e-5 with a 2 ps step)
PRINT_STEP = "10p"
MAX_STEP = "100p"

# search values are in ps, and the brackets span 1024 ps so that halving stays exact
SETUP_BOUNDS = (-300.0, 724.0)
WIDTH_BOUNDS = (176.0, 1200.0)
RESOLUTION = 1.0
STEP_LIMIT = 12

SETTLE_FIGURES = ("x_max", "dyn_min")


class BisectionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bracket:
    failing: float
    passing: float
    trials: tuple


def bisect(passes, failing, passing, resolution, limit):
    """Narrow a failing and a passing value to within resolution, checking both first."""
    if not all(math.isfinite(value) for value in (failing, passing, resolution)):
        raise ValueError("bounds and resolution must be finite")
    if resolution <= 0 or limit < 1 or failing == passing:
        raise ValueError("need two distinct bounds, a positive resolution and a step limit")

    trials = []

    def check(value):
        verdict = passes(value)
        if not isinstance(verdict, bool):
            raise TypeError(f"pass/fail at {value!r} is {verdict!r}, not a bool")
        trials.append((value, verdict))
        return verdict

    if check(failing):
        raise BisectionError(f"failing bound {failing!r} passes")
    if not check(passing):
        raise BisectionError(f"passing bound {passing!r} fails")

    steps = 0
    while abs(passing - failing) > resolution:
        if steps == limit:
            raise BisectionError(
                f"bracket {failing!r} to {passing!r} still wider than {resolution!r} after {limit} steps"
            )
        middle = (failing + passing) / 2
        if check(middle):
            passing = middle
        else:
            failing = middle
        steps += 1
    return Bracket(failing, passing, tuple(trials))


def figure(figures, name):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} missing or not a number: {value!r}")
    return value


def settles(figures, vdd):
    """X stays below 10% and DYN above 90% of VDD through the evaluation after precharge."""
    return figure(figures, "x_max") < 0.1 * vdd and figure(figures, "dyn_min") > 0.9 * vdd


# decks

def picoseconds(time):
    return f"{time * 1e12:.3f}p"


def pwl(*points):
    times = [time for time, _ in points]
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"pwl times must start at 0 and rise: {times}")
    return "pwl(" + " ".join(f"{picoseconds(time)} {level}" for time, level in points) + ")"


def check_ports(netlist, cell):
    netlists.check_ports(netlist, cell, table.find(cell).fanin)


def header(title, cell, corner, netlist=None):
    netlist = netlist or REPO / "cells" / f"{cell}.spice"
    check_ports(netlist, cell)
    setting = spice.CORNERS[corner]
    return f"""{title}

.lib cornerMOSlv.lib {setting.models}
.include "{netlist}"
.temp {setting.temperature:g}
{spice.OPTIONS}
.param vdd={setting.vdd:g}
.param half={{vdd/2}}

vsup vdd 0 {{vdd}}
"""


def or16_deck(corner, pattern, lead, width=LOW_WIDTH, delays=False, netlist=None):
    """OR16 from evaluation with the pattern high, through a CLK low phase, into an evaluation with every input low.

    lead runs from the inputs' 50% fall to the CLK 50% rise, width from the CLK 50% fall to the 50% rise.
    """
    if pattern == "a0":
        high = ["a0"]
    elif pattern == "all":
        high = [f"a{index}" for index in range(16)]
    else:
        raise ValueError(f"unknown input pattern {pattern!r}")

    rise = CLK_FALL + width
    start = rise - lead - RAMP / 2
    stop = rise + EVALUATION
    clock = pwl(
        (0, "{vdd}"),
        (CLK_FALL - RAMP / 2, "{vdd}"),
        (CLK_FALL + RAMP / 2, "0"),
        (rise - RAMP / 2, "0"),
        (rise + RAMP / 2, "{vdd}"),
    )
    data = pwl((0, "{vdd}"), (start, "{vdd}"), (start + RAMP, "0"))
    pins = " ".join(f"a{index}" if f"a{index}" in high else "0" for index in range(16))

    lines = [header(f"or16 {pattern} high through precharge", "epidom_or16_fb_1", corner, netlist)]
    lines.append(f"vclk clk 0 {clock}")
    lines += [f"v{name} {name} 0 {data}" for name in high]
    lines.append(f"\nxdut x clk {pins} vdd 0 epidom_or16_fb_1")
    lines.append(f"cload x 0 {LOAD}")
    lines.append(f"\n.tran {PRINT_STEP} {picoseconds(stop)} 0 {MAX_STEP}")
    lines.append("\n* evaluation with every input low")
    lines.append(f".meas tran x_max max v(x) from={picoseconds(rise)} to={picoseconds(stop)}")
    lines.append(f".meas tran dyn_min min v(xdut.dyn) from={picoseconds(rise)} to={picoseconds(stop)}")
    if delays:
        lines.append("\n* precharge")
        lines.append(".meas tran clk_to_x_fall trig v(clk) val={half} fall=1 targ v(x) val={half} fall=1")
    lines.append("\n.end\n")
    return "\n".join(lines)


def or8_clkd_deck(edge, netlist=None):
    ramp = edge / 0.6
    clock = pwl((0, "0"), (CLKD_RISE - ramp / 2, "0"), (CLKD_RISE + ramp / 2, "{vdd}"))
    lines = [header(f"or8 clkd after a {edge * 1e12:.1f} ps clk edge", "epidom_or8_fb_1", "tt", netlist)]
    lines.append(f"vclk clk 0 {clock}")
    lines.append("\nxdut x clk 0 0 0 0 0 0 0 0 vdd 0 epidom_or8_fb_1")
    lines.append(f"cload x 0 {LOAD}")
    lines.append(f"\n.tran {PRINT_STEP} 1n 0 {MAX_STEP}")
    lines.append(".meas tran clk_to_clk90 trig v(clk) val={half} rise=1 targ v(clk) val={0.9*vdd} rise=1")
    lines.append(".meas tran clk_to_clkd trig v(clk) val={half} rise=1 targ v(xdut.clkd) val={half} rise=1")
    lines.append("\n.end\n")
    return "\n".join(lines)


# pool jobs, one ngspice run per folder

def search(deck_for, corner, bounds, folder):
    vdd = spice.CORNERS[corner].vdd
    names = (f"{index:02d}" for index in itertools.count())

    def passes(value):
        run = Path(folder) / f"{next(names)}_{value:+.1f}ps"
        return settles(spice.run(deck_for(value * 1e-12), run, SETTLE_FIGURES), vdd)

    return bisect(passes, *bounds, RESOLUTION, STEP_LIMIT)


def setup_search(corner, pattern, folder):
    return search(lambda lead: or16_deck(corner, pattern, lead), corner, SETUP_BOUNDS, folder)


def width_search(corner, pattern, folder):
    return search(lambda width: or16_deck(corner, pattern, RAMP, width), corner, WIDTH_BOUNDS, folder)


def single_pin_setup(corner, folder):
    """A0 setup, then every input falling at that lead."""
    folder = Path(folder)
    bracket = setup_search(corner, "a0", folder / "a0_setup")
    deck = or16_deck(corner, "all", bracket.passing * 1e-12)
    together = spice.run(deck, folder / "all_at_a0_setup", SETTLE_FIGURES)
    return bracket, together


def precharge_delay(corner, pattern, folder):
    return spice.run(or16_deck(corner, pattern, RAMP, delays=True), folder, SETTLE_FIGURES + ("clk_to_x_fall",))


def clkd_delays(edge, folder):
    return spice.run(or8_clkd_deck(edge), folder, ("clk_to_clk90", "clk_to_clkd"))
