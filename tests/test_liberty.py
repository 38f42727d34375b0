import copy
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from epidom import liberty
from epidom.liberty import LibertyError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CELL = "characterise_or2"
LIBRARY = "characterise_tt"
CORNER = liberty.Corner(LIBRARY, 1.2, 25.0)

SLEW_COUNT = len(liberty.SLEW_INDEX)
LOAD_COUNT = len(liberty.LOAD_INDEX)
CONSTRAINT_COUNT = len(liberty.CONSTRAINT_INDEX)
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12


# fake tables in SI units, each entry its base plus 0.01 per slew row and 0.001 per load column

def grid(base, unit):
    return [[(base + 0.01 * slew + 0.001 * load) * unit for load in range(LOAD_COUNT)] for slew in range(SLEW_COUNT)]


def row(base, unit, count=SLEW_COUNT):
    return [(base + 0.001 * index) * unit for index in range(count)]


def square(base, unit):
    return [[(base + 0.01 * data + 0.001 * clock) * unit for clock in range(CONSTRAINT_COUNT)]
            for data in range(CONSTRAINT_COUNT)]


LEAKAGE = {"!CLK&!A0&!A1": 210, "!CLK&(A0|A1)": 230, "CLK&!A0&!A1": 310, "CLK&(A0|A1)": 190}
CLOCK_ARC = {"cell_rise": 0.1, "rise_transition": 0.2, "cell_fall": 0.3, "fall_transition": 0.4}
CLOCK_ENERGY = {"rise_power": 0.5, "fall_power": 0.6}
DATA_ARC = {"A0": {"cell_rise": 0.7, "rise_transition": 0.8}, "A1": {"cell_rise": 1.1, "rise_transition": 1.2}}
DATA_ENERGY = {"A0": 0.9, "A1": 1.3}
CAPACITANCE = {"CLK": (5.8, 6.1), "A0": (1.6, 1.1), "A1": (1.7, 1.2)}
SETUP = {"A0": 0.05, "A1": 0.06}
HOLD = {"A0": 0.02, "A1": 0.03}


def fake_tables():
    clock = {kind: grid(base, NS) for kind, base in CLOCK_ARC.items()}
    clock.update({kind: grid(base, PJ) for kind, base in CLOCK_ENERGY.items()})
    data = {}
    data_pins = {}
    for pin in ("A0", "A1"):
        data[pin] = {kind: grid(base, NS) for kind, base in DATA_ARC[pin].items()}
        data[pin]["rise_power"] = grid(DATA_ENERGY[pin], PJ)
        rise, fall = CAPACITANCE[pin]
        data_pins[pin] = {
            "rise": rise * 1e-15,
            "fall": fall * 1e-15,
            "rise_power": row(-0.0005, PJ),
            "fall_power": row(0.0006, PJ),
            "setup": square(SETUP[pin], NS),
            "hold": square(HOLD[pin], NS),
        }
    rise, fall = CAPACITANCE["CLK"]
    return {
        "name": CELL,
        "pins": ["A0", "A1"],
        "area": 9.072,
        "leakage": {when: value * PW for when, value in LEAKAGE.items()},
        "clock": clock,
        "data": data,
        "clock_pin": {
            "rise": rise * 1e-15,
            "fall": fall * 1e-15,
            "rise_power": row(0.02, PJ),
            "fall_power": row(0.03, PJ),
            "high_width": row(0.21, NS, CONSTRAINT_COUNT),
            "low_width": row(0.31, NS, CONSTRAINT_COUNT),
        },
        "data_pins": data_pins,
    }


def write_library(folder, tables=None):
    path = Path(folder) / f"{LIBRARY}.lib"
    path.write_text(liberty.library(CORNER, [tables or fake_tables()]))
    return path


# small Liberty reader giving (name, value or arguments, children or None) per statement

TOKEN = re.compile(r'"[^"]*"|[(){};:,]|[^\s(){};:,"]+')


def parse(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    position = 0

    def statements():
        nonlocal position
        body = []
        while position < len(tokens) and tokens[position] != "}":
            name = tokens[position]
            if tokens[position + 1] == ":":
                assert tokens[position + 3] == ";", f"attribute {name} is not closed"
                body.append((name, tokens[position + 2].strip('"'), None))
                position += 4
                continue
            assert tokens[position + 1] == "(", f"{name} is neither an attribute nor a group"
            position += 2
            arguments = []
            while tokens[position] != ")":
                if tokens[position] != ",":
                    arguments.append(tokens[position].strip('"'))
                position += 1
            position += 1
            if tokens[position] == "{":
                position += 1
                children = statements()
                assert tokens[position] == "}"
                body.append((name, arguments, children))
            else:
                assert tokens[position] == ";"
                body.append((name, arguments, None))
            position += 1
        return body

    body = statements()
    assert position == len(tokens), "text left after the library group"
    return body


def groups(body, name, argument=None):
    return [entry for entry in body if entry[0] == name and entry[2] is not None
            and (argument is None or entry[1][:1] == [argument])]


def group(body, name, argument=None):
    found = groups(body, name, argument)
    assert len(found) == 1, f"{len(found)} groups {name} ({argument})"
    return found[0][2]


def attribute(body, name):
    found = [entry[1] for entry in body if entry[0] == name and entry[2] is None]
    assert len(found) == 1, f"{len(found)} attributes {name}"
    return found[0]


def related(body, name, pin, timing_type=None):
    chosen = [children for _, _, children in groups(body, name) if attribute(children, "related_pin") == pin
              and (timing_type is None or attribute(children, "timing_type") == timing_type)]
    assert len(chosen) == 1, f"{len(chosen)} groups {name} related to {pin}"
    return chosen[0]


def values(body, kind):
    rows = attribute(group(body, kind), "values")
    return [[float(number) for number in line.split(",")] for line in rows]


def close(table, expected):
    return len(table) == len(expected) and all(
        len(line) == len(want) and all(math.isclose(got, value, rel_tol=1e-6, abs_tol=1e-12)
                                       for got, value in zip(line, want))
        for line, want in zip(table, expected))


def expected_grid(base):
    return [[base + 0.01 * slew + 0.001 * load for load in range(LOAD_COUNT)] for slew in range(SLEW_COUNT)]


def expected_row(base, count=SLEW_COUNT):
    return [[base + 0.001 * index for index in range(count)]]


def expected_square(base):
    return [[base + 0.01 * data + 0.001 * clock for clock in range(CONSTRAINT_COUNT)] for data in range(CONSTRAINT_COUNT)]


@pytest.fixture(scope="module")
def cell_body(tmp_path_factory):
    path = write_library(tmp_path_factory.mktemp("liberty"))
    (name, arguments, library), = parse(path.read_text())
    assert (name, arguments) == ("library", [LIBRARY])
    return group(library, "cell", CELL)


# values in kit units

def test_area_and_leakage(cell_body):
    assert float(attribute(cell_body, "area")) == 9.072
    assert float(attribute(cell_body, "cell_leakage_power")) == pytest.approx(235)
    states = {attribute(body, "when"): float(attribute(body, "value")) for _, _, body in groups(cell_body, "leakage_power")}
    assert states == pytest.approx(LEAKAGE)


def test_clock_arc_and_energy(cell_body):
    output = group(cell_body, "pin", "X")
    assert attribute(output, "function") == "(CLK&(A0|A1))"
    timing = related(output, "timing", "CLK")
    assert attribute(timing, "timing_type") == "combinational"
    for kind, base in CLOCK_ARC.items():
        assert close(values(timing, kind), expected_grid(base)), kind
    power = related(output, "internal_power", "CLK")
    for kind, base in CLOCK_ENERGY.items():
        assert close(values(power, kind), expected_grid(base)), kind


@pytest.mark.parametrize("pin", ["A0", "A1"])
def test_data_arc_and_energy(cell_body, pin):
    output = group(cell_body, "pin", "X")
    timing = related(output, "timing", pin)
    assert attribute(timing, "timing_type") == "combinational_rise"
    assert [entry[0] for entry in timing if entry[2] is not None] == ["cell_rise", "rise_transition"]
    for kind, base in DATA_ARC[pin].items():
        assert close(values(timing, kind), expected_grid(base)), kind
    assert close(values(related(output, "internal_power", pin), "rise_power"), expected_grid(DATA_ENERGY[pin]))


def test_clock_pin(cell_body):
    clock = group(cell_body, "pin", "CLK")
    rise, fall = CAPACITANCE["CLK"]
    assert float(attribute(clock, "rise_capacitance")) == pytest.approx(rise * 1e-3)
    assert float(attribute(clock, "fall_capacitance")) == pytest.approx(fall * 1e-3)
    assert float(attribute(clock, "capacitance")) == pytest.approx((rise + fall) / 2 * 1e-3)
    width = related(clock, "timing", "CLK", "min_pulse_width")
    assert close(values(width, "rise_constraint"), expected_row(0.21, CONSTRAINT_COUNT))
    assert close(values(width, "fall_constraint"), expected_row(0.31, CONSTRAINT_COUNT))
    power = group(clock, "internal_power")
    assert close(values(power, "rise_power"), expected_row(0.02))
    assert close(values(power, "fall_power"), expected_row(0.03))


@pytest.mark.parametrize("pin", ["A0", "A1"])
def test_data_pin(cell_body, pin):
    body = group(cell_body, "pin", pin)
    rise, fall = CAPACITANCE[pin]
    assert float(attribute(body, "rise_capacitance")) == pytest.approx(rise * 1e-3)
    assert float(attribute(body, "fall_capacitance")) == pytest.approx(fall * 1e-3)
    setup = related(body, "timing", "CLK", "setup_rising")
    hold = related(body, "timing", "CLK", "hold_falling")
    assert close(values(setup, "fall_constraint"), expected_square(SETUP[pin]))
    assert close(values(hold, "fall_constraint"), expected_square(HOLD[pin]))
    power = group(body, "internal_power")
    assert close(values(power, "rise_power"), expected_row(-0.0005))
    assert close(values(power, "fall_power"), expected_row(0.0006))


# OpenSTA reads the library and looks up the tables

ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$")
FIGURE = re.compile(r"^(Delay|Slew|Check) = (\S+)$")
LOAD_PIN = re.compile(r"^\s*u1/(\w+) input \(" + CELL + r"\) (\S+)-(\S+)$")


def run_sta(folder, clock_slew, data_slew, load):
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    environment = dict(os.environ, EPIDOM_LIBERTY=str(write_library(folder)),
                       EPIDOM_VERILOG=str(CASES / "characterise_liberty_top.v"),
                       EPIDOM_CLOCK_SLEW=str(clock_slew), EPIDOM_DATA_SLEW=str(data_slew), EPIDOM_LOAD=str(load))
    process = subprocess.run([sta, "-no_init", "-exit", str(CASES / "characterise_liberty.tcl")], cwd=folder,
                             env=environment, capture_output=True, text=True, timeout=60)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    return output


def sta_figures(output):
    figures, capacitances, arc = {}, {}, None
    for line in output.splitlines():
        if match := ARC.match(line):
            arc = match.groups()
        elif (match := FIGURE.match(line)) and arc is not None:
            figures[arc + (match.group(1),)] = float(match.group(2))
        elif match := LOAD_PIN.match(line):
            capacitances[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return figures, capacitances


# clock slew, data slew and load indices, with both slews also on the constraint index
POINTS = [(0, 5, 4), (6, 0, 1)]


@pytest.mark.parametrize("clock, data, load", POINTS, ids=["fast_clock", "slow_clock"])
def test_opensta_reads_library(tmp_path, clock, data, load):
    constraint = {index: liberty.CONSTRAINT_INDEX.index(liberty.SLEW_INDEX[index]) for index in (clock, data)}
    output = run_sta(tmp_path, liberty.SLEW_INDEX[clock], liberty.SLEW_INDEX[data], liberty.LOAD_INDEX[load])
    figures, capacitances = sta_figures(output)

    def entry(base, slew):
        return pytest.approx(base + 0.01 * slew + 0.001 * load, abs=2e-6)

    def check(base):
        return pytest.approx(base + 0.01 * constraint[data] + 0.001 * constraint[clock], abs=2e-6)

    expected = {
        ("CLK", "^", "X", "^", "Delay"): entry(CLOCK_ARC["cell_rise"], clock),
        ("CLK", "^", "X", "^", "Slew"): entry(CLOCK_ARC["rise_transition"], clock),
        ("CLK", "v", "X", "v", "Delay"): entry(CLOCK_ARC["cell_fall"], clock),
        ("CLK", "v", "X", "v", "Slew"): entry(CLOCK_ARC["fall_transition"], clock),
        ("CLK", "^", "CLK", "v", "Check"): pytest.approx(0.21 + 0.001 * constraint[clock], abs=2e-6),
        ("CLK", "v", "CLK", "^", "Check"): pytest.approx(0.31 + 0.001 * constraint[clock], abs=2e-6),
    }
    for pin in ("A0", "A1"):
        expected[(pin, "^", "X", "^", "Delay")] = entry(DATA_ARC[pin]["cell_rise"], data)
        expected[(pin, "^", "X", "^", "Slew")] = entry(DATA_ARC[pin]["rise_transition"], data)
        expected[("CLK", "^", pin, "v", "Check")] = check(SETUP[pin])
        expected[("CLK", "v", pin, "v", "Check")] = check(HOLD[pin])
    assert figures == expected

    assert capacitances == {pin: pytest.approx((min(values) * 1e-3, max(values) * 1e-3), abs=2e-7)
                            for pin, values in CAPACITANCE.items()}
    assert re.search(r"^area 9\.072", output, re.MULTILINE)


# rejected tables

def with_change(change):
    tables = fake_tables()
    change(tables)
    return tables


def set_entry(path, value):
    def change(tables):
        target = tables
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


def drop(path):
    def change(tables):
        target = tables
        for key in path[:-1]:
            target = target[key]
        del target[path[-1]]
    return change


MISSING = {
    "clock_cell_fall": drop(("clock", "cell_fall")),
    "clock_fall_power": drop(("clock", "fall_power")),
    "data_rise_transition": drop(("data", "A1", "rise_transition")),
    "clock_high_width": drop(("clock_pin", "high_width")),
    "data_setup": drop(("data_pins", "A0", "setup")),
    "data_hold": set_entry(("data_pins", "A1", "hold"), None),
    "data_fall_power": drop(("data_pins", "A1", "fall_power")),
}


@pytest.mark.parametrize("change", MISSING.values(), ids=MISSING.keys())
def test_missing_table_raises(change):
    with pytest.raises(LibertyError, match="is missing"):
        liberty.library(CORNER, [with_change(change)])


BAD_NUMBERS = {
    "nan_delay": (("clock", "cell_rise", 3), 5, math.nan),
    "inf_energy": (("data", "A0", "rise_power", 6), 0, math.inf),
    "minus_inf_setup": (("data_pins", "A1", "setup", 2), 1, -math.inf),
    "nan_width": (("clock_pin", "low_width"), 3, math.nan),
    "inf_passive": (("clock_pin", "rise_power"), 6, math.inf),
}


@pytest.mark.parametrize("path, index, value", BAD_NUMBERS.values(), ids=BAD_NUMBERS.keys())
def test_non_finite_entry_raises(path, index, value):
    tables = fake_tables()
    target = tables
    for key in path:
        target = target[key]
    target[index] = value
    with pytest.raises(LibertyError, match="not a finite number"):
        liberty.library(CORNER, [tables])


@pytest.mark.parametrize("what, value", [
    ("area", math.nan),
    ("leakage", {**{when: value * PW for when, value in LEAKAGE.items()}, "CLK&!A0&!A1": math.inf}),
])
def test_non_finite_figure_raises(what, value):
    with pytest.raises(LibertyError, match="not a finite number"):
        liberty.library(CORNER, [with_change(set_entry((what,), value))])


WRONG_SIZE = {
    "delay_7x6": set_entry(("clock", "cell_rise"), [line[:-1] for line in grid(0.1, NS)]),
    "delay_6x7": set_entry(("clock", "cell_fall"), grid(0.3, NS)[:-1]),
    "delay_7x8": set_entry(("data", "A1", "cell_rise"), [line + [1e-9] for line in grid(1.1, NS)]),
    "delay_ragged": set_entry(("data", "A0", "rise_transition"), grid(0.8, NS)[:3] + [grid(0.8, NS)[3][:-1]] + grid(0.8, NS)[4:]),
    "energy_8x7": set_entry(("clock", "rise_power"), grid(0.5, PJ) + [grid(0.5, PJ)[0]]),
    "passive_6": set_entry(("clock_pin", "fall_power"), row(0.03, PJ, SLEW_COUNT - 1)),
    "passive_2d": set_entry(("data_pins", "A0", "rise_power"), [row(-0.0005, PJ)]),
    "setup_4x3": set_entry(("data_pins", "A0", "setup"), [line[:-1] for line in square(0.05, NS)]),
    "setup_3x4": set_entry(("data_pins", "A1", "setup"), square(0.06, NS)[:-1]),
    "width_5": set_entry(("clock_pin", "high_width"), row(0.21, NS, CONSTRAINT_COUNT + 1)),
    "empty": set_entry(("clock", "cell_rise"), []),
    "flat_49": set_entry(("clock", "cell_rise"), [value for line in grid(0.1, NS) for value in line]),
}


@pytest.mark.parametrize("change", WRONG_SIZE.values(), ids=WRONG_SIZE.keys())
def test_wrong_size_raises(change):
    with pytest.raises(LibertyError, match="is not"):
        liberty.library(CORNER, [with_change(change)])


def test_single_row_for_grid_raises_liberty_error():
    with pytest.raises(LibertyError):
        liberty.library(CORNER, [with_change(set_entry(("clock", "cell_rise"), row(0.1, NS)))])


def test_none_entry_raises_liberty_error():
    tables = fake_tables()
    tables["clock"]["cell_rise"][2][2] = None
    with pytest.raises(LibertyError):
        liberty.library(CORNER, [tables])


@pytest.mark.parametrize("change", [set_entry(("leakage",), {}), drop(("leakage",))], ids=["empty", "absent"])
def test_missing_leakage_raises(change):
    with pytest.raises(LibertyError, match="leakage states are missing"):
        liberty.library(CORNER, [with_change(change)])


MISSING_CAPACITANCE = {
    "clock_rise": drop(("clock_pin", "rise")),
    "clock_fall": set_entry(("clock_pin", "fall"), None),
    "data_fall": drop(("data_pins", "A1", "fall")),
    "data_rise": drop(("data_pins", "A0", "rise")),
}


@pytest.mark.parametrize("change", MISSING_CAPACITANCE.values(), ids=MISSING_CAPACITANCE.keys())
def test_missing_pin_capacitance_raises(change):
    with pytest.raises(LibertyError, match="pin capacitance is missing"):
        liberty.library(CORNER, [with_change(change)])


def test_nan_pin_capacitance_raises():
    with pytest.raises(LibertyError, match="A0 rise capacitance is nan"):
        liberty.library(CORNER, [with_change(set_entry(("data_pins", "A0", "rise"), math.nan))])


@pytest.mark.parametrize("change, message", [
    (drop(("data", "A1")), "a data arc is missing"),
    (drop(("clock",)), "the clock arc or a data arc is missing"),
    (drop(("clock_pin",)), "the CLK pin figures are missing"),
    (drop(("data_pins", "A1")), "the figures of pin A1 are missing"),
], ids=["data_arc", "clock_arc", "clock_pin", "data_pin"])
def test_missing_group_raises(change, message):
    with pytest.raises(LibertyError, match=message):
        liberty.library(CORNER, [with_change(change)])


def test_no_cells_raises():
    with pytest.raises(LibertyError, match="no cells"):
        liberty.library(CORNER, [])


def test_tables_left_unchanged():
    tables = fake_tables()
    before = copy.deepcopy(tables)
    liberty.library(CORNER, [tables])
    assert tables == before


def test_header_names_a_make_target():
    first = liberty.header(CORNER).splitlines()[0]
    target = re.search(r"rebuild with make (\w+)", first).group(1)
    assert re.search(rf"^{target}:", (REPO / "Makefile").read_text(), re.MULTILINE)
