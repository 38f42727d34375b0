from pathlib import Path

import pytest

from epidom import measure
from epidom.measure import MeasureError, Wave

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
NS = 1e-9
LEVEL = 0.6
MARGIN = 1e-6


def ramp(start, stop, rising, end=10 * NS, name="ramp"):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return Wave((0.0, start, stop, end), (low, low, high, high), name)


def triangle(peak):
    return Wave((0.0, 1 * NS, 2 * NS), (0.0, peak, 0.0), "triangle")


def dip(bottom):
    return Wave((0.0, 1 * NS, 2 * NS), (VDD, bottom, VDD), "dip")


# crossing

def test_rise_just_past_level():
    peak = LEVEL + MARGIN
    moment = measure.crossing(triangle(peak), LEVEL, True, 0.0, 2 * NS)
    assert moment == pytest.approx(LEVEL / peak * NS, rel=1e-12)


def test_rise_just_short_of_level_raises():
    with pytest.raises(MeasureError, match="does not rise through 0.6"):
        measure.crossing(triangle(LEVEL - MARGIN), LEVEL, True, 0.0, 2 * NS)


def test_fall_just_past_level():
    bottom = LEVEL - MARGIN
    moment = measure.crossing(dip(bottom), LEVEL, False, 0.0, 2 * NS)
    assert moment == pytest.approx((VDD - LEVEL) / (VDD - bottom) * NS, rel=1e-12)


def test_fall_just_short_of_level_raises():
    with pytest.raises(MeasureError, match="does not fall through 0.6"):
        measure.crossing(dip(LEVEL + MARGIN), LEVEL, False, 0.0, 2 * NS)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_flat_wave_never_crosses(rising):
    flat = Wave((0.0, 1 * NS, 2 * NS), (0.3, 0.3, 0.3), "flat")
    with pytest.raises(MeasureError, match="flat does not"):
        measure.crossing(flat, LEVEL, rising, 0.0, 2 * NS)


def test_crossing_picks_first_in_window():
    wave = Wave(tuple(index * NS for index in range(5)), (0.0, VDD, 0.0, VDD, 0.0), "pulses")
    assert measure.crossing(wave, LEVEL, True, 0.0, 4 * NS) == pytest.approx(0.5 * NS)
    assert measure.crossing(wave, LEVEL, True, 1 * NS, 4 * NS) == pytest.approx(2.5 * NS)
    assert measure.crossing(wave, LEVEL, False, 0.0, 4 * NS) == pytest.approx(1.5 * NS)


def test_crossing_before_window_is_not_taken():
    wave = ramp(1 * NS, 2 * NS, True)
    with pytest.raises(MeasureError):
        measure.crossing(wave, LEVEL, True, 1.6 * NS, 3 * NS)


def test_crossing_after_window_is_not_taken():
    wave = ramp(1 * NS, 2 * NS, True)
    with pytest.raises(MeasureError):
        measure.crossing(wave, LEVEL, True, 0.0, 1.4 * NS)


def test_window_outside_run_raises():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.crossing(ramp(1 * NS, 2 * NS, True), LEVEL, True, 0.0, 11 * NS)


# delay and transition of ramps

# source 0 to 1.2 V from 1 ns to 2 ns (50% at 1.5 ns), target over 0.8 ns from 1.8 ns (50% at 2.2 ns)
SOURCE_START, SOURCE_STOP = 1.0 * NS, 2.0 * NS
TARGET_START, TARGET_STOP = 1.8 * NS, 2.6 * NS
DELAY = 0.7 * NS
TRANSITION = 0.48 * NS


@pytest.mark.parametrize("source_rising", [True, False], ids=["source_rise", "source_fall"])
@pytest.mark.parametrize("target_rising", [True, False], ids=["target_rise", "target_fall"])
def test_delay_of_ramps(source_rising, target_rising):
    source = ramp(SOURCE_START, SOURCE_STOP, source_rising, name="source")
    target = ramp(TARGET_START, TARGET_STOP, target_rising, name="target")
    value = measure.delay(source, target, VDD, source_rising, target_rising, 0.5 * NS, 5 * NS)
    assert value == pytest.approx(DELAY, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_transition_of_ramp(rising):
    target = ramp(TARGET_START, TARGET_STOP, rising, name="target")
    assert measure.transition(target, VDD, rising, 0.5 * NS, 5 * NS) == pytest.approx(TRANSITION, rel=1e-9)


def test_transition_of_ramp_with_bend():
    # 0 to 0.6 V over 1 ns, then to 1.2 V over 0.25 ns, so 20% is reached at 0.4 ns and 80% at 1.15 ns
    wave = Wave((0.0, 1 * NS, 1.25 * NS, 3 * NS), (0.0, 0.6, 1.2, 1.2), "bend")
    assert measure.transition(wave, VDD, True, 0.0, 3 * NS) == pytest.approx(0.75 * NS, rel=1e-9)


def test_delay_ignores_target_edge_before_source():
    source = ramp(SOURCE_START, SOURCE_STOP, True, name="source")
    target = Wave((0.0, 0.6 * NS, 0.8 * NS, TARGET_START, TARGET_STOP, 10 * NS),
                  (0.0, 0.0, VDD, VDD, 0.0, 0.0), "target")
    assert measure.delay(source, target, VDD, True, False, 0.5 * NS, 5 * NS) == pytest.approx(DELAY, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(1.6 * NS, 5 * NS), (0.0, 0.9 * NS)], ids=["before", "after"])
def test_delay_with_source_edge_outside_window_raises(start, stop):
    source = ramp(SOURCE_START, SOURCE_STOP, True, name="source")
    target = ramp(TARGET_START, TARGET_STOP, True, name="target")
    with pytest.raises(MeasureError, match="source does not rise"):
        measure.delay(source, target, VDD, True, True, start, stop)


def test_delay_with_no_target_edge_raises():
    source = ramp(SOURCE_START, SOURCE_STOP, True, name="source")
    target = ramp(TARGET_START, TARGET_STOP, True, name="target")
    with pytest.raises(MeasureError, match="target does not fall"):
        measure.delay(source, target, VDD, True, False, 0.5 * NS, 5 * NS)


# extreme and integral on a triangle of 2 V peak at 1 s

TRIANGLE = Wave((0.0, 1.0, 2.0), (0.0, 2.0, 0.0), "triangle")


@pytest.mark.parametrize("start, stop, highest, lowest", [
    (0.0, 2.0, 2.0, 0.0),
    (0.5, 1.5, 2.0, 1.0),
    (0.25, 0.75, 1.5, 0.5),
    (1.25, 1.75, 1.5, 0.5),
])
def test_extreme_of_triangle(start, stop, highest, lowest):
    assert measure.extreme(TRIANGLE, start, stop, highest=True) == pytest.approx(highest)
    assert measure.extreme(TRIANGLE, start, stop, highest=False) == pytest.approx(lowest)


@pytest.mark.parametrize("start, stop, area", [
    (0.0, 2.0, 2.0),
    (0.5, 1.5, 1.5),
    (0.5, 1.0, 0.75),
    (1.0, 2.0, 1.0),
    (1.25, 1.75, 0.5),
])
def test_integral_of_triangle(start, stop, area):
    assert measure.integral(TRIANGLE, start, stop) == pytest.approx(area)


def test_integral_across_step():
    step = Wave((0.0, 1.0, 1.0, 2.0), (0.0, 0.0, 1.0, 1.0), "step")
    assert measure.integral(step, 0.0, 2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop", [(-0.5, 1.0), (1.0, 2.5), (1.0, 1.0)])
def test_extreme_and_integral_outside_run_raise(start, stop):
    with pytest.raises(MeasureError, match="outside the run"):
        measure.extreme(TRIANGLE, start, stop)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral(TRIANGLE, start, stop)


@pytest.mark.parametrize("time, value", [
    ((0.0,), (0.0,)),
    ((0.0, 1.0), (0.0,)),
    ((0.0, 2.0, 1.0), (0.0, 1.0, 2.0)),
    ((0.0, 1.0), (0.0, float("nan"))),
    ((0.0, float("inf")), (0.0, 1.0)),
], ids=["one_point", "unequal", "backwards", "nan", "inf"])
def test_bad_wave_raises(time, value):
    with pytest.raises(MeasureError):
        Wave(time, value, "bad")


# slowest

@pytest.mark.parametrize("cases, name", [
    ({"a0": (1.0e-10, 5e-11), "all": (1.2e-10, 4e-11)}, "all"),
    ({"all": (1.2e-10, 4e-11), "a0": (1.0e-10, 5e-11)}, "all"),
    ({"a0": (1.3e-10, 5e-11), "all": (1.2e-10, 6e-11)}, "a0"),
    ({"all": (1.2e-10, 6e-11), "a0": (1.3e-10, 5e-11)}, "a0"),
], ids=["all_last", "all_first", "a0_first", "a0_last"])
def test_slowest_picks_largest_delay(cases, name):
    assert measure.slowest(cases) == (name, cases[name])


def test_slowest_tie_picks_first_name():
    first = {"a1": (1.2e-10, 6e-11), "a0": (1.2e-10, 5e-11)}
    second = {"a0": (1.2e-10, 5e-11), "a1": (1.2e-10, 6e-11)}
    assert measure.slowest(first) == measure.slowest(second) == ("a0", (1.2e-10, 5e-11))


def test_slowest_of_nothing_raises():
    with pytest.raises(MeasureError, match="no case"):
        measure.slowest({})


# ngspice wrdata files

def test_read_columns():
    waves = measure.read_columns(CASES / "measure_waves.txt", ["V(X)", "i(vvdd)"])
    assert sorted(waves) == ["V(X)", "i(vvdd)"]
    assert waves["V(X)"].time == (0.0, 1e-10, 2e-10)
    assert waves["V(X)"].value == (0.0, 0.6, 1.2)
    assert waves["i(vvdd)"].value == (-1e-6, -2e-6, -5e-7)
    assert waves["i(vvdd)"].name == "i(vvdd)"


@pytest.mark.parametrize("case, message", [
    ("measure_empty.txt", "is empty"),
    ("measure_absent.txt", "cannot read waveforms"),
    ("measure_header.txt", "columns are"),
    ("measure_short_row.txt", "line 3: 2 fields, expected 3"),
    ("measure_not_number.txt", "line 3"),
    ("measure_nan.txt", "not a number"),
    ("measure_backwards.txt", "time runs backwards"),
    ("measure_one_row.txt", "two points or more"),
])
def test_read_columns_rejects(case, message):
    assert (CASES / case).is_file() == (case != "measure_absent.txt")
    with pytest.raises(MeasureError, match=message):
        measure.read_columns(CASES / case, ["v(x)", "i(vvdd)"])


def test_read_columns_rejects_missing_column():
    with pytest.raises(MeasureError, match="columns are"):
        measure.read_columns(CASES / "measure_waves.txt", ["v(x)"])
