import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from epidom import block_cells
from epidom import cells as table
from netlists import subckt_ports

ROOT = Path(__file__).resolve().parent.parent
HEADER = "cell topology fanin drive macro kit\n"
ROW = "epidom_or4_fb_1 footer_feedback 4 1 layout/or_fb.rb sg13g2_or4_1\n"


def write(tmp_path, text, name="cells.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# the project's table against the other views

def test_table_reads():
    cells = table.load()
    assert [cell.name for cell in cells][:3] == ["epidom_or4_fb_1", "epidom_or8_fb_1", "epidom_or16_fb_1"]
    assert table.find("epidom_or16_fb_1").fanin == 16


def test_signoff_lists_the_table():
    with open(ROOT / "signoff" / "epidom.toml", "rb") as handle:
        settings = tomllib.load(handle)
    assert settings["library"]["cells"] == [cell.name for cell in table.load()]


def test_block_instantiates_every_cell():
    counts = block_cells.instance_counts(ROOT / "block" / "epidom_block.v")
    names = [cell.name for cell in table.load()]
    assert [name for name in names if counts[name] == 0] == []
    strays = sorted(master for master in counts if master.startswith("epidom_") and master not in names)
    assert strays == []


def test_schematic_ports_follow_the_table():
    for cell in table.load():
        assert subckt_ports(ROOT / "cells" / f"{cell.name}.spice", cell.name) == cell.ports


def test_make_variables():
    text = table.make_variables(table.load())
    assert "CELLS := epidom_or4_fb_1 epidom_or8_fb_1 epidom_or16_fb_1" in text
    assert "MACRO_epidom_or8_fb_1 := layout/or_fb.rb\nFANIN_epidom_or8_fb_1 := 8\nDRIVE_epidom_or8_fb_1 := 1" in text


def test_command_writes_the_names(tmp_path):
    run = subprocess.run([sys.executable, "-m", "epidom.cells", "names"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == [cell.name for cell in table.load()]


def test_command_fails_on_a_bad_table(tmp_path):
    path = write(tmp_path, HEADER)
    run = subprocess.run([sys.executable, "-m", "epidom.cells", "make", "--table", str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "holds no cells" in run.stderr
    assert run.stdout == ""


# rows that must be refused

def test_comment_and_blank_lines(tmp_path):
    path = write(tmp_path, "# note\n\n" + HEADER + ROW.rstrip("\n") + "  # the smallest\n")
    assert [cell.name for cell in table.load(path)] == ["epidom_or4_fb_1"]


@pytest.mark.parametrize("row, message", [
    ("epidom_or4_fb_1 footer_feedback 4 1 layout/or_fb.rb", "5 columns"),
    ("epidom_or4_fb_1 footer_feedback 4 1 layout/or_fb.rb sg13g2_or4_1 spare", "7 columns"),
    ("or4_fb_1 footer_feedback 4 1 layout/or_fb.rb sg13g2_or4_1", "not epidom_FUNCTION_TOPOLOGY_DRIVE"),
    ("epidom_or4_fb_1 footless 4 1 layout/or_fb.rb sg13g2_or4_1", "topology 'footless'"),
    ("epidom_or4_fb_1 footer_feedback 0 1 layout/or_fb.rb sg13g2_or4_1", "fan-in '0'"),
    ("epidom_or4_fb_1 footer_feedback four 1 layout/or_fb.rb sg13g2_or4_1", "fan-in 'four'"),
    ("epidom_or4_fb_1 footer_feedback -4 1 layout/or_fb.rb sg13g2_or4_1", "fan-in '-4'"),
    ("epidom_or4_fb_3 footer_feedback 4 3 layout/or_fb.rb sg13g2_or4_1", "drive 3 is none of"),
    ("epidom_or4_fb_1 footer_feedback 4 2 layout/or_fb.rb sg13g2_or4_1", "does not end in its drive 2"),
    ("epidom_clkbuf_4 clock_buffer 2 4 layout/or_fb.rb sg13g2_buf_4", "one input, not 2"),
    ("epidom_clkbuf_4 footer_feedback 1 4 layout/or_fb.rb sg13g2_buf_4", "clkbuf exactly when"),
    ("epidom_or1_4 clock_buffer 1 4 layout/or_fb.rb sg13g2_buf_4", "clkbuf exactly when"),
    ("epidom_xor2_fb_1 footer_feedback 2 1 layout/or_fb.rb sg13g2_xor2_1", "function 'xor2'"),
    ("epidom_or4_fb_1 footer_feedback 8 1 layout/or_fb.rb sg13g2_or4_1", "has 4 inputs, not a fan-in of 8"),
    ("epidom_ao22_fb_1 footer_feedback 3 1 layout/or_fb.rb sg13g2_a22oi_1", "has 4 inputs, not a fan-in of 3"),
    ("epidom_or4_fb_1 footer_feedback 4 1 layout/nokit.rb sg13g2_or4_1", "layout/nokit.rb does not exist"),
    ("epidom_or4_fb_1 footer_feedback 4 1 layout/or_fb.rb nokit_or4_1", "'nokit_or4_1' is not an sg13g2"),
    ("epidom_or4_fb_1 footer_feedback 4 1 layout/or_fb.rb sg13g2_or4_1,", "'' is not an sg13g2"),
])
def test_bad_row_fails(tmp_path, row, message):
    path = write(tmp_path, HEADER + row + "\n")
    with pytest.raises(table.CellTableError, match=message):
        table.load(path)


@pytest.mark.parametrize("text, message", [
    ("cell topology fanin drive kit macro\n" + ROW, "header is"),
    (ROW, "header is"),
    ("", "holds no cells"),
    ("# only a comment\n", "holds no cells"),
    (HEADER, "holds no cells"),
    (HEADER + ROW + ROW, "lists epidom_or4_fb_1 more than once"),
])
def test_bad_table_fails(tmp_path, text, message):
    with pytest.raises(table.CellTableError, match=message):
        table.load(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(table.CellTableError, match="cannot read"):
        table.load(tmp_path / "cells.txt")


def test_unknown_cell_fails():
    with pytest.raises(table.CellTableError, match="epidom_or32_fb_1 is not in the cell table"):
        table.find("epidom_or32_fb_1")


def test_ports_of_each_topology():
    buffer = table.Cell("epidom_clkbuf_4", "clock_buffer", 1, 4, "layout/or_fb.rb", ("sg13g2_buf_4",))
    gate = table.Cell("epidom_or4_fb_1", "footer_feedback", 4, 1, "layout/or_fb.rb", ("sg13g2_or4_1",))
    andor = table.Cell("epidom_ao22_fb_1", "footer_feedback", 4, 1, "layout/or_fb.rb", ("sg13g2_a22oi_1",))
    assert buffer.ports == ["X", "A", "VDD", "VSS"]
    assert gate.ports == ["X", "CLK", "A0", "A1", "A2", "A3", "VDD", "VSS"]
    assert andor.ports == ["X", "CLK", "A1", "A2", "B1", "B2", "VDD", "VSS"]


def test_paths_and_logic_of_each_function():
    wide = table.Cell("epidom_or16_fb_1", "footer_feedback", 16, 1, "layout/or_fb.rb", ("sg13g2_or4_1",))
    andor = table.Cell("epidom_ao22_fb_1", "footer_feedback", 4, 1, "layout/or_fb.rb", ("sg13g2_a22oi_1",))
    buffer = table.Cell("epidom_clkbuf_4", "clock_buffer", 1, 4, "layout/or_fb.rb", ("sg13g2_buf_4",))
    assert wide.pins[9:12] == ("A9", "A10", "A11")
    assert wide.logic == "|".join(f"A{index}" for index in range(16))
    assert andor.paths == (("A1", "A2"), ("B1", "B2"))
    assert andor.logic == "(A1&A2)|(B1&B2)"
    assert buffer.logic == "A"
