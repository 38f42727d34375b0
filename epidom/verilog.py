import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

GENERATOR = "epidom/verilog.py"

# delays are read at this grid point of the delay tables, in ns and pF
REFERENCE_SLEW = 0.0966
REFERENCE_LOAD = 0.0234

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
WIDTH_VARIABLE = "constrained_pin_transition"
TEMPLATES = ("lu_table_template", "power_lut_template")

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<mark>[{}():;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|^*'\[\]]+)
""", re.S | re.X)

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class VerilogError(Exception):
    pass


# liberty reader

@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        entry = self.attributes.get(name)
        return None if entry is None else entry[0]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text, source):
    position, line = 0, 1
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            excerpt = text[position:].split("\n", 1)[0][:40]
            raise VerilogError(f"{source}, line {line}: unreadable text {excerpt!r}")
        kind = match.lastgroup
        if kind in ("string", "mark", "word"):
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise VerilogError(f"{self.source}, line {line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, None)

    def take(self, expected=None):
        kind, text, line = self.peek()
        if kind is None:
            self.fail(f"file ends where {expected or 'more'} is expected")
        if expected is not None and text != expected:
            self.fail(f"{text!r} where {expected!r} is expected", line)
        self.position += 1
        return kind, text, line

    def value(self):
        kind, text, line = self.take()
        if kind == "string":
            return text[1:-1]
        if kind != "word":
            self.fail(f"{text!r} where a value is expected", line)
        return text

    def arguments(self):
        self.take("(")
        values = []
        if self.peek()[1] == ")":
            self.take()
            return values
        while True:
            values.append(self.value())
            kind, text, line = self.take()
            if text == ")":
                return values
            if text != ",":
                self.fail(f"{text!r} where ',' or ')' is expected", line)

    def statement(self, parent):
        kind, name, line = self.take()
        if kind != "word":
            self.fail(f"{name!r} where an attribute or group name is expected", line)
        mark = self.peek()[1]
        if mark == ":":
            self.take()
            value = self.value()
            self.take(";")
            if name in parent.attributes:
                self.fail(f"{name} is set twice in {parent.kind} ({', '.join(parent.names)})", line)
            parent.attributes[name] = (value, line)
        elif mark == "(":
            values = self.arguments()
            if self.peek()[1] == "{":
                parent.groups.append(self.group(name, values, line))
            else:
                self.take(";")
                parent.complex.append((name, values, line))
        else:
            self.fail(f"{name} is followed by {mark!r}, not ':' or '('", line)

    def group(self, kind, names, line):
        group = Group(kind, names, line)
        self.take("{")
        while self.peek()[1] != "}":
            if self.peek()[0] is None:
                self.fail(f"{kind} ({', '.join(names)}) from line {line} is not closed")
            self.statement(group)
        self.take("}")
        return group

    def library(self):
        kind, text, line = self.take()
        if text != "library":
            self.fail(f"{text!r} where 'library' is expected", line)
        group = self.group("library", self.arguments(), line)
        if self.peek()[0] is not None:
            self.fail(f"{self.peek()[1]!r} after the end of the library")
        return group


def read(path):
    if not os.path.isfile(path):
        raise VerilogError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="strict") as stream:
        try:
            text = stream.read()
        except UnicodeDecodeError as error:
            raise VerilogError(f"{path}: not UTF-8 text ({error.reason})") from None
    return Parser(text, path).library()


# tables

@dataclass
class Table:
    variables: list
    indexes: list
    rows: list

    def largest(self):
        return max(max(row) for row in self.rows)

    def interpolated(self, variable, point, what):
        if self.variables != [variable]:
            raise VerilogError(f"{what}: table variables are {', '.join(self.variables)}, not {variable} alone")
        index, values = self.indexes[0], self.rows[0]
        for place in range(len(index) - 1):
            low, high = index[place], index[place + 1]
            if low <= point <= high:
                share = (point - low) / (high - low)
                return values[place] + share * (values[place + 1] - values[place])
        raise VerilogError(f"{what}: {point} lies outside the {variable} index {index}")

    def at(self, points, what):
        positions = []
        for variable, index in zip(self.variables, self.indexes):
            if variable not in points:
                raise VerilogError(f"{what}: table variable {variable} is not one of {', '.join(points)}")
            point = points[variable]
            hits = [place for place, value in enumerate(index) if value == point]
            if not hits:
                raise VerilogError(f"{what}: {point} is not a point of the {variable} index {list(index)}")
            positions.append(hits[0])
        if len(positions) != len(points):
            raise VerilogError(f"{what}: table has {len(positions)} variables, {len(points)} expected")
        if len(positions) == 1:
            return self.rows[0][positions[0]]
        return self.rows[positions[0]][positions[1]]


def numbers(text, what, line):
    values = []
    for part in text.split(","):
        part = part.strip()
        if part.lower() in ("nan", "+nan", "-nan"):
            raise VerilogError(f"{what}, line {line}: NaN in {text!r}")
        if not NUMBER.fullmatch(part):
            raise VerilogError(f"{what}, line {line}: {part!r} is not a number")
        value = float(part)
        if not math.isfinite(value):
            raise VerilogError(f"{what}, line {line}: {part!r} is not finite")
        values.append(value)
    return values


def index(group, name, what):
    entry = [(args, line) for key, args, line in group.complex if key == name]
    if not entry:
        return None
    if len(entry) > 1:
        raise VerilogError(f"{what}: {name} is given {len(entry)} times")
    args, line = entry[0]
    if len(args) != 1:
        raise VerilogError(f"{what}, line {line}: {name} has {len(args)} strings, not one")
    values = numbers(args[0], f"{what} {name}", line)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise VerilogError(f"{what}, line {line}: {name} {values} does not rise")
    return values


class Library:
    def __init__(self, path):
        self.path = path
        self.group = read(path)
        self.check_units()
        self.templates = {}
        for kind in TEMPLATES:
            for template in self.group.children(kind):
                if len(template.names) != 1:
                    raise VerilogError(f"{path}, line {template.line}: {kind} needs one name")
                if template.names[0] in self.templates:
                    raise VerilogError(f"{path}, line {template.line}: template {template.names[0]} is given twice")
                self.templates[template.names[0]] = template
        self.cells = {}
        for cell in self.group.children("cell"):
            if len(cell.names) != 1:
                raise VerilogError(f"{path}, line {cell.line}: cell needs one name")
            if cell.names[0] in self.cells:
                raise VerilogError(f"{path}, line {cell.line}: cell {cell.names[0]} is given twice")
            self.cells[cell.names[0]] = cell

    def check_units(self):
        time = self.group.attribute("time_unit")
        if time != "1ns":
            raise VerilogError(f"{self.path}: time_unit is {time!r}, not 1ns")
        loads = [args for key, args, _ in self.group.complex if key == "capacitive_load_unit"]
        load = loads[0] if len(loads) == 1 else loads
        if [text.strip().lower() for text in load] != ["1", "pf"]:
            raise VerilogError(f"{self.path}: capacitive_load_unit is {load!r}, not (1,pf)")

    def table(self, group, what):
        if len(group.names) != 1:
            raise VerilogError(f"{self.path}, line {group.line}: {what} needs one template name")
        name = group.names[0]
        template = self.templates.get(name)
        if template is None:
            raise VerilogError(f"{self.path}, line {group.line}: {what} uses template {name}, which the library lacks")
        where = f"{self.path}: {what}"

        variables, indexes = [], []
        for order in (1, 2, 3):
            variable = template.attribute(f"variable_{order}")
            if variable is None:
                break
            values = index(group, f"index_{order}", where) or index(template, f"index_{order}", f"{self.path}: template {name}")
            if values is None:
                raise VerilogError(f"{where}: template {name} has no index_{order}")
            variables.append(variable)
            indexes.append(values)
        if len(variables) not in (1, 2):
            raise VerilogError(f"{where}: template {name} has {len(variables)} variables, 1 or 2 expected")

        entry = [(args, line) for key, args, line in group.complex if key == "values"]
        if len(entry) != 1:
            raise VerilogError(f"{where}, line {group.line}: {len(entry)} values attributes, one expected")
        args, line = entry[0]
        rows = [numbers(text, f"{where} values", line) for text in args]
        shape = [len(values) for values in indexes]
        expected = shape if len(shape) == 2 else [1, shape[0]]
        if len(rows) != expected[0] or any(len(row) != expected[1] for row in rows):
            found = f"{len(rows)}x{'/'.join(sorted({str(len(row)) for row in rows}))}"
            raise VerilogError(f"{where}, line {line}: values are {found}, index is {'x'.join(map(str, expected))}")
        return Table(variables, indexes, rows)

    def check_tables(self, group, what):
        for child in group.groups:
            if any(key == "values" for key, _, _ in child.complex):
                self.table(child, f"{what} {child.kind}")
            else:
                self.check_tables(child, f"{what} {child.kind}")


# cell figures

@dataclass
class Cell:
    name: str
    output: str
    clock: str
    data: list
    clock_rise: float
    clock_fall: float
    data_rise: dict
    setup: dict
    hold: dict
    high: float
    low: float


def pins(cell):
    found = {}
    for pin in cell.children("pin"):
        for name in pin.names:
            if name in found:
                raise VerilogError(f"cell {cell.names[0]}: pin {name} is given twice")
            found[name] = pin
    return found


def arc(pin, related, kind, what):
    found = [timing for timing in pin.children("timing")
             if timing.attribute("related_pin") == related and timing.attribute("timing_type") == kind]
    if not found:
        raise VerilogError(f"{what}: no {kind} arc from {related}")
    if len(found) > 1:
        raise VerilogError(f"{what}: {len(found)} {kind} arcs from {related}")
    return found[0]


def child(group, kind, what):
    found = group.children(kind)
    if not found:
        raise VerilogError(f"{what}: no {kind} table")
    if len(found) > 1:
        raise VerilogError(f"{what}: {len(found)} {kind} tables")
    return found[0]


def function_pins(text, clock, what):
    bare = re.sub(r"\s+", "", text or "")
    while bare.startswith("(") and bare.endswith(")"):
        bare = bare[1:-1]
    match = re.fullmatch(re.escape(clock) + r"&\(([A-Za-z0-9_|]+)\)", bare)
    if not match:
        raise VerilogError(f"{what}: function {text!r} is not {clock} & (OR of the data pins)")
    return match.group(1).split("|")


def figures(library, name):
    if name not in library.cells:
        raise VerilogError(f"{library.path}: no cell {name}")
    cell = library.cells[name]
    what = f"{library.path}: cell {name}"
    library.check_tables(cell, what)
    found = pins(cell)

    outputs = [pin for pin, group in found.items() if group.attribute("direction") == "output"]
    clocks = [pin for pin, group in found.items()
              if group.attribute("direction") == "input" and group.attribute("clock") == "true"]
    if len(outputs) != 1:
        raise VerilogError(f"{what}: {len(outputs)} output pins, one expected")
    if len(clocks) != 1:
        raise VerilogError(f"{what}: {len(clocks)} clock pins, one expected")
    output, clock = outputs[0], clocks[0]
    inputs = [pin for pin, group in found.items() if group.attribute("direction") == "input" and pin != clock]
    data = function_pins(found[output].attribute("function"), clock, f"{what} pin {output}")
    for pin in data:
        if pin not in found:
            raise VerilogError(f"{what}: no pin {pin}, which the function of {output} uses")
    if sorted(inputs) != sorted(data) or len(set(data)) != len(data):
        raise VerilogError(f"{what}: input pins {', '.join(inputs)} differ from the function's {', '.join(data)}")

    points = {SLEW_VARIABLE: REFERENCE_SLEW, LOAD_VARIABLE: REFERENCE_LOAD}

    def delay(related, kind, table):
        where = f"{what} pin {output} {kind} arc from {related}"
        group = child(arc(found[output], related, kind, where), table, where)
        value = library.table(group, f"cell {name} pin {output} {table} from {related}").at(points, f"{where} {table}")
        if value < 0:
            raise VerilogError(f"{where} {table}: negative delay {value} ns at the reference point")
        return value

    def largest(pin, related, kind, table):
        where = f"{what} pin {pin} {kind} arc from {related}"
        group = child(arc(found[pin], related, kind, where), table, where)
        return library.table(group, f"cell {name} pin {pin} {kind} {table}").largest()

    # widths at the reference slew, as STA interpolates them; the largest
    # entry belongs to a 2.5 ns CLK edge and would fail any real clock
    def width(table):
        where = f"{what} pin {clock} min_pulse_width arc from {clock}"
        group = child(arc(found[clock], clock, "min_pulse_width", where), table, where)
        return library.table(group, f"cell {name} pin {clock} min_pulse_width {table}").interpolated(
            WIDTH_VARIABLE, REFERENCE_SLEW, f"{where} {table}")

    high = width("rise_constraint")
    low = width("fall_constraint")
    for side, value in (("high", high), ("low", low)):
        if value < 0:
            raise VerilogError(f"{what}: negative {clock} {side} width {value} ns")

    return Cell(
        name=name,
        output=output,
        clock=clock,
        data=inputs,
        clock_rise=delay(clock, "combinational", "cell_rise"),
        clock_fall=delay(clock, "combinational", "cell_fall"),
        data_rise={pin: delay(pin, "combinational_rise", "cell_rise") for pin in inputs},
        setup={pin: largest(pin, clock, "setup_rising", "fall_constraint") for pin in inputs},
        hold={pin: largest(pin, clock, "hold_falling", "fall_constraint") for pin in inputs},
        high=high,
        low=low,
    )


# verilog text

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def model(cell, source):
    ports = [cell.output, cell.clock] + cell.data
    falls = " or ".join(f"negedge {pin}" for pin in cell.data)
    logic = f"{cell.clock} & ({' | '.join(cell.data)})"
    paths = [f"    ({cell.clock} => {cell.output}) = ({number(cell.clock_rise)}, {number(cell.clock_fall)});"]
    paths += [f"    ({pin} => {cell.output}) = {number(cell.data_rise[pin])};" for pin in cell.data]
    checks = [f"    $setup(negedge {pin}, posedge {cell.clock}, {number(cell.setup[pin])});" for pin in cell.data]
    checks += [f"    $hold(negedge {cell.clock}, negedge {pin}, {number(cell.hold[pin])});" for pin in cell.data]
    widths = [
        f"    $width(posedge {cell.clock}, {number(cell.high)});",
        f"    $width(negedge {cell.clock}, {number(cell.low)});",
    ]
    return "\n".join([
        f"// {cell.name}: generated by {GENERATOR} from {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});",
        f"  output {cell.output};",
        f"  input {', '.join(ports[1:])};",
        "  reg lost;",
        "  wire value;",
        "",
        "  // a data pin that falls during evaluation leaves the dynamic node",
        "  // part discharged, so the output is unknown until the next precharge",
        "  initial lost = 1'b0;",
        f"  always @({falls})",
        f"    if ({cell.clock} !== 1'b0) lost = 1'b1;",
        f"  always @(negedge {cell.clock})",
        f"    if ({cell.clock} === 1'b0) lost = 1'b0;",
        "",
        f"  assign value = lost ? 1'bx : {logic};",
        f"  buf ({cell.output}, value);",
        "",
        "  specify",
        f"    // delays at {REFERENCE_SLEW} ns input slew and {REFERENCE_LOAD} pF load",
        *paths,
        "",
        "    // largest entry of each setup and hold table",
        *checks,
        "",
        f"    // widths at {REFERENCE_SLEW} ns {cell.clock} transition, interpolated",
        *widths,
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ])


def write(path, out, names=None):
    library = Library(path)
    if not library.cells:
        raise VerilogError(f"{path}: no cells")
    names = list(library.cells) if names is None else names
    source = os.path.normpath(path)
    texts = {name: model(figures(library, name), source) for name in names}

    os.makedirs(out, exist_ok=True)
    written = []
    for name, text in texts.items():
        target = os.path.join(out, f"{name}.v")
        partial = target + ".partial"
        with open(partial, "w", newline="\n") as stream:
            stream.write(text)
        os.replace(partial, target)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epidom.verilog",
                                     description="Write a Verilog model of every cell of a Liberty file.")
    parser.add_argument("liberty", help="lib/epidom_tt_1p20V_25C.lib")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("--cells", nargs="+", help="only these cells, each of which must be in the file")
    arguments = parser.parse_args(argv)
    try:
        for target in write(arguments.liberty, arguments.out, arguments.cells):
            print(f"wrote {target}")
    except VerilogError as error:
        print(f"epidom.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
