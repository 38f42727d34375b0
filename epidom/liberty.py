import math
from dataclasses import dataclass

GENERATOR = "epidom/characterise.py"

SLEW_INDEX = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOAD_INDEX = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_INDEX = (0.0186, 0.51636, 1.263, 2.5074)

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


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    library: str
    voltage: float
    temperature: float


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
  default_max_transition : 2.5074;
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


def function(pins):
    return "(CLK&(" + "|".join(pins) + "))"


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
    lines = [attribute("area", number(tables["area"], f"{what} area"), 4)]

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

    clock = tables.get("clock")
    data = tables.get("data")
    if clock is None or data is None or sorted(data) != sorted(pins):
        raise LibertyError(f"{what}: the clock arc or a data arc is missing")

    output = [
        attribute("direction", "output", 6),
        attribute("function", function(pins), 6, quoted=True),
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
    entry.append(block("internal_power ()", [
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


def library(corner, cells):
    if not cells:
        raise LibertyError(f"{corner.library}: no cells")
    return header(corner) + "\n".join(cell(tables) for tables in cells) + "\n}\n"
