import copy
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from epidom import cells as table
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


# the written library, read back

def group(body, kind, name=None):
    found = [child for child in body.children(kind) if name is None or child.names[:1] == [name]]
    assert len(found) == 1, f"{len(found)} groups {kind} ({name})"
    return found[0]


def attribute(body, name):
    value = body.attribute(name)
    assert value is not None, f"no attribute {name} in {body.kind}"
    return value


def related(body, kind, pin, timing_type=None):
    chosen = [child for child in body.children(kind) if child.attribute("related_pin") == pin
              and (timing_type is None or child.attribute("timing_type") == timing_type)]
    assert len(chosen) == 1, f"{len(chosen)} groups {kind} related to {pin}"
    return chosen[0]


def values(library, body, kind):
    return library.table(liberty.child(body, kind, kind), kind).rows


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
def written(tmp_path_factory):
    library = liberty.Library(str(write_library(tmp_path_factory.mktemp("liberty"))))
    assert library.group.names == [LIBRARY] and list(library.cells) == [CELL]
    return library


@pytest.fixture(scope="module")
def cell_body(written):
    return written.cells[CELL]


# values in kit units

def test_area_and_leakage(cell_body):
    assert float(attribute(cell_body, "area")) == 9.072
    assert float(attribute(cell_body, "cell_leakage_power")) == pytest.approx(235)
    states = {attribute(body, "when"): float(attribute(body, "value")) for body in cell_body.children("leakage_power")}
    assert states == pytest.approx(LEAKAGE)


def test_clock_arc_and_energy(written, cell_body):
    output = group(cell_body, "pin", "X")
    assert attribute(output, "function") == "(CLK&(A0|A1))"
    timing = related(output, "timing", "CLK")
    assert attribute(timing, "timing_type") == "combinational"
    for kind, base in CLOCK_ARC.items():
        assert close(values(written, timing, kind), expected_grid(base)), kind
    power = related(output, "internal_power", "CLK")
    for kind, base in CLOCK_ENERGY.items():
        assert close(values(written, power, kind), expected_grid(base)), kind


@pytest.mark.parametrize("pin", ["A0", "A1"])
def test_data_arc_and_energy(written, cell_body, pin):
    output = group(cell_body, "pin", "X")
    timing = related(output, "timing", pin)
    assert attribute(timing, "timing_type") == "combinational_rise"
    assert [table.kind for table in timing.groups] == ["cell_rise", "rise_transition"]
    for kind, base in DATA_ARC[pin].items():
        assert close(values(written, timing, kind), expected_grid(base)), kind
    assert close(values(written, related(output, "internal_power", pin), "rise_power"), expected_grid(DATA_ENERGY[pin]))


def test_clock_pin(written, cell_body):
    clock = group(cell_body, "pin", "CLK")
    rise, fall = CAPACITANCE["CLK"]
    assert float(attribute(clock, "rise_capacitance")) == pytest.approx(rise * 1e-3)
    assert float(attribute(clock, "fall_capacitance")) == pytest.approx(fall * 1e-3)
    assert float(attribute(clock, "capacitance")) == pytest.approx((rise + fall) / 2 * 1e-3)
    width = related(clock, "timing", "CLK", "min_pulse_width")
    assert close(values(written, width, "rise_constraint"), expected_row(0.21, CONSTRAINT_COUNT))
    assert close(values(written, width, "fall_constraint"), expected_row(0.31, CONSTRAINT_COUNT))
    power = group(clock, "internal_power")
    assert close(values(written, power, "rise_power"), expected_row(0.02))
    assert close(values(written, power, "fall_power"), expected_row(0.03))


@pytest.mark.parametrize("pin", ["A0", "A1"])
def test_data_pin(written, cell_body, pin):
    body = group(cell_body, "pin", pin)
    rise, fall = CAPACITANCE[pin]
    assert float(attribute(body, "rise_capacitance")) == pytest.approx(rise * 1e-3)
    assert float(attribute(body, "fall_capacitance")) == pytest.approx(fall * 1e-3)
    setup = related(body, "timing", "CLK", "setup_rising")
    hold = related(body, "timing", "CLK", "hold_falling")
    assert close(values(written, setup, "fall_constraint"), expected_square(SETUP[pin]))
    assert close(values(written, hold, "fall_constraint"), expected_square(HOLD[pin]))
    power = group(body, "internal_power")
    assert close(values(written, power, "rise_power"), expected_row(-0.0005))
    assert close(values(written, power, "fall_power"), expected_row(0.0006))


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


# the committed libraries, read back and written again

def rows(table, scale):
    found = [[value / scale for value in line] for line in table.rows]
    return found[0] if len(table.variables) == 1 else found


def read_tables(library, name):
    """The writer's tables of one cell, in SI units, from a library that it wrote."""
    cell = library.cells[name]
    pins = liberty.pins(cell)
    what = f"{library.path}: cell {name}"

    def read(group, kind, scale):
        return rows(library.table(liberty.child(group, kind, what), f"{what} {kind}"), scale)

    def capacitances(pin):
        return {edge: float(attribute(pins[pin], f"{edge}_capacitance")) / liberty.CAPACITANCE for edge in ("rise", "fall")}

    def passive(pin):
        power = group(pins[pin], "internal_power")
        return {kind: read(power, kind, liberty.ENERGY) for kind in ("rise_power", "fall_power")}

    leakage = {attribute(state, "when"): float(attribute(state, "value")) / liberty.LEAKAGE
               for state in cell.children("leakage_power")}
    footprint = cell.attribute("cell_footprint")
    if "CLK" not in pins:
        timing = liberty.arc(pins["X"], "A", "combinational", what)
        arc = {kind: read(timing, kind, liberty.TIME)
               for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        power = related(pins["X"], "internal_power", "A")
        arc.update({kind: read(power, kind, liberty.ENERGY) for kind in ("rise_power", "fall_power")})
        return {"name": name, "pins": ["A"], "logic": "A", "buffer": True, "area": float(attribute(cell, "area")),
                "footprint": footprint, "leakage": leakage, "arc": arc, "input": capacitances("A")}

    data = sorted((pin for pin in pins if pin not in ("X", "CLK")), key=table.pin_order)
    output = pins["X"]
    function = attribute(output, "function")
    assert function.startswith("(CLK&(") and function.endswith("))"), function
    timing = liberty.arc(output, "CLK", "combinational", what)
    clock = {kind: read(timing, kind, liberty.TIME) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    power = related(output, "internal_power", "CLK")
    clock.update({kind: read(power, kind, liberty.ENERGY) for kind in ("rise_power", "fall_power")})
    arcs = {}
    for pin in data:
        timing = liberty.arc(output, pin, "combinational_rise", what)
        arcs[pin] = {kind: read(timing, kind, liberty.TIME) for kind in ("cell_rise", "rise_transition")}
        arcs[pin]["rise_power"] = read(related(output, "internal_power", pin), "rise_power", liberty.ENERGY)

    width = liberty.arc(pins["CLK"], "CLK", "min_pulse_width", what)
    clock_pin = {**capacitances("CLK"), **passive("CLK"),
                 "high_width": read(width, "rise_constraint", liberty.TIME),
                 "low_width": read(width, "fall_constraint", liberty.TIME)}
    data_pins = {}
    for pin in data:
        setup = liberty.arc(pins[pin], "CLK", "setup_rising", what)
        hold = liberty.arc(pins[pin], "CLK", "hold_falling", what)
        data_pins[pin] = {**capacitances(pin), **passive(pin),
                          "setup": read(setup, "fall_constraint", liberty.TIME),
                          "hold": read(hold, "fall_constraint", liberty.TIME)}

    return {"name": name, "pins": data, "logic": function[len("(CLK&("):-2], "area": float(attribute(cell, "area")),
            "footprint": footprint, "leakage": leakage,
            "clock": clock, "data": arcs, "clock_pin": clock_pin, "data_pins": data_pins}


# a mean of figures that were rounded to six digits can round the other way, by one in the last digit
MEAN = re.compile(r"^\s*(?:capacitance|cell_leakage_power) : (\S+);$")


def last_digit_apart(value, original):
    unit = 10 ** (math.floor(math.log10(abs(original))) - 5)
    return abs(value - original) <= 1.001 * unit


def rewritten(path):
    library = liberty.Library(str(path))
    conditions = group(library.group, "operating_conditions")
    corner = liberty.Corner(library.group.names[0], float(attribute(conditions, "voltage")),
                            float(attribute(conditions, "temperature")))
    return liberty.library(corner, [read_tables(library, name) for name in library.cells])


def differences(written, committed):
    found = []
    lines = written.splitlines()
    originals = committed.splitlines()
    if len(lines) != len(originals):
        found.append(f"{len(lines)} lines written, {len(originals)} committed")
    for number, (line, original) in enumerate(zip(lines, originals), start=1):
        means = MEAN.match(line), MEAN.match(original)
        if all(means) and last_digit_apart(float(means[0].group(1)), float(means[1].group(1))):
            continue
        if line != original:
            found.append(f"line {number}: {line.strip()!r}, committed {original.strip()!r}")
    return found


@pytest.mark.parametrize("path", sorted((REPO / "lib").glob("*.lib")), ids=lambda path: path.name)
def test_committed_library_is_written_again(path):
    assert differences(rewritten(path), path.read_text()) == []


def test_changed_index_is_a_difference(monkeypatch):
    path = REPO / "lib" / "epidom_tt_1p20V_25C.lib"
    monkeypatch.setattr(liberty, "LOAD_INDEX", liberty.LOAD_INDEX[:-1] + (0.301,))
    found = differences(rewritten(path), path.read_text())
    assert found and all("0.301" in line for line in found)


def test_changed_mean_is_a_difference():
    text = "    cell_leakage_power : 236.4;\n      capacitance : 0.00607614;\n"
    assert differences(text, text) == []
    assert differences(text.replace("0.00607614", "0.00607613"), text) == []
    assert len(differences(text.replace("0.00607614", "0.0060763"), text)) == 1
    assert len(differences(text.replace("236.4", "236.5"), text)) == 1
    assert len(differences(text + "}\n", text)) == 1


# reader

READER_CASE = CASES / "epidom_or2_test.lib"
READER_CELL = "epidom_or2_test"


def case_text(old, new):
    text = READER_CASE.read_text()
    assert text.count(old) == 1, f"{old!r} is in the case {text.count(old)} times"
    return text.replace(old, new)


def read_case(folder, text):
    path = Path(folder) / "case.lib"
    path.write_text(text)
    library = liberty.Library(str(path))
    for name, cell in library.cells.items():
        library.check_tables(cell, f"cell {name}")
    return library


def test_reader_reads_the_case(tmp_path):
    library = read_case(tmp_path, READER_CASE.read_text())
    assert list(library.cells) == [READER_CELL]
    assert sorted(liberty.pins(library.cells[READER_CELL])) == ["A0", "A1", "CLK", "X"]
    timing = liberty.arc(liberty.pins(library.cells[READER_CELL])["X"], "CLK", "combinational", "CLK arc")
    table = library.table(liberty.child(timing, "cell_rise", "CLK arc"), "CLK rise")
    points = {"input_net_transition": 0.0966, "total_output_net_capacitance": 0.0234}
    assert table.at(points, "CLK rise") == 0.123


@pytest.mark.parametrize("old, new, message", [
    ("time_unit : \"1ns\";", "time_unit : \"1ps\";", "not 1ns"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "not (1,pf)"),
    ("0.1207, 0.123, 0.1253", "0.1207, nan, 0.1253", "NaN"),
    ("0.0011, 0.0012", "0.0011, NaN", "NaN"),
    ("0.0851, 0.087, 0.0889", "0.0851, 0.08.7, 0.0889", "'0.08.7' is not a number"),
    ("0.0851, 0.087, 0.0889", "0.0851, inf, 0.0889", "'inf' is not a number"),
    ("\"0.031, 0.034, 0.039, 0.044\"", "\"0.031, 0.034, 0.039\"", "values are 4x3/4, index is 4x4"),
    ("\"0.241, 0.212, 0.198, 0.205\"", "\"0.241, 0.212, 0.198, 0.205, 0.3\"", "values are 1x5, index is 1x4"),
    ("rise_constraint (mpw_CONSTRAINT_4x4)", "rise_constraint (mpw_CONSTRAINT_5x5)", "which the library lacks"),
    ("index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");\n  }\n  power_lut_template (passive",
     "index_1 (\"0.0186, 1.263, 0.51636, 2.5074\");\n  }\n  power_lut_template (passive", "does not rise"),
    ("area : 9.072;", "area : 9.072;\n    area : 9.1;", "area is set twice"),
])
def test_bad_library_fails(tmp_path, old, new, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        read_case(tmp_path, case_text(old, new))


# the parser names the line of the first token that does not fit
@pytest.mark.parametrize("old, new, offset, message", [
    ("        related_pin : \"CLK\";\n        timing_sense", "        related_pin \"CLK\";\n        timing_sense", 0,
     "related_pin is followed by"),
    ("      direction : output;", "      direction : output", 1, "'function' where ';' is expected"),
    ("      pg_type : primary_power;", "      pg_type : primary_power; \\x", 0, "unreadable text '\\\\x'"),
    ("    pin (X) {", "    pin (X {", 0, "'{' where ',' or ')' is expected"),
    ("            \"0.176, 0.181, 0.169, 0.263\" \\", "            \"0.176, 0.181, 0.169, 0.263\" \\ x", 0,
     "unreadable text '\\\\ x'"),
])
def test_garbled_line_fails(tmp_path, old, new, offset, message):
    text = case_text(old, new)
    line = text[: text.index(new)].count("\n") + 1 + offset
    with pytest.raises(LibertyError, match=re.escape(f"line {line}: {message}")):
        read_case(tmp_path, text)


def test_text_after_the_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="'cell' after the end of the library"):
        read_case(tmp_path, READER_CASE.read_text() + "cell (extra) {\n}\n")


def test_truncated_library_fails(tmp_path):
    text = READER_CASE.read_text()
    with pytest.raises(LibertyError, match="is not closed|file ends"):
        read_case(tmp_path, text[: len(text) // 2])


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing.lib: no such file"):
        liberty.read(str(tmp_path / "missing.lib"))


def test_text_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "latin.lib"
    path.write_bytes(READER_CASE.read_bytes().replace(b"test library", b"test library \xb5"))
    with pytest.raises(LibertyError, match="not UTF-8"):
        liberty.read(str(path))


# the high table falls from 0.0186 to 0.51636 ns and the low table rises
@pytest.mark.parametrize("entries, entry", [
    ([0.241, 0.212, 0.198, 0.205], 0.236456),
    ([0.176, 0.181, 0.169, 0.263], 0.176784),
])
def test_interpolated_in_both_orders(entries, entry):
    table = liberty.Table(["constrained_pin_transition"], [list(liberty.CONSTRAINT_INDEX)], [entries])
    assert table.interpolated("constrained_pin_transition", 0.0966, "CLK width") == pytest.approx(entry, abs=5e-7)


@pytest.mark.parametrize("point", [0.0185, 2.5075])
def test_interpolated_outside_the_index_fails(point):
    table = liberty.Table(["constrained_pin_transition"], [list(liberty.CONSTRAINT_INDEX)], [[0.1, 0.2, 0.3, 0.4]])
    assert table.interpolated("constrained_pin_transition", 2.5074, "CLK width") == 0.4
    with pytest.raises(LibertyError, match=f"{point} lies outside the constrained_pin_transition index"):
        table.interpolated("constrained_pin_transition", point, "CLK width")


def test_lookup_off_the_grid_fails():
    table = liberty.Table(["input_net_transition", "total_output_net_capacitance"],
                          [[0.1, 0.2], [0.01, 0.02]], [[1.0, 2.0], [3.0, 4.0]])
    assert table.at({"input_net_transition": 0.2, "total_output_net_capacitance": 0.01}, "delay") == 3.0
    with pytest.raises(LibertyError, match="0.15 is not a point of the input_net_transition index"):
        table.at({"input_net_transition": 0.15, "total_output_net_capacitance": 0.01}, "delay")
    with pytest.raises(LibertyError, match="table variable total_output_net_capacitance is not one of"):
        table.at({"input_net_transition": 0.2}, "delay")


def test_one_variable_table_reads_each_point():
    library = liberty.Library(str(READER_CASE))
    clock = liberty.pins(library.cells[READER_CELL])["CLK"]
    timing = liberty.arc(clock, "CLK", "min_pulse_width", "CLK width")
    table = library.table(liberty.child(timing, "fall_constraint", "CLK width"), "CLK low width")
    found = [table.at({"constrained_pin_transition": slew}, "CLK low width") for slew in liberty.CONSTRAINT_INDEX]
    assert found == [0.176, 0.181, 0.169, 0.263]
