import math
import os
import re
from dataclasses import dataclass, field

GENERATOR = "epidom/characterise.py"

SLEW_INDEX = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOAD_INDEX = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_INDEX = (0.0186, 0.51636, 1.263, 2.5074)

# grid point of the reference delays, at which the Verilog models are timed
REFERENCE = (1, 1)

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
WIDTH_TEMPLATE = "mpw_CONSTRAINT_4x4"

SHAPES = {
    DELAY_TEMPLATE: (len(SLEW_INDEX), len(LOAD_INDEX)),
    POWER_TEMPLATE: (len(SLEW_INDEX), len(LOAD_INDEX)),
    PASSIVE_TEMPLATE: (len(SLEW_INDEX),),
    CONSTRAINT_TEMPLATE: (len(CONSTRAINT_INDEX), len(CONSTRAINT_INDEX)),
    WIDTH_TEMPLATE: (len(CONSTRAINT_INDEX),),
}

# kit units: 1 ns, 1 pF, so energies are in pJ, and leakage in pW
TIME = 1e9
CAPACITANCE = 1e12
ENERGY = 1e12
LEAKAGE = 1e12

TEMPLATES = ("lu_table_template", "power_lut_template")

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<mark>[{}():;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|^*'\[\]]+)
""", re.S | re.X)

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    library: str
    voltage: float
    temperature: float


# writer

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what} is {value!r}, not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def table(kind, template, values, what, indent=8):
    shape = SHAPES[template]
    if values is None:
        raise LibertyError(f"{what}: table {kind} is missing")
    rows = [values] if len(shape) == 1 else values
    columns = shape[-1]
    if not isinstance(rows, (list, tuple)) or any(not isinstance(row, (list, tuple)) for row in rows):
        raise LibertyError(f"{what}: table {kind} is not {'x'.join(map(str, shape))}")
    if len(rows) != (1 if len(shape) == 1 else shape[0]) or any(len(row) != columns for row in rows):
        raise LibertyError(f"{what}: table {kind} is not {'x'.join(map(str, shape))}")
    pad = " " * indent
    text = [f"{pad}{kind} ({template}) {{"]
    lines = [", ".join(number(value, f"{what} {kind}") for value in row) for row in rows]
    text.append(f"{pad}  values ( \\")
    text.append(", \\\n".join(f'{pad}    "{line}"' for line in lines) + " \\")
    text.append(f"{pad}  );")
    text.append(f"{pad}}}")
    return "\n".join(text)


def header(corner):
    slews = ", ".join(number(value, "index") for value in SLEW_INDEX)
    loads = ", ".join(number(value, "index") for value in LOAD_INDEX)
    constraints = ", ".join(number(value, "index") for value in CONSTRAINT_INDEX)
    voltage = number(corner.voltage, "voltage")
    temperature = number(corner.temperature, "temperature")
    return f"""/* {corner.library}: written by {GENERATOR} from ngspice runs on the netlists of signoff extract; rebuild with make lib */
library ({corner.library}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_transition : {number(SLEW_INDEX[-1], "slew")};
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {temperature};
  nom_voltage : {voltage};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, {voltage});
  voltage_map (VSS, 0);
  operating_conditions ({corner.library}) {{
    process : 1;
    temperature : {temperature};
    voltage : {voltage};
  }}
  default_operating_conditions : {corner.library};
  lu_table_template ({CONSTRAINT_TEMPLATE}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{constraints}");
    index_2 ("{constraints}");
  }}
  power_lut_template ({POWER_TEMPLATE}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  lu_table_template ({DELAY_TEMPLATE}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  lu_table_template ({WIDTH_TEMPLATE}) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{constraints}");
  }}
  power_lut_template ({PASSIVE_TEMPLATE}) {{
    variable_1 : input_transition_time;
    index_1 ("{slews}");
  }}
"""


def function(logic):
    return f"(CLK&({logic}))"


def idle(pins):
    return "&".join(f"!{pin}" for pin in pins)


def block(name, lines, indent):
    pad = " " * indent
    return "\n".join([f"{pad}{name} {{"] + lines + [f"{pad}}}"])


def attribute(name, value, indent, quoted=False):
    text = f'"{value}"' if quoted else value
    return f"{' ' * indent}{name} : {text};"


def capacitances(values, what):
    rise, fall = values.get("rise"), values.get("fall")
    if rise is None or fall is None:
        raise LibertyError(f"{what}: pin capacitance is missing")
    number(rise, f"{what} rise capacitance")
    number(fall, f"{what} fall capacitance")
    return [
        attribute("capacitance", number((rise + fall) / 2 * CAPACITANCE, f"{what} capacitance"), 6),
        attribute("rise_capacitance", number(rise * CAPACITANCE, f"{what} rise capacitance"), 6),
        attribute("fall_capacitance", number(fall * CAPACITANCE, f"{what} fall capacitance"), 6),
    ]


def scaled(values, scale):
    """Values times scale, leaving anything that is not a number for table() to refuse."""
    def one(value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return value
        return value * scale

    if not isinstance(values, (list, tuple)):
        return values
    return [[one(value) for value in row] if isinstance(row, (list, tuple)) else one(row) for row in values]


def cell(tables):
    """Liberty text of one cell from its measured tables, in seconds, farads, joules and watts."""
    name, pins = tables["name"], tables["pins"]
    what = name
    lines = cell_head(tables)
    if tables.get("buffer"):
        return buffer_cell(tables, lines)

    clock = tables.get("clock")
    data = tables.get("data")
    if clock is None or data is None or sorted(data) != sorted(pins):
        raise LibertyError(f"{what}: the clock arc or a data arc is missing")

    output = [
        attribute("direction", "output", 6),
        attribute("function", function(tables.get("logic") or "|".join(pins)), 6, quoted=True),
        attribute("max_capacitance", number(LOAD_INDEX[-1], "load"), 6),
        attribute("min_capacitance", number(LOAD_INDEX[0], "load"), 6),
    ]
    output.append(block("timing ()", [
        attribute("related_pin", "CLK", 8, quoted=True),
        attribute("timing_sense", "positive_unate", 8),
        attribute("timing_type", "combinational", 8),
        table("cell_rise", DELAY_TEMPLATE, scaled(clock.get("cell_rise"), TIME), f"{what} CLK"),
        table("rise_transition", DELAY_TEMPLATE, scaled(clock.get("rise_transition"), TIME), f"{what} CLK"),
        table("cell_fall", DELAY_TEMPLATE, scaled(clock.get("cell_fall"), TIME), f"{what} CLK"),
        table("fall_transition", DELAY_TEMPLATE, scaled(clock.get("fall_transition"), TIME), f"{what} CLK"),
    ], 6))
    for pin in pins:
        arc = data[pin]
        output.append(block("timing ()", [
            attribute("related_pin", pin, 8, quoted=True),
            attribute("timing_sense", "positive_unate", 8),
            attribute("timing_type", "combinational_rise", 8),
            table("cell_rise", DELAY_TEMPLATE, scaled(arc.get("cell_rise"), TIME), f"{what} {pin}"),
            table("rise_transition", DELAY_TEMPLATE, scaled(arc.get("rise_transition"), TIME), f"{what} {pin}"),
        ], 6))
    output.append(block("internal_power ()", [
        attribute("related_pin", "CLK", 8, quoted=True),
        table("rise_power", POWER_TEMPLATE, scaled(clock.get("rise_power"), ENERGY), f"{what} CLK"),
        table("fall_power", POWER_TEMPLATE, scaled(clock.get("fall_power"), ENERGY), f"{what} CLK"),
    ], 6))
    for pin in pins:
        output.append(block("internal_power ()", [
            attribute("related_pin", pin, 8, quoted=True),
            table("rise_power", POWER_TEMPLATE, scaled(data[pin].get("rise_power"), ENERGY), f"{what} {pin}"),
        ], 6))
    lines.append(block("pin (X)", output, 4))

    clock_pin = tables.get("clock_pin")
    if clock_pin is None:
        raise LibertyError(f"{what}: the CLK pin figures are missing")
    entry = [attribute("direction", "input", 6), attribute("clock", "true", 6)]
    entry += capacitances(clock_pin, f"{what} CLK")
    entry.append(attribute("max_transition", number(SLEW_INDEX[-1], "slew"), 6))
    entry.append(block("timing ()", [
        attribute("related_pin", "CLK", 8, quoted=True),
        attribute("timing_type", "min_pulse_width", 8),
        table("rise_constraint", WIDTH_TEMPLATE, scaled(clock_pin.get("high_width"), TIME), f"{what} CLK"),
        table("fall_constraint", WIDTH_TEMPLATE, scaled(clock_pin.get("low_width"), TIME), f"{what} CLK"),
    ], 6))
    # the CLK-to-X arcs hold the whole energy of an evaluating edge, so the pin's own is for idle cycles alone
    entry.append(block("internal_power ()", [
        attribute("when", idle(pins), 8, quoted=True),
        table("rise_power", PASSIVE_TEMPLATE, scaled(clock_pin.get("rise_power"), ENERGY), f"{what} CLK"),
        table("fall_power", PASSIVE_TEMPLATE, scaled(clock_pin.get("fall_power"), ENERGY), f"{what} CLK"),
    ], 6))
    lines.append(block("pin (CLK)", entry, 4))

    for pin in pins:
        figures = tables.get("data_pins", {}).get(pin)
        if figures is None:
            raise LibertyError(f"{what}: the figures of pin {pin} are missing")
        entry = [attribute("direction", "input", 6)]
        entry += capacitances(figures, f"{what} {pin}")
        entry.append(attribute("max_transition", number(SLEW_INDEX[-1], "slew"), 6))
        entry.append(block("timing ()", [
            attribute("related_pin", "CLK", 8, quoted=True),
            attribute("timing_type", "setup_rising", 8),
            table("fall_constraint", CONSTRAINT_TEMPLATE, scaled(figures.get("setup"), TIME), f"{what} {pin}"),
        ], 6))
        entry.append(block("timing ()", [
            attribute("related_pin", "CLK", 8, quoted=True),
            attribute("timing_type", "hold_falling", 8),
            table("fall_constraint", CONSTRAINT_TEMPLATE, scaled(figures.get("hold"), TIME), f"{what} {pin}"),
        ], 6))
        entry.append(block("internal_power ()", [
            table("rise_power", PASSIVE_TEMPLATE, scaled(figures.get("rise_power"), ENERGY), f"{what} {pin}"),
            table("fall_power", PASSIVE_TEMPLATE, scaled(figures.get("fall_power"), ENERGY), f"{what} {pin}"),
        ], 6))
        lines.append(block(f"pin ({pin})", entry, 4))

    return block(f"cell ({name})", lines, 2)


def cell_head(tables):
    """Area, footprint, dont_use, leakage and the supply pins of any cell."""
    what = tables["name"]
    # instantiated on purpose, never mapped onto by synthesis or swapped in by a resizer
    lines = [attribute("area", number(tables["area"], f"{what} area"), 4)]
    if tables.get("footprint"):
        lines.append(attribute("cell_footprint", tables["footprint"], 4, quoted=True))
    lines.append(attribute("dont_use", "true", 4))

    leakage = tables.get("leakage")
    if not leakage:
        raise LibertyError(f"{what}: leakage states are missing")
    mean = sum(leakage.values()) / len(leakage)
    lines.append(attribute("cell_leakage_power", number(mean * LEAKAGE, f"{what} leakage"), 4))
    for when, value in leakage.items():
        lines.append(block("leakage_power ()", [
            attribute("value", number(value * LEAKAGE, f"{what} leakage {when}"), 6),
            attribute("when", when, 6, quoted=True),
        ], 4))

    lines.append(block("pg_pin (VDD)", [attribute("pg_type", "primary_power", 6), attribute("voltage_name", "VDD", 6)], 4))
    lines.append(block("pg_pin (VSS)", [attribute("pg_type", "primary_ground", 6), attribute("voltage_name", "VSS", 6)], 4))
    return lines


def buffer_cell(tables, lines):
    """A non-inverting buffer X = A with one positive-unate arc."""
    what = tables["name"]
    arc = tables.get("arc")
    if arc is None:
        raise LibertyError(f"{what}: the arc from A is missing")
    output = [
        attribute("direction", "output", 6),
        attribute("function", "A", 6, quoted=True),
        attribute("max_capacitance", number(LOAD_INDEX[-1], "load"), 6),
        attribute("min_capacitance", number(LOAD_INDEX[0], "load"), 6),
        block("timing ()", [
            attribute("related_pin", "A", 8, quoted=True),
            attribute("timing_sense", "positive_unate", 8),
            attribute("timing_type", "combinational", 8),
            *[table(kind, DELAY_TEMPLATE, scaled(arc.get(kind), TIME), f"{what} A")
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")],
        ], 6),
        block("internal_power ()", [
            attribute("related_pin", "A", 8, quoted=True),
            table("rise_power", POWER_TEMPLATE, scaled(arc.get("rise_power"), ENERGY), f"{what} A"),
            table("fall_power", POWER_TEMPLATE, scaled(arc.get("fall_power"), ENERGY), f"{what} A"),
        ], 6),
    ]
    lines.append(block("pin (X)", output, 4))
    entry = [attribute("direction", "input", 6)]
    entry += capacitances(tables.get("input") or {}, f"{what} A")
    entry.append(attribute("max_transition", number(SLEW_INDEX[-1], "slew"), 6))
    lines.append(block("pin (A)", entry, 4))
    return block(f"cell ({what})", lines, 2)


def library(corner, cells):
    if not cells:
        raise LibertyError(f"{corner.library}: no cells")
    return header(corner) + "\n".join(cell(tables) for tables in cells) + "\n}\n"


# reader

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
            raise LibertyError(f"{source}, line {line}: unreadable text {excerpt!r}")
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
        raise LibertyError(f"{self.source}, line {line}: {message}")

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
        raise LibertyError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="strict") as stream:
        try:
            text = stream.read()
        except UnicodeDecodeError as error:
            raise LibertyError(f"{path}: not UTF-8 text ({error.reason})") from None
    return Parser(text, path).library()


# tables and the library

@dataclass
class Table:
    variables: list
    indexes: list
    rows: list

    def largest(self):
        return max(max(row) for row in self.rows)

    def interpolated(self, variable, point, what):
        if self.variables != [variable]:
            raise LibertyError(f"{what}: table variables are {', '.join(self.variables)}, not {variable} alone")
        index, values = self.indexes[0], self.rows[0]
        for place in range(len(index) - 1):
            low, high = index[place], index[place + 1]
            if low <= point <= high:
                share = (point - low) / (high - low)
                return values[place] + share * (values[place + 1] - values[place])
        raise LibertyError(f"{what}: {point} lies outside the {variable} index {index}")

    def at(self, points, what):
        positions = []
        for variable, index in zip(self.variables, self.indexes):
            if variable not in points:
                raise LibertyError(f"{what}: table variable {variable} is not one of {', '.join(points)}")
            point = points[variable]
            hits = [place for place, value in enumerate(index) if value == point]
            if not hits:
                raise LibertyError(f"{what}: {point} is not a point of the {variable} index {list(index)}")
            positions.append(hits[0])
        if len(positions) != len(points):
            raise LibertyError(f"{what}: table has {len(positions)} variables, {len(points)} expected")
        if len(positions) == 1:
            return self.rows[0][positions[0]]
        return self.rows[positions[0]][positions[1]]


def numbers(text, what, line):
    values = []
    for part in text.split(","):
        part = part.strip()
        if part.lower() in ("nan", "+nan", "-nan"):
            raise LibertyError(f"{what}, line {line}: NaN in {text!r}")
        if not NUMBER.fullmatch(part):
            raise LibertyError(f"{what}, line {line}: {part!r} is not a number")
        value = float(part)
        if not math.isfinite(value):
            raise LibertyError(f"{what}, line {line}: {part!r} is not finite")
        values.append(value)
    return values


def index(group, name, what):
    entry = [(args, line) for key, args, line in group.complex if key == name]
    if not entry:
        return None
    if len(entry) > 1:
        raise LibertyError(f"{what}: {name} is given {len(entry)} times")
    args, line = entry[0]
    if len(args) != 1:
        raise LibertyError(f"{what}, line {line}: {name} has {len(args)} strings, not one")
    values = numbers(args[0], f"{what} {name}", line)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{what}, line {line}: {name} {values} does not rise")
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
                    raise LibertyError(f"{path}, line {template.line}: {kind} needs one name")
                if template.names[0] in self.templates:
                    raise LibertyError(f"{path}, line {template.line}: template {template.names[0]} is given twice")
                self.templates[template.names[0]] = template
        self.cells = {}
        for cell in self.group.children("cell"):
            if len(cell.names) != 1:
                raise LibertyError(f"{path}, line {cell.line}: cell needs one name")
            if cell.names[0] in self.cells:
                raise LibertyError(f"{path}, line {cell.line}: cell {cell.names[0]} is given twice")
            self.cells[cell.names[0]] = cell

    def check_units(self):
        time = self.group.attribute("time_unit")
        if time != "1ns":
            raise LibertyError(f"{self.path}: time_unit is {time!r}, not 1ns")
        loads = [args for key, args, _ in self.group.complex if key == "capacitive_load_unit"]
        load = loads[0] if len(loads) == 1 else loads
        if [text.strip().lower() for text in load] != ["1", "pf"]:
            raise LibertyError(f"{self.path}: capacitive_load_unit is {load!r}, not (1,pf)")

    def table(self, group, what):
        if len(group.names) != 1:
            raise LibertyError(f"{self.path}, line {group.line}: {what} needs one template name")
        name = group.names[0]
        template = self.templates.get(name)
        if template is None:
            raise LibertyError(f"{self.path}, line {group.line}: {what} uses template {name}, which the library lacks")
        where = f"{self.path}: {what}"

        variables, indexes = [], []
        for order in (1, 2, 3):
            variable = template.attribute(f"variable_{order}")
            if variable is None:
                break
            values = index(group, f"index_{order}", where) or index(template, f"index_{order}", f"{self.path}: template {name}")
            if values is None:
                raise LibertyError(f"{where}: template {name} has no index_{order}")
            variables.append(variable)
            indexes.append(values)
        if len(variables) not in (1, 2):
            raise LibertyError(f"{where}: template {name} has {len(variables)} variables, 1 or 2 expected")

        entry = [(args, line) for key, args, line in group.complex if key == "values"]
        if len(entry) != 1:
            raise LibertyError(f"{where}, line {group.line}: {len(entry)} values attributes, one expected")
        args, line = entry[0]
        rows = [numbers(text, f"{where} values", line) for text in args]
        shape = [len(values) for values in indexes]
        expected = shape if len(shape) == 2 else [1, shape[0]]
        if len(rows) != expected[0] or any(len(row) != expected[1] for row in rows):
            found = f"{len(rows)}x{'/'.join(sorted({str(len(row)) for row in rows}))}"
            raise LibertyError(f"{where}, line {line}: values are {found}, index is {'x'.join(map(str, expected))}")
        return Table(variables, indexes, rows)

    def check_tables(self, group, what):
        for child in group.groups:
            if any(key == "values" for key, _, _ in child.complex):
                self.table(child, f"{what} {child.kind}")
            else:
                self.check_tables(child, f"{what} {child.kind}")


# pins and arcs

def pins(cell):
    found = {}
    for pin in cell.children("pin"):
        for name in pin.names:
            if name in found:
                raise LibertyError(f"cell {cell.names[0]}: pin {name} is given twice")
            found[name] = pin
    return found


def arc(pin, related, kind, what):
    found = [timing for timing in pin.children("timing")
             if timing.attribute("related_pin") == related and timing.attribute("timing_type") == kind]
    if not found:
        raise LibertyError(f"{what}: no {kind} arc from {related}")
    if len(found) > 1:
        raise LibertyError(f"{what}: {len(found)} {kind} arcs from {related}")
    return found[0]


def child(group, kind, what):
    found = group.children(kind)
    if not found:
        raise LibertyError(f"{what}: no {kind} table")
    if len(found) > 1:
        raise LibertyError(f"{what}: {len(found)} {kind} tables")
    return found[0]
