import subprocess
import sys
from pathlib import Path

import pytest

from epidom import block_cells
from epidom import cells as table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_cells"
TABLE = CASES / "three.txt"


def test_all_cells_placed():
    counts, missing = block_cells.check(CASES / "full.v", TABLE)
    assert counts == {"epidom_or16_fb_1": 1, "epidom_or4_fb_1": 1, "epidom_or8_fb_1": 1}
    assert missing == []


def test_cell_written_as_static_logic_is_missing():
    counts, missing = block_cells.check(CASES / "no_or16.v", TABLE)
    assert missing == ["epidom_or16_fb_1"]
    assert counts["epidom_or4_fb_1"] == 1


def test_comment_does_not_count(tmp_path):
    text = (CASES / "no_or16.v").read_text().replace("endmodule", "// epidom_or16_fb_1 spare (\nendmodule")
    netlist = tmp_path / "commented.v"
    netlist.write_text(text)
    _, missing = block_cells.check(netlist, TABLE)
    assert missing == ["epidom_or16_fb_1"]


def test_command_fails_and_names_the_cell():
    run = subprocess.run(
        [sys.executable, "-m", "epidom.block_cells", str(CASES / "no_or16.v"), "--table", str(TABLE)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 1
    assert "has no epidom_or16_fb_1" in run.stderr


def test_command_passes_on_full_block():
    run = subprocess.run(
        [sys.executable, "-m", "epidom.block_cells", str(CASES / "full.v"), "--table", str(TABLE)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    assert "all 3 library cells are placed" in run.stdout


@pytest.mark.parametrize("name, message", [
    ("missing.v", "cannot read"),
    ("no_instances.v", "no cell instances"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(block_cells.BlockError, match=message):
        block_cells.check(CASES / name, TABLE)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("endmodule", ""), "no endmodule"),
    (lambda text: text + "\nmodule spare (a);\n input a;\nendmodule\n", "found 2"),
])
def test_cut_netlist_fails(tmp_path, edit, message):
    netlist = tmp_path / "cut.v"
    netlist.write_text(edit((CASES / "full.v").read_text()))
    with pytest.raises(block_cells.BlockError, match=message):
        block_cells.check(netlist, TABLE)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("garbled.txt", "garbled.txt, line 2: 5 columns"),
    ("no_cells.txt", "holds no cells"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(block_cells.BlockError, match=message):
        block_cells.check(CASES / "full.v", CASES / name)


def test_routed_block_places_every_cell():
    netlist = ROOT / "build" / "epidom_block" / "6_final.v"
    assert netlist.exists(), "build/epidom_block/6_final.v is missing: run `make block` first"
    _, missing = block_cells.check(netlist)
    assert missing == []


def test_kit_twin_places_none():
    netlist = ROOT / "build" / "kit_block" / "6_final.v"
    assert netlist.exists(), "build/kit_block/6_final.v is missing: run `make twin` first"
    _, missing = block_cells.check(netlist)
    assert missing == [cell.name for cell in table.load()]
