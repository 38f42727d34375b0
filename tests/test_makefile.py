import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target, makefile="Makefile"):
    run = subprocess.run(["make", "-n", "-B", "-f", makefile, target], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def readme_targets():
    text = (ROOT / "README.md").read_text()
    return sorted(set(re.findall(r"^\s+make(?: ([a-z][\w-]*))?\s", text, re.MULTILINE)) - {""})


@pytest.mark.parametrize("command", [
    "-m epidom.cells make",
    "-r layout/or_fb.rb",
    "signoff extract",
    "qa/domino.rb",
    "-m epidom.characterise",
    "DESIGN_CONFIG=" + str(ROOT / "block" / "config.mk"),
    "DESIGN_CONFIG=" + str(ROOT / "block" / "twin.mk"),
    "-m epidom.block_cells",
    "-m epidom.block_sim --design kit_block --corner ss",
    "-m epidom.block_timing compare",
    "signoff run signoff/epidom.toml",
])
def test_make_reaches_every_step(command):
    assert command in dry_run("all")


def test_readme_targets_exist():
    targets = readme_targets()
    assert {"test", "block", "twin", "block-cells", "block-sim", "block-timing"} <= set(targets)
    for target in targets:
        dry_run(target)


def test_unknown_target_fails():
    run = subprocess.run(["make", "-n", "nokit-target"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
