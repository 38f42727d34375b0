import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from epidom import liberty, measure, spice

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CELL = "epidom_or8_fb_1"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
LIBRARIES = {"tt": REPO / "lib" / "epidom_tt_1p20V_25C.lib", "ss": REPO / "lib" / "epidom_ss_1p08V_125C.lib"}
PINS = tuple(f"A{index}" for index in range(8))

# grid points of the constraint tables in ns: the fastest, where the CLK widths are the cell's own, and
# one where they are the full CLK ramp
SLEWS = liberty.CONSTRAINT_INDEX[:2]
FLOOR_SLEW = SLEWS[1]
POINTS = [(corner, slew) for corner in ("tt", "ss") for slew in SLEWS]
LOAD = 1e-15
GLITCH = 0.1
SHORT = 0.3

FIRST_EDGE = 1e-9
EVALUATION = 1e-9
PRECHARGE = 2e-9
HIGH_TIME = 2.5e-9
DATA_IN_EVALUATION = 1.2e-9

# setup with a running clock, as in a block: an evaluation with every pin low grounds FOOT, CLK falls,
# every pin rises 50 ps after the CLK ramp ends, and after the precharge CLK rises and the pins fall at
# the published lead
RUNNING_CELLS = ("epidom_or8_fb_1", "epidom_or8_hs_1")
# the setup cases of the characteriser, by slew in ns: how long the pins have been high when CLK starts
# to rise or their own fall starts
AHEADS = {SLEWS[0]: (0.0, 50e-12, 100e-12), SLEWS[1]: (0.0,)}
RUNNING_PRECHARGE = {SLEWS[0]: 1e-9, SLEWS[1]: 3e-9}
RISE_AFTER_CLOCK = 50e-12

# the characteriser's setup cycle at the slowest CLK transition, where the HS OR8 at ss fails in a band
# of leads between -1.07 and -0.78 ns: data 0.51636 ns, CLK 2.5074 ns, leads in ns in and above it
BAND_CELL = "epidom_or8_hs_1"
BAND_CORNER = "ss"
BAND_SLEWS = (liberty.CONSTRAINT_INDEX[1], liberty.CONSTRAINT_INDEX[3])
BAND_LEADS = (-1.058e-9, -0.958e-9, -0.858e-9, -0.758e-9)
# the characteriser's precharge: CLK low this long after its ramp ends before the pins rise
SETUP_PRECHARGE = 1e-9

# the characteriser's steps, whose wide largest step leaves the accuracy to the tolerances
PRINT_STEP = 10e-12
MAX_STEP = 100e-12


# published figures

def constraint_reader(path, cell):
    """value(pin, kind, table, points) of one cell's constraint tables, in seconds."""
    library = liberty.Library(str(path))
    if cell not in library.cells:
        raise liberty.LibertyError(f"{path}: no cell {cell}")
    found = liberty.pins(library.cells[cell])

    def value(pin, kind, table, points):
        where = f"{path}: {cell} pin {pin} {kind} {table}"
        if pin not in found:
            raise liberty.LibertyError(f"{path}: {cell} has no pin {pin}")
        group = liberty.child(liberty.arc(found[pin], "CLK", kind, where), table, where)
        return library.table(group, where).at(points, where) * 1e-9

    return value


def published(path, slew, cell=CELL, pins=PINS):
    """Setup, hold and CLK widths of one cell at one constraint slew, in seconds."""
    value = constraint_reader(path, cell)
    figures = {}
    both = {"constrained_pin_transition": slew, "related_pin_transition": slew}
    for kind, key in (("setup_rising", "setup"), ("hold_falling", "hold")):
        figures[key] = every_pin(path, cell, kind, [value(pin, kind, "fall_constraint", both) for pin in pins], pins)
    width = {"constrained_pin_transition": slew}
    figures["high"] = value("CLK", "min_pulse_width", "rise_constraint", width)
    figures["low"] = value("CLK", "min_pulse_width", "fall_constraint", width)
    return figures


def every_pin(path, cell, kind, values, pins):
    """The one figure of every pin, since every pin falls at once in the setup runs."""
    if len(set(values)) != 1:
        raise liberty.LibertyError(f"{path}: {cell} {kind} differs between pins: {dict(zip(pins, values))}")
    return values[0]


def published_setup(path, cell, data_slew, clock_slew, pins=PINS):
    """The setup of one cell at one data and one CLK transition, in seconds."""
    value = constraint_reader(path, cell)
    points = {"constrained_pin_transition": data_slew, "related_pin_transition": clock_slew}
    return every_pin(path, cell, "setup_rising", [value(pin, "setup_rising", "fall_constraint", points) for pin in pins], pins)


# sources

def toggles(high, middles, vdd, ramp):
    """PWL points from one rail through full-swing edges placed by their 50% times.

    Two edges may be closer than the ramp, and then meet short of the rail; with more edges each one
    must reach its rail before the next starts.
    """
    first, second = (vdd, 0.0) if high else (0.0, vdd)
    if not middles:
        raise ValueError("no edge")
    if middles[0] - ramp / 2 <= 0:
        raise ValueError(f"an edge at {middles[0]:.4g} s starts before the run")
    widths = [later - earlier for earlier, later in zip(middles, middles[1:])]
    if any(width <= 0 for width in widths):
        raise ValueError(f"a pulse of {min(widths):.4g} s has no width")
    if len(middles) == 2 and widths[0] <= ramp:
        # edges closer than the ramp meet short of the rail, still 50% to 50% apart by the width
        peak = first + (second - first) * (1 + widths[0] / ramp) / 2
        return [(0.0, first), (middles[0] - ramp / 2, first), (sum(middles) / 2, peak), (middles[1] + ramp / 2, first)]
    if any(width <= ramp for width in widths):
        raise ValueError(f"edges {min(widths):.4g} s apart overlap their ramps of {ramp:.4g} s")
    points = [(0.0, first)]
    levels = (first, second)
    for number, middle in enumerate(middles):
        points += [(middle - ramp / 2, levels[number % 2]), (middle + ramp / 2, levels[(number + 1) % 2])]
    return points


def source(points):
    if len(points) == 1:
        return f"dc {points[0][1]:g}"
    return "pwl(" + " ".join(f"{moment:.6e} {level:g}" for moment, level in points) + ")"


# checks

def quiet(x_peak, dyn_level, vdd):
    return x_peak < GLITCH * vdd and dyn_level > (1 - GLITCH) * vdd


def evaluated(x_peak, vdd):
    return x_peak > (1 - GLITCH) * vdd


# testbench

@dataclass
class Case:
    name: str
    clock: list
    data: list
    pins: tuple
    window: tuple
    rise: float = None


def cases(figures, vdd, ramp, aheads):
    setup, low, high, hold = figures["setup"], figures["low"], figures["high"], figures["hold"]
    made = []

    # the pins rise late in the precharge; they have been high for ahead when CLK starts to rise or
    # their fall starts. 30% short, one disturbed case is enough, so only the pins high at once run there
    rise = FIRST_EDGE + EVALUATION + PRECHARGE
    for name, lead, times in (("setup_at", setup, aheads), ("setup_short", setup - SHORT * abs(setup), aheads[:1])):
        for ahead in times:
            data_rise = min(rise - ramp / 2, rise - lead - ramp / 2) - ahead - ramp / 2
            made.append(setup_case(f"{name}_{ahead * 1e12:.0f}ps", vdd, (ramp, ramp), running_clock(PRECHARGE), data_rise, lead))

    # from evaluation with all pins high, CLK low for the width, pins fall as late as the setup allows
    for name, width in (("low_at", low), ("low_short", (1 - SHORT) * low)):
        fall, rise = FIRST_EDGE, FIRST_EDGE + width
        data = min(rise - ramp / 2, rise - setup)
        made.append(Case(name, toggles(True, [fall, rise], vdd, ramp), toggles(True, [data], vdd, ramp), PINS,
                         (rise - ramp / 2, rise + ramp / 2 + EVALUATION)))

    # A0 high throughout, CLK high for the width; A0 stands for every pin, since the data
    # transistors are equal and the other pins are held low
    for name, width in (("high_at", high), ("high_short", (1 - SHORT) * high)):
        rise = FIRST_EDGE
        made.append(Case(name, toggles(False, [rise, rise + width], vdd, ramp), [(0.0, vdd)], PINS[:1],
                         (rise - ramp / 2, rise + width), rise))

    # pins fall at the CLK fall, then a precharge and an evaluation with every pin low
    fall, rise = FIRST_EDGE, FIRST_EDGE + PRECHARGE
    made.append(Case("hold_precharge", toggles(True, [fall, rise], vdd, ramp), toggles(True, [fall + hold], vdd, ramp), PINS,
                     (rise - ramp / 2, rise + ramp / 2 + EVALUATION)))

    # pins fall in evaluation once X is high
    rise, data = FIRST_EDGE, FIRST_EDGE + DATA_IN_EVALUATION
    made.append(Case("hold_evaluate", toggles(False, [rise, rise + HIGH_TIME], vdd, ramp), toggles(True, [data], vdd, ramp), PINS,
                     (data - ramp / 2, rise + HIGH_TIME)))
    return made


def netlist_of(cell):
    return NETLIST.parent / f"{cell}.spice"


def deck(corner, made, stop, cell=CELL):
    setting = spice.CORNERS[corner]
    lines = [
        f"* {cell} constraint checks at {corner}",
        f".lib cornerMOSlv.lib {setting.models}",
        f'.include "{netlist_of(cell)}"',
        f".temp {setting.temperature:g}",
        spice.OPTIONS,
        f"vvdd vdd 0 {setting.vdd:g}",
    ]
    columns = []
    for case in made:
        name = case.name
        nodes = [f"data_{name}" if pin in case.pins else "0" for pin in PINS]
        lines.append(f"vclk_{name} clk_{name} 0 {source(case.clock)}")
        lines.append(f"vdata_{name} data_{name} 0 {source(case.data)}")
        lines.append(f"x{name} x_{name} clk_{name} {' '.join(nodes)} vdd 0 {cell}")
        lines.append(f"cload_{name} x_{name} 0 {LOAD:g}")
        columns += [f"v(x_{name})", f"v(x{name}.dyn)"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(columns),
        f"tran {PRINT_STEP:g} {stop:.6e} 0 {MAX_STEP:g}",
        "wrdata waves.txt " + " ".join(columns),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), columns


@dataclass
class Run:
    vdd: float
    figures: dict
    measured: dict


def setup_case(name, vdd, ramps, clock_middles, data_rise, lead):
    """CLK edges at clock_middles, the last a rise; the pins rise at data_rise and fall lead before it.

    ramps are those of CLK and of the pins. The window runs from the start of the last CLK rise to 1 ns
    after both it and the pins' fall have ended.
    """
    clock_ramp, data_ramp = ramps
    rise = clock_middles[-1]
    return Case(name, toggles(False, clock_middles, vdd, clock_ramp), toggles(False, [data_rise, rise - lead], vdd, data_ramp),
                PINS, (rise - clock_ramp / 2, max(rise + clock_ramp / 2, rise - lead + data_ramp / 2) + EVALUATION))


def running_clock(precharge):
    """CLK middles of a precharge, an evaluation with every pin low, and a precharge of the given length."""
    fall = FIRST_EDGE + EVALUATION
    return [FIRST_EDGE, fall, fall + precharge]


def characteriser_case(name, vdd, clock_ramp, data_ramp, lead):
    """The characteriser's setup cycle, after a precharge and an evaluation with every pin low.

    CLK falls, the pins rise 1 ns after its ramp ends, CLK starts to rise as their rise ends, and they fall
    lead before the CLK 50% rise. Their fall must start after the CLK rise starts, as at the slow CLK
    transitions.
    """
    if lead + data_ramp / 2 > clock_ramp / 2:
        raise ValueError(f"at a lead of {lead:.4g} s the pins fall before CLK starts to rise")
    first = FIRST_EDGE + clock_ramp / 2
    fall = first + clock_ramp + EVALUATION
    rise = fall + clock_ramp + SETUP_PRECHARGE + data_ramp
    return setup_case(name, vdd, (clock_ramp, data_ramp), [first, fall, rise], rise - clock_ramp / 2 - data_ramp / 2, lead)


def running_case(figures, vdd, ramp, precharge):
    """The setup case of a block: the pins rise early in the precharge."""
    data_rise = FIRST_EDGE + EVALUATION + ramp + RISE_AFTER_CLOCK
    return setup_case("setup_running", vdd, (ramp, ramp), running_clock(precharge), data_rise, figures["setup"])


def bench(corner, slew, cell=CELL):
    """Published figures, cases, deck and columns of one cell, corner and slew; only the OR8 runs every case."""
    figures = published(LIBRARIES[corner], slew, cell=cell)
    vdd, ramp = spice.CORNERS[corner].vdd, slew / 0.6 * 1e-9
    made = cases(figures, vdd, ramp, AHEADS[slew]) if cell == CELL else []
    made.append(running_case(figures, vdd, ramp, RUNNING_PRECHARGE[slew]))
    stop = max(case.window[1] for case in made) + 0.2e-9
    return (figures, made, *deck(corner, made, stop, cell))


def measure_cases(made, waves, vdd):
    measured = {}
    for case in made:
        x, dyn = waves[f"v(x_{case.name})"], waves[f"v(x{case.name}.dyn)"]
        start, stop = case.window
        found = {
            "x_peak": measure.extreme(x, start, stop, highest=True),
            "x_trough": measure.extreme(x, start, stop, highest=False),
            "x_start": x.at(start),
            "dyn_trough": measure.extreme(dyn, start, stop, highest=False),
            "dyn_end": dyn.at(stop),
        }
        if case.rise is not None:
            try:
                found["x_delay"] = measure.crossing(x, (1 - GLITCH) * vdd, True, start, x.time[-1]) - case.rise
            except measure.MeasureError:
                found["x_delay"] = None
        measured[case.name] = found
    return measured


def run_deck(corner, cell, figures, made, text, columns, folder):
    netlist = netlist_of(cell)
    if not netlist.is_file():
        raise FileNotFoundError(f"missing netlist {netlist}: run signoff extract first")
    vdd = spice.CORNERS[corner].vdd
    spice.run(text, folder)
    waves = measure.read_columns(Path(folder) / "waves.txt", columns)
    return Run(vdd, figures, measure_cases(made, waves, vdd))


def simulate(corner, slew, folder, cell=CELL):
    return run_deck(corner, cell, *bench(corner, slew, cell), folder)


def band_bench():
    """The characteriser's setup cycle of the HS OR8 at ss at its published setup and at the leads of BAND_LEADS."""
    data_slew, clock_slew = BAND_SLEWS
    setup = published_setup(LIBRARIES[BAND_CORNER], BAND_CELL, data_slew, clock_slew)
    vdd = spice.CORNERS[BAND_CORNER].vdd
    clock_ramp, data_ramp = clock_slew / 0.6 * 1e-9, data_slew / 0.6 * 1e-9
    leads = {"published": setup, **{f"lead_{lead * 1e12:.0f}ps": lead for lead in BAND_LEADS}}
    made = [characteriser_case(name, vdd, clock_ramp, data_ramp, lead) for name, lead in leads.items()]
    stop = max(case.window[1] for case in made) + 0.2e-9
    return leads, made, *deck(BAND_CORNER, made, stop, BAND_CELL)


@pytest.fixture(scope="module")
def band_run(tmp_path_factory):
    leads, made, text, columns = band_bench()
    return leads, run_deck(BAND_CORNER, BAND_CELL, {"setup": leads["published"]}, made, text, columns,
                           tmp_path_factory.mktemp("constraints_band"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    done = {}

    def run(corner, slew, cell=CELL):
        key = (corner, slew, cell)
        if key not in done:
            try:
                done[key] = simulate(corner, slew, tmp_path_factory.mktemp(f"constraints_{corner}"), cell)
            except Exception as error:
                done[key] = error
        if isinstance(done[key], Exception):
            raise done[key]
        return done[key]

    return run


def volts(value, vdd):
    return f"{value:.4f} V ({value / vdd:.1%} of VDD)"


# setup and CLK low width: X stays under 10% of VDD and DYN is back over 90% at the end; the DYN dip
# is not judged, since the data edges couple onto DYN even with the precharge on

def setup_detail(run, found, what):
    return (f"{what}: X peak {volts(found['x_peak'], run.vdd)}, DYN at the end {volts(found['dyn_end'], run.vdd)},"
            f" DYN trough {volts(found['dyn_trough'], run.vdd)}")


def setup_cases(run, prefix):
    return {name: found for name, found in run.measured.items() if name.startswith(prefix)}


@pytest.mark.parametrize("corner, slew", POINTS)
def test_setup_works_at_published_lead(runs, corner, slew):
    run = runs(corner, slew)
    found = setup_cases(run, "setup_at_")
    assert len(found) == len(AHEADS[slew])
    failing = [setup_detail(run, case, f"{name}, lead {run.figures['setup'] * 1e12:.1f} ps")
               for name, case in found.items() if not quiet(case["x_peak"], case["dyn_end"], run.vdd)]
    assert not failing, "; ".join(failing)


@pytest.mark.parametrize("corner, slew", POINTS)
def test_setup_disturbed_when_short(runs, corner, slew):
    run = runs(corner, slew)
    found = run.measured["setup_short_0ps"]
    assert not quiet(found["x_peak"], found["dyn_end"], run.vdd), (
        setup_detail(run, found, f"lead {run.figures['setup'] * 1e12:.1f} ps less 30%"))


@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("cell", RUNNING_CELLS)
def test_setup_works_at_published_lead_with_running_clock(runs, cell, slew):
    run = runs("tt", slew, cell)
    found = run.measured["setup_running"]
    assert quiet(found["x_peak"], found["dyn_end"], run.vdd), (
        setup_detail(run, found, f"tt, lead {run.figures['setup'] * 1e12:.1f} ps after a precharge of"
                                 f" {RUNNING_PRECHARGE[slew] * 1e9:g} ns"))


def test_setup_works_above_published_lead_at_slowest_clock(band_run):
    """Every lead above the published setup works, at leads in and above a band that once lay above it."""
    leads, run = band_run
    judged = {name: lead for name, lead in leads.items() if lead > leads["published"]}
    assert judged, f"no lead of {BAND_LEADS} lies above the published setup {leads['published'] * 1e12:.1f} ps"
    failing = [setup_detail(run, run.measured[name], f"{name}, lead {lead * 1e12:.1f} ps")
               for name, lead in judged.items() if not quiet(run.measured[name]["x_peak"], run.measured[name]["dyn_end"], run.vdd)]
    assert not failing, (f"{BAND_CELL} at {BAND_CORNER}, published setup {leads['published'] * 1e12:.1f} ps: "
                         + "; ".join(failing))


@pytest.mark.parametrize("corner, slew", POINTS)
def test_low_width_works_at_published_width(runs, corner, slew):
    run = runs(corner, slew)
    found = run.measured["low_at"]
    assert quiet(found["x_peak"], found["dyn_end"], run.vdd), (
        setup_detail(run, found, f"width {run.figures['low'] * 1e12:.1f} ps"))


@pytest.mark.parametrize("corner, slew", POINTS)
def test_low_width_disturbed_when_short(runs, corner, slew):
    run = runs(corner, slew)
    found = run.measured["low_short"]
    assert not quiet(found["x_peak"], found["dyn_end"], run.vdd), (
        setup_detail(run, found, f"width 70% of {run.figures['low'] * 1e12:.1f} ps"))


# CLK high width

@pytest.mark.parametrize("corner, slew", POINTS)
def test_high_width_works_at_published_width(runs, corner, slew):
    run = runs(corner, slew)
    found = run.measured["high_at"]
    assert evaluated(found["x_peak"], run.vdd), (
        f"width {run.figures['high'] * 1e12:.1f} ps: X peak {volts(found['x_peak'], run.vdd)}")


# the published high width is the first scan point past the 860.6 ps full CLK ramp, the least width the
# characteriser accepts, and the cell evaluates well inside it
SHORT_HIGH_WIDTH = {
    "tt": "tt: CLK high 603.4 ps (70% of the published 862.1 ps, peak 85% of VDD) still evaluates,"
          " X at 90% of VDD 349.2 ps after the CLK 50% rise, X peak 100.0% of VDD",
    "ss": "ss: CLK high 603.4 ps (70% of the published 862.1 ps, peak 85% of VDD) still evaluates,"
          " X at 90% of VDD 518.4 ps after the CLK 50% rise, X peak 99.9% of VDD",
}


@pytest.mark.parametrize("corner, slew", [
    pytest.param(corner, slew, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=SHORT_HIGH_WIDTH[corner]))
    if slew == FLOOR_SLEW else (corner, slew)
    for corner, slew in POINTS
])
def test_high_width_disturbed_when_short(runs, corner, slew):
    run = runs(corner, slew)
    found = run.measured["high_short"]
    delay = "none" if found["x_delay"] is None else f"{found['x_delay'] * 1e12:.1f} ps"
    assert not evaluated(found["x_peak"], run.vdd), (
        f"width 70% of {run.figures['high'] * 1e12:.1f} ps: X peak {volts(found['x_peak'], run.vdd)},"
        f" X at 90% {delay} after the CLK 50% rise")


# hold

@pytest.mark.parametrize("corner, slew", POINTS)
def test_hold_is_the_domino_rule(runs, corner, slew):
    assert runs(corner, slew).figures["hold"] == 0.0


@pytest.mark.parametrize("corner, slew", POINTS)
def test_data_fall_at_clock_fall_precharges_and_evaluates_low(runs, corner, slew):
    run = runs(corner, slew)
    found = run.measured["hold_precharge"]
    assert quiet(found["x_start"], found["dyn_trough"], run.vdd), (
        f"at the CLK rise X is {volts(found['x_start'], run.vdd)}, DYN trough {volts(found['dyn_trough'], run.vdd)}")
    assert quiet(found["x_peak"], found["dyn_trough"], run.vdd), (
        f"X peak {volts(found['x_peak'], run.vdd)}, DYN trough {volts(found['dyn_trough'], run.vdd)}")


@pytest.mark.parametrize("corner, slew", POINTS)
def test_data_fall_in_evaluation_leaves_x_high(runs, corner, slew):
    run = runs(corner, slew)
    found = run.measured["hold_evaluate"]
    assert evaluated(found["x_start"], run.vdd), f"X is {volts(found['x_start'], run.vdd)} as the pins fall"
    assert found["x_trough"] > (1 - GLITCH) * run.vdd, (
        f"X drops to {volts(found['x_trough'], run.vdd)} before the CLK falls")


# missing views

def test_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such file"):
        published(tmp_path / "epidom_tt_1p20V_25C.lib", FLOOR_SLEW)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / f"{CELL}.spice")
    with pytest.raises(FileNotFoundError, match="missing netlist"):
        simulate("tt", FLOOR_SLEW, tmp_path / "run")


def test_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match=f"no cell {CELL}"):
        published(CASES / "figures_or2.lib", FLOOR_SLEW)


def test_garbled_library_fails():
    with pytest.raises(liberty.LibertyError, match="file ends"):
        published(CASES / "figures_or2_garbled.lib", FLOOR_SLEW, cell="figures_or2", pins=("A0", "A1"))


# library reader

def test_published_reads_grid_point():
    figures = published(CASES / "figures_or2.lib", FLOOR_SLEW, cell="figures_or2", pins=("A0", "A1"))
    assert figures == pytest.approx({"setup": -0.2e-9, "hold": 0.0, "high": 0.9e-9, "low": 0.95e-9}, rel=1e-12)


@pytest.mark.parametrize("changed", [0, 1], ids=["A0", "A1"])
def test_published_unequal_pins_fail(tmp_path, changed):
    row, other = '"-0.03, -0.2, -0.28, -0.4"', '"-0.03, -0.21, -0.28, -0.4"'
    parts = (CASES / "figures_or2.lib").read_text().split(row)
    assert len(parts) == 3
    path = tmp_path / "unequal.lib"
    path.write_text(row.join(parts[:changed + 1]) + other + row.join(parts[changed + 1:]))
    with pytest.raises(liberty.LibertyError, match="setup_rising differs between pins"):
        published(path, FLOOR_SLEW, cell="figures_or2", pins=("A0", "A1"))


def test_published_off_grid_fails(tmp_path):
    text = (CASES / "figures_or2.lib").read_text()
    path = tmp_path / "off_grid.lib"
    path.write_text(text.replace('index_1 ("0.0186, 0.51636, 1.263, 2.5074");', 'index_1 ("0.0186, 0.5, 1.263, 2.5074");'))
    with pytest.raises(liberty.LibertyError, match="0.51636 is not a point of the constrained_pin_transition index"):
        published(path, FLOOR_SLEW, cell="figures_or2", pins=("A0", "A1"))


@pytest.mark.parametrize("slews, expected", [((0.51636, 2.5074), -0.4e-9), ((2.5074, 0.51636), 0.14e-9)], ids=["data_fast", "clock_fast"])
def test_published_setup_reads_data_and_clock_transitions(slews, expected):
    assert published_setup(CASES / "figures_or2.lib", "figures_or2", *slews, pins=("A0", "A1")) == pytest.approx(expected, rel=1e-12)


def test_published_setup_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match=f"no cell {BAND_CELL}"):
        published_setup(CASES / "figures_or2.lib", BAND_CELL, *BAND_SLEWS)


def test_published_missing_pin_fails():
    with pytest.raises(liberty.LibertyError, match="figures_or2 has no pin A2"):
        published(CASES / "figures_or2.lib", FLOOR_SLEW, cell="figures_or2", pins=("A0", "A1", "A2"))


# sources

def level(points, moment):
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if time0 <= moment <= time1:
            return value0 + (value1 - value0) * (moment - time0) / (time1 - time0)
    return points[-1][1]


def test_toggles_single_edge():
    points = toggles(True, [1e-9], 1.2, ramp=0.2e-9)
    assert [moment for moment, _ in points] == pytest.approx([0.0, 0.9e-9, 1.1e-9])
    assert [value for _, value in points] == [1.2, 1.2, 0.0]


@pytest.mark.parametrize("share", [2.0, 1.0 + 1e-6, 1.0, 1.0 - 1e-6, 0.5, 0.01])
@pytest.mark.parametrize("high", [True, False])
def test_toggles_pulse_crosses_half_at_both_middles(share, high):
    ramp = 0.2e-9
    middles = [1e-9, 1e-9 + share * ramp]
    points = toggles(high, middles, 1.2, ramp=ramp)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    assert len(points) == (5 if share > 1 else 4)
    for middle in middles:
        assert level(points, middle) == pytest.approx(0.6, abs=1e-9)
    rail = 0.0 if high else 1.2
    assert abs(level(points, sum(middles) / 2) - rail) == pytest.approx(1.2 * (1 - min(share, 1.0)) / 2, abs=1e-9)


def test_toggles_three_edges():
    points = toggles(False, [1e-9, 2e-9, 3e-9], 1.2, ramp=0.2e-9)
    assert [moment for moment, _ in points] == pytest.approx([0.0, 0.9e-9, 1.1e-9, 1.9e-9, 2.1e-9, 2.9e-9, 3.1e-9])
    assert [value for _, value in points] == [0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2]


@pytest.mark.parametrize("middles, message", [
    ([1e-9, 1e-9], "has no width"),
    ([1e-9, 0.9e-9], "has no width"),
    ([0.1e-9], "starts before the run"),
    ([], "no edge"),
    ([1e-9, 2e-9, 2.1e-9], "overlap their ramps"),
    ([1e-9, 2e-9, 2e-9], "has no width"),
])
def test_toggles_bad_edges_fail(middles, message):
    with pytest.raises(ValueError, match=message):
        toggles(True, middles, 1.2, ramp=0.2e-9)


def test_characteriser_case_clock_rise_starts_as_data_rise_ends():
    clock_ramp, data_ramp, lead = 4e-9, 0.8e-9, -1e-9
    case = characteriser_case("band", 1.2, clock_ramp, data_ramp, lead)
    clock_rise = [moment for moment, value in case.clock if value == 0.0][-1]
    data_high = [moment for moment, value in case.data if value == 1.2]
    assert data_high[0] == pytest.approx(clock_rise, abs=1e-18)
    # the pins start to rise 1 ns after the CLK fall ends, and fall lead after the CLK 50% rise
    clock_fall_end = [moment for moment, value in case.clock if value == 0.0][2]
    assert data_high[0] - data_ramp - clock_fall_end == pytest.approx(SETUP_PRECHARGE, abs=1e-18)
    assert (data_high[1] + data_ramp / 2) - (clock_rise + clock_ramp / 2) == pytest.approx(-lead, abs=1e-18)
    # the CLK rise ends after the data fall here
    assert case.window == pytest.approx((clock_rise, clock_rise + clock_ramp + EVALUATION), abs=1e-18)


@pytest.mark.parametrize("lead, fails", [(1.6e-9 - 1e-12, False), (1.6e-9 + 1e-12, True)])
def test_characteriser_case_pins_falling_before_clock_rise_fails(lead, fails):
    # the data fall ends as the CLK rise starts at a lead of 2 ns, and starts there at 1.6 ns
    if fails:
        with pytest.raises(ValueError, match="fall before CLK starts to rise"):
            characteriser_case("early", 1.2, 4e-9, 0.8e-9, lead)
    else:
        characteriser_case("early", 1.2, 4e-9, 0.8e-9, lead)


def test_source_forms():
    assert source([(0.0, 1.2)]) == "dc 1.2"
    assert source([(0.0, 0.0), (1e-9, 1.2)]) == "pwl(0.000000e+00 0 1.000000e-09 1.2)"


# checks

EPSILON = 1e-9


def test_quiet_limits():
    vdd = 1.2
    assert quiet(0.1 * vdd - EPSILON, 0.9 * vdd + EPSILON, vdd)
    assert not quiet(0.1 * vdd + EPSILON, 0.9 * vdd + EPSILON, vdd)
    assert not quiet(0.1 * vdd - EPSILON, 0.9 * vdd - EPSILON, vdd)


def test_evaluated_limits():
    assert evaluated(1.08 + EPSILON, 1.2)
    assert not evaluated(1.08 - EPSILON, 1.2)
