import re
import sys
from pathlib import Path

import pytest

from epidom import liberty, measure, spice

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CELL = "epidom_or8_fb_1"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
LIBRARIES = {"tt": REPO / "lib" / "epidom_tt_1p20V_25C.lib", "ss": REPO / "lib" / "epidom_ss_1p08V_125C.lib"}
PINS = tuple(f"A{index}" for index in range(8))
CORNERS = ("tt", "ss")

# leakage_power_unit 1pW, and energies in pJ from the 1 pF and 1 V units
PICOWATT = 1e-12
PICOJOULE = 1e-12
EPSILON_0 = 8.854e-12
SILICON_DIOXIDE = 3.9


def low_state(clock, pins=PINS):
    return ("" if clock else "!") + "CLK&" + "&".join(f"!{pin}" for pin in pins)


def any_state(clock, pins=PINS):
    return ("" if clock else "!") + "CLK&(" + "|".join(pins) + ")"


# library reader

def cell_of(library, cell):
    if cell not in library.cells:
        raise liberty.LibertyError(f"{library.path}: no cell {cell}")
    return library.cells[cell]


def leakage(path, cell=CELL):
    """Leakage per when state in W."""
    library = liberty.Library(str(path))
    unit = library.group.attribute("leakage_power_unit")
    if unit != "1pW":
        raise liberty.LibertyError(f"{path}: leakage_power_unit is {unit!r}, not 1pW")
    states = {}
    for group in cell_of(library, cell).children("leakage_power"):
        when, value = group.attribute("when"), group.attribute("value")
        if when is None or value is None:
            raise liberty.LibertyError(f"{path}, line {group.line}: leakage_power needs a value and a when")
        if when in states:
            raise liberty.LibertyError(f"{path}, line {group.line}: leakage when {when} is given twice")
        try:
            states[when] = float(value) * PICOWATT
        except ValueError:
            raise liberty.LibertyError(f"{path}, line {group.line}: leakage {value!r} is not a number") from None
    return states


def clock_energy(path, slew, load, cell=CELL, output="X"):
    """CLK-related rise_power and fall_power of the output at one grid point, in J."""
    library = liberty.Library(str(path))
    pins = liberty.pins(cell_of(library, cell))
    if output not in pins:
        raise liberty.LibertyError(f"{path}: {cell} has no pin {output}")
    found = [group for group in pins[output].children("internal_power") if group.attribute("related_pin") == "CLK"]
    if len(found) != 1:
        raise liberty.LibertyError(f"{path}: {cell} pin {output} has {len(found)} internal_power groups from CLK, one expected")
    points = {"input_transition_time": slew, "total_output_net_capacitance": load}
    energies = []
    for kind in ("rise_power", "fall_power"):
        where = f"{path}: {cell} pin {output} {kind} from CLK"
        table = library.table(liberty.child(found[0], kind, where), where)
        energies.append(table.at(points, where) * PICOJOULE)
    return tuple(energies)


# leakage

# the foot floats in precharge and leakage takes it to its operating point over tens of us;
# 200 ns into a precharge the cell draws about twice the settled figure, so each state is held 200 us
HOLD = 200e-6
LEAKAGE_SLEW = 0.0966e-9
LEAKAGE_SHARE = 0.15
SETTLED_SHARE = 0.02


def leakage_deck(corner):
    setting = spice.CORNERS[corner]
    vdd = setting.vdd
    ramp = LEAKAGE_SLEW / 0.6
    starts = [1e-9 + number * HOLD for number in range(4)]

    def pwl(toggles):
        level, points = vdd, [(0.0, vdd)]
        for moment in toggles:
            points += [(moment, level), (moment + ramp, vdd - level)]
            level = vdd - level
        return "pwl(" + " ".join(f"{moment:.6e} {value:g}" for moment, value in points) + ")"

    # evaluation with every pin high, then precharge low, evaluation low, A0 high, every pin high
    sources = {"clk": pwl([starts[0], starts[1]]), "a0": pwl([starts[0], starts[2]])}
    for pin in PINS[1:]:
        sources[pin.lower()] = pwl([starts[0], starts[3]])
    lines = [
        f"* {CELL} leakage states at {corner}",
        f".lib cornerMOSlv.lib {setting.models}",
        f'.include "{NETLIST}"',
        f".temp {setting.temperature:g}",
        spice.OPTIONS,
        f"vvdd vdd 0 {vdd:g}",
    ]
    lines += [f"v{name} {name} 0 {text}" for name, text in sources.items()]
    lines.append(f"xdut x clk {' '.join(pin.lower() for pin in PINS)} vdd 0 {CELL}")
    names = ["vdd"] + list(sources)
    columns = [column for name in names for column in (f"v({name})", f"i(v{name})")] + ["v(x)"]
    stop = starts[-1] + HOLD
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(columns),
        f"tran {HOLD / 1000:g} {stop + HOLD / 100:.6e} 0 {HOLD / 200:g}",
        "wrdata waves.txt " + " ".join(columns),
        ".endc",
        ".end",
        "",
    ]
    states = dict(zip(("precharge_low", "evaluate_low", "evaluate_one", "evaluate_all"), starts))
    return "\n".join(lines), names, columns, states


def drawn_power(waves, names):
    """Power delivered by every source, -v*i summed, as one wave."""
    first = waves[f"v({names[0]})"]
    values = [0.0] * len(first.time)
    for name in names:
        voltage, current = waves[f"v({name})"], waves[f"i(v{name})"]
        for index, (level, flow) in enumerate(zip(voltage.value, current.value)):
            values[index] -= level * flow
    return measure.Wave(first.time, tuple(values), "power")


def mean(wave, start, stop):
    return measure.integral(wave, start, stop) / (stop - start)


def simulate_leakage(corner, folder):
    if not NETLIST.is_file():
        raise FileNotFoundError(f"missing netlist {NETLIST}: run signoff extract first")
    text, names, columns, states = leakage_deck(corner)
    spice.run(text, folder)
    waves = measure.read_columns(Path(folder) / "waves.txt", columns)
    power = drawn_power(waves, names)
    vdd = spice.CORNERS[corner].vdd
    result = {}
    for state, start in states.items():
        stop = start + HOLD
        level = waves["v(x)"].at(stop)
        expect = vdd if state in ("evaluate_one", "evaluate_all") else 0.0
        if abs(level - expect) > 0.05 * vdd:
            raise AssertionError(f"X is {level:.3f} V at the end of {state}")
        result[state] = {"last": mean(power, start + HOLD / 2, stop), "before": mean(power, start + HOLD / 4, start + HOLD / 2)}
    return result


def near(measured, published, share):
    return abs(measured - published) <= share * abs(published)


def same_order(published, simulated, share):
    """Both pairs differ by more than the share and have their larger value on the same side."""
    for first, second in (published, simulated):
        if min(first, second) <= 0 or max(first, second) / min(first, second) <= 1 + share:
            return False
    return (published[0] > published[1]) == (simulated[0] > simulated[1])


@pytest.fixture(scope="module")
def leakages(tmp_path_factory):
    done = {}

    def run(corner):
        if corner not in done:
            try:
                done[corner] = simulate_leakage(corner, tmp_path_factory.mktemp(f"leakage_{corner}"))
            except Exception as error:
                done[corner] = error
        if isinstance(done[corner], Exception):
            raise done[corner]
        return done[corner]

    return run


def picowatts(value):
    return f"{value / PICOWATT:.2f} pW"


@pytest.mark.parametrize("corner", CORNERS)
def test_precharge_leakage_matches_published(leakages, corner):
    published = leakage(LIBRARIES[corner])[low_state(False)]
    measured = leakages(corner)["precharge_low"]["last"]
    assert near(measured, published, LEAKAGE_SHARE), (
        f"{low_state(False)}: published {picowatts(published)}, transient {picowatts(measured)}")


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_high_states_ordered_as_simulated(leakages, corner):
    published = leakage(LIBRARIES[corner])
    states = leakages(corner)
    low = states["evaluate_low"]["last"]
    high = (states["evaluate_one"]["last"] + states["evaluate_all"]["last"]) / 2
    pair = (published[low_state(True)], published[any_state(True)])
    assert same_order(pair, (low, high), LEAKAGE_SHARE), (
        f"published {picowatts(pair[0])} and {picowatts(pair[1])}, transient {picowatts(low)} and {picowatts(high)}")
    assert near(low, pair[0], LEAKAGE_SHARE), f"{low_state(True)}: {picowatts(pair[0])} published, {picowatts(low)} measured"
    assert near(high, pair[1], LEAKAGE_SHARE), f"{any_state(True)}: {picowatts(pair[1])} published, {picowatts(high)} measured"


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_states_settled(leakages, corner):
    for state, found in leakages(corner).items():
        assert near(found["last"], found["before"], SETTLED_SHARE), (
            f"{state}: {picowatts(found['before'])} then {picowatts(found['last'])}")


# energy per CLK cycle with A0 high

ENERGY_SLEW = liberty.SLEW_INDEX[liberty.REFERENCE[0]]
ENERGY_LOAD = liberty.LOAD_INDEX[liberty.REFERENCE[1]]
PERIOD = 4e-9
CYCLES = 10
AVERAGED = 5
ENERGY_SHARE = 0.2
PRINT_STEP = 10e-12
MAX_STEP = 100e-12


def energy_deck(setting):
    vdd = setting.vdd
    ramp = ENERGY_SLEW * 1e-9 / 0.6
    points = [(0.0, 0.0)]
    for cycle in range(CYCLES):
        start = cycle * PERIOD + PERIOD / 4 - ramp / 2
        points += [(start, 0.0), (start + ramp, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + ramp, 0.0)]
    clock = " ".join(f"{moment:.6e} {level:g}" for moment, level in points)
    data = ["a0"] + ["0"] * (len(PINS) - 1)
    return "\n".join([
        f"* {CELL} CLK cycles with A0 high",
        f".lib cornerMOSlv.lib {setting.models}",
        f'.include "{NETLIST}"',
        f".temp {setting.temperature:g}",
        spice.OPTIONS,
        f"vvdd vdd 0 {vdd:g}",
        f"vclk clk 0 pwl({clock})",
        f"va0 a0 0 {vdd:g}",
        f"xdut x clk {' '.join(data)} vdd 0 {CELL}",
        f"cload x 0 {ENERGY_LOAD * 1e-12:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(x) i(vvdd)",
        f"tran {PRINT_STEP:g} {CYCLES * PERIOD:.6e} 0 {MAX_STEP:g}",
        "wrdata waves.txt v(x) i(vvdd)",
        ".endc",
        ".end",
        "",
    ])


def simulate_energy(folder):
    """Mean supply energy of the half cycle holding the CLK rise and of the one holding the fall, over the last cycles."""
    if not NETLIST.is_file():
        raise FileNotFoundError(f"missing netlist {NETLIST}: run signoff extract first")
    setting = spice.CORNERS["tt"]
    vdd = setting.vdd
    spice.run(energy_deck(setting), folder)
    waves = measure.read_columns(Path(folder) / "waves.txt", ["v(x)", "i(vvdd)"])
    current, x = waves["i(vvdd)"], waves["v(x)"]

    # each cycle starts a quarter period before its CLK rise
    rise = fall = 0.0
    for cycle in range(CYCLES - AVERAGED, CYCLES):
        start = cycle * PERIOD
        middle, stop = start + PERIOD / 2, min(start + PERIOD, current.time[-1])
        if x.at(middle) < 0.95 * vdd or x.at(stop) > 0.05 * vdd:
            raise AssertionError(f"X does not follow CLK in cycle {cycle}: {x.at(middle):.3f} V, then {x.at(stop):.3f} V")
        rise += -vdd * measure.integral(current, start, middle)
        fall += -vdd * measure.integral(current, middle, stop)
    return {"rise": rise / AVERAGED, "fall": fall / AVERAGED, "vdd": vdd}


@pytest.fixture(scope="module")
def energies(tmp_path_factory):
    done = {}

    def run():
        if "tt" not in done:
            try:
                done["tt"] = simulate_energy(tmp_path_factory.mktemp("energy_tt"))
            except Exception as error:
                done["tt"] = error
        if isinstance(done["tt"], Exception):
            raise done["tt"]
        return done["tt"]

    return run


def internal(found, leaking):
    """Supply energy per half cycle less the load charge and the leakage, in J."""
    vdd = found["vdd"]
    load = ENERGY_LOAD * 1e-12 * vdd * vdd
    return found["rise"] - load - leaking * PERIOD / 2, found["fall"] - leaking * PERIOD / 2


def leaking_with_a0():
    states = leakage(LIBRARIES["tt"])
    return (states[any_state(False)] + states[any_state(True)]) / 2


def femtojoules(value):
    return f"{value * 1e15:.2f} fJ"


def test_clock_energy_per_cycle_matches_published(energies):
    rise, fall = clock_energy(LIBRARIES["tt"], ENERGY_SLEW, ENERGY_LOAD)
    measured = sum(internal(energies(), leaking_with_a0()))
    assert near(measured, rise + fall, ENERGY_SHARE), (
        f"published rise {femtojoules(rise)} + fall {femtojoules(fall)}, measured {femtojoules(measured)} per cycle")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_energy_per_edge_matches_published(energies, edge):
    published = dict(zip(("rise", "fall"), clock_energy(LIBRARIES["tt"], ENERGY_SLEW, ENERGY_LOAD)))
    measured = dict(zip(("rise", "fall"), internal(energies(), leaking_with_a0())))
    assert near(measured[edge], published[edge], ENERGY_SHARE), (
        f"{edge}: published {femtojoules(published[edge])}, measured {femtojoules(measured[edge])}")


# estimate from the extracted capacitances

# nets that the supply charges once per cycle with A0 high; the foot reaches about 0.8 V through A0
SWITCHED = ("dyn", "X", "clkb", "clkd", "kg", "foot")
# gates on the switched nets and on CLK, whose precharge and inverter PMOS draw their channel from VDD
GATES = SWITCHED + ("CLK",)
# overlap and Miller charge and short-circuit current are left out, so the estimate comes out
# low, and the band only catches a factor of 2 either way
ESTIMATE_FACTOR = 2.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def si(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def netlist_parts(path, cell=CELL):
    """Wiring capacitors and transistors of one extracted subcircuit."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    capacitors, transistors, inside = [], [], False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0][0] in "cC":
            if len(words) != 4:
                raise ValueError(f"{path}, line {number}: capacitor needs two nets and a value")
            capacitors.append((words[1], words[2], si(words[3])))
        elif words[0][0] in "xX":
            settings = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in settings]
            if len(words) < 6 or missing:
                raise ValueError(f"{path}, line {number}: transistor lacks {', '.join(missing) or 'nets'}")
            transistor = {"drain": words[1], "gate": words[2], "source": words[3], "model": words[5]}
            transistor.update({key: si(settings[key]) for key in ("w", "l", "ad", "as", "pd", "ps")})
            transistors.append(transistor)
    if not capacitors or not transistors:
        raise ValueError(f"{path}: no capacitors or transistors in {cell}")
    return capacitors, transistors


def kit_value(text, name, device):
    found = set(re.findall(rf"\b{name}\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{device}_{name}'", text))
    if len(found) != 1:
        raise ValueError(f"{name} of the lv {device}: {len(found)} values, one expected")
    return float(found.pop())


def kit_capacitances(text):
    """Gate capacitance per area, junction capacitance per area and per perimeter, by device kind."""
    kinds = {}
    for device in ("nmos", "pmos"):
        kinds[device] = {
            "oxide": SILICON_DIOXIDE * EPSILON_0 / kit_value(text, "toxo", device),
            "bottom": kit_value(text, "cjorbot", device),
            "side": kit_value(text, "cjorsti", device),
        }
    return kinds


def kind_of(transistor):
    for device in ("nmos", "pmos"):
        if transistor["model"].endswith(device):
            return device
    raise ValueError(f"transistor model {transistor['model']} is neither nmos nor pmos")


def switched_capacitance(capacitors, transistors, kinds, switched=SWITCHED, gates=GATES):
    wiring = sum(value for first, second, value in capacitors if first in switched or second in switched)
    gate = junction = 0.0
    for transistor in transistors:
        kind = kinds[kind_of(transistor)]
        if transistor["gate"] in gates:
            gate += kind["oxide"] * transistor["w"] * transistor["l"]
        for side, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if transistor[side] in switched:
                junction += kind["bottom"] * transistor[area] + kind["side"] * transistor[perimeter]
    return wiring, gate, junction


def kit_parameters():
    return (spice.kit_folder() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()


def within_factor(first, second, factor):
    return first > 0 and second > 0 and max(first, second) / min(first, second) < factor


def test_estimate_from_extracted_capacitance(energies):
    capacitors, transistors = netlist_parts(NETLIST)
    wiring, gate, junction = switched_capacitance(capacitors, transistors, kit_capacitances(kit_parameters()))
    vdd = energies()["vdd"]
    estimate = (wiring + gate + junction) * vdd * vdd
    measured = sum(internal(energies(), leaking_with_a0()))
    published = sum(clock_energy(LIBRARIES["tt"], ENERGY_SLEW, ENERGY_LOAD))
    detail = (f"wiring {wiring * 1e15:.2f} fF, gates {gate * 1e15:.2f} fF, junctions {junction * 1e15:.2f} fF:"
              f" estimate {femtojoules(estimate)}, measured {femtojoules(measured)}, published {femtojoules(published)}")
    assert within_factor(estimate, measured, ESTIMATE_FACTOR), detail
    assert within_factor(estimate, published, ESTIMATE_FACTOR), detail


# missing views

def test_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such file"):
        leakage(tmp_path / "epidom_tt_1p20V_25C.lib")
    with pytest.raises(liberty.LibertyError, match="no such file"):
        clock_energy(tmp_path / "epidom_tt_1p20V_25C.lib", ENERGY_SLEW, ENERGY_LOAD)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / f"{CELL}.spice")
    with pytest.raises(FileNotFoundError, match="missing netlist"):
        simulate_leakage("tt", tmp_path / "leakage")
    with pytest.raises(FileNotFoundError, match="missing netlist"):
        simulate_energy(tmp_path / "energy")
    with pytest.raises(FileNotFoundError):
        netlist_parts(tmp_path / f"{CELL}.spice")


def test_garbled_library_fails():
    with pytest.raises(liberty.LibertyError, match="file ends"):
        leakage(CASES / "figures_or2_garbled.lib", cell="figures_or2")


# library readers

TEST_LIBRARY = CASES / "figures_or2.lib"


def edited(tmp_path, old, new, count=1):
    text = TEST_LIBRARY.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


def test_leakage_reads_states():
    states = leakage(TEST_LIBRARY, cell="figures_or2")
    expected = {"!CLK&!A0&!A1": 100e-12, "!CLK&(A0|A1)": 110e-12, "CLK&!A0&!A1": 300e-12, "CLK&(A0|A1)": 200e-12}
    assert states == pytest.approx(expected, rel=1e-12)
    assert low_state(True, ("A0", "A1")) in states and any_state(False, ("A0", "A1")) in states


def test_leakage_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match=f"no cell {CELL}"):
        leakage(TEST_LIBRARY)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!CLK&(A0|A1)";', 'when : "!CLK&!A0&!A1";', "given twice"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', "not 1pW"),
    ("value : 110;", "value : 1.1.0;", "not a number"),
    ("value : 110;", "", "needs a value and a when"),
])
def test_leakage_bad_entries_fail(tmp_path, old, new, message):
    with pytest.raises(liberty.LibertyError, match=message):
        leakage(edited(tmp_path, old, new), cell="figures_or2")


def test_clock_energy_reads_grid_point():
    rise, fall = clock_energy(TEST_LIBRARY, 0.0966, 0.0234, cell="figures_or2")
    assert (rise, fall) == pytest.approx((0.0111e-12, 0.0411e-12), rel=1e-12)


def test_clock_energy_off_grid_fails():
    with pytest.raises(liberty.LibertyError, match="0.1 is not a point of the input_transition_time index"):
        clock_energy(TEST_LIBRARY, 0.1, 0.0234, cell="figures_or2")


@pytest.mark.parametrize("old, new, count", [
    ('related_pin : "A0";\n        rise_power', 'related_pin : "CLK";\n        rise_power', 2),
    ('related_pin : "CLK";\n        rise_power', 'related_pin : "A1";\n        rise_power', 0),
], ids=["two", "none"])
def test_clock_energy_needs_one_clock_group(tmp_path, old, new, count):
    with pytest.raises(liberty.LibertyError, match=f"has {count} internal_power groups from CLK"):
        clock_energy(edited(tmp_path, old, new), 0.0966, 0.0234, cell="figures_or2")


def test_clock_energy_missing_table_fails(tmp_path):
    path = edited(tmp_path, "fall_power (POWER_7x7ds1)", "other_power (POWER_7x7ds1)")
    with pytest.raises(liberty.LibertyError, match="no fall_power table"):
        clock_energy(path, 0.0966, 0.0234, cell="figures_or2")


# comparisons

SMALL = 1e-9


def test_near_limits():
    assert near(1.15 - SMALL, 1.0, 0.15)
    assert not near(1.15 + SMALL, 1.0, 0.15)
    assert near(0.85 + SMALL, 1.0, 0.15)
    assert not near(0.85 - SMALL, 1.0, 0.15)


@pytest.mark.parametrize("published, simulated, expected", [
    ((2.0, 1.0), (2.0, 1.0), True),
    ((1.0, 2.0), (1.0, 2.0), True),
    ((2.0, 1.0), (1.0, 2.0), False),
    ((1.0, 2.0), (2.0, 1.0), False),
    ((1.15 + SMALL, 1.0), (2.0, 1.0), True),
    ((1.15 - SMALL, 1.0), (2.0, 1.0), False),
    ((2.0, 1.0), (1.0, 1.15 - SMALL), False),
    ((2.0, 0.0), (2.0, 1.0), False),
])
def test_same_order(published, simulated, expected):
    assert same_order(published, simulated, 0.15) is expected


@pytest.mark.parametrize("first, second, expected", [
    (2.0 - SMALL, 1.0, True),
    (1.0, 2.0 - SMALL, True),
    (2.0 + SMALL, 1.0, False),
    (1.0, 2.0 + SMALL, False),
    (0.0, 1.0, False),
])
def test_within_factor(first, second, expected):
    assert within_factor(first, second, 2.0) is expected


def test_drawn_power_sums_every_source():
    time = (0.0, 1.0, 2.0)
    waves = {
        "v(vdd)": measure.Wave(time, (1.2, 1.2, 1.2)),
        "i(vvdd)": measure.Wave(time, (-1e-9, -2e-9, -3e-9)),
        "v(a0)": measure.Wave(time, (1.2, 1.2, 1.2)),
        "i(va0)": measure.Wave(time, (-1e-10, -1e-10, -1e-10)),
        "v(clk)": measure.Wave(time, (0.0, 0.0, 0.0)),
        "i(vclk)": measure.Wave(time, (5e-9, 5e-9, 5e-9)),
    }
    power = drawn_power(waves, ["vdd", "a0", "clk"])
    assert power.value == pytest.approx((1.32e-9, 2.52e-9, 3.72e-9))
    assert mean(power, 0.0, 2.0) == pytest.approx(2.52e-9)


# capacitance estimate

def test_si_values():
    assert si("0.45u") == pytest.approx(0.45e-6)
    assert si("52.5f") == pytest.approx(52.5e-15)
    assert si("8.648e-17") == pytest.approx(8.648e-17)
    assert si("2") == 2.0


@pytest.mark.parametrize("text", ["", "0.45x", "u", "1.2.3p"])
def test_si_garbled_fails(text):
    with pytest.raises(ValueError, match="is not a number"):
        si(text)


def test_netlist_parts_reads_one_subcircuit():
    capacitors, transistors = netlist_parts(CASES / "figures_or1.spice", cell="figures_or1")
    assert capacitors == [("dyn", "VSS", 1e-15), ("CLK", "VDD", 2e-15), ("A0", "dyn", 0.5e-15)]
    assert [(item["drain"], item["gate"], item["model"]) for item in transistors] == [
        ("dyn", "CLK", "sg13_lv_pmos"), ("dyn", "A0", "sg13_lv_nmos")]
    assert transistors[0]["l"] == pytest.approx(0.13e-6)


def test_netlist_parts_missing_parameter_fails():
    with pytest.raises(ValueError, match="transistor lacks ad"):
        netlist_parts(CASES / "figures_or1_no_area.spice", cell="figures_or1")


def test_netlist_parts_missing_cell_fails():
    with pytest.raises(ValueError, match="no capacitors or transistors in nokit_or1"):
        netlist_parts(CASES / "figures_or1.spice", cell="nokit_or1")


def test_kit_capacitances():
    kinds = kit_capacitances((CASES / "figures_kit_parm.lib").read_text())
    assert kinds["nmos"] == pytest.approx({"oxide": 3.9 * EPSILON_0 / 2.5e-9, "bottom": 1e-3, "side": 2e-11})
    assert kinds["pmos"] == pytest.approx({"oxide": 3.9 * EPSILON_0 / 2e-9, "bottom": 0.8e-3, "side": 3e-11})


def test_kit_value_conflict_fails():
    with pytest.raises(ValueError, match="toxo of the lv nmos: 2 values"):
        kit_capacitances((CASES / "figures_kit_parm_conflict.lib").read_text())


def test_kit_value_missing_fails():
    with pytest.raises(ValueError, match="cjorgat of the lv pmos: 0 values"):
        kit_value((CASES / "figures_kit_parm.lib").read_text(), "cjorgat", "pmos")


def test_switched_capacitance_sums_wiring_gates_and_junctions():
    capacitors, transistors = netlist_parts(CASES / "figures_or1.spice", cell="figures_or1")
    kinds = kit_capacitances((CASES / "figures_kit_parm.lib").read_text())
    wiring, gate, junction = switched_capacitance(capacitors, transistors, kinds, switched=("dyn",), gates=("dyn", "CLK"))
    assert wiring == pytest.approx(1.5e-15)
    assert gate == pytest.approx(3.9 * EPSILON_0 / 2e-9 * 0.6e-6 * 0.13e-6)
    assert junction == pytest.approx(0.8e-3 * 0.2e-12 + 3e-11 * 1.8e-6 + 1e-3 * 0.15e-12 + 2e-11 * 1.2e-6)


def test_kind_of_unknown_model_fails():
    with pytest.raises(ValueError, match="neither nmos nor pmos"):
        kind_of({"model": "nokit_device"})
