import argparse
import os
import re
import sys
from dataclasses import dataclass

from epidom.liberty import LOAD_INDEX, REFERENCE, SLEW_INDEX, LibertyError, Library, arc, child, pins

GENERATOR = "epidom/verilog.py"

# delays are read at the reference grid point of the delay tables, in ns and pF
REFERENCE_SLEW = SLEW_INDEX[REFERENCE[0]]
REFERENCE_LOAD = LOAD_INDEX[REFERENCE[1]]

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
WIDTH_VARIABLE = "constrained_pin_transition"


class VerilogError(LibertyError):
    pass


# cell figures

@dataclass
class Cell:
    name: str
    output: str
    clock: str
    data: list
    terms: list
    clock_rise: float
    clock_fall: float
    data_rise: dict
    setup: dict
    hold: dict
    high: float
    low: float


def function_terms(text, clock, what):
    """The products of a function CLK & (sum of products of data pins), each a list of pins."""
    bare = re.sub(r"\s+", "", text or "")
    while bare.startswith("(") and bare.endswith(")"):
        bare = bare[1:-1]
    match = re.fullmatch(re.escape(clock) + r"&\((.+)\)", bare)
    terms = []
    for term in split_sum(match.group(1)) if match else [None]:
        product = re.fullmatch(r"\(?(\w+(?:&\w+)*)\)?", term or "")
        if product is None or (term.startswith("(") != term.endswith(")")):
            raise VerilogError(f"{what}: function {text!r} is not {clock} & (sum of products of the data pins)")
        terms.append(product.group(1).split("&"))
    return terms


def split_sum(text):
    """The terms of an OR at the outer level; None where the brackets do not pair."""
    terms, depth, start = [], 0, 0
    for place, mark in enumerate(text):
        depth += {"(": 1, ")": -1}.get(mark, 0)
        if depth < 0:
            return [None]
        if mark == "|" and depth == 0:
            terms.append(text[start:place])
            start = place + 1
    return terms + [text[start:]] if depth == 0 else [None]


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
    if not clocks:
        return buffer_figures(library, name, found, outputs[0], what)
    if len(clocks) != 1:
        raise VerilogError(f"{what}: {len(clocks)} clock pins, one expected")
    output, clock = outputs[0], clocks[0]
    inputs = [pin for pin, group in found.items() if group.attribute("direction") == "input" and pin != clock]
    terms = function_terms(found[output].attribute("function"), clock, f"{what} pin {output}")
    data = [pin for number, pin in enumerate(sum(terms, [])) if pin not in sum(terms, [])[:number]]
    for pin in data:
        if pin not in found:
            raise VerilogError(f"{what}: no pin {pin}, which the function of {output} uses")
    if sorted(inputs) != sorted(data) or any(len(set(term)) != len(term) for term in terms):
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
        terms=terms,
        clock_rise=delay(clock, "combinational", "cell_rise"),
        clock_fall=delay(clock, "combinational", "cell_fall"),
        data_rise={pin: delay(pin, "combinational_rise", "cell_rise") for pin in inputs},
        setup={pin: largest(pin, clock, "setup_rising", "fall_constraint") for pin in inputs},
        hold={pin: largest(pin, clock, "hold_falling", "fall_constraint") for pin in inputs},
        high=high,
        low=low,
    )


@dataclass
class Buffer:
    name: str
    output: str
    source: str
    rise: float
    fall: float


def buffer_figures(library, name, found, output, what):
    """A cell without a clock must be a buffer: one input and the function of that input alone."""
    inputs = [pin for pin, group in found.items() if group.attribute("direction") == "input"]
    function = re.sub(r"\s+", "", found[output].attribute("function") or "").strip("()")
    if len(inputs) != 1 or function != inputs[0]:
        raise VerilogError(f"{what}: no clock pin, and pin {output} is not a buffer of one input "
                           f"(function {found[output].attribute('function')!r}, inputs {', '.join(inputs) or 'none'})")
    source = inputs[0]
    points = {SLEW_VARIABLE: REFERENCE_SLEW, LOAD_VARIABLE: REFERENCE_LOAD}
    where = f"{what} pin {output} combinational arc from {source}"
    timing = arc(found[output], source, "combinational", where)
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        value = library.table(child(timing, kind, where), f"cell {name} {kind}").at(points, f"{where} {kind}")
        if value < 0:
            raise VerilogError(f"{where} {kind}: negative delay {value} ns at the reference point")
        delays.append(value)
    return Buffer(name, output, source, *delays)


def buffer_model(cell, source):
    return "\n".join([
        f"// {cell.name}: generated by {GENERATOR} from {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({cell.output}, {cell.source});",
        f"  output {cell.output};",
        f"  input {cell.source};",
        "",
        f"  buf ({cell.output}, {cell.source});",
        "",
        "  specify",
        f"    // delays at {REFERENCE_SLEW} ns input slew and {REFERENCE_LOAD} pF load",
        f"    ({cell.source} => {cell.output}) = ({number(cell.rise)}, {number(cell.fall)});",
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ])


# verilog text

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def model(cell, source):
    if isinstance(cell, Buffer):
        return buffer_model(cell, source)
    ports = [cell.output, cell.clock] + cell.data
    falls = " or ".join(f"negedge {pin}" for pin in cell.data)
    products = [" & ".join(term) if len(term) == 1 else f"({' & '.join(term)})" for term in cell.terms]
    logic = f"{cell.clock} & ({' | '.join(products)})"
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
    except LibertyError as error:
        print(f"epidom.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
