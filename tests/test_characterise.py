import math
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from epidom import characterise, liberty, measure, spice
from epidom.characterise import CharacteriseError, Job

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
EXTRACTED = REPO / "build" / "extracted"
VDD = spice.CORNERS["tt"].vdd

TEST_CELL = "characterise_or2"
REAL_CELL = "epidom_or4_fb_1"

SLEW_COUNT = len(characterise.SLEWS)
LOAD_COUNT = len(characterise.LOADS)
WIDTH_COUNT = len(characterise.CONSTRAINT_SLEWS)


# constraint scans

LOW, HIGH = 0.0, 1.0
FINEST = (HIGH - LOW) / math.prod(characterise.SCAN_STEPS)


def fake_pass(edge, failing=None, passing=None):
    calls = []

    def passes(value):
        if failing and failing[0] <= value <= failing[1]:
            return False
        if passing and passing[0] <= value <= passing[1]:
            return True
        return value >= edge

    def run_pass(values, number):
        calls.append((number, list(values)))
        return {value: passes(value) for value in values}

    return run_pass, calls


def full_search(run_pass, low, high, label):
    # every value of every scan run, ends included
    for number, steps in enumerate(characterise.SCAN_STEPS):
        values = [low + (high - low) * step / steps for step in range(steps + 1)]
        low, high = characterise.scan(run_pass(values, number), values, label)
    return high


def test_scan_brackets_last_failure():
    values = [0.0, 0.25, 0.5, 0.75, 1.0]
    assert characterise.scan(dict(zip(values, [False, False, True, True, True])), values, "scan") == (0.25, 0.5)
    assert characterise.scan(dict(zip(values, [False, True, True, True, True])), values, "scan") == (0.0, 0.25)
    assert characterise.scan(dict(zip(values, [False, False, False, False, True])), values, "scan") == (0.75, 1.0)


def test_scan_moves_above_failing_band():
    values = [0.0, 0.25, 0.5, 0.75, 1.0]
    assert characterise.scan(dict(zip(values, [False, True, False, True, True])), values, "scan") == (0.5, 0.75)
    assert characterise.scan(dict(zip(values, [False, False, True, False, True])), values, "scan") == (0.75, 1.0)


@pytest.mark.parametrize("verdicts", [[True, False, True], [False, True, False], [True, True, True], [False, False, False]],
                         ids=["starts_passing", "ends_failing", "all_passing", "all_failing"])
def test_scan_without_fail_to_pass_raises(verdicts):
    values = [0.0, 0.5, 1.0]
    with pytest.raises(CharacteriseError, match="scan: the scan from 0 to 1 s does not go from fail to pass"):
        characterise.scan(dict(zip(values, verdicts)), values, "scan")


@pytest.mark.parametrize("edge", [LOW + 1e-6, 0.37, HIGH - 1e-6], ids=["near_low", "middle", "near_high"])
def test_search_finds_edge(edge):
    run_pass, calls = fake_pass(edge)
    result = characterise.search(run_pass, LOW, HIGH, "search")
    assert edge <= result <= edge + FINEST * (1 + 1e-9)
    # the first scan runs both ends, every later one its inner values alone
    counts = [steps - 1 if number else steps + 1 for number, steps in enumerate(characterise.SCAN_STEPS)]
    assert [(number, len(values)) for number, values in calls] == list(enumerate(counts))


@pytest.mark.parametrize("edge, failing, passing", [
    (LOW + 1e-6, None, None), (0.37, None, None), (HIGH - 1e-6, None, None), (1 / 24, None, None), (23 / 24, None, None),
    (0.2, (0.25, 0.35), None), (0.2, (0.8, 0.9), None), (0.2, (0.4, 0.4 + FINEST / 2), None), (0.6, None, (0.1, 0.2)),
], ids=["near_low", "middle", "near_high", "on_first_step", "on_last_step", "failing_band", "failing_band_near_high",
        "failing_sliver", "passing_band"])
def test_search_reusing_ends_matches_full_search(edge, failing, passing):
    reused, reused_calls = fake_pass(edge, failing, passing)
    full, full_calls = fake_pass(edge, failing, passing)
    assert characterise.search(reused, LOW, HIGH, "search") == full_search(full, LOW, HIGH, "search")
    assert [values for _, values in reused_calls[1:]] == [values[1:-1] for _, values in full_calls[1:]]
    assert reused_calls[0] == full_calls[0]


def test_search_never_runs_a_later_scan_end():
    run_pass, calls = fake_pass(0.37)
    characterise.search(run_pass, LOW, HIGH, "search")
    for (_, before), (_, after) in zip(calls, calls[1:]):
        assert not set(after) & set(before)


@pytest.mark.parametrize("edge", [LOW, LOW - 0.1, HIGH + 1e-6, HIGH + 0.1],
                         ids=["passes_at_low", "passes_below_low", "fails_at_high", "fails_above_high"])
def test_search_without_bracket_raises(edge):
    run_pass, calls = fake_pass(edge)
    with pytest.raises(CharacteriseError, match="search: the scan from 0 to 1 s does not go from fail to pass"):
        characterise.search(run_pass, LOW, HIGH, "search")
    assert len(calls) == 1


@pytest.mark.parametrize("failing, passing", [(None, (LOW, LOW + FINEST)), ((HIGH - FINEST, HIGH), None)],
                         ids=["starts_passing", "ends_failing"])
def test_search_with_passing_low_or_failing_high_raises(failing, passing):
    run_pass, calls = fake_pass(0.5, failing, passing)
    with pytest.raises(CharacteriseError, match="search: the scan from 0 to 1 s does not go from fail to pass"):
        characterise.search(run_pass, LOW, HIGH, "search")
    assert len(calls) == 1


@pytest.mark.parametrize("band", [(0.25, 0.35), (0.8, 0.9)], ids=["near_edge", "near_high"])
def test_search_moves_above_failing_band(band):
    run_pass, _ = fake_pass(0.2, failing=band)
    result = characterise.search(run_pass, LOW, HIGH, "search")
    assert band[1] < result <= band[1] + FINEST * (1 + 1e-9)


def test_search_ignores_passing_band_below_edge():
    run_pass, _ = fake_pass(0.6, passing=(0.1, 0.2))
    result = characterise.search(run_pass, LOW, HIGH, "search")
    assert 0.6 <= result <= 0.6 + FINEST * (1 + 1e-9)


@pytest.mark.parametrize("edges", [(0.37, 0.62), (0.62, 0.37)], ids=["first_lower", "first_higher"])
def test_search_all_keeps_keys_apart_and_shares_passes(edges):
    ranges = {"a": (LOW, HIGH), "b": (LOW - 0.5, HIGH + 0.5)}
    calls = []

    def run_pass(asked, number):
        calls.append(number)
        return {key: {value: value >= edge for value in values} for (key, values), edge in zip(asked.items(), edges)}

    found = characterise.search_all(run_pass, ranges, lambda key: f"search {key}")
    for (key, (low, high)), edge in zip(ranges.items(), edges):
        alone, _ = fake_pass(edge)
        assert found[key] == characterise.search(alone, low, high, "search")
    assert calls == list(range(len(characterise.SCAN_STEPS)))


def test_search_all_names_the_key_without_bracket():
    def run_pass(asked, number):
        return {key: {value: key == "a" and value >= 0.5 for value in values} for key, values in asked.items()}

    with pytest.raises(CharacteriseError, match="search b: the scan from 0 to 1 s does not go from fail to pass"):
        characterise.search_all(run_pass, {"a": (LOW, HIGH), "b": (LOW, HIGH)}, lambda key: f"search {key}")


# setup searches: the coarse scan, every value from its last failure up at most DENSE apart, then the finer scans

STEPS, DENSE = (8, 4, 4, 4), 0.05


def dense_search(edge, failing=None):
    run_pass, calls = fake_pass(edge, failing)
    return characterise.search(run_pass, LOW, HIGH, "search", STEPS, DENSE), calls


def dense_points(edge):
    """The values of the dense scan when the coarse scan's last failure lies below edge: each coarse step split in
    three, since 1/8 over DENSE is 2.5."""
    coarse = characterise.steps_of(LOW, HIGH, STEPS[0])
    last_fail = max(value for value in coarse if value < edge)
    return [last_fail + (HIGH - LOW) / STEPS[0] * step / 3 for step in range(round((HIGH - last_fail) * STEPS[0] * 3) + 1)]


@pytest.mark.parametrize("edge", [0.2, 0.37, 0.9], ids=["low", "middle", "high"])
def test_dense_search_finds_edge_to_a_64th_of_the_dense_step(edge):
    found, calls = dense_search(edge)
    assert edge <= found <= edge + DENSE / 64 * (1 + 1e-9)
    # the coarse scan runs both ends; the dense scan runs up to the top of the range, and only the values
    # that the coarse scan did not run
    points = dense_points(edge)
    coarse = calls[0][1]
    assert [len(values) for _, values in calls] == [STEPS[0] + 1, len(points) - len(points) // 3 - 1, 3, 3, 3]
    assert calls[1][1] == pytest.approx([point for number, point in enumerate(points) if number % 3], abs=1e-12)
    assert not set(calls[1][1]) & set(coarse)
    assert max(later - earlier for earlier, later in zip(points, points[1:])) <= DENSE * (1 + 1e-9)


@pytest.mark.parametrize("start", [0.5 + 1e-6, 0.52, 0.55, 0.575 - 1e-6], ids=["above_coarse", "inside", "middle", "below_coarse"])
def test_dense_search_moves_above_band_a_dense_step_wide(start):
    # a failing band just wider than the dense step, between two coarse values that pass, is always caught
    band = (start, start + DENSE * (1 + 1e-6))
    found, _ = dense_search(0.2, band)
    assert band[1] < found <= band[1] + DENSE / 64 * (1 + 1e-9)
    # without the dense scan the search steps over it
    run_pass, _ = fake_pass(0.2, band)
    assert characterise.search(run_pass, LOW, HIGH, "search") < band[0]


def test_dense_search_can_step_over_band_narrower_than_its_step():
    points = dense_points(0.2)
    gap = next((earlier, later) for earlier, later in zip(points, points[1:]) if earlier > 0.5)
    band = (gap[0] + 1e-6, gap[1] - 1e-6)
    found, _ = dense_search(0.2, band)
    assert found < band[0]


@pytest.mark.parametrize("bands", [((0.3, 0.36), (0.7, 0.76)), ((0.7, 0.76), (0.3, 0.36))], ids=["lower_first", "higher_first"])
def test_dense_search_moves_above_the_highest_band(bands):
    run_pass, _ = fake_pass(0.2)

    def two_bands(values, number):
        found = run_pass(values, number)
        return {value: verdict and not any(low <= value <= high for low, high in bands) for value, verdict in found.items()}

    found = characterise.search(two_bands, LOW, HIGH, "search", STEPS, DENSE)
    assert 0.76 < found <= 0.76 + DENSE / 64 * (1 + 1e-9)


def test_dense_search_all_runs_each_key_to_its_own_top():
    ranges = {"a": (LOW, HIGH), "b": (LOW - 0.5, HIGH + 0.5)}
    asked_dense = {}

    def run_pass(asked, number):
        if number == 1:
            asked_dense.update(asked)
        return {key: {value: value >= 0.37 for value in values} for key, values in asked.items()}

    found = characterise.search_all(run_pass, ranges, lambda key: f"search {key}", STEPS, DENSE)
    for key, (low, high) in ranges.items():
        alone, _ = fake_pass(0.37)
        assert found[key] == characterise.search(alone, low, high, "search", STEPS, DENSE)
        # the last inner value of the dense scan lies within a dense step of the top of the key's own range
        assert high - DENSE <= asked_dense[key][-1] < high


def test_dense_search_without_bracket_raises():
    run_pass, calls = fake_pass(HIGH + 0.1)
    with pytest.raises(CharacteriseError, match="search: the scan from 0 to 1 s does not go from fail to pass"):
        characterise.search(run_pass, LOW, HIGH, "search", STEPS, DENSE)
    assert len(calls) == 1


# searches that stop at a resolution

@pytest.mark.parametrize("least, scans", [(1 / 16, 2), (1 / 16 - 1e-12, 3)], ids=["at_limit", "just_past_limit"])
def test_resolution_stops_once_bracket_is_no_wider(least, scans):
    run_pass, calls = fake_pass(0.37)
    found = characterise.search(run_pass, LOW, HIGH, "search", (4, 4), resolution=(least, 0.0))
    # the first scan leaves a bracket of 1/4, each later one a quarter of the one before
    assert len(calls) == scans
    assert 0.37 <= found <= 0.37 + 4.0 ** -scans * (1 + 1e-9)


@pytest.mark.parametrize("edge", [-0.7, 0.7], ids=["negative", "positive"])
def test_resolution_share_of_the_value(edge):
    run_pass, calls = fake_pass(edge)
    share = 0.01
    found = characterise.search(run_pass, -1.0, 1.0, "search", (4, 4), resolution=(1e-9, share))
    width = 2.0 / 4 ** len(calls)
    assert edge <= found <= edge + width * (1 + 1e-9)
    # the last bracket is within the share of the entry, the one before is not
    assert width <= share * abs(found) < 4 * width


def test_setup_search_of_a_slow_clock_entry():
    # the setup settings on the range of the HS OR8 at ss, 0.51636 ns data and 2.5074 ns CLK, with a band
    # like the one found there
    low, high, edge, band = -3.52e-9, 2.82e-9, -1.9e-9, (-1.06e-9, -0.8e-9)
    run_pass, _ = fake_pass(edge, band)
    found = characterise.search(run_pass, low, high, "search", characterise.SETUP_SCAN_STEPS, characterise.SETUP_DENSE_STEP,
                                characterise.SETUP_RESOLUTION)
    least, share = characterise.SETUP_RESOLUTION
    assert band[1] < found <= band[1] + max(least, share * abs(found)) * (1 + 1e-9)


def test_resolution_keeps_keys_apart():
    ranges = {"near": (LOW, HIGH), "far": (LOW - 8.0, HIGH)}
    counts = {}

    def run_pass(asked, number):
        for key in asked:
            counts[key] = counts.get(key, 0) + 1
        return {key: {value: value >= 0.37 for value in values} for key, values in asked.items()}

    found = characterise.search_all(run_pass, ranges, lambda key: f"search {key}", (4, 4), resolution=(1 / 16, 0.0))
    for key, (low, high) in ranges.items():
        alone, calls = fake_pass(0.37)
        assert found[key] == characterise.search(alone, low, high, "search", (4, 4), resolution=(1 / 16, 0.0))
        assert counts[key] == len(calls)
    # the wider range needs more scans and runs on alone once the other has ended
    assert counts["far"] > counts["near"]


class StageCycle:
    """A stand-in for one cycle of a search: its stage and its verdict."""

    def __init__(self, stage, passes):
        self.stage = stage
        self.passes = passes


def staged_search(monkeypatch, edges):
    """run_searches over one key whose value passes stage i at or above edges[i]; the cycles each stage ran."""
    ran = []

    def scan_verdicts(folder, cell, corner, cycles, title):
        stages = {cycle.stage for cycle in cycles}
        assert len(stages) == 1 and f"stage {stages.pop()}" in title
        ran.append(list(cycles))
        return [cycle.passes for cycle in cycles]

    monkeypatch.setattr(characterise, "scan_verdicts", scan_verdicts)
    cycles = lambda key, value: [StageCycle(stage, value >= edge) for stage, edge in enumerate(edges)]
    found = characterise.run_searches(fake_cell(), "tt", {0: (LOW, HIGH)}, cycles, "setup", "unused")
    return found[0], ran


@pytest.mark.parametrize("edges", [(0.3, 0.6), (0.6, 0.3), (0.45, 0.45)], ids=["second_later", "first_later", "equal"])
def test_run_searches_takes_the_latest_stage(monkeypatch, edges):
    found, _ = staged_search(monkeypatch, edges)
    assert max(edges) <= found <= max(edges) + FINEST * (1 + 1e-9)


@pytest.mark.parametrize("edges", [(0.3, 0.6), (0.6, 0.3)], ids=["second_later", "first_later"])
def test_run_searches_runs_a_stage_only_where_the_earlier_passed(monkeypatch, edges):
    _, ran = staged_search(monkeypatch, edges)
    for earlier, later in zip(ran, ran[1:]):
        if later[0].stage == 1:
            assert len(later) == sum(cycle.passes for cycle in earlier)
    assert {cycles[0].stage for cycles in ran} == {0, 1}


def test_run_searches_without_bracket_names_the_key(monkeypatch):
    with pytest.raises(CharacteriseError, match="characterise_or2 tt setup 0: the scan from 0 to 1 s does not go from fail to pass"):
        staged_search(monkeypatch, (0.3, HIGH + 0.1))


# setup cycles

SETUP_SLEW, SETUP_CLOCK = characterise.CONSTRAINT_SLEWS[0], characterise.CONSTRAINT_SLEWS[1]


def setup_moments(lead, ahead):
    timeline, feasible = characterise.setup_cycle(fake_cell(), VDD, SETUP_SLEW, SETUP_CLOCK, lead, ahead)
    assert feasible
    (_, start, stop, kind), = timeline.windows
    return timeline, start, stop, kind


def crossing_time(points, level, rising):
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if (value0 < level <= value1) if rising else (value0 > level >= value1):
            return time0 + (time1 - time0) * (level - value0) / (value1 - value0)
    raise AssertionError(f"no crossing of {level} V in {points}")


@pytest.mark.parametrize("ahead", [0.0, 100e-12])
@pytest.mark.parametrize("lead", [-150e-12, 0.0, 400e-12, 600e-12], ids=["after_clock", "at_clock", "within_clock_ramp", "before_clock"])
def test_setup_cycle_follows_an_evaluation_and_rises_late(lead, ahead):
    timeline, start, stop, kind = setup_moments(lead, ahead)
    data_ramp, clock_ramp = characterise.ramp_of(SETUP_SLEW), characterise.ramp_of(SETUP_CLOCK)
    clock = timeline.points["clk"]
    assert [level for _, level in clock] == [VDD, VDD, 0.0, 0.0, VDD]
    clock_fall_end, clock_start = clock[2][0], clock[3][0]
    clock_middle = crossing_time(clock[2:], VDD / 2, True)
    assert start == pytest.approx(clock_start) and kind == "stays_low"
    for pin in ("a0", "a1"):
        points = timeline.points[pin]
        assert points[0] == (0.0, 0.0)
        rise_start, rise_end = points[1][0], points[2][0]
        fall_start = points[-2][0]
        assert points[2][1] == VDD and points[-1][1] == 0.0
        assert rise_start >= clock_fall_end + characterise.SETUP_PRECHARGE - 1e-15
        assert rise_end - rise_start == pytest.approx(data_ramp)
        # the pins have been high for ahead when CLK starts to rise or their own fall starts
        assert rise_end == pytest.approx(min(clock_start, fall_start) - ahead)
        assert clock_middle - crossing_time(points[2:], VDD / 2, False) == pytest.approx(lead)
    assert stop == pytest.approx(max(clock_start + clock_ramp, fall_start + data_ramp) + characterise.EVALUATION)


def test_setup_cycle_without_ahead_before_clock_is_a_pulse():
    timeline, *_ = setup_moments(600e-12, 0.0)
    assert [level for _, level in timeline.points["a0"]] == [0.0, 0.0, VDD, 0.0]


def test_setup_cycles_of_the_fastest_data_transition_come_first():
    assert characterise.SETUP_AHEADS[0] == (0.0, 50e-12, 100e-12)
    assert all(aheads == (0.0,) for aheads in characterise.SETUP_AHEADS[1:])
    assert len(characterise.SETUP_AHEADS) == len(characterise.CONSTRAINT_SLEWS)


# the starting state of a cycle

ANDOR = characterise.Cell("epidom_ao22_fb_1", ("A1", "A2", "B1", "B2"), CASES / "characterise_or2.spice", 27.216)


def start_waves(x_start):
    return {"v(x)": measure.Wave((0.0, 1e-9), (x_start, x_start), "v(x)")}


@pytest.mark.parametrize("clock, high, expect", [
    (True, (), 0.0), (True, ("a0",), VDD), (False, ("a0", "a1"), 0.0), (True, ("a0", "a1"), VDD),
], ids=["evaluation_pins_low", "evaluation_one_pin", "precharge", "evaluation_every_pin"])
def test_starting_level_of_an_or(clock, high, expect):
    timeline = characterise.Timeline(["clk", "a0", "a1"], VDD, high=(["clk"] if clock else []) + list(high))
    assert characterise.starting_level(timeline, fake_cell(), VDD) == expect


@pytest.mark.parametrize("high, expect", [(("a1",), 0.0), (("a1", "b2"), 0.0), (("b1", "b2"), VDD), (("a1", "a2", "b1"), VDD)],
                         ids=["half_path", "two_halves", "b_path", "a_path_and_more"])
def test_starting_level_of_an_and_or_needs_a_whole_path(high, expect):
    timeline = characterise.Timeline(["clk", "a1", "a2", "b1", "b2"], VDD, high=["clk", *high])
    assert characterise.starting_level(timeline, ANDOR, VDD) == expect


@pytest.mark.parametrize("x_start, fails", [(0.0, False), (0.05 * VDD - 1e-6, False), (0.05 * VDD + 1e-6, True), (VDD, True)],
                         ids=["low", "just_inside", "just_outside", "high"])
def test_check_start_stops_a_cycle_from_the_wrong_state(x_start, fails):
    # CLK high, every pin low: the keeper loop can also hold X high, which must stop the search
    timeline = characterise.Timeline(["clk", "a0", "a1"], VDD, high=["clk"])
    if fails:
        with pytest.raises(CharacteriseError, match="characterise_or2 setup pass 0, run 3: X starts at"):
            characterise.check_start(start_waves(x_start), timeline, fake_cell(), VDD, "setup pass 0, run 3")
    else:
        characterise.check_start(start_waves(x_start), timeline, fake_cell(), VDD, "setup pass 0, run 3")


def test_check_start_expects_x_high_in_an_evaluation_with_a_path_high():
    timeline = characterise.Timeline(["clk", "a0", "a1"], VDD, high=["clk", "a0", "a1"])
    characterise.check_start(start_waves(VDD), timeline, fake_cell(), VDD, "low width")
    with pytest.raises(CharacteriseError, match="X starts at 0.000 V, not 1.2 V"):
        characterise.check_start(start_waves(0.0), timeline, fake_cell(), VDD, "low width")


def test_scan_deck_starts_from_dyn_high():
    timeline, _ = characterise.setup_cycle(fake_cell(), VDD, SETUP_SLEW, SETUP_CLOCK, -100e-12, 0.0)
    deck, _ = characterise.scan_deck(fake_cell(), "tt", [timeline], "setup")
    assert ".nodeset v(xdut.dyn)=1.2" in deck.splitlines()


# netlist and LEF

def test_netlist_pins_with_continuation():
    netlist = CASES / f"{TEST_CELL}.spice"
    assert spice.subckt_ports(netlist, TEST_CELL) == ["X", "CLK", "A0", "A1", "VDD", "VSS"]
    assert characterise.netlist_pins(netlist, TEST_CELL) == ("A0", "A1")


def test_netlist_pins_missing_netlist_raises(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read the netlist"):
        characterise.netlist_pins(tmp_path / f"{TEST_CELL}.spice", TEST_CELL)


def test_netlist_pins_missing_subckt_raises():
    with pytest.raises(CharacteriseError, match="holds no .subckt characterise_or4"):
        characterise.netlist_pins(CASES / f"{TEST_CELL}.spice", "characterise_or4")


@pytest.mark.parametrize("ports", [
    ["CLK", "X", "A0", "A1", "VDD", "VSS"],
    ["X", "CLK", "A1", "A0", "VDD", "VSS"],
    ["X", "CLK", "A0", "A1", "VSS", "VDD"],
    ["X", "CLK", "A0", "A2", "VDD", "VSS"],
    ["X", "CLK", "VDD", "VSS"],
    ["X", "CLK", "A0", "A1", "VDD"],
])
def test_data_pins_wrong_order_raises(ports):
    with pytest.raises(CharacteriseError, match="expected X CLK A0.. VDD VSS"):
        characterise.data_pins(ports, TEST_CELL)


def test_data_pins_of_the_and_or():
    ports = ["X", "CLK", "A1", "A2", "B1", "B2", "VDD", "VSS"]
    assert characterise.data_pins(ports, "epidom_ao22_fb_1") == ("A1", "A2", "B1", "B2")
    with pytest.raises(CharacteriseError, match="expected X CLK A1 A2 B1 B2 VDD VSS"):
        characterise.data_pins(["X", "CLK", "A0", "A1", "A2", "A3", "VDD", "VSS"], "epidom_ao22_fb_1")
    with pytest.raises(CharacteriseError, match="expected X CLK A0.. VDD VSS"):
        characterise.data_pins(ports, TEST_CELL)


def test_lef_area():
    assert characterise.lef_area(CASES / f"{TEST_CELL}.lef") == pytest.approx(9.072)


def test_load_cell():
    cell = characterise.load_cell(TEST_CELL, CASES, CASES)
    assert cell == characterise.Cell(TEST_CELL, ("A0", "A1"), (CASES / f"{TEST_CELL}.spice").resolve(), 9.072)


def test_load_cell_missing_netlist_raises():
    with pytest.raises(CharacteriseError, match="missing netlist .*characterise_absent.spice"):
        characterise.load_cell("characterise_absent", CASES, CASES)


def test_load_cell_wrong_port_order_raises():
    with pytest.raises(CharacteriseError, match="characterise_swapped ports are CLK X A0 A1 VDD VSS"):
        characterise.load_cell("characterise_swapped", CASES, CASES)


def test_load_cell_missing_lef_raises(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read the LEF"):
        characterise.load_cell(TEST_CELL, CASES, tmp_path)


def test_load_cell_lef_without_size_raises(tmp_path):
    shutil.copy(CASES / "characterise_nosize.lef", tmp_path / f"{TEST_CELL}.lef")
    with pytest.raises(CharacteriseError, match="has no SIZE line"):
        characterise.load_cell(TEST_CELL, CASES, tmp_path)


# timeline

RAMP = 0.1e-9


def test_timeline_edge_and_window():
    timeline = characterise.Timeline(["clk", "a0"], VDD, high=["a0"])
    assert timeline.edge("rise", ["clk"], True, RAMP, 0.4e-9, "high") == characterise.QUIET
    assert timeline.edge("fall", ["clk", "a0"], False, RAMP, 0.5e-9, "low") == pytest.approx(1.0e-9)
    assert timeline.pwl("clk") == (
        "vclk clk 0 pwl(0.000000e+00 0 5.000000e-10 0 6.000000e-10 1.2 1.000000e-09 1.2 1.100000e-09 0)"
    )
    assert timeline.pwl("a0") == "va0 a0 0 pwl(0.000000e+00 1.2 1.000000e-09 1.2 1.100000e-09 0)"
    assert [(label, expect) for label, _, _, expect in timeline.windows] == [("rise", "high"), ("fall", "low")]
    assert timeline.windows[1][1] == pytest.approx(1.0e-9)
    assert timeline.windows[1][2] == pytest.approx(1.6e-9)
    assert timeline.stop == pytest.approx(1.6e-9)


def test_timeline_edge_to_present_level_raises():
    timeline = characterise.Timeline(["clk", "a0"], VDD, high=["a0"])
    with pytest.raises(CharacteriseError, match="clk is already at 0 V"):
        timeline.ramp("clk", 1e-9, RAMP, False)
    with pytest.raises(CharacteriseError, match="a0 is already at 1.2 V"):
        timeline.ramp("a0", 1e-9, RAMP, True)
    with pytest.raises(CharacteriseError, match="a0 is already at 1.2 V"):
        timeline.edge("both", ["clk", "a0"], True, RAMP, RAMP)


def test_timeline_edge_out_of_order_raises():
    timeline = characterise.Timeline(["clk"], VDD)
    with pytest.raises(CharacteriseError, match="does not follow its last point"):
        timeline.ramp("clk", 0.0, RAMP, True)
    timeline.ramp("clk", 1e-9, RAMP, True)
    for start in (0.5e-9, 1.05e-9, 1e-9 + RAMP - 1e-15):
        with pytest.raises(CharacteriseError, match="does not follow its last point"):
            timeline.ramp("clk", start, RAMP, False)
    assert timeline.ramp("clk", 1e-9 + RAMP + 1e-15, RAMP, False) == pytest.approx(1e-9 + 1.5 * RAMP + 1e-15)


def test_timeline_edge_from_end_of_last_makes_pulse():
    timeline = characterise.Timeline(["a0"], VDD)
    timeline.ramp("a0", 1e-9, RAMP, True)
    timeline.ramp("a0", 1e-9 + RAMP, RAMP, False)
    assert [level for _, level in timeline.points["a0"]] == [0.0, 0.0, VDD, 0.0]
    assert [moment for moment, _ in timeline.points["a0"]] == pytest.approx([0.0, 1e-9, 1e-9 + RAMP, 1e-9 + 2 * RAMP])


@pytest.mark.parametrize("passive", [True, False], ids=["passive", "arcs_only"])
def test_arcs_timeline_two_pins(passive):
    cell = characterise.Cell(TEST_CELL, ("A0", "A1"), CASES / f"{TEST_CELL}.spice", 9.072)
    timeline = characterise.arcs_timeline(cell, VDD, characterise.SLEWS[1], characterise.LOADS[1], passive)
    labels = [label for label, _, _, _ in timeline.windows]
    assert len(labels) == len(set(labels))
    for pin in ("a0", "a1"):
        assert {f"data_{pin}", f"rise_{pin}", f"fall_{pin}", f"fall_again_{pin}"} <= set(labels)
        assert ({f"data_rise_{pin}", f"data_fall_{pin}"} <= set(labels)) == passive
    assert {"rise_all", "fall_all", "clock_rise_idle", "clock_fall_idle"} <= set(labels)
    ends = [stop for _, _, stop, _ in timeline.windows]
    assert ends == sorted(ends)


def and_or_cell():
    return characterise.Cell("epidom_ao22_fb_1", ("A1", "A2", "B1", "B2"), REPO / "cells" / "epidom_ao22_fb_1.spice", 0.0)


def test_side_states_of_an_or():
    cell = fake_cell()
    assert cell.paths == (("A0",), ("A1",))
    assert characterise.data_sides(cell, "A1") == [()]
    assert characterise.clock_states(cell) == [("A0",), ("A1",)]
    plan = characterise.full_plan(cell)
    assert plan.sequences == (("A0", ()), ("A1", ())) and plan.clock == (("A0",), ("A1",))


def test_side_states_of_the_and_or():
    cell = and_or_cell()
    assert characterise.data_sides(cell, "A1") == [("A2",), ("A2", "B1"), ("A2", "B2")]
    assert characterise.data_sides(cell, "B2") == [("B1",), ("A1", "B1"), ("A2", "B1")]
    states = characterise.clock_states(cell)
    assert len(states) == len(set(states)) == 6
    assert ("A1", "A2", "B1", "B2") not in states and ("A1", "A2", "B1") in states


def test_chosen_plan_adds_a_sequence_for_the_clock_state():
    cell = and_or_cell()
    sides = {"A1": ("A2",), "A2": ("A1",), "B1": ("B2",), "B2": ("B1",)}
    assert characterise.chosen_plan(cell, sides, ("A1", "A2")).sequences == tuple(sides.items())
    plan = characterise.chosen_plan(cell, sides, ("A1", "A2", "B1"))
    assert plan.sequences[-1] == ("A1", ("A2", "B1")) and plan.clock == (("A1", "A2", "B1"),)


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_reference_choices_pick_the_slowest_clock_state(order):
    rise = {"a0": (134e-12, 0, 0), "a1": (136e-12, 0, 0), "all": (150e-12, 0, 0)}
    if order == "reversed":
        rise = dict(reversed(list(rise.items())))
    arcs = {"rise": rise, "sides": {"A0": (), "A1": ()}, "states": {"a0": ("A0",), "a1": ("A1",)}}
    assert characterise.reference_choices(arcs) == ({"A0": (), "A1": ()}, ("A1",))


def test_chosen_timeline_runs_clock_arcs_once():
    cell = fake_cell()
    plan = characterise.chosen_plan(cell, {"A0": (), "A1": ()}, ("A1",))
    timeline = characterise.arcs_timeline(cell, VDD, characterise.SLEWS[2], characterise.LOADS[3], False, plan)
    labels = [name for name, _, _, _ in timeline.windows]
    assert {"data_a0", "data_a1", "fall_a0", "fall_a1", "rise_a1", "fall_again_a1"} <= set(labels)
    assert "rise_a0" not in labels and "fall_again_a0" not in labels


def test_timeline_without_a_sequence_for_a_clock_state_raises():
    cell = fake_cell()
    plan = characterise.Plan((("A0", ()),), (("A1",),))
    with pytest.raises(CharacteriseError, match="no data arc leaves a1 high"):
        characterise.arcs_timeline(cell, VDD, characterise.SLEWS[1], characterise.LOADS[1], False, plan)


def test_and_or_timeline_holds_side_pins_before_the_clock():
    cell = and_or_cell()
    timeline = characterise.arcs_timeline(cell, VDD, characterise.SLEWS[1], characterise.LOADS[1], False)
    windows = {name: (start, stop) for name, start, stop, _ in timeline.windows}
    assert windows["side_rise_a1_with_a2_b1"][1] <= windows["clock_rise_idle_a1_with_a2_b1"][0]
    assert len([name for name in windows if name.startswith("data_a1")]) == 3
    assert len([name for name in windows if name.startswith("rise_") and name != "rise_all"]) == 6


def test_and_or_data_arc_is_its_slowest_side_state(tmp_path):
    cell = and_or_cell()
    slew, load = characterise.SLEWS[liberty.REFERENCE[0]], characterise.LOADS[liberty.REFERENCE[1]]
    deck, timeline, names = characterise.arcs_deck(cell, "tt", slew, load, passive=False)
    spice.run(deck, tmp_path)
    waves = measure.read_columns(tmp_path / characterise.WAVES, names)
    leakage = dict.fromkeys(characterise.leakage_states(cell), 0.0)
    arcs = characterise.measure_arcs(waves, timeline, cell, VDD, load, leakage)
    for pin in cell.pins:
        runs = {name: arc for name, arc in arcs["side_arcs"].items() if name.split("_with_")[0] == pin.lower()}
        assert len(runs) == 3
        slowest = max(runs, key=lambda name: runs[name][0])
        assert arcs["data"][pin.lower()] == runs[slowest]
        assert characterise.sequence_label(pin, arcs["sides"][pin]) == slowest
    assert len(arcs["rise"]) == 7


# tables from fake results

def shift(values, slew, load, energy_step=1e-18):
    delay, transition, energy = values
    offset = (10 * slew + load) * 1e-13
    return delay + offset, transition + offset, energy + (10 * slew + load) * energy_step


RISE = {"a0": (134e-12, 25e-12, 15.9e-15), "a1": (135e-12, 26e-12, 16.0e-15), "all": (123e-12, 23e-12, 15.5e-15)}
FALL = {
    "a0": (162e-12, 28e-12, 32.9e-15),
    "a0_again": (163e-12, 29e-12, 33.0e-15),
    "a1": (164e-12, 30e-12, 33.1e-15),
    "a1_again": (165e-12, 31e-12, 33.2e-15),
    "all": (166e-12, 27e-12, 33.3e-15),
}
DATA = {"a0": (73e-12, 23.7e-12, 10.9e-15), "a1": (74e-12, 24.7e-12, 11.0e-15)}
PINS = {
    "clk": {"rise": (5.8e-15, 4.2e-15), "fall": (5.7e-15, 8.9e-15)},
    "a0": {"rise": (1.03e-15, -0.56e-15), "fall": (1.04e-15, 0.59e-15), "rise_evaluating": (1.66e-15, 12.4e-15)},
    "a1": {"rise": (1.07e-15, -0.55e-15), "fall": (1.08e-15, 0.57e-15), "rise_evaluating": (1.68e-15, 12.3e-15)},
}
STATES = {
    "precharge_low": 1e-12,
    "precharge_one": 2e-12,
    "precharge_all": 4e-12,
    "evaluate_low": 8e-12,
    "evaluate_one": 16e-12,
    "evaluate_all": 32e-12,
}
SLOWEST_DELAY = 200e-12
COSTLIEST_ENERGY = 40e-15


def pin_figures(pins, slew, load):
    # the data pins are measured only at the smallest load and at the reference point
    step = (10 * slew + load) * 1e-18
    passive = load == 0 or (slew, load) == liberty.REFERENCE
    return {pin: {edge: (charge + step, energy + step) for edge, (charge, energy) in edges.items()}
            for pin, edges in pins.items() if passive or pin == "clk"}


def fake_results(rise=RISE, fall=FALL, pins=PINS, corner="tt"):
    results = {}
    for slew in range(SLEW_COUNT):
        for load in range(LOAD_COUNT):
            results[Job(TEST_CELL, corner, "arcs", (slew, load))] = {
                "rise": {name: shift(values, slew, load) for name, values in rise.items()},
                "fall": {name: shift(values, slew, load) for name, values in fall.items()},
                "data": {name: shift(values, slew, load) for name, values in DATA.items()},
                "pin": pin_figures(pins, slew, load),
            }
    results[Job(TEST_CELL, corner, "leakage")] = dict(STATES)
    for data in range(WIDTH_COUNT):
        results[Job(TEST_CELL, corner, "setup", (data,))] = tuple((50 + 10 * data + clock) * 1e-12 for clock in range(WIDTH_COUNT))
    results[Job(TEST_CELL, corner, "low_width")] = tuple((300 + clock) * 1e-12 for clock in range(WIDTH_COUNT))
    results[Job(TEST_CELL, corner, "high_width")] = tuple((200 + clock) * 1e-12 for clock in range(WIDTH_COUNT))
    return results


def worst_cases(cases, slowest, costliest, order):
    chosen = dict(cases)
    delay, transition, energy = chosen[slowest]
    chosen[slowest] = (SLOWEST_DELAY, transition, energy)
    delay, transition, energy = chosen[costliest]
    chosen[costliest] = (delay, transition, COSTLIEST_ENERGY)
    names = list(chosen) if order == "listed" else list(reversed(chosen))
    return {name: chosen[name] for name in names}


def fake_cell():
    return characterise.Cell(TEST_CELL, ("A0", "A1"), CASES / f"{TEST_CELL}.spice", 9.072)


def each_point():
    for slew in range(SLEW_COUNT):
        for load in range(LOAD_COUNT):
            yield slew, load


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("slowest, costliest", [("all", "all"), ("a1", "a1"), ("all", "a0_again"), ("a1_again", "all")])
def test_fall_arc_from_slowest_and_costliest_precharge(slowest, costliest, order):
    fall = worst_cases(FALL, slowest, costliest, order)
    tables = characterise.cell_tables(fake_cell(), "tt", fake_results(fall=fall))
    clock = tables["clock"]
    for slew, load in each_point():
        delay, transition, _ = shift(fall[slowest], slew, load)
        assert clock["cell_fall"][slew][load] == delay
        assert clock["fall_transition"][slew][load] == transition
        assert clock["fall_power"][slew][load] == shift(fall[costliest], slew, load)[2]


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("slowest, costliest", [("all", "all"), ("a0", "a0"), ("all", "a1"), ("a1", "all")])
def test_rise_arc_from_slowest_and_costliest_evaluation(slowest, costliest, order):
    rise = worst_cases(RISE, slowest, costliest, order)
    tables = characterise.cell_tables(fake_cell(), "tt", fake_results(rise=rise))
    clock = tables["clock"]
    for slew, load in each_point():
        delay, transition, _ = shift(rise[slowest], slew, load)
        assert clock["cell_rise"][slew][load] == delay
        assert clock["rise_transition"][slew][load] == transition
        assert clock["rise_power"][slew][load] == shift(rise[costliest], slew, load)[2]


def test_data_arcs_and_constraints():
    tables = characterise.cell_tables(fake_cell(), "tt", fake_results())
    assert tables["name"] == TEST_CELL and tables["pins"] == ["A0", "A1"] and tables["area"] == 9.072
    for pin, key in (("A0", "a0"), ("A1", "a1")):
        arc = tables["data"][pin]
        for slew, load in each_point():
            assert (arc["cell_rise"][slew][load], arc["rise_transition"][slew][load], arc["rise_power"][slew][load]) \
                == shift(DATA[key], slew, load)
        setup = tables["data_pins"][pin]["setup"]
        assert setup == [[(50 + 10 * data + clock) * 1e-12 for clock in range(WIDTH_COUNT)] for data in range(WIDTH_COUNT)]
    clock_pin = tables["clock_pin"]
    assert clock_pin["low_width"] == [(300 + index) * 1e-12 for index in range(WIDTH_COUNT)]
    assert clock_pin["high_width"] == [(200 + index) * 1e-12 for index in range(WIDTH_COUNT)]


def test_pin_figures():
    tables = characterise.cell_tables(fake_cell(), "tt", fake_results())
    reference = 11e-18
    clock_pin = tables["clock_pin"]
    assert clock_pin["rise"] == 5.8e-15 + reference
    assert clock_pin["fall"] == 5.7e-15 + reference
    assert clock_pin["rise_power"] == [4.2e-15 + 10 * slew * 1e-18 for slew in range(SLEW_COUNT)]
    assert clock_pin["fall_power"] == [8.9e-15 + 10 * slew * 1e-18 for slew in range(SLEW_COUNT)]
    a1 = tables["data_pins"]["A1"]
    assert a1["fall"] == 1.08e-15 + reference
    assert a1["rise_power"] == [-0.55e-15 + 10 * slew * 1e-18 for slew in range(SLEW_COUNT)]
    assert a1["fall_power"] == [0.57e-15 + 10 * slew * 1e-18 for slew in range(SLEW_COUNT)]


@pytest.mark.parametrize("precharge, evaluating", [(1.03e-15, 1.66e-15), (1.70e-15, 1.66e-15)],
                         ids=["evaluating_larger", "precharge_larger"])
def test_data_pin_rise_capacitance_is_larger_case(precharge, evaluating):
    pins = {name: dict(edges) for name, edges in PINS.items()}
    pins["a0"]["rise"] = (precharge, pins["a0"]["rise"][1])
    pins["a0"]["rise_evaluating"] = (evaluating, pins["a0"]["rise_evaluating"][1])
    tables = characterise.cell_tables(fake_cell(), "tt", fake_results(pins=pins))
    assert tables["data_pins"]["A0"]["rise"] == max(precharge, evaluating) + 11e-18


def test_leakage_states():
    tables = characterise.cell_tables(fake_cell(), "tt", fake_results())
    assert tables["leakage"] == {
        "!CLK&!A0&!A1": pytest.approx(1e-12),
        "!CLK&(A0|A1)": pytest.approx(3e-12),
        "CLK&!A0&!A1": pytest.approx(8e-12),
        "CLK&(A0|A1)": pytest.approx(24e-12),
    }


def test_conditions_and_function_of_the_and_or():
    assert characterise.data_conditions(fake_cell()) == ("!A0&!A1", "(A0|A1)")
    assert characterise.data_conditions(and_or_cell()) == ("!((A1&A2)|(B1&B2))", "((A1&A2)|(B1&B2))")
    assert liberty.function("(A1&A2)|(B1&B2)") == "(CLK&((A1&A2)|(B1&B2)))"
    states = characterise.leakage_states(and_or_cell())
    assert states["evaluate_one"] == ({"clk": 1}, {"a1": 1, "a2": 1})


def buffer_cell():
    return characterise.Cell("epidom_clkbuf_4", ("A",), CASES / "characterise_clkbuf.spice", 5.443)


def test_buffer_ports():
    assert characterise.data_pins(["X", "A", "VDD", "VSS"], "epidom_clkbuf_4") == ("A",)
    with pytest.raises(CharacteriseError, match="expected X A VDD VSS"):
        characterise.data_pins(["X", "CLK", "A", "VDD", "VSS"], "epidom_clkbuf_4")
    assert buffer_cell().buffer and not fake_cell().buffer


def test_buffer_has_no_constraint_jobs():
    kinds = {job.kind for job in characterise.first_jobs([buffer_cell()], ["tt"]) + characterise.second_jobs([buffer_cell()], ["tt"])}
    assert kinds == {"arcs"}


def test_buffer_arcs_leakage_and_library(tmp_path):
    cell = buffer_cell()
    results = {Job(cell.name, "tt", "leakage"): characterise.run_buffer_leakage(cell, "tt", tmp_path / "leakage")}
    assert set(results[Job(cell.name, "tt", "leakage")]) == {"low", "high"}
    slew, load = characterise.SLEWS[liberty.REFERENCE[0]], characterise.LOADS[liberty.REFERENCE[1]]
    deck, timeline, names = characterise.buffer_deck(cell, "tt", slew, load)
    spice.run(deck, tmp_path / "arcs")
    waves = measure.read_columns(tmp_path / "arcs" / characterise.WAVES, names)
    arcs = characterise.measure_buffer(waves, timeline, VDD, load, results[Job(cell.name, "tt", "leakage")])
    for edge in ("rise", "fall"):
        delay, transition, energy = arcs[edge]
        assert 5e-12 < delay < 200e-12 and 5e-12 < transition < 200e-12 and energy > 0
        assert 0.5e-15 < arcs[f"{edge}_charge"] < 5e-15
    # every point of the grid takes the reference figures here, which is enough for the writer
    for slew_index in range(SLEW_COUNT):
        for load_index in range(LOAD_COUNT):
            results[Job(cell.name, "tt", "arcs", (slew_index, load_index))] = arcs
    tables = characterise.cell_tables(cell, "tt", results)
    text = liberty.library(characterise.corner_of("tt"), [tables])
    assert 'function : "A";' in text and 'cell_footprint : "epidom_clkbuf";' in text
    assert 'related_pin : "A";' in text and "setup_rising" not in text
    assert characterise.reference_delays(tables)["a_rise"] == arcs["rise"][0]


def test_footprint_drops_the_drive():
    assert characterise.footprint("epidom_or8_fb_4") == characterise.footprint("epidom_or8_fb_1") == "epidom_or8_fb"
    assert characterise.footprint("epidom_or16_fb_2") == "epidom_or16_fb"


def test_tables_make_a_library():
    tables = characterise.cell_tables(fake_cell(), "tt", fake_results())
    text = liberty.library(characterise.corner_of("tt"), [tables])
    assert f"cell ({TEST_CELL})" in text
    assert 'when : "!CLK&(A0|A1)";' in text


def test_tables_missing_result_raise():
    results = fake_results()
    del results[Job(TEST_CELL, "tt", "high_width")]
    with pytest.raises(CharacteriseError, match="no result for characterise_or2_tt_high_width"):
        characterise.cell_tables(fake_cell(), "tt", results)


# pool and command line

POOL_JOBS = [
    Job(REAL_CELL, "tt", "arcs", (0, 0)),
    Job(REAL_CELL, "tt", "arcs", (1, 1)),
    Job(REAL_CELL, "tt", "leakage"),
]


def extracted_cell():
    netlist = EXTRACTED / f"{REAL_CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"missing {netlist}: run make (signoff extract) before the tests")
    return characterise.load_cell(REAL_CELL, EXTRACTED, REPO / "lef")


def test_pool_results_equal_with_one_and_four_workers(tmp_path):
    cell = extracted_cell()
    results, logs = {}, {}
    for workers in (1, 4):
        lines = []
        found = {}
        for stage in (POOL_JOBS[2:], POOL_JOBS[1:2], POOL_JOBS[:1]):
            found = characterise.run_pool(stage, {REAL_CELL: cell}, tmp_path / f"workers{workers}",
                                          found, workers, log=lines.append)
        results[workers] = found
        logs[workers] = lines
    assert set(results[1]) == set(POOL_JOBS)
    assert results[1] == results[4]
    assert len(logs[1]) == len(logs[4]) == len(POOL_JOBS)

    arcs = results[1][POOL_JOBS[1]]
    assert sorted(arcs["fall"]) == ["a0", "a0_again", "a1", "a1_again", "a2", "a2_again", "a3", "a3_again", "all"]
    # away from the reference point CLK rises only with the pin that was slowest there
    _, state = characterise.reference_choices(arcs)
    chosen = characterise.label(state)
    assert sorted(results[1][POOL_JOBS[0]]["rise"]) == sorted([chosen, "all"])
    assert sorted(results[1][POOL_JOBS[0]]["fall"]) == ["a0", "a1", "a2", "a3", f"{chosen}_again", "all"]
    for delay, transition, energy in list(arcs["rise"].values()) + list(arcs["fall"].values()):
        assert 10e-12 < delay < 1e-9 and 5e-12 < transition < 1e-9 and energy > 0
    assert all(power > 0 for power in results[1][POOL_JOBS[2]].values())
    for workers in (1, 4):
        for job in POOL_JOBS:
            assert (tmp_path / f"workers{workers}" / "tt" / REAL_CELL / job.label / spice.LOG).is_file()


def test_garbled_waves_fail(tmp_path):
    cell = extracted_cell()
    slew, load = characterise.SLEWS[0], characterise.LOADS[0]
    deck, timeline, names = characterise.arcs_deck(cell, "tt", slew, load)
    spice.run(deck, tmp_path)
    path = tmp_path / characterise.WAVES
    lines = path.read_text().splitlines()
    waves = measure.read_columns(path, names)
    leakage = dict.fromkeys(characterise.leakage_states(cell), 1e-9)
    assert characterise.measure_arcs(waves, timeline, cell, VDD, load, leakage)["fall"]["all"][0] > 0

    middle = len(lines) // 2
    fields = lines[middle].split()
    garbled = {
        "cut short": lines[:middle] + [lines[middle][: len(lines[middle]) // 2]],
        "not a number": lines[:middle] + [" ".join(fields[:3] + ["-nan"] + fields[4:])] + lines[middle + 1:],
        "rows swapped": lines[:middle] + [lines[middle + 1], lines[middle]] + lines[middle + 2:],
        "header only": lines[:1],
    }
    for what, text in garbled.items():
        path.write_text("\n".join(text) + "\n")
        try:
            measure.read_columns(path, names)
        except measure.MeasureError:
            continue
        pytest.fail(f"read_columns took waves that were {what}")


def test_pool_failing_check_raises(tmp_path):
    cell = characterise.load_cell(TEST_CELL, CASES, CASES)
    job = Job(TEST_CELL, "tt", "arcs", liberty.REFERENCE)
    leakage = {Job(TEST_CELL, "tt", "leakage"): dict.fromkeys(characterise.leakage_states(cell), 1e-9)}
    with pytest.raises(CharacteriseError, match=f"{job.label}: X is at .* not settled high"):
        characterise.run_pool([job], {TEST_CELL: cell}, tmp_path, leakage, 1, log=lambda line: None)


def test_pool_unknown_kind_raises(tmp_path):
    job = Job(TEST_CELL, "tt", "sweep")
    with pytest.raises(CharacteriseError, match="characterise_or2_tt_sweep: unknown job kind sweep"):
        characterise.run_pool([job], {TEST_CELL: fake_cell()}, tmp_path, {}, 2, log=lambda line: None)


def test_pool_logs_each_job_as_it_ends(tmp_path, monkeypatch):
    fast_logged = threading.Event()

    def fake_run(job, cells, work, results):
        return fast_logged.wait(1.0) if job.kind == "slow" else True

    def log(line):
        if f"{TEST_CELL}_tt_fast" in line:
            fast_logged.set()

    monkeypatch.setattr(characterise, "run_job", fake_run)
    slow, fast = Job(TEST_CELL, "tt", "slow"), Job(TEST_CELL, "tt", "fast")
    results = characterise.run_pool([slow, fast], {}, tmp_path, {}, 2, log=log)
    assert results[slow] is True


def test_main_missing_netlist_fails(tmp_path, capsys):
    code = characterise.main([
        REAL_CELL, "--corners", "tt", "--netlists", str(tmp_path / "extracted"), "--lef", str(REPO / "lef"),
        "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), "--workers", "1",
    ])
    assert code == 1
    error = capsys.readouterr().err
    assert f"characterise: missing netlist {tmp_path / 'extracted' / REAL_CELL}.spice" in error
    assert not (tmp_path / "lib").exists()


def test_command_line_missing_netlist_fails(tmp_path):
    process = subprocess.run(
        [sys.executable, "-m", "epidom.characterise", REAL_CELL, "--netlists", str(tmp_path),
         "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib")],
        cwd=REPO, capture_output=True, text=True, timeout=60,
    )
    assert process.returncode == 1
    assert "missing netlist" in process.stderr


def test_main_rejects_no_workers(tmp_path):
    with pytest.raises(SystemExit) as stop:
        characterise.main([REAL_CELL, "--workers", "0", "--out", str(tmp_path / "lib")])
    assert stop.value.code == 2


# accuracy of the simulator settings

def test_settings_match_a_fine_step_reference(tmp_path, monkeypatch):
    cell = extracted_cell()
    slew, load = characterise.SLEWS[3], characterise.LOADS[0]
    leakage = dict.fromkeys(characterise.leakage_states(cell), 0.0)

    def data_arc(folder):
        deck, timeline, names = characterise.arcs_deck(cell, "tt", slew, load, passive=False)
        assert deck.splitlines().count(spice.OPTIONS) == 1
        spice.run(deck, folder)
        waves = measure.read_columns(folder / characterise.WAVES, names)
        return characterise.measure_arcs(waves, timeline, cell, VDD, load, leakage)["data"]["a0"]

    chosen = data_arc(tmp_path / "chosen")
    monkeypatch.setattr(spice, "OPTIONS", ".option klu method=gear reltol=1e-5 trtol=0.1")
    monkeypatch.setattr(characterise, "MAX_STEP", 2e-12)
    reference = data_arc(tmp_path / "reference")
    print(f"A0 to X at 0.3294 ns, 1 fF: delay {chosen[0] * 1e12:.2f} against {reference[0] * 1e12:.2f} ps,"
          f" transition {chosen[1] * 1e12:.2f} against {reference[1] * 1e12:.2f} ps")
    assert chosen[0] == pytest.approx(reference[0], abs=1e-12)
    assert chosen[1] == pytest.approx(reference[1], abs=1e-12)
