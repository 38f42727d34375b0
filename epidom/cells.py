import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "cells.txt"

COLUMNS = ("cell", "topology", "fanin", "drive", "macro", "kit")
TOPOLOGIES = ("footer_feedback", "conditional_keeper", "hs_domino", "clock_buffer")
DRIVES = (1, 2, 4)
NAME = re.compile(r"epidom_([a-z0-9]+)(?:_[a-z]+)?_(\d+)")
FUNCTIONS = {"or": re.compile(r"or(\d+)"), "ao22": re.compile(r"ao22"), "clkbuf": re.compile(r"clkbuf")}
KIT_NAME = re.compile(r"sg13g2_[a-z0-9_]+")


class CellTableError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    topology: str
    fanin: int
    drive: int
    macro: str
    kit: tuple

    @property
    def function(self):
        return function_of(self.name)

    @property
    def paths(self):
        """The series pull-down paths between DYN and FOOT, the pin next to DYN first."""
        if self.topology == "clock_buffer":
            return (("A",),)
        return paths_of(self.function, tuple(f"A{index}" for index in range(self.fanin)))

    @property
    def pins(self):
        return pins_of(self.paths)

    @property
    def logic(self):
        return logic_of(self.paths)

    @property
    def ports(self):
        if self.topology == "clock_buffer":
            return ["X", "A", "VDD", "VSS"]
        return ["X", "CLK", *self.pins, "VDD", "VSS"]


def paths_of(function, pins):
    """Pull-down paths of a function; an OR has one device per path."""
    if function == "ao22":
        return (("A1", "A2"), ("B1", "B2"))
    return tuple((pin,) for pin in pins)


def pins_of(paths):
    return tuple(sorted({pin for path in paths for pin in path}, key=pin_order))


def logic_of(paths):
    """X as a Liberty function of the pins, without the clock."""
    terms = ["&".join(path) for path in paths]
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if len(path) > 1 else term for term, path in zip(terms, paths))


def function_of(name):
    match = NAME.fullmatch(name)
    return match.group(1) if match else None


def pin_order(pin):
    match = re.fullmatch(r"([A-Z]+)(\d*)", pin)
    return (match.group(1), int(match.group(2) or 0))


def whole_number(text, what, where):
    if not re.fullmatch(r"[1-9]\d*", text):
        raise CellTableError(f"{where}: {what} {text!r} is not a whole number")
    return int(text)


def parse_row(words, where, root):
    if len(words) != len(COLUMNS):
        raise CellTableError(f"{where}: {len(words)} columns, expected {len(COLUMNS)} ({' '.join(COLUMNS)})")
    name, topology, fanin, drive, macro, kit = words

    match = NAME.fullmatch(name)
    if not match:
        raise CellTableError(f"{where}: cell name {name!r} is not epidom_FUNCTION_TOPOLOGY_DRIVE or epidom_FUNCTION_DRIVE")
    if topology not in TOPOLOGIES:
        raise CellTableError(f"{where}: topology {topology!r} is none of {', '.join(TOPOLOGIES)}")
    fanin = whole_number(fanin, "fan-in", where)
    drive = whole_number(drive, "drive", where)
    if drive not in DRIVES:
        raise CellTableError(f"{where}: drive {drive} is none of {', '.join(map(str, DRIVES))}")
    if int(match.group(2)) != drive:
        raise CellTableError(f"{where}: {name} does not end in its drive {drive}")
    function = match.group(1)
    if topology == "clock_buffer" and fanin != 1:
        raise CellTableError(f"{where}: a clock buffer has one input, not {fanin}")
    if (topology == "clock_buffer") != (function == "clkbuf"):
        raise CellTableError(f"{where}: {name} is a clkbuf exactly when its topology is clock_buffer")
    kind = next((key for key, pattern in FUNCTIONS.items() if pattern.fullmatch(function)), None)
    if kind is None:
        raise CellTableError(f"{where}: function {function!r} of {name} is none of or<N>, ao22, clkbuf")
    width = {"or": int(FUNCTIONS["or"].fullmatch(function).group(1)) if kind == "or" else 0, "ao22": 4, "clkbuf": 1}[kind]
    if fanin != width:
        raise CellTableError(f"{where}: {name} has {width} inputs, not a fan-in of {fanin}")
    if not (root / macro).is_file():
        raise CellTableError(f"{where}: layout macro {macro} does not exist")
    gates = tuple(kit.split(","))
    bad = [gate for gate in gates if not KIT_NAME.fullmatch(gate)]
    if bad:
        raise CellTableError(f"{where}: kit equivalent {', '.join(map(repr, bad))} is not an sg13g2 cell name")
    return Cell(name, topology, fanin, drive, macro, gates)


def load(path=TABLE, root=ROOT):
    """The rows of the cell table in their order; any unreadable row fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellTableError(f"cannot read the cell table {path}: {error.strerror}") from error

    header = None
    cells = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path.name}, line {number}"
        if header is None:
            if tuple(words) != COLUMNS:
                raise CellTableError(f"{where}: header is {' '.join(words)}, expected {' '.join(COLUMNS)}")
            header = words
            continue
        cells.append(parse_row(words, where, Path(root)))

    if header is None or not cells:
        raise CellTableError(f"{path} holds no cells")
    names = [cell.name for cell in cells]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CellTableError(f"{path} lists {', '.join(twice)} more than once")
    return cells


def find(name, cells=None):
    for cell in cells if cells is not None else load():
        if cell.name == name:
            return cell
    raise CellTableError(f"{name} is not in the cell table")


def make_variables(cells, source="cells/cells.txt"):
    """Make variables for the Makefile: the cell list, and each cell's macro, fan-in and drive."""
    lines = [f"# written by epidom/cells.py from {source}",
             f"CELLS := {' '.join(cell.name for cell in cells)}"]
    for cell in cells:
        lines += [f"MACRO_{cell.name} := {cell.macro}",
                  f"FANIN_{cell.name} := {cell.fanin}",
                  f"DRIVE_{cell.name} := {cell.drive}"]
    return "\n".join(lines) + "\n"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epidom.cells")
    parser.add_argument("what", choices=("names", "make"), help="the cell names, or make variables")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", help="file to write (default: standard output)")
    arguments = parser.parse_args(argv)
    try:
        cells = load(arguments.table)
    except CellTableError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    text = " ".join(cell.name for cell in cells) + "\n" if arguments.what == "names" else make_variables(cells, shown(arguments.table))
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
