import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
from xml.etree import ElementTree

import pytest

from epidom import noise, spice, study, sweep
from epidom.study import StudyError

REPO = Path(__file__).resolve().parents[1]
GATE = study.GATES[0]
PICO = 1e-12

# each search lands within 1 mV of its crossing; the chord of the UNG curve between
# MK 0.20 and 0.30 um misses its middle by 1.1 mV at 1 ns in the study's own sweep
SEARCH_ERROR = 2e-3
INTERPOLATION_ERROR = 2e-3


def points(*pairs):
    return [(width, delay * PICO) for width, delay in pairs]


def late_point(width, r2):
    return study.Point(sweep.Size(width, 0.13), {}, None, r2)


# reading a sweep at the target delay

def test_interpolates_between_two_sizes():
    reading = study.locate(points((0.15, 250), (0.30, 260)), 254 * PICO)
    assert reading.reached
    assert reading.keeper == pytest.approx(0.21)
    assert reading.delay == pytest.approx(254 * PICO)
    assert reading.value([0.50, 0.60]) == pytest.approx(0.54)


def test_target_on_a_point_takes_that_point():
    reading = study.locate(points((0.15, 250), (0.30, 260), (0.45, 275)), 260 * PICO)
    assert reading.reached and reading.keeper == 0.30
    assert reading.value([0.50, 0.60, 0.70]) == pytest.approx(0.60)


@pytest.mark.parametrize("target, index", [(249.9, 0), (260.1, 1)], ids=["below", "above"])
def test_target_outside_the_sweep_gives_the_nearest_point(target, index):
    sweep_points = points((0.15, 250), (0.30, 260))
    reading = study.locate(sweep_points, target * PICO)
    assert not reading.reached
    assert reading.delay == sweep_points[index][1]
    assert reading.keeper == sweep_points[index][0]
    # the nearest value itself, never a value extended past the end
    assert reading.value([0.50, 0.60]) == [0.50, 0.60][index]


@pytest.mark.parametrize("delays, nearest", [((262, 251), 0.30), ((251, 262), 0.15)])
def test_nearest_point_in_both_orders(delays, nearest):
    reading = study.locate(points((0.15, delays[0]), (0.30, delays[1])), 245 * PICO)
    assert not reading.reached and reading.keeper == nearest


def test_nearest_point_tie_takes_the_stronger_keeper():
    reading = study.locate(points((0.15, 250), (0.30, 250)), 245 * PICO)
    assert not reading.reached and reading.keeper == 0.30


@pytest.mark.parametrize("delays, target, keeper", [
    ((250, 260, 255), 257, 0.30 + 0.6 * 0.15),
    ((255, 260, 250), 257, 0.30 + 0.3 * 0.15),
    ((260, 250, 258), 257, 0.30 + 0.875 * 0.15),
    ((250, 258, 258), 258, 0.45),
])
def test_several_crossings_take_the_strongest_keeper(delays, target, keeper):
    reading = study.locate(points(*zip((0.15, 0.30, 0.45), delays)), target * PICO)
    assert reading.reached
    assert reading.keeper == pytest.approx(keeper)


@pytest.mark.parametrize("values", [(0.50, 0.70, 0.60), (0.70, 0.50, 0.60)])
def test_crossing_is_picked_by_keeper_not_by_value(values):
    reading = study.locate(points((0.15, 250), (0.30, 260), (0.45, 255)), 257 * PICO)
    assert (reading.low, reading.high) == (1, 2)
    assert reading.value(values) == pytest.approx(values[1] + 0.6 * (values[2] - values[1]))


@pytest.mark.parametrize("sweep_points, message", [
    ([], "empty"),
    ([(0.15, math.nan)], "not a number"),
    ([(0.15, "250p")], "not a number"),
    ([(0.15, -250e-12)], "not above zero"),
    ([(0.15, 0.0)], "not above zero"),
    ([(0.15,)], "not \\(keeper width, delay\\)"),
    ([(0.30, 250e-12), (0.15, 260e-12)], "must rise"),
    ([(0.15, 250e-12), (0.15, 260e-12)], "must rise"),
])
def test_garbled_sweep_fails(sweep_points, message):
    with pytest.raises(StudyError, match=message):
        study.locate(sweep_points, 255e-12)


@pytest.mark.parametrize("target", [math.nan, 0.0, -1e-12, None])
def test_garbled_target_fails(target):
    with pytest.raises(StudyError):
        study.locate(points((0.15, 250), (0.30, 260)), target)


@pytest.mark.parametrize("values", [[0.5], [0.5, math.nan], [0.5, None]])
def test_missing_or_garbled_value_fails(values):
    reading = study.locate(points((0.15, 250), (0.30, 260)), 255 * PICO)
    with pytest.raises(StudyError):
        reading.value(values)


# lowest UNG of a width

def condition(width, position):
    return noise.Condition(width, position, noise.LOADS[0])


@pytest.mark.parametrize("order", [(0.588, 0.579), (0.579, 0.588)])
def test_lowest_of_a_width_in_both_orders(order):
    results = {condition(300e-12, 0.0): order[0], condition(300e-12, 100e-12): order[1],
               condition(1e-9, 0.0): 0.551, condition(30e-12, 0.0): None}
    assert study.lowest_by_width(results) == {300e-12: 0.579, 1e-9: 0.551, 30e-12: None}


def test_position_above_vdd_leaves_the_others():
    results = {condition(300e-12, 0.0): None, condition(300e-12, 100e-12): 0.60}
    assert study.lowest_by_width(results) == {300e-12: 0.60}
    assert study.lowest_by_width(dict(reversed(list(results.items())))) == {300e-12: 0.60}


@pytest.mark.parametrize("value", [math.nan, 0.0, "0.5"])
def test_garbled_ung_fails(value):
    with pytest.raises(StudyError):
        study.lowest_by_width({condition(1e-9, 0.0): value})


def test_searches_hold_every_position_at_300_ps_and_the_first_elsewhere():
    chosen = study.search_conditions()
    assert {c.position for c in chosen if c.width == 300e-12} == set(noise.POSITIONS)
    assert {(c.width, c.position) for c in chosen if c.width != 300e-12} == {(1e-9, 0.0), (10e-9, 0.0)}
    assert {c.load for c in chosen} == {noise.LOADS[0]}


# ratios

def test_ratio_favours_footer_feedback_above_one_in_both_metrics():
    assert study.ratio(0.60, 0.50) == pytest.approx(1.2)
    assert study.ratio(0.05, 0.10, higher_is_better=False) == pytest.approx(2.0)


@pytest.mark.parametrize("baseline, peer", [(0.0, 0.5), (0.5, 0.0), (0.5, -0.1), (math.nan, 0.5), (0.5, None)])
def test_ratio_of_a_missing_or_zero_figure_fails(baseline, peer):
    with pytest.raises(StudyError):
        study.ratio(baseline, peer)


# late-input rule

WIDTHS = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45)


def test_late_keeper_on_the_bound_is_swept():
    found = [late_point(width, r2) for width, r2 in zip(WIDTHS, (1.0, 1.01, 1.05, 1.1, 1.2, sweep.RATIO_LIMIT))]
    assert [point.size.width for point in study.passing(GATE, found)] == list(WIDTHS[:6])


def test_late_keeper_just_past_the_bound_is_not_swept():
    ratios = (1.0, 1.01, 1.05, 1.1, 1.2, sweep.RATIO_LIMIT + 1e-4, None)
    found = [late_point(width, r2) for width, r2 in zip(WIDTHS, ratios)]
    assert [point.size.width for point in study.passing(GATE, found)] == list(WIDTHS[:5])


def test_too_few_keepers_inside_the_bound_fails():
    found = [late_point(width, r2) for width, r2 in zip(WIDTHS, (1.0, 1.1, 1.2, 1.3, 1.4))]
    with pytest.raises(StudyError, match="only 3 keeper sizes"):
        study.passing(GATE, found)


def test_garbled_ratio_fails():
    with pytest.raises(StudyError):
        study.passing(GATE, [late_point(0.15, "1.0")] * 5)


# inputs

def test_gates_of_the_study_are_readable():
    study.check_gates(study.GATES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="missing netlist"):
        study.check_gates([replace(GATE, netlist=tmp_path / "none.spice")])


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text((REPO / "cells" / "epidom_or8_fb_1.spice").read_text().replace("KG", "KQ"))
    with pytest.raises(StudyError, match="KG"):
        study.check_gates([replace(GATE, netlist=netlist)])
    netlist.write_text("* no subcircuit\n")
    with pytest.raises(StudyError):
        study.check_gates([replace(GATE, netlist=netlist)])


def test_sweep_without_the_smallest_keeper_fails():
    with pytest.raises(StudyError, match="smallest keeper"):
        study.check_gates([replace(GATE, sizes=(0.20, 0.30))])


def test_missing_ung_at_a_long_width_fails():
    point = study.Point(sweep.Size(0.15, 0.13), {"tt": 250e-12}, None, 1.0,
                        {"tt": {300e-12: None, 1e-9: 0.55, 10e-9: 0.54}}, {"tt": 0.05})
    with pytest.raises(StudyError, match="no crossing"):
        study.figure_of(point, "tt", 300e-12)


def test_hot_corner_is_typical_at_125_c(tmp_path):
    corner = study.CORNERS["tt_125"]
    assert (corner.models, corner.vdd, corner.temperature) == ("mos_tt", 1.20, 125.0)
    header = study.header_file(tmp_path, "tt_125").read_text()
    assert ".lib cornerMOSlv.lib mos_tt" in header and ".temp 125" in header


def test_plot_has_a_curve_per_topology_in_every_panel():
    kept, targets = {}, {}
    for gate in study.GATES:
        kept[gate] = [study.Point(sweep.Size(width, 0.13), {c: (250 + 100 * width) * PICO for c in study.CORNERS},
                                  None, 1.0, {c: {w: 0.5 + width for w in study.LONG_WIDTHS} for c in study.CORNERS},
                                  {c: 0.05 for c in study.CORNERS}) for width in (0.15, 0.20, 0.25, 0.30, 0.35)]
    for fanin in study.FANINS:
        for corner in study.CORNERS:
            targets[fanin, corner] = 270 * PICO
    tree = ElementTree.fromstring(study.svg_plot(1e-9, study.GATES, kept, targets))
    lines = tree.findall("{http://www.w3.org/2000/svg}polyline")
    assert len(lines) == len(study.FANINS) * len(study.CORNERS) * len(study.TOPOLOGIES)
    assert all(len(line.get("points").split()) == 5 for line in lines)


# second simulations on the OR8 schematic at tt

def measured(width, folder):
    size = sweep.Size(width, 0.13)
    cell = study.gate_cell(GATE, size, folder / size.label.replace("/", "_"))
    header = study.header_file(folder / "headers", "tt")
    reference, _ = sweep.run_point(cell, study.CORNERS["tt"], folder / size.label.replace("/", "_") / "tt")
    ungs, _ = study.noise_point(GATE, cell, "tt", header, folder / size.label.replace("/", "_") / "noise")
    return reference, ungs


def test_interpolated_ung_matches_a_run_at_the_interpolated_size(tmp_path, monkeypatch):
    # the target is the delay of MK 0.25 um, read from the sweep of its two neighbours alone;
    # only the long widths are compared, so the 300 ps and 30 ps runs are left out
    long_widths = [condition for condition in study.search_conditions() if condition.width >= 1e-9]
    monkeypatch.setattr(study, "search_conditions", lambda: long_widths)
    monkeypatch.setattr(study, "short_peak", lambda setting, folder: 0.0)
    with ThreadPoolExecutor(max_workers=3) as pool:
        low, middle, high = pool.map(lambda width: measured(width, tmp_path), (0.20, 0.25, 0.30))
    reading = study.locate([(0.20, low[0]), (0.30, high[0])], middle[0])
    assert reading.reached
    assert reading.keeper == pytest.approx(0.25, abs=0.01)
    for width in (1e-9, 10e-9):
        interpolated = reading.value([low[1][width], high[1][width]])
        assert interpolated == pytest.approx(middle[1][width], abs=SEARCH_ERROR + INTERPOLATION_ERROR)


@pytest.mark.slow
def test_study_point_matches_the_signoff_bench_on_the_schematic(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    bench = subprocess.run([sys.executable, "-m", "epidom.noise", "noise", "--cell", GATE.cell,
                            "--netlist", str(GATE.netlist), "--header", str(header), "--dir", str(tmp_path / "bench"),
                            "--vdd", "1.2", "--workers", "3"], cwd=REPO, capture_output=True, text=True)
    assert bench.returncode == 0, bench.stderr
    rows = [line.split() for line in (tmp_path / "bench" / "ung_table.txt").read_text().splitlines()[1:]]
    long_pulse = [float(row[3]) for row in rows if row[0] == "1000"]
    assert len(long_pulse) == len(noise.POSITIONS) * len(noise.LOADS)

    _, ungs = measured(0.15, tmp_path / "study")
    assert ungs[1e-9] == pytest.approx(min(long_pulse), abs=5e-3)


def test_study_corners_keep_the_sign_off_corners():
    for name in ("tt", "ss"):
        assert study.CORNERS[name] == spice.CORNERS[name]
