import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal

import klayout.db as db

GENERATOR = "epidom/lef.py"
DBU = 0.001
SITE_WIDTH = 480
ROW_HEIGHT = 3780

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
BOUNDARY = (189, 4)

# layers a cell must leave to the router, because the LEF blocks only Metal2
ROUTER_LAYERS = {
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

PORT_NAME = re.compile(r"X|CLK|VDD|VSS|[AB][0-9]*")
REQUIRED_PORTS = ("VDD", "VSS", "X")
GDS_HEADER = b"\x00\x06\x00\x02"


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    shapes: list
    gate_area: int = 0
    diff_area: int = 0


@dataclass
class Macro:
    name: str
    source: str
    width: int
    height: int
    pins: list
    obstructions: dict = field(default_factory=dict)


def micron(value, places=3):
    text = f"{Decimal(value).scaleb(-places):f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def where(point):
    return f"({micron(point.x)}, {micron(point.y)})"


def load(path):
    if not os.path.isfile(path):
        raise LefError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LefError("not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"unreadable GDS ({str(error).splitlines()[0]})") from None

    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"database unit {layout.dbu} um, expected {DBU} um")

    name = os.path.splitext(os.path.basename(path))[0]
    if not layout.has_cell(name):
        raise LefError(f"no cell named {name}")
    cell = layout.cell(name)
    if not cell.is_top():
        raise LefError(f"cell {name} is not a top cell")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def flat_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    return sorted(((text.string, text.position()) for text in texts.each()),
                  key=lambda item: (item[0], item[1].x, item[1].y))


def polygon_key(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, str(polygon))


def frame(boundary):
    boxes = list(boundary.merged().each())
    if not boxes:
        raise LefError("no prBoundary (189/4)")
    if len(boxes) != 1 or not boxes[0].is_box():
        raise LefError("prBoundary (189/4) is not a single rectangle")

    box = boxes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"prBoundary starts at {where(box.p1)}, not at (0, 0)")
    if box.width() % SITE_WIDTH:
        raise LefError(f"width {micron(box.width())} um is not a multiple of "
                       f"{micron(SITE_WIDTH)} um")
    if box.height() != ROW_HEIGHT:
        raise LefError(f"height {micron(box.height())} um, expected {micron(ROW_HEIGHT)} um")
    return box.width(), box.height()


def decompose(region):
    shapes = []
    for polygon in region.merged().each():
        shapes.extend(polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids))

    # the rectangles must cover exactly the drawn metal, or the router sees a wrong port
    if not (db.Region(shapes) ^ region.merged()).is_empty():
        raise LefError("internal error: decomposed shapes differ from the drawn metal")
    return sorted(shapes, key=polygon_key)


def name_regions(metal, labels, pin_shapes):
    polygons = sorted(metal.merged().each(), key=polygon_key)

    names = {}
    for text, point in labels:
        if not PORT_NAME.fullmatch(text):
            raise LefError(f"label {text} at {where(point)} is not a port name of the library")
        hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
        if not hits:
            raise LefError(f"label {text} at {where(point)} is not on Metal1")
        names.setdefault(hits[0], {})[text] = point

    regions = {}
    for index, found in sorted(names.items()):
        if len(found) > 1:
            first, second = sorted(found)[:2]
            raise LefError(f"labels {first} at {where(found[first])} and {second} at "
                           f"{where(found[second])} are on one Metal1 region")
        text, point = next(iter(found.items()))
        if text in regions:
            other = names[regions[text]][text]
            raise LefError(f"port {text} is labelled on two separate Metal1 regions, at "
                           f"{where(other)} and {where(point)}")
        regions[text] = index

    for pin in sorted(pin_shapes.merged().each(), key=polygon_key):
        if not any(pin.inside(point) for _, point in labels):
            raise LefError(f"a pin with no label, pin shape (8/2) at {where(pin.bbox().p1)}")
    uncovered = pin_shapes - metal
    if not uncovered.is_empty():
        raise LefError(f"pin shape (8/2) at {where(uncovered.bbox().p1)} is not on Metal1")

    for text, index in sorted(regions.items()):
        if not pin_shapes.interacting(db.Region(polygons[index])).count():
            raise LefError(f"port {text} has no pin shape (8/2)")

    missing = [port for port in REQUIRED_PORTS if port not in regions]
    if missing:
        raise LefError(f"required port {', '.join(missing)} missing")
    return polygons, regions


def antenna_areas(layout, cell, ports):
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    for layer in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2):
        top.shapes(flat.layer(*layer)).insert(flat_region(layout, cell, layer))

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    activ = extractor.make_layer(flat.layer(*ACTIV), "activ")
    poly = extractor.make_layer(flat.layer(*GATPOLY), "gatpoly")
    cont = extractor.make_layer(flat.layer(*CONT), "cont")
    metal1 = extractor.make_layer(flat.layer(*METAL1), "metal1")
    via1 = extractor.make_layer(flat.layer(*VIA1), "via1")
    metal2 = extractor.make_layer(flat.layer(*METAL2), "metal2")

    gate = poly & activ
    diffusion = activ - poly
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")

    # metal2 and via1 are traced too, so a net that leaves Metal1 still counts in full
    for layer in (metal1, cont, poly, gate, diffusion, via1, metal2):
        extractor.connect(layer)
    extractor.connect(metal1, cont)
    extractor.connect(cont, poly)
    extractor.connect(cont, diffusion)
    extractor.connect(poly, gate)
    extractor.connect(metal1, via1)
    extractor.connect(via1, metal2)
    extractor.extract_netlist()

    areas = {}
    for name, point in ports.items():
        net = extractor.probe_net(metal1, point)
        if net is None:
            raise LefError(f"internal error: no net under port {name}")
        gates = extractor.shapes_of_net(net, gate, True).merged()
        drains = extractor.shapes_of_net(net, diffusion, True).merged()
        areas[name] = (gates.area(), drains.area())
    return areas


def port_order(name):
    if name == "X":
        return (0, "", 0)
    if name == "CLK":
        return (1, "", 0)
    if name in ("VDD", "VSS"):
        return (3, name, 0)
    match = re.fullmatch(r"(.*?)([0-9]*)", name)
    return (2, match.group(1), int(match.group(2) or -1))


def extract(path):
    layout, cell = load(path)
    width, height = frame(flat_region(layout, cell, BOUNDARY))

    for layer_name, layer in ROUTER_LAYERS.items():
        if not flat_region(layout, cell, layer).is_empty():
            raise LefError(f"shapes on {layer_name} ({layer[0]}/{layer[1]}), "
                           "which the LEF does not block")

    metal = flat_region(layout, cell, METAL1)
    labels = flat_texts(layout, cell, METAL1_LABEL)
    pin_shapes = flat_region(layout, cell, METAL1_PIN)
    polygons, regions = name_regions(metal, labels, pin_shapes)

    anchors = {}
    for text, point in labels:
        anchors.setdefault(text, point)
    areas = antenna_areas(layout, cell, anchors)

    pins = []
    for name in sorted(regions, key=port_order):
        gate_area, diff_area = areas[name]
        pins.append(Pin(name, decompose(db.Region(polygons[regions[name]])), gate_area, diff_area))

    ported = set(regions.values())
    others = db.Region([polygon for index, polygon in enumerate(polygons) if index not in ported])
    obstructions = {}
    if not others.is_empty():
        obstructions["Metal1"] = decompose(others)
    metal2 = flat_region(layout, cell, METAL2)
    if not metal2.is_empty():
        obstructions["Metal2"] = decompose(metal2)

    return Macro(cell.name, source_name(path), width, height, pins, obstructions)


def source_name(path):
    relative = os.path.relpath(os.path.abspath(path))
    return os.path.abspath(path) if relative.startswith("..") else relative


def shape_line(shape, indent):
    if shape.is_box():
        box = shape.bbox()
        values = (box.left, box.bottom, box.right, box.top)
        return f"{indent}RECT {' '.join(micron(value) for value in values)} ;"
    points = " ".join(f"{micron(point.x)} {micron(point.y)}" for point in shape.each_point())
    return f"{indent}POLYGON {points} ;"


def pin_lines(pin):
    lines = [f"  PIN {pin.name}"]
    if pin.name == "VDD":
        lines += ["    DIRECTION INOUT ;", "    USE POWER ;", "    SHAPE ABUTMENT ;",
                  '    NETEXPR "VDD VDD!" ;']
    elif pin.name == "VSS":
        lines += ["    DIRECTION INOUT ;", "    USE GROUND ;", "    SHAPE ABUTMENT ;",
                  '    NETEXPR "VSS VSS!" ;']
    else:
        direction = "OUTPUT" if pin.name == "X" else "INPUT"
        lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        if pin.diff_area:
            lines.append(f"    ANTENNADIFFAREA {micron(pin.diff_area, 6)} LAYER Metal1 ;")
        if pin.gate_area:
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {micron(pin.gate_area, 6)} LAYER Metal1 ;"]

    lines += ["    PORT", "      LAYER Metal1 ;"]
    lines += [shape_line(shape, "        ") for shape in pin.shapes]
    lines += ["    END", f"  END {pin.name}"]
    return lines


def format_lef(macro):
    lines = [
        f"# generated by {GENERATOR} from {macro.source}",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {macro.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        f"  SIZE {micron(macro.width)} BY {micron(macro.height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for pin in macro.pins:
        lines += pin_lines(pin)

    if macro.obstructions:
        lines.append("  OBS")
        for layer, shapes in macro.obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [shape_line(shape, "      ") for shape in shapes]
        lines.append("  END")

    lines += [f"END {macro.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(path, out_dir):
    name = os.path.splitext(os.path.basename(path))[0]
    target = os.path.join(out_dir, name + ".lef")
    try:
        text = format_lef(extract(path))
    except LefError:
        # a stale LEF from an earlier build must not survive a failed one
        if os.path.exists(target):
            os.remove(target)
        raise

    os.makedirs(out_dir, exist_ok=True)
    partial = target + ".partial"
    with open(partial, "w", newline="\n") as stream:
        stream.write(text)
    os.replace(partial, target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epidom.lef",
                                     description="Write a LEF macro for each cell GDS.")
    parser.add_argument("gds", nargs="+", help="cell layout, build/gds/CELL.gds")
    parser.add_argument("--out", required=True, help="folder for CELL.lef")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        try:
            write(path, args.out)
        except LefError as error:
            print(f"epidom.lef: {path}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
