import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from epidom import cells as table
from netlists import subckt_ports

REPO = Path(__file__).resolve().parent.parent
KLAYOUT = os.environ.get("KLAYOUT", "klayout")
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref",
               "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
KIT_CELL = "sg13g2_inv_1"
TIMEOUT = 120

CELLS = table.load()
FOOTER_FEEDBACK = "layout/or_fb.rb"
CONDITIONAL_KEEPER = "layout/or_ck.rb"
HS_DOMINO = "layout/or_hs.rb"
AND_OR = "layout/ao_fb.rb"
# macro, cell, fan-in, drive, and what the macro must say
BAD_RUNS = {
    "fanin_3": (FOOTER_FEEDBACK, "epidom_or3_fb_1", "3", "1", "fan-in must be even"),
    "fanin_0": (FOOTER_FEEDBACK, "epidom_or0_fb_1", "0", "1", "fan-in must be even"),
    "fanin_x": (FOOTER_FEEDBACK, "epidom_orx_fb_1", "x", "1", "fan-in must be even"),
    "drive_2": (FOOTER_FEEDBACK, "epidom_or8_fb_2", "8", "2", "only drive 1 is drawn"),
    "name_other_fanin": (FOOTER_FEEDBACK, "epidom_or4_fb_1", "8", "1", "is not epidom_or8_fb_1"),
    "no_name": (FOOTER_FEEDBACK, "", "8", "1", "is not epidom_or8_fb_1"),
    "ck_fanin_2": (CONDITIONAL_KEEPER, "epidom_or2_ck_1", "2", "1", "fan-in must be even and at least 4"),
    "ck_fanin_5": (CONDITIONAL_KEEPER, "epidom_or5_ck_1", "5", "1", "fan-in must be even and at least 4"),
    "ck_fanin_x": (CONDITIONAL_KEEPER, "epidom_orx_ck_1", "x", "1", "fan-in must be even and at least 4"),
    "ck_drive_2": (CONDITIONAL_KEEPER, "epidom_or8_ck_2", "8", "2", "only drive 1 is drawn"),
    "ck_name_hs": (CONDITIONAL_KEEPER, "epidom_or8_hs_1", "8", "1", "is not epidom_or8_ck_1"),
    "hs_fanin_2": (HS_DOMINO, "epidom_or2_hs_1", "2", "1", "fan-in must be even and at least 4"),
    "hs_fanin_x": (HS_DOMINO, "epidom_orx_hs_1", "x", "1", "fan-in must be even and at least 4"),
    "hs_drive_2": (HS_DOMINO, "epidom_or8_hs_2", "8", "2", "only drive 1 is drawn"),
    "hs_name_ck": (HS_DOMINO, "epidom_or8_ck_1", "8", "1", "is not epidom_or8_hs_1"),
    "ao_fanin_2": (AND_OR, "epidom_ao22_fb_1", "2", "1", "fan-in of 4, got \"2\""),
    "ao_fanin_8": (AND_OR, "epidom_ao22_fb_1", "8", "1", "fan-in of 4, got \"8\""),
    "ao_fanin_x": (AND_OR, "epidom_ao22_fb_1", "four", "1", "fan-in of 4, got \"four\""),
    "ao_drive_2": (AND_OR, "epidom_ao22_fb_2", "4", "2", "only drive 1 is drawn"),
    "ao_name_or4": (AND_OR, "epidom_or4_fb_1", "4", "1", "is not epidom_ao22_fb_1"),
}
HEIGHT = 3.78
SITE = 0.48

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
BOUNDARY = (189, 4)
LAYERS = {ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_LABEL, PSD, NWELL, VIA1, METAL2,
          BOUNDARY}

# name, layer, reach past each cell edge, bottom, top (um)
FRAME = (
    ("VSS rail", METAL1, 0.0, -0.22, 0.22),
    ("VDD rail", METAL1, 0.0, 3.56, 4.00),
    ("NWell", NWELL, 0.24, 1.75, 4.17),
    ("substrate tap", ACTIV, 0.0, -0.15, 0.15),
    ("substrate tap pSD", PSD, 0.0, -0.18, 0.18),
    ("well tap", ACTIV, 0.0, 3.63, 3.93),
    ("PMOS pSD", PSD, 0.0, 1.76, 3.60),
)
WELL_TAP = (3.63, 3.93)


def units(layout, value):
    return round(value / layout.dbu)


def microns(layout, value):
    return f"{value * layout.dbu:.3f}"


def layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boundary_polygons(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        return []
    return [item.shape().polygon.transformed(item.trans())
            for item in cell.begin_shapes_rec(index) if not item.shape().is_text()]


def outline(layout, cell):
    polygons = boundary_polygons(layout, cell)
    if len(polygons) != 1 or not polygons[0].is_box():
        return None
    return polygons[0].bbox()


def full_width_bands(shapes, left, right):
    # y intervals over which shapes cover all of left..right
    if shapes.is_empty():
        return []
    extent = shapes.bbox()
    strip = db.Region(db.Box(left, extent.bottom, right, extent.top))

    # a gap is connected, so its bbox spans exactly the rows it blocks
    blocked = db.Region()
    for gap in (strip - shapes).each_merged():
        box = gap.bbox()
        blocked.insert(db.Box(left, box.bottom, right, box.top))

    covered = (strip - blocked).merged()
    return sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in covered.each())


# checks

def top_cell_problems(layout, name):
    names = [cell.name for cell in layout.top_cells()]
    if names != [name]:
        return [f"top cells {names}, expected only {name}"]
    return []


def boundary_problems(layout, cell):
    polygons = boundary_polygons(layout, cell)
    if not polygons:
        return ["no prBoundary (189/4)"]
    if len(polygons) > 1:
        return [f"{len(polygons)} prBoundary shapes, expected one"]
    if not polygons[0].is_box():
        return ["prBoundary is not a rectangle"]

    box = polygons[0].bbox()
    problems = []
    if (box.left, box.bottom) != (0, 0):
        problems.append(f"prBoundary starts at ({microns(layout, box.left)}, "
                        f"{microns(layout, box.bottom)}), expected (0, 0)")
    if box.height() != units(layout, HEIGHT):
        problems.append(f"prBoundary height {microns(layout, box.height())}, expected {HEIGHT}")
    if box.width() <= 0 or box.width() % units(layout, SITE):
        problems.append(f"prBoundary width {microns(layout, box.width())} "
                        f"is not a multiple of {SITE}")
    return problems


def frame_problems(layout, cell):
    box = outline(layout, cell)
    if box is None:
        return ["no single rectangular prBoundary to measure the frame from"]

    problems = []
    for name, layer, reach, bottom, top in FRAME:
        left = box.left - units(layout, reach)
        right = box.right + units(layout, reach)
        bands = full_width_bands(region(layout, cell, layer), left, right)
        if (units(layout, bottom), units(layout, top)) not in bands:
            found = ", ".join(f"{microns(layout, low)}..{microns(layout, high)}"
                              for low, high in bands) or "none"
            problems.append(
                f"{name}: {layer_name(layer)} must cover x {microns(layout, left)}.."
                f"{microns(layout, right)} from y {bottom:.3f} to {top:.3f} exactly, "
                f"full-width bands found: {found}")

    tap = db.Region(db.Box(box.left, units(layout, WELL_TAP[0]),
                           box.right, units(layout, WELL_TAP[1])))
    if not (region(layout, cell, PSD) & tap).is_empty():
        problems.append("pSD over the well tap")
    return problems


def frame_bands(layout, cell):
    box = outline(layout, cell)
    assert box is not None, f"{cell.name} has no single rectangular prBoundary"
    bands = {}
    for _, layer, reach, _, _ in FRAME:
        left = box.left - units(layout, reach)
        right = box.right + units(layout, reach)
        bands[layer_name(layer), reach] = [
            (microns(layout, low), microns(layout, high))
            for low, high in full_width_bands(region(layout, cell, layer), left, right)]
    return bands


def labels(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for item in cell.begin_shapes_rec(index):
            if item.shape().is_text():
                text = item.shape().text.transformed(item.trans())
                found.append(((info.layer, info.datatype), text.string, text.x, text.y))
    return found


def label_problems(layout, cell, ports):
    metal = region(layout, cell, METAL1)
    pins = region(layout, cell, METAL1_PIN)
    found = labels(layout, cell)

    problems = []
    for layer, name, x, y in found:
        where = f"label {name} at ({microns(layout, x)}, {microns(layout, y)})"
        if layer != METAL1_LABEL:
            problems.append(f"{where} is on {layer_name(layer)}, expected 8/25")
            continue
        if name not in ports:
            problems.append(f"{where} names no port")
            continue
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if not (probe - metal).is_empty():
            problems.append(f"{where} is off Metal1")
        if not (probe - pins).is_empty():
            problems.append(f"{where} is off the Metal1 pin shapes")

    for port in ports:
        count = sum(1 for layer, name, _, _ in found if layer == METAL1_LABEL and name == port)
        if count != 1:
            problems.append(f"port {port} has {count} labels on 8/25, expected one")
    return problems


def layer_problems(layout, cell):
    problems = []
    for index in layout.layer_indexes():
        if cell.begin_shapes_rec(index).at_end():
            continue
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LAYERS:
            problems.append(f"shapes on layer {info.layer}/{info.datatype}")

    metal2 = region(layout, cell, METAL2)
    box = outline(layout, cell)
    if box is None:
        problems.append("no single rectangular prBoundary to hold the Metal2")
    else:
        outside = metal2 - db.Region(box)
        if not outside.is_empty():
            problems.append(f"Metal2 outside the prBoundary at {outside.bbox().to_dtype(layout.dbu)}")
    for polygon in metal2.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.height() <= box.width():
            problems.append(f"Metal2 at {box.to_dtype(layout.dbu)} is not a vertical jumper")
    return problems



# macro runs

def start_macro(macro, name, fanin, drive, out):
    return subprocess.Popen(
        [KLAYOUT, "-zz", "-rd", f"cell={name}", "-rd", f"fanin={fanin}", "-rd", f"drive={drive}",
         "-rd", f"out={out}", "-r", str(REPO / macro)],
        cwd=Path(out).parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(process):
    try:
        output, _ = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        pytest.fail(f"klayout ran longer than {TIMEOUT} s")
    return process.returncode, output


def lef_size(path):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    assert match, f"{path} has no SIZE line"
    return float(match.group(1)), float(match.group(2))


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    # klayout takes about 3 s to start, so every run of the session is started at once
    folder = tmp_path_factory.mktemp("gds")
    arguments = {cell.name: (cell.macro, cell.name, cell.fanin, cell.drive) for cell in CELLS}
    arguments.update({key: run[:4] for key, run in BAD_RUNS.items()})
    paths = {key: folder / f"{key}.gds" for key in arguments}
    processes = {key: start_macro(*arguments[key], paths[key]) for key in arguments}
    try:
        return {key: (paths[key], *finish(process)) for key, process in processes.items()}
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
                process.communicate()


@pytest.fixture(params=CELLS, ids=lambda cell: cell.name)
def built(request, runs):
    name = request.param.name
    path, returncode, output = runs[name]
    assert returncode == 0, f"klayout failed for {name}:\n{output}"
    assert path.is_file(), f"klayout exited 0 but wrote no {path.name}:\n{output}"
    layout = load(path)
    cell = layout.cell(name)
    assert cell is not None, f"{path.name} has no cell {name}"
    return name, layout, cell


@pytest.fixture(scope="session")
def kit():
    assert KIT_GDS.is_file(), f"kit cell library missing: {KIT_GDS}"
    layout = load(KIT_GDS)
    cell = layout.cell(KIT_CELL)
    assert cell is not None, f"{KIT_CELL} missing from {KIT_GDS}"
    return layout, cell


# built cells

def test_top_cell(built):
    name, layout, _ = built
    assert top_cell_problems(layout, name) == []


def test_boundary(built):
    _, layout, cell = built
    assert boundary_problems(layout, cell) == []


def test_width_in_sites(built):
    name, layout, cell = built
    box = outline(layout, cell)
    assert box is not None
    assert box.width() % units(layout, SITE) == 0
    width, height = lef_size(REPO / "lef" / f"{name}.lef")
    assert (microns(layout, box.width()), microns(layout, box.height())) == (f"{width:.3f}", f"{height:.3f}")


def test_frame(built):
    _, layout, cell = built
    assert frame_problems(layout, cell) == []


def test_frame_matches_kit(built, kit):
    _, layout, cell = built
    assert frame_bands(layout, cell) == frame_bands(*kit)


def test_labels(built):
    name, layout, cell = built
    ports = subckt_ports(REPO / "cells" / f"{name}.spice", name)
    assert ports == table.find(name).ports
    assert label_problems(layout, cell, ports) == []


def test_layers(built):
    _, layout, cell = built
    assert layer_problems(layout, cell) == []


def test_kit_frame(kit):
    assert boundary_problems(*kit) == []
    assert frame_problems(*kit) == []


@pytest.mark.parametrize("key", BAD_RUNS)
def test_bad_arguments(runs, key):
    path, returncode, output = runs[key]
    assert returncode != 0, output
    assert not path.exists()
    assert BAD_RUNS[key][4] in output


# widths of the conditional-keeper OR8, then each case's change
KEEPER_WIDTHS = {"pre": 0.60, "pd": 0.74, "ft": 0.64, "dp1": 0.45, "dn1": 0.30, "dp2": 0.45,
                 "dn2": 0.30, "np1": 0.30, "np2": 0.30, "nn1": 0.30, "nn2": 0.30, "op": 1.04,
                 "on": 0.50, "k1": 0.15, "k2": 0.34}
WIDTH_CASES = {
    "drawn": ({}, "passed"),
    "pmos at the row": ({"pre": 0.68}, "passed"),
    "pmos past the row": ({"pre": 0.69}, "width of pre is 0.69, not 0.15 to 0.68 um"),
    "output pmos past the row": ({"op": 1.05}, "width of op is 1.05, not 0.15 to 1.04 um"),
    "nmos past the row": ({"pd": 0.75}, "width of pd is 0.75, not 0.15 to 0.74 um"),
    "under the least": ({"on": 0.14}, "width of on is 0.14"),
    "garbled": ({"k2": '"wide"'}, 'width of k2 is "wide"'),
    "missing": ({"k1": None}, "no width for k1"),
}


def test_keeper_widths(tmp_path):
    lines = [f'load "{REPO / "layout" / "nand_keeper.rb"}"']
    for case, (changes, _) in WIDTH_CASES.items():
        widths = {**KEEPER_WIDTHS, **changes}
        entries = ", ".join(f"{name}: {value}" for name, value in widths.items() if value is not None)
        lines += ["begin",
                  f"  Epidom::NandKeeper.check({{ {entries} }}, true)",
                  f'  puts "{case}: passed"',
                  "rescue RuntimeError => error",
                  f'  puts "{case}: #{{error.message}}"',
                  "end"]
    script = tmp_path / "widths.rb"
    script.write_text("\n".join(lines) + "\n")

    returncode, output = finish(subprocess.Popen([KLAYOUT, "-zz", "-r", str(script)], cwd=tmp_path,
                                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                 text=True))
    assert returncode == 0, output
    said = dict(line.split(": ", 1) for line in output.splitlines() if ": " in line)
    for case, (_, message) in WIDTH_CASES.items():
        assert message in said.get(case, ""), f"{case}: {output}"


def test_subckt_ports():
    name = "epidom_or4_fb_1"
    ports = subckt_ports(REPO / "cells" / f"{name}.spice", name)
    assert ports == ["X", "CLK", "A0", "A1", "A2", "A3", "VDD", "VSS"]


def test_subckt_ports_continued(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\n.SUBCKT cell X CLK\n+ A0 VDD VSS params: w=1\n.ends\n")
    assert subckt_ports(deck, "cell") == ["X", "CLK", "A0", "VDD", "VSS"]


def test_subckt_ports_missing(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\n.subckt other X VDD VSS\n.ends\n.subckt cell\n.ends\n")
    with pytest.raises(ValueError):
        subckt_ports(deck, "cell")
    with pytest.raises(FileNotFoundError):
        subckt_ports(tmp_path / "missing.spice", "cell")


# checks on synthetic cells

SKETCH = "epidom_test_1"
SKETCH_PORTS = ["X", "A", "VDD", "VSS"]
WIDTH = 2.88
METAL3 = (30, 0)


def sketch(width=WIDTH):
    return {
        "boundary": (BOUNDARY, 0, 0, width, HEIGHT),
        "vss": (METAL1, 0, -0.22, width, 0.22),
        "vss pin": (METAL1_PIN, 0, -0.22, width, 0.22),
        "vdd": (METAL1, 0, 3.56, width, 4.00),
        "vdd pin": (METAL1_PIN, 0, 3.56, width, 4.00),
        "nwell": (NWELL, -0.24, 1.75, width + 0.24, 4.17),
        "tap psd": (PSD, -0.07, -0.18, width + 0.07, 0.18),
        "pmos psd": (PSD, -0.07, 1.76, width + 0.07, 3.60),
        "substrate tap": (ACTIV, 0, -0.15, width, 0.15),
        "well tap": (ACTIV, 0, 3.63, width, 3.93),
        "a": (METAL1, 0.40, 0.60, 0.70, 1.40),
        "a pin": (METAL1_PIN, 0.40, 0.60, 0.70, 1.40),
        "x": (METAL1, 2.10, 0.60, 2.40, 3.00),
        "x pin": (METAL1_PIN, 2.10, 0.60, 2.40, 3.00),
        "jumper": (METAL2, 1.20, 1.00, 1.40, 2.60),
        "via low": (VIA1, 1.205, 1.05, 1.395, 1.24),
        "via high": (VIA1, 1.205, 2.36, 1.395, 2.55),
        "VSS label": (METAL1_LABEL, "VSS", width / 2, 0),
        "VDD label": (METAL1_LABEL, "VDD", width / 2, HEIGHT),
        "A label": (METAL1_LABEL, "A", 0.55, 1.00),
        "X label": (METAL1_LABEL, "X", 2.25, 1.80),
    }


def write_sketch(folder, changes=None, name=SKETCH, spare=None):
    parts = sketch()
    parts.update(changes or {})

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for part in parts.values():
        if part is None:
            continue
        shapes = cell.shapes(layout.layer(*part[0]))
        if len(part) == 5:
            shapes.insert(db.DBox(*part[1:]))
        else:
            shapes.insert(db.DText(part[1], db.DTrans(part[2], part[3])))
    if spare:
        layout.create_cell(spare)

    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


CHECKS = {
    "top cell": lambda layout, cell: top_cell_problems(layout, SKETCH),
    "boundary": boundary_problems,
    "frame": frame_problems,
    "labels": lambda layout, cell: label_problems(layout, cell, SKETCH_PORTS),
    "layers": layer_problems,
}

WRONG = [
    ("top cell", "renamed", {}, {"name": "epidom_test_2"}),
    ("top cell", "second top cell", {}, {"spare": "spare"}),
    ("boundary", "width 2.879", {"boundary": (BOUNDARY, 0, 0, 2.879, HEIGHT)}, {}),
    ("boundary", "height 3.775", {"boundary": (BOUNDARY, 0, 0, WIDTH, 3.775)}, {}),
    ("boundary", "shifted origin", {"boundary": (BOUNDARY, 0.48, 0, WIDTH + 0.48, HEIGHT)}, {}),
    ("boundary", "two shapes", {"boundary 2": (BOUNDARY, 0, 0, 0.48, HEIGHT)}, {}),
    ("boundary", "missing", {"boundary": None}, {}),
    ("frame", "VSS rail up 0.005", {"vss": (METAL1, 0, -0.215, WIDTH, 0.225)}, {}),
    ("frame", "VSS rail 0.005 wider", {"vss": (METAL1, 0, -0.22, WIDTH, 0.225)}, {}),
    ("frame", "VSS rail short", {"vss": (METAL1, 0, -0.22, WIDTH - 0.005, 0.22)}, {}),
    ("frame", "VDD rail down 0.005", {"vdd": (METAL1, 0, 3.555, WIDTH, 3.995)}, {}),
    ("frame", "NWell reach 0.235", {"nwell": (NWELL, -0.235, 1.75, WIDTH + 0.24, 4.17)}, {}),
    ("frame", "NWell top 4.165", {"nwell": (NWELL, -0.24, 1.75, WIDTH + 0.24, 4.165)}, {}),
    ("frame", "NWell bottom 1.745", {"nwell": (NWELL, -0.24, 1.745, WIDTH + 0.24, 4.17)}, {}),
    ("frame", "substrate tap up 0.005", {"substrate tap": (ACTIV, 0, -0.145, WIDTH, 0.155)}, {}),
    ("frame", "tap pSD bottom -0.175",
     {"tap psd": (PSD, -0.07, -0.175, WIDTH + 0.07, 0.18)}, {}),
    ("frame", "well tap up 0.005", {"well tap": (ACTIV, 0, 3.635, WIDTH, 3.935)}, {}),
    ("frame", "pSD over well tap", {"stray psd": (PSD, 0.50, 3.70, 0.80, 3.80)}, {}),
    ("frame", "PMOS pSD bottom 1.765",
     {"pmos psd": (PSD, -0.07, 1.765, WIDTH + 0.07, 3.60)}, {}),
    ("frame", "no boundary", {"boundary": None}, {}),
    ("labels", "label off metal", {"A label": (METAL1_LABEL, "A", 1.00, 1.80)}, {}),
    ("labels", "label off pin shape", {"a pin": None}, {}),
    ("labels", "label missing", {"X label": None}, {}),
    ("labels", "label on Metal1", {"X label": (METAL1, "X", 2.25, 1.80)}, {}),
    ("labels", "extra label", {"Y label": (METAL1_LABEL, "Y", 2.25, 1.00)}, {}),
    ("labels", "second label", {"A label 2": (METAL1_LABEL, "A", 0.55, 1.20)}, {}),
    ("layers", "Metal3", {"metal3": (METAL3, 1.00, 1.00, 1.20, 1.20)}, {}),
    ("layers", "Metal2 past the top", {"jumper": (METAL2, 1.20, 1.00, 1.40, 3.785)}, {}),
    ("layers", "Metal2 horizontal", {"jumper": (METAL2, 1.00, 1.00, 2.00, 1.20)}, {}),
    ("layers", "no boundary", {"boundary": None}, {}),
]


def test_sketch_passes(tmp_path):
    layout = load(write_sketch(tmp_path))
    cell = layout.cell(SKETCH)
    for name, check in CHECKS.items():
        assert check(layout, cell) == [], name


@pytest.mark.parametrize("check, case, changes, options", WRONG,
                         ids=[f"{check}: {case}" for check, case, _, _ in WRONG])
def test_check_fails(tmp_path, check, case, changes, options):
    layout = load(write_sketch(tmp_path, changes, **options))
    cell = layout.cell(options.get("name", SKETCH))
    assert CHECKS[check](layout, cell) != []


def test_empty_cell(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell(SKETCH)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    layout = load(path)
    cell = layout.cell(SKETCH)
    for name in ("boundary", "frame", "labels", "layers"):
        assert CHECKS[name](layout, cell) != [], name


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(RuntimeError):
        load(path)
