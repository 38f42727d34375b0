import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "qa" / "domino.rb"
CASES = REPO / "tests" / "cases" / "qa"
KLAYOUT = shutil.which("klayout")

KEEPER = re.compile(r"^keeper (\S+) .*?, (on at the start of evaluation|turns on later): "
                    r"weakest path (.+?) to \S+.*?W/L ([\d.]+); ratio ([\d.]+), limit ([\d.]+) to ([\d.]+), (pass|FAIL)$")


def run_deck(netlist, folder):
    if KLAYOUT is None:
        pytest.fail("klayout is not on PATH")
    report = folder / "report.txt"
    command = [KLAYOUT, "-b", "-r", str(DECK), "-rd", f"netlist={netlist}", "-rd", f"report={report}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=REPO)
    text = report.read_text() if report.exists() else ""
    return result, text


# klayout takes about 2 s to start, so every case runs once, all at the same time
@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    netlists = {path.stem: path for path in CASES.glob("*.spice")}
    netlists["missing"] = CASES / "missing.spice"
    netlists.update({path.stem: path for path in (REPO / "cells").glob("*.spice")})
    folders = {name: tmp_path_factory.mktemp(name) for name in netlists}
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {name: pool.submit(run_deck, netlists[name], folders[name]) for name in netlists}
        return {name: future.result() for name, future in futures.items()}


def keepers(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("keeper "):
            match = KEEPER.match(line)
            assert match, f"unparsed keeper line: {line}"
            name, kind, path, strength, ratio, low, high, verdict = match.groups()
            found[name] = dict(late=kind == "turns on later", path=path, strength=float(strength),
                               ratio=float(ratio), limits=(float(low), float(high)), verdict=verdict)
    return found


@pytest.mark.parametrize("case, late, ratio, passes", [
    ("early_low_inside", False, 0.051, True),
    ("early_low_past", False, 0.049, False),
    ("early_high_inside", False, 0.490, True),
    ("early_high_past", False, 0.510, False),
    ("late_low_inside", True, 0.051, True),
    ("late_low_past", True, 0.049, False),
    ("late_high_inside", True, 1.470, True),
    ("late_high_past", True, 1.530, False),
])
def test_keeper_limits(decks, case, late, ratio, passes):
    result, text = decks[case]
    keeper = keepers(text)["XMK"]
    assert keeper["late"] is late
    assert keeper["limits"] == ((0.05, 1.5) if late else (0.05, 0.5))
    assert keeper["ratio"] == pytest.approx(ratio, abs=0.0015)
    assert (result.returncode == 0) is passes
    assert text.rstrip().endswith("result pass" if passes else "result FAIL")


def test_late_keeper_counts_the_footers(decks):
    # path W/L 10 in series with MFT + MFB (6 + 4) gives 5; without the footers the ratio would be 0.9
    result, text = decks["late_footer_counted"]
    keeper = keepers(text)["XMK"]
    assert keeper["strength"] == pytest.approx(5.0)
    assert keeper["ratio"] == pytest.approx(1.8)
    assert "XMFT" in text and "XMFB" in text
    assert result.returncode == 1


def test_early_keeper_leaves_the_footer_out(decks):
    result, text = decks["early_high_inside"]
    assert keepers(text)["XMK"]["strength"] == pytest.approx(10.0)
    assert result.returncode == 0


@pytest.mark.parametrize("case, worst", [("keepers_weak_first", "XMKB"), ("keepers_strong_first", "XMKA")])
def test_worst_keeper_reported(decks, case, worst):
    result, text = decks[case]
    found = keepers(text)
    assert sorted(round(k["ratio"], 3) for k in found.values()) == [0.2, 0.4]
    assert found[worst]["ratio"] == pytest.approx(0.4)
    assert f"worst keeper {worst} ratio 0.400" in result.stdout
    assert result.returncode == 0


@pytest.mark.parametrize("case, weakest", [("paths_weak_first", "XMPD0"), ("paths_strong_first", "XMPD1")])
def test_weakest_path_reported(decks, case, weakest):
    result, text = decks[case]
    keeper = keepers(text)["XMK"]
    assert keeper["path"].startswith(weakest + " ")
    assert keeper["strength"] == pytest.approx(10.0)
    assert keeper["ratio"] == pytest.approx(0.2)


def test_series_devices_add(decks):
    result, text = decks["series_path"]
    keeper = keepers(text)["XMK"]
    assert "XMPD0" in keeper["path"] and "XMPD1" in keeper["path"]
    assert keeper["strength"] == pytest.approx(5.0)
    assert keeper["ratio"] == pytest.approx(0.2)
    assert result.returncode == 0


def test_and_or_review_case(decks):
    # design review B5: two 0.5/0.13 devices in series against a 0.15/0.13 keeper give 0.60
    result, text = decks["ao22_half_micron"]
    keeper = keepers(text)["XMK"]
    assert keeper["ratio"] == pytest.approx(0.60, abs=0.005)
    assert result.returncode == 1


@pytest.mark.parametrize("case", ["keeper_clocked_hold", "keeper_order"])
def test_keeper_taken_low_as_clock_rises_is_on_at_the_start(decks, case):
    result, text = decks[case]
    keeper = keepers(text)["XMK"]
    assert keeper["late"] is False
    assert keeper["limits"] == (0.05, 0.5)
    assert result.returncode == 0


def test_keeper_never_on(decks):
    result, text = decks["keeper_tied_off"]
    assert "keeper XMK never turns on (gate on VDD)" in result.stderr
    assert result.returncode == 1


def test_fingers_merge_into_one_inverter(decks):
    result, text = decks["output_fingers"]
    assert result.returncode == 0
    assert re.search(r"^output X: XMOPA\+XMOPB 2/0.13 .*; pass$", text, re.M)


@pytest.mark.parametrize("case, message", [
    ("output_dynamic", "dynamic node X is the pin X"),
    ("output_second_pmos", "2 pmos from VDD"),
    ("output_static_input", "input DYNB is not a dynamic node"),
])
def test_output_violations(decks, case, message):
    result, text = decks[case]
    assert result.returncode == 1
    assert message in result.stderr
    assert text.rstrip().endswith("result FAIL")


@pytest.mark.parametrize("case, message", [
    ("missing", "no such netlist"),
    ("empty", "netlist is empty"),
    ("garbled", "garbled.spice:5: device needs four nets and a model"),
    ("stray_line", "cannot place 'VBIAS FOOT VSS 0'"),
    ("unknown_model", "unknown device model 'nokit_nmos'"),
    ("static_gate", "no dynamic node"),
    ("keeper_undecided", "cannot tell whether keeper XMK is on at the start of evaluation"),
])
def test_unreadable_input_fails(decks, case, message):
    result, text = decks[case]
    assert result.returncode == 1
    assert message in result.stderr
    assert "pass" not in result.stdout


def test_no_netlist_argument():
    result = subprocess.run([KLAYOUT, "-b", "-r", str(DECK)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no netlist given" in result.stderr


def test_or8_schematic_against_hand_calculation(decks):
    # keeper 0.15/0.13 against one 0.74/0.13 input: (0.15/0.13) / (0.74/0.13) = 0.2027
    result, text = decks["epidom_or8_fb_1"]
    assert result.returncode == 0
    keeper = keepers(text)["XMK"]
    assert keeper["late"] is False
    assert keeper["ratio"] == pytest.approx(0.15 / 0.74, rel=0.01)
    assert re.search(r"^output X: XMOP 1.04/0.13 \(pmos, gate DYN\), XMON 0.5/0.13 \(nmos, gate DYN\); pass$", text, re.M)
    assert text.splitlines()[2] == "dynamic node DYN"


@pytest.mark.parametrize("cell", sorted(path.stem for path in (REPO / "cells").glob("*.spice")))
def test_every_schematic_passes(decks, cell):
    result, text = decks[cell]
    assert result.returncode == 0, result.stderr
    assert text.rstrip().endswith("result pass")


@pytest.mark.parametrize("cell, keeper, footer", [("epidom_or8_ck_1", "XMK2", 0.55), ("epidom_or8_hs_1", "XMK", 0.35)])
def test_peer_late_keeper_against_hand_calculation(decks, cell, keeper, footer):
    # late keeper 0.31/0.13 against one 0.74/0.13 input in series with the footer
    result, text = decks[cell]
    assert result.returncode == 0
    found = keepers(text)[keeper]
    assert found["late"] is True
    path = 1 / (0.13 / 0.74 + 0.13 / footer)
    assert found["ratio"] == pytest.approx((0.31 / 0.13) / path, rel=0.002)


def test_conditional_keeper_small_keeper_is_on_at_the_start(decks):
    found = keepers(decks["epidom_or8_ck_1"][1])["XMK1"]
    assert found["late"] is False
    assert found["ratio"] == pytest.approx(0.15 / 0.74, rel=0.01)


def test_and_or_schematic_against_hand_calculation(decks):
    # keeper 0.15/0.13 against two 0.74/0.13 devices in series: (0.15/0.13) * (2 * 0.13/0.74) = 0.4054
    result, text = decks["epidom_ao22_fb_1"]
    assert result.returncode == 0
    found = keepers(text)["XMK"]
    assert found["late"] is False
    assert found["ratio"] == pytest.approx((0.15 / 0.13) * (2 * 0.13 / 0.74), rel=0.002)
