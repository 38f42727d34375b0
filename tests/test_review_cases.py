import math
import os
from concurrent.futures import ProcessPoolExecutor

import pytest

import review_benches as benches
from epidom import spice

CORNER = "tt"
VDD = spice.CORNERS[CORNER].vdd
EDGES = (96.6e-12, 18.6e-12)
SLOW_EDGE = 96.6e-12


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("review_cases")
    jobs = {
        "single_pin_setup": (benches.single_pin_setup, CORNER, root / "single_pin_setup"),
        "all_pin_setup": (benches.setup_search, CORNER, "all", root / "all_pin_setup"),
        "a0_width": (benches.width_search, CORNER, "a0", root / "a0_width"),
        "all_width": (benches.width_search, CORNER, "all", root / "all_width"),
        "a0_fall": (benches.precharge_delay, CORNER, "a0", root / "a0_fall"),
        "all_fall": (benches.precharge_delay, CORNER, "all", root / "all_fall"),
    }
    for edge in EDGES:
        jobs["clkd", edge] = (benches.clkd_delays, edge, root / f"clkd_{edge * 1e12:.1f}ps")

    with ProcessPoolExecutor(max_workers=min(os.cpu_count() or 1, len(jobs))) as pool:
        return {name: pool.submit(*job) for name, job in jobs.items()}


def show(name, bracket):
    print(f"\n{name} ({CORNER}): fails at {bracket.failing:+.1f} ps, passes at {bracket.passing:+.1f} ps")


# review case 2: every input falling at the A0 setup fires X
# listed miss: since M5 moved below M4 and MFT narrowed, X reaches 0.11 V only there, though DYN falls to 0.51 V
@pytest.mark.xfail(strict=True, reason="X peaks at 0.11 V, not above 0.9 VDD, with the drawn keeper-gate wiring")
def test_all_pins_fire_at_single_pin_setup(runs):
    bracket, together = runs["single_pin_setup"].result()
    show("A0 setup", bracket)
    print(f"all 16 falling at {bracket.passing:+.1f} ps: x_max = {together['x_max']:.4f} V,"
          f" dyn_min = {together['dyn_min']:.4f} V")
    assert together["x_max"] > 0.9 * VDD


# review case 2: the setup with every input falling is far later than with A0 alone
def test_all_pin_setup_later_than_single_pin(runs):
    single, _ = runs["single_pin_setup"].result()
    every = runs["all_pin_setup"].result()
    show("all-16 setup", every)
    print(f"difference = {every.passing - single.passing:.1f} ps")
    assert every.passing - single.passing > 150


# review case 3: precharge with every input held high is slower
def test_precharge_slower_with_all_pins_high(runs):
    single = runs["a0_fall"].result()["clk_to_x_fall"]
    every = runs["all_fall"].result()["clk_to_x_fall"]
    print(f"\nCLK fall to X 50% ({CORNER}): A0 {single * 1e12:.1f} ps, all 16 {every * 1e12:.1f} ps")
    assert every - single > 40e-12


# review case 3: the minimum CLK low width grows with every input high
def test_low_width_longer_with_all_pins_high(runs):
    single = runs["a0_width"].result()
    every = runs["all_width"].result()
    show("A0 minimum low width", single)
    show("all-16 minimum low width", every)
    assert every.passing - single.passing > 80


# review case 5: CLKD is still below VDD/2 when CLK reaches 90%
@pytest.mark.parametrize("edge", EDGES, ids=["96.6ps", "18.6ps"])
def test_clkd_window_exists(runs, edge):
    figures = runs["clkd", edge].result()
    window = figures["clk_to_clkd"] - figures["clk_to_clk90"]
    print(f"\n{edge * 1e12:.1f} ps edge ({CORNER}): CLK 90% at {figures['clk_to_clk90'] * 1e12:.1f} ps,"
          f" CLKD at VDD/2 at {figures['clk_to_clkd'] * 1e12:.1f} ps, window {window * 1e12:.1f} ps")
    assert window > 0


# review case 5: the window is short at the bench edge
def test_clkd_window_short_at_slow_edge(runs):
    figures = runs["clkd", SLOW_EDGE].result()
    assert figures["clk_to_clkd"] - figures["clk_to_clk90"] < 50e-12


# bisection

def threshold(limit, rising=True):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= limit if rising else value <= limit

    return passes, calls


@pytest.mark.parametrize("failing, passing, limit, rising", [(0.0, 1024.0, 300.3, True), (1024.0, 0.0, 700.7, False)])
def test_bisect_converges(failing, passing, limit, rising):
    passes, calls = threshold(limit, rising)
    bracket = benches.bisect(passes, failing, passing, 1.0, 12)
    assert calls[:2] == [failing, passing]
    assert abs(bracket.passing - bracket.failing) <= 1.0
    assert passes(bracket.passing) and not passes(bracket.failing)
    assert bracket.trials[-1][0] in (bracket.failing, bracket.passing)


def test_bisect_step_limit():
    passes, calls = threshold(300.3)
    assert len(benches.bisect(passes, 0.0, 1024.0, 1.0, 10).trials) == 12

    passes, calls = threshold(300.3)
    with pytest.raises(benches.BisectionError, match="after 9 steps"):
        benches.bisect(passes, 0.0, 1024.0, 1.0, 9)
    assert len(calls) == 11


@pytest.mark.parametrize("passes, message", [
    (lambda value: True, "failing bound"),
    (lambda value: False, "passing bound"),
    (lambda value: value <= 300.3, "failing bound"),
])
def test_bisect_bounds_must_bracket(passes, message):
    with pytest.raises(benches.BisectionError, match=message):
        benches.bisect(passes, 0.0, 1024.0, 1.0, 12)


@pytest.mark.parametrize("failing, passing, resolution, limit", [
    (math.nan, 1024.0, 1.0, 12),
    (0.0, math.inf, 1.0, 12),
    (0.0, 0.0, 1.0, 12),
    (0.0, 1024.0, 0.0, 12),
    (0.0, 1024.0, 1.0, 0),
])
def test_bisect_rejects_bad_arguments(failing, passing, resolution, limit):
    with pytest.raises(ValueError):
        benches.bisect(lambda value: value > 1, failing, passing, resolution, limit)


@pytest.mark.parametrize("verdict", [None, 1.0, "pass"])
def test_bisect_rejects_garbled_verdict(verdict):
    with pytest.raises(TypeError):
        benches.bisect(lambda value: verdict, 0.0, 1024.0, 1.0, 12)


def test_bisect_passes_run_errors_on():
    def passes(value):
        raise spice.SpiceError("ngspice timed out")

    with pytest.raises(spice.SpiceError):
        benches.bisect(passes, 0.0, 1024.0, 1.0, 12)


# pass check

@pytest.mark.parametrize("x_max, dyn_min, expected", [
    (0.1 * VDD - 1e-6, 0.9 * VDD + 1e-6, True),
    (0.1 * VDD + 1e-6, 0.9 * VDD + 1e-6, False),
    (0.1 * VDD - 1e-6, 0.9 * VDD - 1e-6, False),
])
def test_settles_limits(x_max, dyn_min, expected):
    assert benches.settles({"x_max": x_max, "dyn_min": dyn_min}, VDD) is expected


@pytest.mark.parametrize("value", [None, math.nan, "0.0", True])
@pytest.mark.parametrize("name", benches.SETTLE_FIGURES)
def test_settles_rejects_missing_or_garbled(name, value):
    figures = {"x_max": 0.0, "dyn_min": VDD, name: value}
    with pytest.raises(ValueError, match=name):
        benches.settles(figures, VDD)
    del figures[name]
    with pytest.raises(ValueError, match=name):
        benches.settles(figures, VDD)


# decks

def test_decks_include_committed_cells():
    for cell, deck in (
        ("epidom_or16_fb_1", benches.or16_deck(CORNER, "all", 0.0)),
        ("epidom_or8_fb_1", benches.or8_clkd_deck(SLOW_EDGE)),
    ):
        assert f'.include "{benches.REPO / "cells" / (cell + ".spice")}"' in deck
        assert ".lib cornerMOSlv.lib mos_tt" in deck
        assert f".tran {benches.PRINT_STEP} " in deck


def test_or16_deck_input_patterns():
    assert benches.or16_deck(CORNER, "a0", 0.0).count(" 0 pwl(") == 2
    assert benches.or16_deck(CORNER, "all", 0.0).count(" 0 pwl(") == 17
    with pytest.raises(ValueError, match="pattern"):
        benches.or16_deck(CORNER, "a1", 0.0)


def test_pwl_times_must_rise():
    assert benches.pwl((0, "0"), (1e-12, "1")) == "pwl(0.000p 0 1.000p 1)"
    with pytest.raises(ValueError):
        benches.pwl((0, "0"), (1e-12, "1"), (1e-12, "0"))
    with pytest.raises(ValueError):
        benches.pwl((1e-12, "0"), (2e-12, "1"))


def test_or16_deck_rejects_overlapping_clock_ramps():
    benches.or16_deck(CORNER, "a0", benches.RAMP, benches.RAMP + 1e-12)
    with pytest.raises(ValueError):
        benches.or16_deck(CORNER, "a0", benches.RAMP, benches.RAMP - 1e-12)


def test_ports_checked(tmp_path):
    netlist = tmp_path / "cell.spice"
    ports = " ".join(f"A{index}" for index in range(8))
    netlist.write_text(f".subckt epidom_or8_fb_1 CLK X {ports} VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="expected"):
        benches.or8_clkd_deck(SLOW_EDGE, netlist)
    with pytest.raises(ValueError, match="no .subckt"):
        benches.or16_deck(CORNER, "a0", 0.0, netlist=netlist)
