import math
from pathlib import Path

import pytest

import test_schematic as schematic
from epidom import characterise, measure, spice, sweep
from epidom.sweep import Size, SweepError

REPO = Path(__file__).resolve().parents[1]
SMALLEST = 400e-12


def sizes(*widths):
    return [Size(width, 0.13) for width in widths]


# pick

def test_pick_strongest_inside_the_bound():
    lates = dict(zip(sizes(0.15, 0.30, 0.34, 0.40), (SMALLEST, 460e-12, 499e-12, 560e-12)))
    assert sweep.pick(lates, SMALLEST) == Size(0.34, 0.13)


def test_pick_bound_is_inclusive():
    lates = dict(zip(sizes(0.15, 0.34), (SMALLEST, 1.25 * SMALLEST)))
    assert sweep.pick(lates, SMALLEST) == Size(0.34, 0.13)


def test_pick_just_past_the_bound():
    lates = dict(zip(sizes(0.15, 0.30, 0.34), (SMALLEST, 460e-12, 1.2501 * SMALLEST)))
    assert sweep.pick(lates, SMALLEST) == Size(0.30, 0.13)


@pytest.mark.parametrize("weaker, stronger, chosen", [
    (520e-12, 480e-12, 0.34),
    (480e-12, 520e-12, 0.30),
    (490e-12, 480e-12, 0.34),
])
def test_pick_unequal_delays_in_both_orders(weaker, stronger, chosen):
    # a delay that falls with a stronger keeper is noise of the run, and the bound alone decides
    lates = dict(zip(sizes(0.30, 0.34), (weaker, stronger)))
    assert sweep.pick(lates, SMALLEST) == Size(chosen, 0.13)
    assert sweep.pick(dict(reversed(list(lates.items()))), SMALLEST) == Size(chosen, 0.13)


def test_pick_skips_a_keeper_that_stops_evaluation():
    lates = dict(zip(sizes(0.15, 0.30, 0.60), (SMALLEST, 460e-12, None)))
    assert sweep.pick(lates, SMALLEST) == Size(0.30, 0.13)


def test_pick_weighs_length_and_fingers():
    lates = {Size(0.74, 0.26): 450e-12, Size(0.30, 0.13): 460e-12, Size(0.20, 0.13, 2): 470e-12}
    assert sweep.pick(lates, SMALLEST) == Size(0.20, 0.13, 2)


def test_no_keeper_inside_the_bound_fails():
    lates = dict(zip(sizes(0.30, 0.34), (510e-12, None)))
    with pytest.raises(SweepError, match="no keeper"):
        sweep.pick(lates, SMALLEST)
    with pytest.raises(SweepError, match="no keeper size"):
        sweep.pick({}, SMALLEST)


@pytest.mark.parametrize("smallest", [None, math.nan, math.inf, 0.0, -1e-12, "400p", True])
def test_garbled_reference_fails(smallest):
    with pytest.raises(SweepError, match="smallest keeper"):
        sweep.pick(dict(zip(sizes(0.15), (SMALLEST,))), smallest)


@pytest.mark.parametrize("late", [math.nan, -1e-12, 0.0, "450p"])
def test_garbled_late_delay_fails(late):
    with pytest.raises(SweepError, match="late-input delay"):
        sweep.pick(dict(zip(sizes(0.15, 0.30), (SMALLEST, late))), SMALLEST)


@pytest.mark.parametrize("size", [(0.30, 0.13), Size(0.80, 0.13), Size(0.30, 0.0), Size(0.30, 0.13, 0), Size(math.nan, 0.13)])
def test_garbled_size_fails(size):
    with pytest.raises(SweepError):
        sweep.pick({size: 450e-12}, SMALLEST)


# sizes on the command line

@pytest.mark.parametrize("text, size", [
    ("0.30", Size(0.30, 0.13)),
    ("0.74/0.26", Size(0.74, 0.26)),
    ("2x0.74/0.13", Size(0.74, 0.13, 2)),
    (".15", Size(0.15, 0.13)),
])
def test_parse_size(text, size):
    assert sweep.parse_size(text) == size


@pytest.mark.parametrize("text", ["", "0.3x", "abc", "0.30/", "0x0.30", "0.75", "0.10", "0.30/0.12", "1.48"])
def test_parse_size_rejects(text):
    with pytest.raises(SweepError):
        sweep.parse_size(text)


def test_equal_delay_limit():
    baseline = 254.5e-12
    assert sweep.matched(baseline * 1.0499, baseline)
    assert not sweep.matched(baseline * 1.0501, baseline)
    assert sweep.matched(baseline * 0.9501, baseline)
    assert not sweep.matched(baseline * 0.9499, baseline)
    with pytest.raises(SweepError):
        sweep.matched(math.nan, baseline)


# netlists

LINE = "XMK DYN KG VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u"


def test_resize_writes_every_geometry_parameter():
    text = sweep.resize(f"* cell\n{LINE}\n.ends\n", "MK", Size(0.34, 0.13))
    assert text.splitlines()[1] == (
        "XMK DYN KG VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=0.1156p as=0.1156p pd=1.36u ps=1.36u"
    )


def test_resize_matches_the_committed_schematic():
    # the fb OR8's inputs are written as 0.74 um fingers, so resizing one to 0.74 leaves its line alone
    text = (REPO / "cells" / "epidom_or8_fb_1.spice").read_text()
    assert sweep.resize(text, "MPD3", Size(0.74, 0.13)) == text


def test_resize_adds_fingers():
    lines = sweep.resize(f"{LINE}\n", "MK", Size(0.74, 0.13, 2)).splitlines()
    assert [line.split()[0] for line in lines] == ["XMK", "XMK_F2"]
    assert lines[0].split()[1:] == lines[1].split()[1:]


@pytest.mark.parametrize("text, message", [
    ("XM1 KG DYN FOOT VSS sg13_lv_nmos w=0.74u l=0.13u\n", "0 devices"),
    (f"{LINE}\n{LINE}\n", "2 devices"),
    ("XMK DYN KG VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1\n", "sets no ad"),
    ("XMK DYN KG VDD VDD other_model w=0.15u\n", "not an sg13_lv"),
])
def test_resize_rejects(text, message):
    with pytest.raises(SweepError, match=message):
        sweep.resize(text, "MK", Size(0.30, 0.13))


def test_variant_of_missing_netlist_fails(tmp_path):
    with pytest.raises(SweepError, match="cannot read"):
        sweep.variant(tmp_path / "none.spice", "epidom_or8_hs_1", [], tmp_path / "run")


# deck

def edge_middles(points, start):
    return [(early[0] + late[0]) / 2 for early, late in zip(points, points[1:]) if early[1] != late[1] and early[0] >= start]


def test_late_input_follows_clock_by_200_ps():
    netlist = REPO / "cells" / "epidom_or8_hs_1.spice"
    cell = characterise.Cell("epidom_or8_hs_1", characterise.netlist_pins(netlist, "epidom_or8_hs_1"), netlist, 0.0)
    line = sweep.timeline(cell, 1.2)
    (_, start, stop, _), = [window for window in line.windows if window[0] == "late"]
    clock, data = edge_middles(line.points["clk"], start)[0], edge_middles(line.points["a0"], start)[0]
    assert data - clock == pytest.approx(sweep.LATE)
    assert stop - start > sweep.LATE_PHASE
    assert all(points == [(0.0, 0.0)] for pin, points in line.points.items() if pin not in ("clk", "a0"))


@pytest.mark.parametrize("level, message", [(1.2, "idle, not low"), (0.0, "evaluate_one, not high")])
def test_unsettled_run_fails(level, message):
    netlist = REPO / "cells" / "epidom_or8_hs_1.spice"
    cell = characterise.Cell("epidom_or8_hs_1", characterise.netlist_pins(netlist, "epidom_or8_hs_1"), netlist, 0.0)
    line = sweep.timeline(cell, 1.2)
    times = (0.0, line.stop + 1e-9)
    waves = {name: measure.Wave(times, (level, level), name) for name in sweep.NAMES}
    with pytest.raises(SweepError, match=message):
        sweep.measure_run(waves, line, 1.2)


# one point on the HS schematic at tt and ss, against the function bench's CLK-to-X delay
def test_single_point(tmp_path):
    cell = "epidom_or8_hs_1"
    netlist = REPO / "cells" / f"{cell}.spice"
    points, baseline = sweep.sweep(cell, netlist, "MK", [Size(0.15, 0.13)], [], tmp_path, 2)
    assert baseline is None
    assert sorted(points) == ["ss", "tt"] and list(points["tt"]) == [Size(0.15, 0.13)]
    folder = tmp_path / cell / "0.15_0.13"
    assert (folder / "tt" / spice.DECK).is_file()
    assert "XMK DYN KG VDD VDD sg13_lv_pmos w=0.15u l=0.13u" in (folder / f"{cell}.spice").read_text()

    tt, ss = points["tt"][Size(0.15, 0.13)], points["ss"][Size(0.15, 0.13)]
    deck = schematic.function_deck(cell, "tt", folder / f"{cell}.spice")
    bench = spice.run(deck, tmp_path / "function", ("delay_a0",))
    print(f"\n{cell} MK 0.15/0.13: reference tt {tt.reference * 1e12:.1f} ps (function bench"
          f" {bench['delay_a0'] * 1e12:.1f} ps), late tt {tt.late * 1e12:.1f} ps, late ss {ss.late * 1e12:.1f} ps")
    assert tt.reference == pytest.approx(bench["delay_a0"], rel=0.03)
    assert ss.reference > 1.3 * tt.reference
    assert tt.late is not None and ss.late > tt.late


# the three OR8 as drawn

@pytest.mark.parametrize("ck, hs, outside", [
    (250e-12, 250e-12, []),
    (262.4e-12, 237.6e-12, []),
    (262.6e-12, 250e-12, ["epidom_or8_ck_1"]),
    (250e-12, 237.4e-12, ["epidom_or8_hs_1"]),
])
def test_drawn_table_limit_both_ways(ck, hs, outside):
    delays = {"epidom_or8_fb_1": (250e-12, 400e-12), "epidom_or8_ck_1": (ck, 410e-12), "epidom_or8_hs_1": (hs, None)}
    text, found = sweep.drawn_table(delays)
    assert found == outside
    assert "no eval" in text.splitlines()[3]


def test_drawn_table_without_baseline_fails():
    with pytest.raises(SweepError, match="no delays of epidom_or8_fb_1"):
        sweep.drawn_table({"epidom_or8_ck_1": (250e-12, 400e-12)})


def test_drawn_missing_netlist_fails(tmp_path, capsys):
    assert sweep.main(["--drawn", str(tmp_path), "--work", str(tmp_path / "work"), "--workers", "1"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_cell_or_drawn_but_not_both(tmp_path):
    with pytest.raises(SystemExit):
        sweep.main(["--cell", "epidom_or8_hs_1", "--drawn", str(tmp_path)])
    with pytest.raises(SystemExit):
        sweep.main([])
