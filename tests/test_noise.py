import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from epidom import cells, measure, noise, spice

REPO = Path(__file__).resolve().parent.parent
CELL = "epidom_or8_fb_1"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = REPO / "cells" / f"{CELL}.spice"
PEER = "epidom_or8_hs_1"
PEER_NETLIST = REPO / "tests" / "cases" / "noise_or8_hs.spice"
VDD = 1.2
STEP = VDD / noise.STEPS
DROOP_TEMPERATURE = 75.0


def kit_lib():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")


def write_header(folder, corner="tt", seed=None, temperature=None):
    models = spice.CORNERS[corner].models + ("_mismatch" if seed is not None else "")
    temperature = spice.CORNERS[corner].temperature if temperature is None else temperature
    lines = [f"* {corner}", f".lib {kit_lib()} {models}", f".temp {temperature:g}",
             f".param vdd={spice.CORNERS[corner].vdd:g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    path = Path(folder) / f"header_{corner}_{seed}_{temperature:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def extracted():
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST}: run make (signoff extract) before the tests")
    return NETLIST


def search_with(curve, vdd=VDD, must_cross=False):
    search = noise.Search(vdd, must_cross=must_cross)
    while not search.done:
        amplitude = search.next()
        search.record(amplitude, curve(amplitude))
    return search


# search

def test_gain_crossing_is_bracketed_to_the_resolution():
    search = search_with(lambda a: max(0.0, min(VDD, 2 * a - 0.4)))
    assert search.result == pytest.approx(0.4, abs=noise.RESOLUTION)
    assert search.high - search.low <= noise.RESOLUTION


def test_crossing_just_past_the_first_step_is_measured():
    search = search_with(lambda a: 0.99 * a if a <= STEP * 1.01 else a + 0.01)
    assert search.result == pytest.approx(STEP, abs=noise.RESOLUTION)


def test_crossing_at_the_first_step_fails():
    with pytest.raises(noise.BenchError, match="first step"):
        search_with(lambda a: a + 0.01)


def test_crossing_at_the_top_step_fails():
    with pytest.raises(noise.BenchError, match="top step"):
        search_with(lambda a: a if a >= VDD - 1e-9 else 0.5 * a)


def test_crossing_one_step_under_the_top_is_measured():
    top = VDD - STEP
    search = search_with(lambda a: a + 0.001 if a >= top - 1e-9 else 0.5 * a)
    assert top - STEP < search.result <= top + 1e-9


# a long pulse must reach unity gain below VDD, and a short one may lie above it
@pytest.mark.parametrize("width", noise.WIDTHS, ids=lambda width: f"{width * 1e12:g}ps")
def test_no_crossing_fails_only_at_the_long_widths(width):
    must_cross = width in noise.MUST_CROSS
    if must_cross:
        with pytest.raises(noise.BenchError, match="reaches unity gain"):
            search_with(lambda a: 0.5 * a, must_cross=must_cross)
    else:
        search = search_with(lambda a: 0.5 * a, must_cross=must_cross)
        assert search.above and search.result is None


def test_widths_hold_both_kinds():
    assert noise.MUST_CROSS and set(noise.MUST_CROSS) < set(noise.WIDTHS)


def test_saturated_peak_near_vdd_is_not_immunity():
    # the gate switches from 0.5 V on, and X then peaks at 1.15 V, below amplitudes near VDD
    search = search_with(lambda a: 1.15 if a >= 0.5 else 0.2 * a)
    assert search.result == pytest.approx(0.5, abs=noise.RESOLUTION)
    assert search.trials[0] == (VDD, 1.15)


def test_scan_stops_above_the_full_supply_peak():
    search = search_with(lambda a: 0.3 * a / VDD)
    assert search.above
    assert max(amplitude for amplitude, _ in search.trials[1:]) <= 0.3 + STEP
    assert len(search.trials) < noise.STEPS


@pytest.mark.parametrize("peak", [math.nan, math.inf, 5.0, -3.0])
def test_garbled_peak_fails(peak):
    search = noise.Search(VDD)
    with pytest.raises(noise.BenchError, match="not a reading"):
        search.record(search.next(), peak)


def test_out_of_turn_amplitude_fails():
    search = noise.Search(VDD)
    with pytest.raises(noise.BenchError, match="expected"):
        search.record(0.3, 0.1)


# lowest over widths, positions and loads

@pytest.mark.parametrize("field", ["width", "position", "load"])
@pytest.mark.parametrize("order", [(0.52, 0.48), (0.48, 0.52)])
def test_lowest_is_picked_in_both_orders(field, order):
    base = {"width": 1e-9, "position": 0.0, "load": 1e-15}
    other = {"width": 10e-9, "position": 200e-12, "load": 23.4e-15}[field]
    first = noise.Condition(**base)
    second = noise.Condition(**{**base, field: other})
    condition, value = noise.lowest({first: order[0], second: order[1], noise.Condition(30e-12, 0.0, 1e-15): None})
    assert value == 0.48
    assert condition == (second if order[1] < order[0] else first)


def test_lowest_without_any_crossing_fails():
    with pytest.raises(noise.BenchError, match="no condition"):
        noise.lowest({noise.Condition(30e-12, 0.0, 1e-15): None})


# topology and internal nets

def row(name, topology):
    return cells.Cell(name, topology, 8, 1, "layout/or_fb.rb", ("sg13g2_nor4_1",))


def test_topology_comes_from_the_table():
    rows = [row(CELL, "footer_feedback"), row(PEER, "hs_domino")]
    assert noise.topology_of(PEER, rows) == "hs_domino"
    assert noise.topology_of(CELL, rows) == "footer_feedback"


def test_unlisted_cell_fails():
    with pytest.raises(noise.BenchError, match=f"{PEER} is not in the cell table"):
        noise.topology_of(PEER, [row(CELL, "footer_feedback")])


def test_clock_buffer_has_no_noise_bench():
    with pytest.raises(noise.BenchError, match="no noise benches"):
        noise.topology_of("epidom_clkbuf_4", [row("epidom_clkbuf_4", "clock_buffer")])


def without_net(folder, net, replacement):
    text = PEER_NETLIST.read_text()
    changed = re.sub(rf"\b{net}\b", replacement, text)
    assert changed != text
    path = Path(folder) / f"without_{net.lower()}.spice"
    path.write_text(changed)
    return path


@pytest.mark.parametrize("net", ["NN", "CLKD", "DYN"])
@pytest.mark.parametrize("bench", ["noise", "droop"])
def test_missing_net_fails_with_its_name(tmp_path, capsys, net, bench):
    netlist = without_net(tmp_path, net, "STACK")
    code = noise.main([bench, "--cell", PEER, "--netlist", str(netlist),
                       "--header", str(write_header(tmp_path)), "--dir", str(tmp_path / "run"), "--vdd", "1.2"])
    assert code == 1
    assert f"{PEER} (hs_domino) in {netlist} has no net {net}\n" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_unlisted_cell_fails_in_the_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cells, "load", lambda: [row(CELL, "footer_feedback")])
    code = noise.main(["droop", "--cell", PEER, "--netlist", str(PEER_NETLIST),
                       "--header", str(write_header(tmp_path)), "--dir", str(tmp_path), "--vdd", "1.2"])
    assert code == 1
    assert f"{PEER} is not in the cell table" in capsys.readouterr().err


# the CLKD window of the HS gate

def test_window_caught_by_the_standard_positions_adds_nothing():
    # position 0 reaches its top 10 ps after CLK, just inside a 10.1 ps window
    assert noise.with_window(noise.POSITIONS, 10.1e-12) == noise.POSITIONS


@pytest.mark.parametrize("window", [10e-12, 8e-12, 2e-12])
def test_window_narrower_than_every_position_gets_one_inside(window):
    positions = noise.with_window(noise.POSITIONS, window)
    assert not any(noise.peaks_inside(position, window) for position in noise.POSITIONS)
    assert set(noise.POSITIONS) < set(positions) and len(positions) == len(noise.POSITIONS) + 1
    added = (set(positions) - set(noise.POSITIONS)).pop()
    assert 0 < added + noise.PULSE_EDGE < window
    assert added + noise.PULSE_EDGE == pytest.approx(window / 2, abs=1e-13)
    assert list(positions) == sorted(positions)


@pytest.mark.parametrize("window", [0.0, -5e-12])
def test_clkd_ahead_of_clk_fails(window):
    with pytest.raises(noise.BenchError, match="before CLK"):
        noise.with_window(noise.POSITIONS, window)


def hs_setting(folder, netlist=PEER_NETLIST, topology="hs_domino"):
    return noise.Setting(PEER, tuple(f"A{index}" for index in range(8)), netlist, write_header(folder),
                         Path(folder), VDD, topology)


def test_added_position_lands_in_the_window_of_the_deck(tmp_path, monkeypatch):
    window = 8e-12
    monkeypatch.setattr(noise, "clkd_window", lambda setting, folder: window)
    setting = hs_setting(tmp_path)
    chosen = noise.conditions(positions=noise.positions_for(setting, False, print))
    assert len(chosen) == len(noise.conditions()) + len(noise.WIDTHS) * len(noise.LOADS)
    group = noise.groups_of(chosen, False)[0]
    deck = noise.NoiseDeck(setting, group)
    tops = [cycle.pulse + noise.PULSE_EDGE - (cycle.rise + noise.CLOCK_RAMP / 2) for cycle in deck.cycles]
    assert sum(0 < top < window for top in tops) == 1
    noise.check_window(window, deck)


def test_window_check_still_fails_without_a_late_keeper(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "clkd_window", lambda setting, folder: pytest.fail("no window run expected"))
    for topology in ("footer_feedback", "conditional_keeper"):
        setting = hs_setting(tmp_path, topology=topology)
        assert noise.positions_for(setting, False, print) == noise.POSITIONS
        deck = noise.NoiseDeck(setting, noise.groups_of(noise.conditions(), False)[0])
        with pytest.raises(noise.BenchError, match="no pulse peaks inside the CLKD window of 8.0 ps"):
            noise.check_window(8e-12, deck)


# waveform readings

def test_lift_reading_from_waveforms():
    time = (0.0, 1e-9, 1.02e-9, 1.04e-9, 1.06e-9, 2e-9)
    waves = {
        "xrise.dyn": measure.Wave(time, (1.2, 1.2, 1.15, 1.05, 0.9, 0.0)),
        "xrise.kg": measure.Wave(time, (0.0, 0.0, 0.05, 0.15, 0.2, 1.2)),
        "xlow.kg": measure.Wave(time, (0.0, 0.0, 0.02, 0.03, 0.03, 0.0)),
    }
    # DYN reaches 1.08 V at 1.034 ns, where KG is 0.12 V against 0.027 V
    figures = noise.lift_figure(waves, 1.2, 1e-9, 2e-9, lambda line: None)
    assert figures["keeper_lift"] == pytest.approx(0.12 - 0.027, abs=1e-6)


def test_lift_fails_without_precharge():
    time = (0.0, 1e-9, 2e-9)
    waves = {"xrise.dyn": measure.Wave(time, (0.5, 0.5, 0.0)), "xrise.kg": measure.Wave(time, (0, 0, 0)),
             "xlow.kg": measure.Wave(time, (0, 0, 0))}
    with pytest.raises(noise.BenchError, match="not precharged"):
        noise.lift_figure(waves, 1.2, 1e-9, 2e-9, lambda line: None)


def test_droop_reading():
    wave = measure.Wave((0.0, 1e-9, 2e-9, 5e-7, 1.001e-6), (1.2, 1.2, 1.2, 1.14, 1.17))
    assert noise.droop_figure(wave, 1.2, 1e-9, 1.001e-6, lambda line: None)["droop_pct"] == pytest.approx(5.0)


def test_droop_counts_the_fall_after_the_clock_kick():
    # DYN is lifted to 1.24 V by the CLK edge and falls to 1.21 V, still above VDD
    wave = measure.Wave((0.0, 1e-9, 1.05e-9, 2e-9, 1.001e-6), (1.2, 1.2, 1.25, 1.24, 1.21))
    assert noise.droop_figure(wave, 1.2, 1e-9, 1.001e-6, lambda line: None)["droop_pct"] == pytest.approx(2.5)


def test_garbled_waveform_file_fails(tmp_path):
    (tmp_path / "round00.txt").write_text(" time v(x0)\n 0 1.2\n 1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        noise.voltages(tmp_path, "round00.txt", ["x0"])


def test_missing_inputs_fail(tmp_path, capsys):
    code = noise.main(["lift", "--cell", CELL, "--netlist", str(tmp_path / "none.spice"),
                       "--header", str(tmp_path / "none.spice"), "--dir", str(tmp_path), "--vdd", "1.2"])
    assert code == 1
    assert "no netlist file" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path, capsys):
    header = write_header(tmp_path)
    code = noise.main(["lift", "--cell", "nokit_or8", "--netlist", str(SCHEMATIC), "--header", str(header),
                       "--dir", str(tmp_path), "--vdd", "1.2"])
    assert code == 1
    assert "no .subckt nokit_or8" in capsys.readouterr().err


def test_every_transient_leaves_the_step_to_the_tolerances(tmp_path):
    header = write_header(tmp_path)
    setting = noise.Setting(CELL, tuple(f"A{index}" for index in range(8)), SCHEMATIC, header, tmp_path, VDD)
    deck = noise.NoiseDeck(setting, noise.conditions())
    sent = []

    class Recorder:
        def command(self, *commands):
            sent.extend(commands)
            raise spice.SpiceError("recorded")

    with pytest.raises(spice.SpiceError):
        deck.run(Recorder(), {noise.conditions()[0]: 0.1}, "round00.txt")
    transients = [line for line in sent if line.startswith("tran ")]
    assert len(transients) == 1
    assert float(transients[0].split()[4]) >= 100e-12


# runs on the kit's models

def test_session_fails_on_an_ngspice_error(tmp_path):
    deck = "* session\nvdd a 0 1\nr1 a 0 1k\n.end\n"
    with spice.Session(deck, tmp_path) as session:
        assert "1" in session.command("op", "print v(a)")
        with pytest.raises(spice.SpiceError, match="errors"):
            session.command("print v(nowhere)")


def test_session_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.Session("* broken\nr1 a 0\n.end\n", tmp_path)


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def run_module(arguments, folder):
    result = subprocess.run([sys.executable, "-m", "epidom.noise", *arguments, "--dir", str(folder)],
                            capture_output=True, text=True, timeout=600, cwd=REPO)
    assert result.returncode == 0, result.stderr[-2000:]
    return figures_of(result.stdout), result.stderr


@pytest.fixture(scope="module")
def two_samples(tmp_path_factory):
    netlist = extracted()
    folder = tmp_path_factory.mktemp("mismatch")
    arguments = [["noise", "--reduced", "--cell", CELL, "--netlist", str(netlist),
                  "--header", str(write_header(folder, seed=seed)), "--vdd", "1.2"] for seed in (1, 2)]
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda pair: run_module(pair[0], folder / f"sample{pair[1]}"), zip(arguments, (1, 2))))
    tables = [(folder / f"sample{seed}" / "ung_table.txt").read_text() for seed in (1, 2)]
    return [figures["ung"] for figures, _ in runs], tables


# listed miss: the printed UNG sits on the bisection grid (1.6 mV), and seeds 1 and 2
# both give 0.5477 V on the extracted OR8 at tt, though their devices differ
@pytest.mark.xfail(strict=True, reason="seeds 1 and 2 print the same UNG, 0.5477 V, on the bisection grid")
def test_two_mismatch_samples_differ(two_samples):
    (first, second), _ = two_samples
    assert 0.3 < first < 1.2 and 0.3 < second < 1.2
    assert first != second


def test_two_mismatch_samples_draw_different_devices(two_samples):
    # the full-supply X peaks are not quantised, so one device draw for both samples would show here
    (first, second), tables = two_samples
    assert 0.3 < first < 1.2 and 0.3 < second < 1.2
    assert tables[0] != tables[1]


def plain_head(title, netlist, temperature=25):
    return f"""* {title}
.lib cornerMOSlv.lib mos_tt
.include "{netlist}"
.temp {temperature:g}
{spice.OPTIONS}
vvdd vdd 0 1.2
vvss vss 0 0
"""


def single_pulse_peak(folder, netlist, amplitude, width=10e-9, cell=CELL, inputs=("in",) * 8):
    """X peak of one evaluation with one pulse on the inputs named in, in a plain transient of its own."""
    rise = 1e-9
    start = rise + noise.CLOCK_RAMP / 2
    fall = start + width + 10e-12 + 0.4e-9
    inputs = " ".join(inputs)
    deck = plain_head("single pulse", netlist) + f"""vclk clk 0 pwl(0 0 {rise} 0 {rise + noise.CLOCK_RAMP} 1.2 {fall} 1.2 {fall + noise.CLOCK_RAMP} 0)
vin in 0 pwl(0 0 {start} 0 {start + 10e-12} {amplitude} {start + width} {amplitude} {start + width + 10e-12} 0)
xdut x clk {inputs} vdd vss {cell}
cload x 0 1f
.control
tran 10p {fall + 0.2e-9} 0 100p
meas tran xpeak max v(x) from={start} to={fall}
.endc
.end
"""
    return spice.run(deck, folder, ["xpeak"])["xpeak"]


def test_ung_point_against_plain_transients(tmp_path):
    netlist = extracted()
    figures, log = run_module(["noise", "--reduced", "--cell", CELL, "--netlist", str(netlist),
                               "--header", str(write_header(tmp_path)), "--vdd", "1.2"], tmp_path / "bench")
    table = (tmp_path / "bench" / "ung_table.txt").read_text().splitlines()
    row = next(line.split() for line in table if line.startswith("10000 0 1 "))
    ung = float(row[3])
    assert figures["ung"] == pytest.approx(min(float(line.split()[3]) for line in table[1:] if "above" not in line), abs=1e-4)
    below = single_pulse_peak(tmp_path / "below", netlist, ung - noise.RESOLUTION)
    above = single_pulse_peak(tmp_path / "above", netlist, ung + noise.RESOLUTION)
    assert below < ung - noise.RESOLUTION
    assert above >= ung + noise.RESOLUTION


def test_lift_against_waveform_reading(tmp_path):
    netlist = extracted()
    figures, _ = run_module(["lift", "--cell", CELL, "--netlist", str(netlist),
                             "--header", str(write_header(tmp_path)), "--vdd", "1.2"], tmp_path / "bench")
    # a plain transient of its own, read with linear interpolation here
    rise = 1e-9
    ramp = noise.CLOCK_RAMP
    low = " ".join(["vss"] * 7)
    deck = plain_head("keeper lift reading", netlist) + f"""vclk clk 0 pwl(0 0 {rise} 0 {rise + ramp} 1.2)
va a 0 pwl(0 0 {rise} 0 {rise + ramp} 1.2)
xr xr clk a {low} vdd vss {CELL}
xl xl clk vss {low} vdd vss {CELL}
cr xr 0 23.4f
cl xl 0 23.4f
.control
set wr_singlescale
set wr_vecnames
tran 10p 3n 0 100p
wrdata waves.txt v(xr.dyn) v(xr.kg) v(xl.kg)
.endc
.end
"""
    spice.run(deck, tmp_path / "plain")
    rows = [list(map(float, line.split())) for line in (tmp_path / "plain" / "waves.txt").read_text().splitlines()[1:]]
    for before, after in zip(rows, rows[1:]):
        if before[0] >= rise and before[1] > 1.08 >= after[1]:
            share = (before[1] - 1.08) / (before[1] - after[1])
            kg_rise = before[2] + share * (after[2] - before[2])
            kg_low = before[3] + share * (after[3] - before[3])
            break
    else:
        pytest.fail("DYN never falls to 90% of VDD")
    assert figures["keeper_lift"] == pytest.approx(kg_rise - kg_low, abs=0.003)
    assert kg_rise - kg_low > 0.03


def keeperless(folder, probe=False):
    text = SCHEMATIC.read_text()
    changed = re.sub(r"^(XMK DYN) KG (VDD VDD)", r"\1 VDD \2", text, flags=re.M)
    assert changed != text
    if probe:
        # DYN brought out as a port for the hand decks
        changed = re.sub(r"^(\.subckt .* VDD VSS)$", r"\1 DYN", changed, flags=re.M)
    path = Path(folder) / ("probe.spice" if probe else "keeperless.spice")
    path.write_text(changed)
    return path


def test_droop_against_leakage_and_capacitance(tmp_path):
    temperature = DROOP_TEMPERATURE
    # with the keeper off DYN floats, so over 1 us it falls by I * t / C; at 75 C the leakage
    # outweighs the dip that the CLK edge couples onto DYN through M1
    figures, _ = run_module(["droop", "--cell", CELL, "--netlist", str(keeperless(tmp_path)),
                             "--header", str(write_header(tmp_path, temperature=temperature)), "--vdd", "1.2"],
                            tmp_path / "bench")
    inputs = " ".join(["vss"] * 8)
    common = plain_head("droop reading", keeperless(tmp_path, probe=True), temperature) + f"""vclk clk 0 1.2
xdut x clk {inputs} vdd vss dyn {CELL}
cload x 0 1f
"""
    leakage = spice.run(f"{common}vhold dyn 0 1.2\n.control\nop\nprint i(vhold)\n.endc\n.end\n",
                        tmp_path / "leakage", ["i(vhold)"])["i(vhold)"]
    # 1 uA into DYN for 1 ns from 1.1 V gives the capacitance near the operating point
    capacitance = spice.run(
        f"{common}ipush 0 dyn pwl(0 0 1n 0 1.001n 1e-6 2.001n 1e-6 2.002n 0)\n"
        ".ic v(dyn)=1.1\n.control\ntran 10p 3n 0 100p\n"
        "meas tran v1 find v(dyn) at=1n\nmeas tran v2 find v(dyn) at=2.002n\n"
        ".endc\n.end\n", tmp_path / "capacitance", ["v1", "v2"])
    farads = 1e-6 * 1e-9 / (capacitance["v2"] - capacitance["v1"])
    # the source holds DYN at VDD, so its current is what leaks out of the node
    hand = 100 * abs(leakage) * noise.DROOP_TIME / farads / VDD
    print(f"\nleakage {abs(leakage) * 1e9:.3f} nA, DYN {farads * 1e15:.2f} fF, hand {hand:.2f} %, bench {figures['droop_pct']:.2f} %")
    assert 1e-15 < farads < 50e-15
    assert hand > 5
    assert figures["droop_pct"] == pytest.approx(hand, rel=0.3)


def narrow_window(folder):
    # CLKD through an RC of 5 ps from CLK, so that it crosses VDD/2 a few ps after CLK
    text = PEER_NETLIST.read_text()
    changed = re.sub(r"^XMDP2 .*\n^XMDN2 .*$", "RCLKD CLK CLKD 5k\nCCLKD CLKD VSS 1f", text, flags=re.M)
    assert changed != text
    path = Path(folder) / "narrow_window.spice"
    path.write_text(changed)
    return path


def test_narrow_window_of_a_netlist_gets_a_position_inside(tmp_path):
    setting = hs_setting(tmp_path, narrow_window(tmp_path))
    window = noise.clkd_window(setting, tmp_path / "window")
    assert 0 < window < noise.POSITIONS[0] + noise.PULSE_EDGE
    positions = noise.positions_for(setting, False, print)
    added = (set(positions) - set(noise.POSITIONS)).pop()
    print(f"\nwindow {window * 1e12:.2f} ps, added position {added * 1e12:.2f} ps")
    assert noise.peaks_inside(added, window) and added + noise.PULSE_EDGE > 0


def test_peer_ung_point_against_plain_transients(tmp_path):
    figures, _ = run_module(["noise", "--reduced", "--cell", PEER, "--netlist", str(PEER_NETLIST),
                             "--header", str(write_header(tmp_path)), "--vdd", "1.2"], tmp_path / "bench")
    table = (tmp_path / "bench" / "ung_table.txt").read_text().splitlines()
    ung = float(next(line.split() for line in table if line.startswith("10000 0 1 "))[3])
    assert figures["ung"] <= ung + 1e-4
    below = single_pulse_peak(tmp_path / "below", PEER_NETLIST, ung - noise.RESOLUTION, cell=PEER)
    above = single_pulse_peak(tmp_path / "above", PEER_NETLIST, ung + noise.RESOLUTION, cell=PEER)
    print(f"\nHS draft at tt: UNG {ung:.4f} V, X peak {below:.4f} V below and {above:.4f} V above")
    assert below < ung - noise.RESOLUTION
    assert above >= ung + noise.RESOLUTION


# the AND-OR gate: held inputs and charge sharing

ANDOR = "epidom_ao22_fb_1"
ANDOR_SCHEMATIC = REPO / "cells" / f"{ANDOR}.spice"
ANDOR_EXTRACTED = REPO / "tests" / "fixtures" / f"{ANDOR}_extracted.spice"
ANDOR_PINS = ("A1", "A2", "B1", "B2")
ANDOR_PATHS = (("A1", "A2"), ("B1", "B2"))


def andor_setting(folder, netlist=ANDOR_SCHEMATIC):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return noise.Setting(ANDOR, ANDOR_PINS, netlist, write_header(folder), Path(folder), VDD, "footer_feedback",
                         ANDOR_PATHS)


def or_setting(folder):
    return noise.Setting(CELL, tuple(f"A{index}" for index in range(8)), SCHEMATIC, write_header(folder), Path(folder), VDD)


@pytest.fixture
def andor_table(monkeypatch):
    # the AND-OR row in the cell table comes with its layout, so the tests carry their own
    rows = [row(CELL, "footer_feedback"),
            cells.Cell(ANDOR, "footer_feedback", 4, 1, "layout/ao_fb.rb", ("sg13g2_a22oi_1", "sg13g2_inv_1"))]
    monkeypatch.setattr(cells, "load", lambda: rows)
    return rows


def run_main(arguments, capsys):
    code = noise.main(arguments)
    captured = capsys.readouterr()
    assert code == 0, captured.err[-2000:]
    return figures_of(captured.out), captured.err


def test_held_cases_follow_the_series_paths(tmp_path):
    cases = andor_setting(tmp_path).cases
    assert [case.name for case in cases] == ["all", "A1_held", "B1_held"]
    assert [case.held for case in cases] == [(), ("A1",), ("B1",)]
    assert or_setting(tmp_path).cases == (noise.EVERY_INPUT,)
    assert or_setting(tmp_path).series == ()


def test_held_pin_is_tied_high_in_its_own_instance(tmp_path):
    setting = andor_setting(tmp_path)
    chosen = [replace(condition, case=case) for case in setting.cases for condition in noise.conditions()]
    deck = noise.NoiseDeck(setting, chosen)
    lines = [line.split() for line in deck.text.splitlines() if line.startswith("xdut")]
    assert len(lines) == len(setting.cases) * len(noise.LOADS)
    assert [line[3:7] for line in lines[::2]] == [["in0"] * 4, ["vdd", "in2", "in2", "in2"], ["in4", "in4", "vdd", "in4"]]
    assert len(deck.parameters) == len(chosen)


def test_or_deck_has_one_instance_per_load(tmp_path):
    deck = noise.NoiseDeck(or_setting(tmp_path), noise.groups_of(noise.conditions(), False)[0])
    lines = [line.split() for line in deck.text.splitlines() if line.startswith("xdut")]
    assert [line[0] for line in lines] == ["xdut0"]
    assert "vdd" not in lines[0][3:11]


def test_held_pin_the_cell_lacks_fails(tmp_path):
    condition = replace(noise.conditions()[0], case=noise.Case("C1_held", ("C1",)))
    with pytest.raises(noise.BenchError, match="holds C1"):
        noise.NoiseDeck(andor_setting(tmp_path), [condition])


@pytest.mark.parametrize("paths, good", [
    (ANDOR_PATHS, True),
    ((("A1", "A2"), ("B1",)), False),
    ((("A1", "A2"), ("B1", "B2", "A1")), False),
    ((("A1", "A2"), ("B1", "C2")), False),
])
def test_paths_must_name_the_netlist_pins(paths, good):
    if good:
        noise.check_paths(ANDOR, ANDOR_PINS, paths)
    else:
        with pytest.raises(noise.BenchError, match="do not match"):
            noise.check_paths(ANDOR, ANDOR_PINS, paths)


def test_netlist_with_other_pins_fails_in_the_command(tmp_path, capsys, andor_table):
    # an OR4 schematic under the OR8's name has the right kind of pins, but four fewer than the table's paths
    netlist = tmp_path / "short.spice"
    netlist.write_text((REPO / "cells" / "epidom_or4_fb_1.spice").read_text().replace("epidom_or4_fb_1", CELL))
    code = noise.main(["droop", "--cell", CELL, "--netlist", str(netlist), "--header", str(write_header(tmp_path)),
                       "--dir", str(tmp_path / "run"), "--vdd", "1.2"])
    assert code == 1
    assert "do not match its netlist pins A0, A1, A2, A3" in capsys.readouterr().err


@pytest.mark.parametrize("order", [(0.72, 0.71), (0.71, 0.72)])
def test_lowest_case_is_picked_in_both_orders(order):
    held = noise.Case("A1_held", ("A1",))
    first = noise.Condition(10e-9, 0.0, 1e-15)
    second = noise.Condition(10e-9, 0.0, 1e-15, held)
    results = {first: order[0], second: order[1], noise.Condition(1e-9, 0.0, 1e-15, held): 0.75}
    by_case = noise.lowest_by_case(results)
    assert by_case == {noise.EVERY_INPUT: (first, order[0]), held: (second, order[1])}
    assert noise.lowest(results) == ((second, 0.71) if order[1] < order[0] else (first, 0.71))


def test_case_without_any_crossing_fails_with_its_name():
    held = noise.Case("B1_held", ("B1",))
    with pytest.raises(noise.BenchError, match="case B1_held"):
        noise.lowest_by_case({noise.Condition(10e-9, 0.0, 1e-15): 0.7, noise.Condition(30e-12, 0.0, 1e-15, held): None})


def fake_searches(values):
    def search_group(setting, group, folder, log):
        found = {}
        for condition in group:
            search = noise.Search(setting.vdd)
            search.top_peak = 1.2
            value = values(condition)
            search.result, search.above = value, value is None
            found[condition] = search
        return found, 50e-12
    return search_group


@pytest.mark.parametrize("held_value", [0.70, 0.73])
def test_noise_logs_each_case_and_prints_the_lowest(tmp_path, monkeypatch, held_value):
    def values(condition):
        if condition.width == noise.WIDTHS[0]:
            return None
        if condition.width == noise.WIDTHS[-1] and condition.position == 0.0 and condition.load == noise.LOADS[0]:
            return {"all": 0.72, "A1_held": held_value, "B1_held": held_value + 0.005}[condition.case.name]
        return 0.8

    monkeypatch.setattr(noise, "search_group", fake_searches(values))
    lines = []
    figures = noise.noise(andor_setting(tmp_path), False, False, lines.append, workers=2)
    assert figures["ung"] == min(0.72, held_value)
    assert "case all: UNG 0.7200 V at 10000 ps at 0 ps, 1 fF" in lines
    assert f"case A1_held: UNG {held_value:.4f} V at 10000 ps at 0 ps, 1 fF, A1_held" in lines
    assert f"case B1_held: UNG {held_value + 0.005:.4f} V at 10000 ps at 0 ps, 1 fF, B1_held" in lines
    worst = "10000 ps at 0 ps, 1 fF" + (", A1_held" if held_value < 0.72 else "")
    assert lines[-1] == f"lowest: {worst}"
    table = (tmp_path / "ung_table.txt").read_text().splitlines()
    assert table[0].split()[-1] == "case"
    assert {line.split()[-1] for line in table[1:]} == {"all", "A1_held", "B1_held"}
    assert len(table) == 1 + 3 * len(noise.conditions())


def test_or_noise_logs_no_case(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "search_group", fake_searches(lambda condition: None if condition.width == 30e-12 else 0.6))
    lines = []
    noise.noise(or_setting(tmp_path), False, False, lines.append, workers=1)
    assert not any(line.startswith("case ") for line in lines)
    assert {line.split()[-1] for line in (tmp_path / "ung_table.txt").read_text().splitlines()[1:]} == {"all"}


# lift along a whole series path

def written_deck(monkeypatch, bench, setting):
    def single_run(setting, text, *arguments):
        raise RuntimeError(text)

    monkeypatch.setattr(noise, "single_run", single_run)
    with pytest.raises(RuntimeError) as written:
        bench(setting, print)
    return written.value.args[0]


def test_lift_raises_the_whole_first_path(tmp_path, monkeypatch):
    text = written_deck(monkeypatch, noise.lift, andor_setting(tmp_path))
    rising = next(line.split() for line in text.splitlines() if line.startswith("xrise"))
    assert rising[3:7] == ["rising", "rising", "vss", "vss"]
    text = written_deck(monkeypatch, noise.lift, or_setting(tmp_path))
    rising = next(line.split() for line in text.splitlines() if line.startswith("xrise"))
    assert rising[3:11] == ["rising"] + ["vss"] * 7


# charge-sharing sequence

def test_share_orders_from_the_paths():
    first, mirror = noise.share_orders(ANDOR_PATHS)
    assert (first.early, first.late) == (("A2", "B2"), ("A1", "B1"))
    assert (mirror.early, mirror.late) == (("A1", "B1"), ("A2", "B2"))
    assert first.name == "A2+B2 then A1+B1"


def test_share_timeline_keeps_the_sequence():
    clock, early, late, rise = noise.share_timeline(VDD)
    clock_wave = measure.Wave(*zip(*clock))
    early_wave = measure.Wave(*zip(*early))
    first = noise.START
    # early pins high through the whole first evaluation, low again before the next CLK edge
    assert early_wave.at(first) == VDD and early_wave.at(first + noise.CLOCK_RAMP + noise.SHARE_EVALUATION) == VDD
    fall = measure.crossing(early_wave, VDD / 2, False, first, early[-1][0])
    assert clock_wave.at(fall) == 0.0
    assert early[-1] < (rise, 0.0)
    # late pins rise after the CLK kick has settled, well before the end of the reading
    late_start = late[1][0]
    assert clock[-1] == (rise + noise.CLOCK_RAMP, VDD)
    assert rise + noise.KICK_SETTLE < late_start < rise + noise.SHARE_TIME - 1e-9


def share_wave(levels):
    """DYN at the CLK edge, 1 ns later, and after the late pins rise, each held for a while."""
    start, settled, shared = levels
    time = (0.0, 1e-9, 1.05e-9, 2e-9, 2.2e-9, 2.5e-9, 3.5e-9)
    return measure.Wave(time, (VDD, start, settled, settled, shared, shared + 0.01, shared + 0.02))


@pytest.mark.parametrize("falls", [(0.05, 0.06), (0.06, 0.05)])
def test_worse_order_is_picked_in_both_orders(falls):
    orders = noise.share_orders(ANDOR_PATHS)
    waves = {order: share_wave((VDD, VDD, VDD - fall)) for order, fall in zip(orders, falls)}
    lines = []
    figures = noise.share_figure(waves, VDD, 1e-9, 3.5e-9, lines.append)
    assert figures["share_droop_pct"] == pytest.approx(100 * 0.06 / VDD)
    worse = orders[falls.index(0.06)]
    assert lines[-1] == f"charge sharing: {worse.name} is the worse order"
    assert all(any(line.startswith(f"charge sharing, {order.name}:") for line in lines) for order in orders)


def test_share_of_a_floating_node_counts_from_its_kicked_level():
    # DYN kicked to 1.35 V by the CLK edge falls to 1.25 V when the late pins rise, still above VDD
    order = noise.share_orders(ANDOR_PATHS)[0]
    figures = noise.share_figure({order: share_wave((VDD, 1.35, 1.25))}, VDD, 1e-9, 3.5e-9, lambda line: None)
    assert figures["share_droop_pct"] == pytest.approx(100 * 0.10 / VDD)


@pytest.mark.parametrize("offset, good", [(0.001, True), (-0.001, False)])
def test_share_needs_a_precharged_node(offset, good):
    order = noise.share_orders(ANDOR_PATHS)[0]
    start = (1 - noise.SETTLED_SHARE) * VDD + offset
    waves = {order: share_wave((start, VDD, 1.1))}
    if good:
        noise.share_figure(waves, VDD, 1e-9, 3.5e-9, lambda line: None)
    else:
        with pytest.raises(noise.BenchError, match="not precharged"):
            noise.share_figure(waves, VDD, 1e-9, 3.5e-9, lambda line: None)


def test_no_order_fails():
    with pytest.raises(noise.BenchError, match="no charge-sharing order"):
        noise.worse_order({})


def test_order_with_a_pin_the_cell_lacks_fails(tmp_path):
    with pytest.raises(noise.BenchError, match="C1"):
        noise.share(andor_setting(tmp_path), [noise.Order("C1 then A1", ("C1",), ("A1",))], print)


def test_droop_prints_share_only_for_series_paths(tmp_path, monkeypatch):
    flat = measure.Wave((0.0, 1e-6, 1.1e-6), (VDD, VDD, VDD))
    monkeypatch.setattr(noise, "single_run", lambda setting, text, stop, step, name, nodes: {node: flat for node in nodes})
    assert set(noise.droop(or_setting(tmp_path), print)) == {"droop_pct"}
    assert set(noise.droop(andor_setting(tmp_path), print)) == {"droop_pct", "share_droop_pct"}


def test_share_transient_leaves_the_step_to_the_tolerances(tmp_path, monkeypatch):
    steps = []

    def single_run(setting, text, stop, largest_step, name, nodes):
        steps.append(largest_step)
        raise spice.SpiceError("recorded")

    monkeypatch.setattr(noise, "single_run", single_run)
    with pytest.raises(spice.SpiceError):
        noise.share(andor_setting(tmp_path), noise.share_orders(ANDOR_PATHS), print)
    assert steps == [noise.MAX_STEP] and noise.MAX_STEP >= 100e-12


# runs of the AND-OR schematic

def test_share_orders_on_the_schematic(tmp_path, capsys, andor_table):
    figures, log = run_main(["droop", "--cell", ANDOR, "--netlist", str(ANDOR_SCHEMATIC),
                             "--header", str(write_header(tmp_path)), "--dir", str(tmp_path / "run"), "--vdd", "1.2"],
                            capsys)
    droops = {name: float(value) for name, value in re.findall(r"charge sharing, (.+?): .* droop ([\d.]+)% of VDD", log)}
    assert set(droops) == {"A2+B2 then A1+B1", "A1+B1 then A2+B2"}
    assert "charge sharing: A2+B2 then A1+B1 is the worse order" in log
    assert figures["share_droop_pct"] == pytest.approx(max(droops.values()), abs=1e-3)
    assert droops["A2+B2 then A1+B1"] > 2 * droops["A1+B1 then A2+B2"]
    assert 0 < figures["droop_pct"] < 10


def test_inner_nodes_never_discharged_read_lower(tmp_path):
    setting = andor_setting(tmp_path)
    real = noise.share_orders(ANDOR_PATHS)[0]
    undischarged = noise.Order("never discharged", (), real.late)
    lines = []
    real_figure = noise.share(setting, [real], lines.append)["share_droop_pct"]
    other = noise.share(replace(setting, folder=tmp_path / "other"), [undischarged], lines.append)["share_droop_pct"]
    print(f"\nshare droop {real_figure:.3f}% discharged, {other:.3f}% never discharged")
    assert other < real_figure / 2


def keeperless_andor(folder, netlist, extra=0.0, probe=False):
    """An AND-OR netlist with its keeper's gate on VDD and extra capacitance on NA and NB."""
    text = netlist.read_text()
    changed = re.sub(r"^(X\w* DYN) KG (VDD VDD)", r"\1 VDD \2", text, flags=re.M | re.I)
    assert changed != text
    if extra:
        changed = changed.replace(".ends", f"CNA NA VSS {extra:g}\nCNB NB VSS {extra:g}\n.ends")
    if probe:
        # DYN, NA and NB brought out as ports for the capacitance decks
        changed = re.sub(r"^(\.subckt .* VDD VSS)$", r"\1 DYN NA NB", changed, flags=re.M)
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"keeperless_{netlist.stem}_{extra * 1e15:g}f{'_probe' if probe else ''}.spice"
    path.write_text(changed)
    return path


def hand_share(folder, netlist, extra):
    """VDD (CNA + CNB) / (CDYN + CNA + CNB) as a share of VDD, and the three capacitances."""
    netlist = keeperless_andor(folder, netlist, extra, probe=True)
    dynamic = step_capacitance(Path(folder) / "dyn", netlist, "dyn", 1.2, False)
    inner = [step_capacitance(Path(folder) / node, netlist, node, 0.0, True) for node in ("na", "nb")]
    return 100 * sum(inner) / (dynamic + sum(inner)), dynamic, inner


def step_capacitance(folder, netlist, node, start, push):
    """Capacitance of one node from the voltage it moves under 1 uA for 0.1 ns, every input low and CLK high."""
    sign = "0 " + node if push else node + " 0"
    deck = plain_head("capacitance", netlist) + f"""vclk clk 0 1.2
xdut x clk 0 0 0 0 vdd vss dyn na nb {ANDOR}
cload x 0 1f
istep {sign} pwl(0 0 1n 0 1.001n 1e-6 1.101n 1e-6 1.102n 0)
.ic v({node})={start}
.control
tran 1p 1.3n 0 100p
meas tran before find v({node}) at=1n
meas tran after find v({node}) at=1.2n
.endc
.end
"""
    found = spice.run(deck, folder, ["before", "after"])
    return 1e-6 * 0.1005e-9 / abs(found["after"] - found["before"])


@pytest.mark.parametrize("netlist", [ANDOR_EXTRACTED, ANDOR_SCHEMATIC], ids=["extracted", "schematic"])
def test_share_against_charge_sharing_by_hand(tmp_path, netlist):
    # with the keeper off DYN and the two discharged inner nodes end at one level, so the droop is
    # VDD (CNA + CNB) / (CDYN + CNA + CNB); 4 fF more on NA and NB keeps that level below VDD less
    # the threshold of A1 and B1, and makes the charge that their rising gates couple in a small part
    setting = andor_setting(tmp_path / "bench", keeperless_andor(tmp_path, netlist, 4e-15))
    figure = noise.share(setting, noise.share_orders(ANDOR_PATHS), print)["share_droop_pct"]
    hand, dynamic, inner = hand_share(tmp_path, netlist, 4e-15)
    print(f"\nDYN {dynamic * 1e15:.2f} fF, NA {inner[0] * 1e15:.2f} fF, NB {inner[1] * 1e15:.2f} fF, "
          f"hand {hand:.1f} %, bench {figure:.1f} %")
    assert 1e-15 < dynamic < 30e-15 and all(4e-15 < value < 10e-15 for value in inner)
    assert figure == pytest.approx(hand, rel=0.25)


@pytest.mark.parametrize("netlist", [ANDOR_EXTRACTED, ANDOR_SCHEMATIC], ids=["extracted", "schematic"])
def test_bare_cell_shares_less_than_the_hand_bound(tmp_path, netlist):
    # the rising A1 and B1 gates couple back most of the charge, and NA and NB stop a threshold below VDD
    setting = andor_setting(tmp_path / "bench", keeperless_andor(tmp_path, netlist))
    figure = noise.share(setting, noise.share_orders(ANDOR_PATHS), print)["share_droop_pct"]
    bound, dynamic, inner = hand_share(tmp_path, netlist, 0.0)
    print(f"\nDYN {dynamic * 1e15:.2f} fF, NA {inner[0] * 1e15:.2f} fF, NB {inner[1] * 1e15:.2f} fF, "
          f"full share {bound:.1f} %, bench {figure:.1f} %")
    assert 0 < figure < bound


def test_held_case_ung_against_plain_transients(tmp_path, capsys, andor_table):
    figures, log = run_main(["noise", "--reduced", "--cell", ANDOR, "--netlist", str(ANDOR_SCHEMATIC),
                             "--header", str(write_header(tmp_path)), "--dir", str(tmp_path / "bench"), "--vdd", "1.2"],
                            capsys)
    rows = [line.split() for line in (tmp_path / "bench" / "ung_table.txt").read_text().splitlines()[1:]]
    long_pulse = {row[5]: float(row[3]) for row in rows if row[:3] == ["10000", "0", "1"]}
    assert set(long_pulse) == {"all", "A1_held", "B1_held"}
    assert figures["ung"] == pytest.approx(min(long_pulse.values()), abs=1e-4)
    assert long_pulse["A1_held"] < long_pulse["all"]
    for case in ("all", "A1_held", "B1_held"):
        assert f"case {case}: UNG {long_pulse[case]:.4f} V at 10000 ps at 0 ps, 1 fF" in log
    ung = long_pulse["A1_held"]
    held = ("vdd", "in", "in", "in")
    below = single_pulse_peak(tmp_path / "below", ANDOR_SCHEMATIC, ung - noise.RESOLUTION, cell=ANDOR, inputs=held)
    above = single_pulse_peak(tmp_path / "above", ANDOR_SCHEMATIC, ung + noise.RESOLUTION, cell=ANDOR, inputs=held)
    print(f"\nAND-OR schematic at tt, 10 ns: UNG {long_pulse['all']:.4f} V every input, {ung:.4f} V with A1 held; "
          f"X peak {below:.4f} V below and {above:.4f} V above")
    assert below < ung - noise.RESOLUTION
    assert above >= ung + noise.RESOLUTION


def test_lift_along_the_series_path_against_waveform_reading(tmp_path, capsys, andor_table):
    figures, log = run_main(["lift", "--cell", ANDOR, "--netlist", str(ANDOR_SCHEMATIC),
                             "--header", str(write_header(tmp_path)), "--dir", str(tmp_path / "bench"), "--vdd", "1.2"],
                            capsys)
    assert "with A1 and A2 rising" in log
    rise, ramp = 1e-9, noise.CLOCK_RAMP
    deck = plain_head("keeper lift reading", ANDOR_SCHEMATIC) + f"""vclk clk 0 pwl(0 0 {rise} 0 {rise + ramp} 1.2)
va a 0 pwl(0 0 {rise} 0 {rise + ramp} 1.2)
xr xr clk a a vss vss vdd vss {ANDOR}
xl xl clk vss vss vss vss vdd vss {ANDOR}
cr xr 0 23.4f
cl xl 0 23.4f
.control
tran 10p 3n 0 100p
meas tran lifted find v(xr.kg) when v(xr.dyn)=1.08 fall=1
meas tran quiet find v(xl.kg) when v(xr.dyn)=1.08 fall=1
.endc
.end
"""
    found = spice.run(deck, tmp_path / "plain", ["lifted", "quiet"])
    assert figures["keeper_lift"] == pytest.approx(found["lifted"] - found["quiet"], abs=0.003)
    assert found["lifted"] - found["quiet"] > 0.03


# listed miss: the fault share_keeper_removed is not planted, because the charge-sharing row does not see it.
# The inner nodes share their charge within picoseconds of A1 and B1 rising, before any keeper acts, so on the
# extracted cell removing the keeper moves share_droop_pct from 0.57% to 1.05% at tt and from 0.56% to 1.27% at
# ss, against the 10% limit.
@pytest.mark.xfail(strict=True, reason="share_ao22_fb does not see the keeper removed: 1.27% at ss against 10%")
def test_share_row_sees_the_keeper_removed(tmp_path):
    netlist = keeperless_andor(tmp_path, ANDOR_EXTRACTED)
    setting = noise.Setting(ANDOR, ANDOR_PINS, netlist, write_header(tmp_path, "ss"), tmp_path,
                            spice.CORNERS["ss"].vdd, "footer_feedback", ANDOR_PATHS)
    figure = noise.share(setting, noise.share_orders(ANDOR_PATHS), print)["share_droop_pct"]
    print(f"\nshare droop with the keeper removed at ss: {figure:.3f}%")
    assert figure > 10


def test_missing_run_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    code = noise.main(["droop", "--cell", CELL, "--netlist", str(SCHEMATIC),
                       "--header", str(write_header(tmp_path)), "--vdd", "1.2"])
    assert code == 1
    assert "no run folder: give --dir or set SIGNOFF_DIR" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["header_tt_None_25.spice"]
