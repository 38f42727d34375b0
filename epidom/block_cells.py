import argparse
import re
import sys
from collections import Counter

from epidom import cells as table

# one cell instance of a flat netlist from write_verilog: master, name, "("
INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "supply0", "supply1"}


class BlockError(Exception):
    pass


def library_cells(path=table.TABLE):
    try:
        return [cell.name for cell in table.load(path)]
    except table.CellTableError as error:
        raise BlockError(str(error)) from error


def instance_counts(netlist):
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {netlist}: {error.strerror}") from error

    modules = re.findall(r"^\s*module\s+(\S+?)\s*[(;]", text, re.MULTILINE)
    if len(modules) != 1:
        raise BlockError(f"{netlist}: expected one flat module, found {len(modules)}")
    if not re.search(r"^\s*endmodule\b", text, re.MULTILINE):
        raise BlockError(f"{netlist}: module {modules[0]} has no endmodule")

    counts = Counter()
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in KEYWORDS:
            counts[match.group(1)] += 1
    if not counts:
        raise BlockError(f"{netlist}: no cell instances")
    return counts


def check(netlist, path=table.TABLE):
    cells = library_cells(path)
    counts = instance_counts(netlist)
    missing = [cell for cell in cells if counts[cell] == 0]
    return {cell: counts[cell] for cell in cells}, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="every library cell must be placed in the block")
    parser.add_argument("netlist", help="netlist written from the final odb (6_final.v)")
    parser.add_argument("--table", default=str(table.TABLE), help="the cell table")
    args = parser.parse_args(argv)

    try:
        counts, missing = check(args.netlist, args.table)
    except BlockError as error:
        print(f"block_cells: {error}", file=sys.stderr)
        return 1

    for cell, count in counts.items():
        print(f"{cell:24} {count:4}")
    if missing:
        print(f"block_cells: {args.netlist} has no {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"block_cells: all {len(counts)} library cells are placed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
