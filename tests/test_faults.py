import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from epidom import cells as table

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
KLAYOUT = os.environ.get("KLAYOUT", "klayout")
TIMEOUT = 120


def entries():
    with open(ROOT / "signoff" / "epidom.toml", "rb") as handle:
        return tomllib.load(handle).get("fault", [])


def touched(patch):
    return sorted(set(re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.MULTILINE)))


def cell_patches():
    return sorted(path for path in FAULTS.glob("*.patch")
                  if any(name.startswith(("layout/", "cells/")) for name in touched(path)))


def build(folder, cells):
    def one(cell):
        out = folder / "gds" / f"{cell.name}.gds"
        run = subprocess.run(
            [KLAYOUT, "-zz", "-rd", f"cell={cell.name}", "-rd", f"fanin={cell.fanin}", "-rd", f"drive={cell.drive}",
             "-rd", f"out={out}", "-r", str(folder / cell.macro)],
            capture_output=True, text=True, timeout=TIMEOUT)
        assert run.returncode == 0, f"{cell.name} in {folder.name}:\n{run.stdout}{run.stderr}"
        layout = db.Layout()
        layout.read(str(out))
        return cell.name, layout

    (folder / "gds").mkdir()
    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(pool.map(one, cells))


def copy(folder):
    folder.mkdir()
    for part in ("layout", "cells"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(copy(tmp_path_factory.mktemp("faults") / "clean"), table.load())


def test_every_fault_has_its_patch():
    named = set()
    for entry in entries():
        patch = ROOT / entry["patch"]
        assert patch.is_file(), f"fault {entry['name']}: {entry['patch']} is missing"
        assert patch.read_text().lower().startswith("deliberate test bug"), f"{entry['patch']} does not say it is a test bug"
        named.add(patch.resolve())
    strays = [path.name for path in FAULTS.glob("*.patch") if path.resolve() not in named]
    assert strays == []


def failing_cells(patch, cells):
    """Cells named by the items that the patch's faults must fail (lvs:epidom_or8_fb_1)."""
    names = {cell.name for cell in cells}
    found = set()
    for entry in entries():
        if (ROOT / entry["patch"]).resolve() == Path(patch).resolve():
            item = entry.get("fails", "").partition(":")[2]
            cell = item.split("/")[0]
            if cell in names:
                found.add(cell)
    return found


def drawn_anew(patch, cells):
    """The cells whose layout the patch can change: those of a patched macro, or all where a shared file is patched."""
    files = {name for name in touched(patch) if name.startswith("layout/")}
    macros = {cell.macro for cell in cells}
    if files - macros:
        return cells
    return [cell for cell in cells if cell.macro in files]


def fired(folder, clean, patch):
    """The cells that a patch names, and the cells whose layout it changes."""
    folder = copy(folder)
    run = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-i", str(patch)],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    cells = table.load()
    schematics = {cell.name for cell in cells
                  if (folder / "cells" / f"{cell.name}.spice").read_text()
                  != (ROOT / "cells" / f"{cell.name}.spice").read_text()}
    macros = {name for name in touched(patch) if name.startswith("layout/")}
    # a patch of the schematics names its cells, one of a macro alone the cells its faults must fail
    named = schematics or failing_cells(patch, cells) or {cell.name for cell in cells if cell.macro in macros}

    patched = build(folder, drawn_anew(patch, cells))
    changed = {name for name, layout in patched.items() if not db.LayoutDiff().compare(layout, clean[name])}
    return named, changed


@pytest.mark.parametrize("patch", cell_patches(), ids=lambda path: path.stem)
def test_patch_fires_on_the_cells_it_names(tmp_path, clean, patch):
    named, changed = fired(tmp_path / "patched", clean, patch)
    assert named, f"{patch.name} changes no cell"
    assert changed == named


def test_patch_firing_on_another_cell_is_seen(tmp_path, clean):
    named, changed = fired(tmp_path / "patched", clean, ROOT / "tests" / "cases" / "faults" / "fires_on_two_cells.patch")
    assert named == {"epidom_or8_fb_1"}
    assert changed == {"epidom_or8_fb_1", "epidom_or16_fb_1"}


def test_layout_patch_firing_on_every_cell_is_seen(tmp_path, clean, monkeypatch):
    patch = ROOT / "tests" / "cases" / "faults" / "layout_fires_on_every_cell.patch"
    monkeypatch.setattr(sys.modules[__name__], "entries",
                        lambda: [{"name": "cut", "patch": str(patch.relative_to(ROOT)), "fails": "lvs:epidom_or8_fb_1"}])
    named, changed = fired(tmp_path / "patched", clean, patch)
    assert named == {"epidom_or8_fb_1"}
    assert changed == {cell.name for cell in table.load() if cell.macro == "layout/or_fb.rb"}


def test_only_the_patched_macro_is_drawn_again(tmp_path):
    cells = table.load()
    shared = tmp_path / "shared.patch"
    shared.write_text("deliberate test bug\n--- a/layout/frame.rb\n+++ b/layout/frame.rb\n")
    own = tmp_path / "own.patch"
    own.write_text("deliberate test bug\n--- a/layout/or_fb.rb\n+++ b/layout/or_fb.rb\n")
    design = tmp_path / "design.patch"
    design.write_text("deliberate test bug\n--- a/cells/epidom_or8_fb_1.spice\n+++ b/cells/epidom_or8_fb_1.spice\n")
    assert drawn_anew(shared, cells) == cells
    assert [cell.name for cell in drawn_anew(own, cells)] == [cell.name for cell in cells if cell.macro == "layout/or_fb.rb"]
    assert drawn_anew(design, cells) == []
