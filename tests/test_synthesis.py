import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from epidom import cells as table
from epidom import liberty

REPO = Path(__file__).resolve().parent.parent
LIBRARIES = sorted((REPO / "lib").glob("epidom_*.lib"))
KIT_LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")
TYPICAL = REPO / "lib" / "epidom_tt_1p20V_25C.lib"

# an AND of an OR4, which ABC maps onto epidom_or4_fb_1 when it may
LOGIC = """module logic(input a, b, c, d, e, output y);
  assign y = c & (a | b | d | e);
endmodule
"""

CELL_LINE = re.compile(r"^\s+(\d+)\s+(\S+)\s*$")


def mapped_cells(folder, epidom_library):
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not on PATH")
    if not KIT_LIBRARY.is_file():
        raise RuntimeError(f"missing kit library {KIT_LIBRARY}")
    (folder / "logic.v").write_text(LOGIC)
    script = f"""read_verilog logic.v
read_liberty -lib {KIT_LIBRARY}
read_liberty -lib {epidom_library}
synth -top logic
abc -liberty {KIT_LIBRARY} -liberty {epidom_library}
opt_clean
tee -o stat.txt stat
"""
    (folder / "map.ys").write_text(script)
    run = subprocess.run(["yosys", "-q", "-s", "map.ys"], cwd=folder, capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{run.stdout}{run.stderr}")
    return cell_counts((folder / "stat.txt").read_text())


def cell_counts(stat):
    """Cell names and counts from yosys stat, which must list some."""
    counts = {}
    for line in stat.splitlines():
        match = CELL_LINE.match(line)
        if match and not match.group(2).startswith("$") and "_" in match.group(2):
            counts[match.group(2)] = int(match.group(1))
    if not counts:
        raise ValueError("yosys stat lists no cell")
    return counts


def test_cell_counts_read():
    stat = """
=== logic ===

        2 wires
        1 cells
        1   sg13g2_a21oi_1
"""
    assert cell_counts(stat) == {"sg13g2_a21oi_1": 1}


@pytest.mark.parametrize("stat", ["", "=== logic ===\n   3 wires\n"])
def test_stat_without_cells_fails(stat):
    with pytest.raises(ValueError):
        cell_counts(stat)


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.name)
def test_every_cell_is_dont_use(path):
    library = liberty.Library(str(path))
    assert sorted(library.cells) == sorted(cell.name for cell in table.load())
    for name, cell in library.cells.items():
        assert cell.attribute("dont_use") == "true", f"{name} in {path.name}"


def test_synthesis_maps_no_logic_onto_a_domino_gate(tmp_path):
    counts = mapped_cells(tmp_path, TYPICAL)
    assert not [name for name in counts if name.startswith("epidom_")], counts


def test_synthesis_would_map_onto_a_gate_that_may_be_used(tmp_path):
    allowed = tmp_path / "allowed.lib"
    text = TYPICAL.read_text()
    assert "dont_use : true;" in text
    allowed.write_text(text.replace("dont_use : true;", ""))
    (tmp_path / "run").mkdir()
    assert "epidom_or4_fb_1" in mapped_cells(tmp_path / "run", allowed)
