import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from string import Template

import pytest

from epidom import cells as table
from epidom import spice
from netlists import check_ports

REPO = Path(__file__).resolve().parents[1]
DOMINO = ("footer_feedback", "conditional_keeper", "hs_domino")
CELLS = {cell.name: cell for cell in table.load() if cell.topology in DOMINO}

X_LOW = ("x_pre2", "x_pre3", "x_pre4", "x_max_hold1", "x_max_hold4")
X_HIGH = ("x_eval_a0", "x_eval_last")
DYN_HIGH = ("dyn_pre2", "dyn_pre3", "dyn_pre4", "dyn_min_hold1", "dyn_min_hold4")
DELAYS = ("delay_a0", "delay_last", "delay_fall")
FUNCTION_FIGURES = X_LOW + X_HIGH + DYN_HIGH + DELAYS
PHASE = 1e-9

STANDBY_HIGH = ("standby_a0", "standby_all")
STANDBY_FIGURES = ("standby_low",) + STANDBY_HIGH

# The input-high standby current must stay within twice the all-low current of
# the same cell and corner, and below 10 nA. Measured on these schematics, the
# all-low current is 0.12 to 0.13 nA at tt and 0.68 to 0.72 nA at ss, and an
# input held high raises it by at most 21% (other stacks leak). A conducting path
# such as the one M5 breaks draws microamperes, thousands of times more.
STANDBY_RATIO = 2.0
STANDBY_CEILING = 10e-9


def fill(bench, cell, corner, netlist, **pins):
    setting = spice.CORNERS[corner]
    text = (REPO / "benches" / bench).read_text()
    return Template(text).substitute(
        cell=cell,
        netlist=netlist,
        models=setting.models,
        vdd=f"{setting.vdd:g}",
        temperature=f"{setting.temperature:g}",
        options=spice.OPTIONS,
        **pins,
    )


def function_deck(cell, corner, netlist=None):
    """Source a0 drives the first pull-down path and alast the last one; the other pins are low."""
    netlist = netlist or REPO / "cells" / f"{cell}.spice"
    row = CELLS[cell]
    check_ports(netlist, cell)
    first, last = row.paths[0], row.paths[-1]
    pins = " ".join("a0" if pin in first else "alast" if pin in last else "0" for pin in row.pins)
    return fill("function_or_fb.sp", cell, corner, netlist, pins=pins)


def standby_deck(cell, corner, netlist=None):
    netlist = netlist or REPO / "cells" / f"{cell}.spice"
    row = CELLS[cell]
    check_ports(netlist, cell)
    return fill(
        "standby_or_fb.sp",
        cell,
        corner,
        netlist,
        pins_low=" ".join(["0"] * len(row.pins)),
        pins_a0=" ".join("high" if pin in row.paths[0] else "0" for pin in row.pins),
        pins_all=" ".join(["high"] * len(row.pins)),
    )


def number(figures, name):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return value


def function_failures(figures, vdd):
    failures = []
    for names, test, rule in (
        (X_LOW, lambda value: value < 0.1 * vdd, "below 0.1 VDD"),
        (X_HIGH, lambda value: value > 0.9 * vdd, "above 0.9 VDD"),
        (DYN_HIGH, lambda value: value > 0.9 * vdd, "above 0.9 VDD"),
        (DELAYS, lambda value: 0 < value < PHASE, "within one clock phase"),
    ):
        for name in names:
            value = number(figures, name)
            if value is None:
                failures.append(f"{name} missing or not a number")
            elif not test(value):
                failures.append(f"{name} = {value:.4g}, must be {rule}")
    return failures


def standby_failures(currents):
    low = number(currents, "standby_low")
    if low is None or low <= 0:
        return [f"standby_low = {currents.get('standby_low')!r} is not a leakage current"]

    failures = []
    if low > STANDBY_CEILING:
        failures.append(f"standby_low = {low:.4g} A exceeds {STANDBY_CEILING:g} A")
    limit = min(STANDBY_RATIO * low, STANDBY_CEILING)
    for name in STANDBY_HIGH:
        value = number(currents, name)
        if value is None:
            failures.append(f"{name} missing or not a number")
        elif value > limit:
            failures.append(f"{name} = {value:.4g} A exceeds {limit:.4g} A")
    return failures


def short_m5(netlist_text):
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() == "XM5":
            drain, source = words[1], words[3]
            lines.insert(index + 1, f"VM5SHORT {drain} {source} 0")
            return "\n".join(lines) + "\n"
    raise ValueError("no XM5 device in the netlist")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("schematic")
    jobs = {}
    with ProcessPoolExecutor(max_workers=min(6, os.cpu_count() or 1)) as pool:
        for cell in CELLS:
            for corner in spice.CORNERS:
                jobs["function", cell, corner] = pool.submit(
                    spice.run,
                    function_deck(cell, corner),
                    root / f"function_{cell}_{corner}",
                    FUNCTION_FIGURES,
                )
                jobs["standby", cell, corner] = pool.submit(
                    spice.run,
                    standby_deck(cell, corner),
                    root / f"standby_{cell}_{corner}",
                    STANDBY_FIGURES,
                )
    return jobs


# listed miss: with M1 straight onto FOOT, KG and FOOT charge up in a precharge with an input high, and their
# fall as CLK rises couples DYN down through the gate of M1 (1.069 V against 1.080 V in the next hold)
# the AND-OR has two input drains on DYN against the OR4's four, so the same coupling dips it further
# (1.049 V at tt and 0.959 V at ss, 87% and 89% of VDD)
DIP = "DYN dips below 0.9 VDD in the hold after a precharge with an input high"
MISSES = {("epidom_or4_fb_1", "tt"): DIP, ("epidom_ao22_fb_1", "tt"): DIP, ("epidom_ao22_fb_1", "ss"): DIP}
CASES = [(cell, corner) for cell in CELLS for corner in spice.CORNERS]
FUNCTION_CASES = [
    pytest.param(cell, corner, marks=pytest.mark.xfail(strict=True, reason=MISSES[(cell, corner)]))
    if (cell, corner) in MISSES else (cell, corner)
    for cell, corner in CASES
]


@pytest.mark.parametrize("cell, corner", FUNCTION_CASES)
def test_function(runs, cell, corner):
    figures = runs["function", cell, corner].result()
    vdd = spice.CORNERS[corner].vdd
    print(f"\n{cell} {corner} function:")
    for name in FUNCTION_FIGURES:
        value = figures[name]
        shown = f"{value * 1e12:.1f} ps" if name in DELAYS else f"{value:.4f} V"
        print(f"  {name} = {shown}")
    failures = function_failures(figures, vdd)
    if (cell, corner) in MISSES:
        assert [failure.split()[0] for failure in failures] == ["dyn_min_hold4"]
    assert failures == []


@pytest.mark.parametrize("cell, corner", CASES)
def test_standby(runs, cell, corner):
    currents = runs["standby", cell, corner].result()
    print(f"\n{cell} {corner} standby:")
    for name in STANDBY_FIGURES:
        print(f"  {name} = {currents[name] * 1e9:.4f} nA")
    assert standby_failures(currents) == []


def test_standby_sees_m5_shorted(tmp_path):
    cell = "epidom_or8_fb_1"
    shorted = tmp_path / "shorted" / f"{cell}.spice"
    shorted.parent.mkdir()
    shorted.write_text(short_m5((REPO / "cells" / f"{cell}.spice").read_text()))

    currents = spice.run(standby_deck(cell, "tt", shorted), tmp_path / "run", STANDBY_FIGURES)
    print(f"\n{cell} tt standby with M5 shorted:")
    for name in STANDBY_FIGURES:
        print(f"  {name} = {currents[name] * 1e9:.4f} nA")

    failures = standby_failures(currents)
    assert any(failure.startswith("standby_a0") for failure in failures)
    assert any(failure.startswith("standby_all") for failure in failures)
    assert currents["standby_a0"] > 1e-6


# checks against made-up figures

def good_function_figures(vdd):
    figures = {name: 0.0 for name in X_LOW}
    figures.update({name: vdd for name in X_HIGH + DYN_HIGH})
    figures.update({name: 250e-12 for name in DELAYS})
    return figures


def test_function_check_passes_good_figures():
    assert function_failures(good_function_figures(1.2), 1.2) == []


@pytest.mark.parametrize("name", FUNCTION_FIGURES)
def test_function_check_just_past_limit(name):
    vdd = 1.08
    figures = good_function_figures(vdd)
    inside, outside = {
        **{low: (0.1 * vdd - 1e-6, 0.1 * vdd + 1e-6) for low in X_LOW},
        **{high: (0.9 * vdd + 1e-6, 0.9 * vdd - 1e-6) for high in X_HIGH + DYN_HIGH},
        **{delay: (PHASE - 1e-13, PHASE + 1e-13) for delay in DELAYS},
    }[name]
    figures[name] = inside
    assert function_failures(figures, vdd) == []
    figures[name] = outside
    assert [failure.split()[0] for failure in function_failures(figures, vdd)] == [name]


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_function_check_rejects_non_positive_delay(delay):
    figures = good_function_figures(1.2)
    figures["delay_a0"] = delay
    assert function_failures(figures, 1.2) != []


@pytest.mark.parametrize("garbled", [None, "1.2", math.nan, math.inf])
def test_function_check_rejects_missing_or_garbled(garbled):
    figures = good_function_figures(1.2)
    figures["x_eval_a0"] = garbled
    assert function_failures(figures, 1.2) == ["x_eval_a0 missing or not a number"]
    del figures["x_eval_a0"]
    assert function_failures(figures, 1.2) == ["x_eval_a0 missing or not a number"]


def test_standby_check_ratio_limit():
    low = 0.8e-9
    assert standby_failures({"standby_low": low, "standby_a0": 1.99 * low, "standby_all": low}) == []
    failures = standby_failures({"standby_low": low, "standby_a0": 2.01 * low, "standby_all": low})
    assert [failure.split()[0] for failure in failures] == ["standby_a0"]


def test_standby_check_ceiling():
    low = 6e-9
    assert standby_failures({"standby_low": low, "standby_a0": 9.9e-9, "standby_all": low}) == []
    failures = standby_failures({"standby_low": low, "standby_a0": 10.1e-9, "standby_all": low})
    assert [failure.split()[0] for failure in failures] == ["standby_a0"]
    failures = standby_failures({"standby_low": 10.1e-9, "standby_a0": 9e-9, "standby_all": 9e-9})
    assert [failure.split()[0] for failure in failures] == ["standby_low"]


@pytest.mark.parametrize("a0, every", [(1e-6, 0.2e-9), (0.2e-9, 1e-6)])
def test_standby_check_either_input_case(a0, every):
    failures = standby_failures({"standby_low": 0.2e-9, "standby_a0": a0, "standby_all": every})
    assert len(failures) == 1


@pytest.mark.parametrize("low", [None, 0.0, -1e-10, math.nan, "2e-10"])
def test_standby_check_rejects_bad_reference(low):
    assert standby_failures({"standby_low": low, "standby_a0": 1e-10, "standby_all": 1e-10}) != []


def test_standby_check_rejects_missing_figure():
    failures = standby_failures({"standby_low": 2e-10, "standby_a0": 2e-10})
    assert failures == ["standby_all missing or not a number"]


def test_short_m5_joins_drain_and_source():
    text = "* cell\nXM5 FBS CLK FOOT VSS sg13_lv_nmos w=0.70u l=0.13u\nXM1 KG DYN FBS VSS sg13_lv_nmos\n"
    lines = short_m5(text).splitlines()
    assert lines[2] == "VM5SHORT FBS FOOT 0"


def test_short_m5_needs_the_device():
    with pytest.raises(ValueError):
        short_m5("XM1 KG DYN FBS VSS sg13_lv_nmos\n")


def test_ports_checked(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt epidom_or4_fb_1 X CLK A0 A1 A2 VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        check_ports(netlist, "epidom_or4_fb_1", 4)
    with pytest.raises(ValueError):
        check_ports(netlist, "epidom_or8_fb_1", 8)


def test_bench_placeholders_all_filled():
    for deck in (function_deck("epidom_or8_fb_1", "ss"), standby_deck("epidom_or8_fb_1", "ss")):
        assert "${" not in deck
        assert re.search(r"^\.lib cornerMOSlv\.lib mos_ss$", deck, re.MULTILINE)
        assert re.search(r"^\.temp 125$", deck, re.MULTILINE)
