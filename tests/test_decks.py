import re
from dataclasses import replace
from decimal import Decimal
from pathlib import Path
from string import Template

import pytest

import review_benches as benches
import test_constraints as constraints
import test_energy_leakage as energy
import test_noise as noise_tests
import test_schematic as schematic
from epidom import characterise, liberty, noise, spice, study, sweep

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
EXTRACTED = REPO / "build" / "extracted"
CELL = "epidom_or4_fb_1"

# the characteriser's maximum step; a smaller one forces the time step as a small print step does
LEAST_MAX_STEP = 100e-12

# a bench added to benches/ must be listed here with its number of transients
BENCH_TRANSIENTS = {"function_or_fb.sp": 1, "standby_or_fb.sp": 0}

OPTION_COMMANDS = (".option", ".options", ".opt", "option", "options")

SCALE = {"t": 12, "g": 9, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)
COMMENT = re.compile(r";|(?:^|\s)\$(?!\{)")


class DeckError(ValueError):
    pass


# parser

def seconds(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise DeckError(f"{word!r} is not a number")
    number, letters = match.group(1), match.group(2).lower()
    if letters.startswith("meg"):
        exponent = 6
    elif not letters:
        exponent = 0
    elif letters.startswith("mil") or letters[0] not in SCALE:
        raise DeckError(f"{word!r} has no time scale that ngspice reads as a power of ten")
    else:
        exponent = SCALE[letters[0]]
    return float(Decimal(number).scaleb(exponent))


def statements(deck):
    """Lines as ngspice reads them, with the line number where each starts.

    The first line is the title, and a line starting with + continues the one before.
    """
    joined = []
    for number, line in enumerate(deck.splitlines()[1:], start=2):
        text = COMMENT.split(line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise DeckError(f"line {number}: continuation with no line before it")
            joined[-1][1] += " " + text[1:].strip()
        else:
            joined.append([number, text])
    return [(number, text) for number, text in joined]


def transients(deck):
    # a tran command outside .control is counted too, so a misplaced one fails rather than slipping by
    return [(number, text) for number, text in statements(deck) if text.split()[0].lower() in (".tran", "tran")]


def max_step(statement):
    words = statement.split()[1:]
    if words and words[-1].lower() == "uic":
        words = words[:-1]
    if not 2 <= len(words) <= 4:
        raise DeckError(f"{statement!r} is not TSTEP TSTOP [TSTART [TMAX]] [UIC]")
    values = [seconds(word) for word in words]
    if len(values) < 4:
        raise DeckError(f"{statement!r} has no maximum step, so the print step bounds the time step")
    return values[3]


def step_failures(deck):
    failures = []
    for number, statement in transients(deck):
        try:
            step = max_step(statement)
        except DeckError as error:
            failures.append(f"line {number}: {error}")
            continue
        if step < LEAST_MAX_STEP:
            failures.append(f"line {number}: {statement!r} has a maximum step under {LEAST_MAX_STEP:g} s")
    return failures


# the project's decks, each with its number of transients

def bench_decks(folder=REPO / "benches"):
    decks = {}
    for path in sorted(Path(folder).glob("*.sp")):
        if path.name not in BENCH_TRANSIENTS:
            raise AssertionError(f"benches/{path.name} is not listed in BENCH_TRANSIENTS")
        decks[f"benches/{path.name}"] = (path.read_text(), BENCH_TRANSIENTS[path.name])
    if len(decks) != len(BENCH_TRANSIENTS):
        raise AssertionError(f"benches/ holds {sorted(decks)}, expected {sorted(BENCH_TRANSIENTS)}")
    return decks


def schematic_decks():
    decks = {}
    for cell in schematic.CELLS:
        for corner in spice.CORNERS:
            decks[f"function_deck {cell} {corner}"] = (schematic.function_deck(cell, corner), 1)
            decks[f"standby_deck {cell} {corner}"] = (schematic.standby_deck(cell, corner), 0)
    return decks


def module_decks():
    decks = {}
    for corner in spice.CORNERS:
        for slew in constraints.SLEWS:
            decks[f"test_constraints deck {corner} {slew} ns"] = (constraints.bench(corner, slew)[2], 1)
        decks[f"test_energy_leakage leakage_deck {corner}"] = (energy.leakage_deck(corner)[0], 1)
    decks["test_energy_leakage energy_deck"] = (energy.energy_deck(spice.CORNERS["tt"]), 1)
    decks["test_noise plain_head"] = (noise_tests.plain_head("plain", noise_tests.SCHEMATIC) + ".end\n", 0)
    for name in sweep.KEEPERS:
        netlist = REPO / "cells" / f"{name}.spice"
        cell = characterise.Cell(name, characterise.netlist_pins(netlist, name), netlist, 0.0)
        for corner in spice.CORNERS:
            decks[f"sweep deck {name} {corner}"] = (sweep.deck(cell, corner)[0], 1)
    for gate in study.GATES:
        cell = characterise.Cell(gate.cell, characterise.netlist_pins(gate.netlist, gate.cell), gate.netlist, 0.0)
        for corner, setting in study.CORNERS.items():
            decks[f"study delay deck {gate.cell} {corner}"] = (sweep.deck(cell, setting)[0], 1)
    return decks


class DeckWritten(Exception):
    pass


def noise_decks():
    """The noise benches' decks; their transients are sent as commands, which tests/test_noise.py checks."""
    cell = "epidom_or8_fb_1"
    netlist = REPO / "cells" / f"{cell}.spice"
    setting = noise.Setting(cell, characterise.netlist_pins(netlist, cell), netlist, Path("header.spice"), Path("run"), 1.2)
    decks = {}
    for reduced in (True, False):
        chosen = noise.conditions(reduced)
        for index, group in enumerate(noise.groups_of(chosen, reduced)):
            decks[f"NoiseDeck reduced={reduced} group {index}"] = (noise.NoiseDeck(setting, group).text, 0)
    decks["study searches"] = (noise.NoiseDeck(setting, study.search_conditions()).text, 0)
    decks["study 30 ps peaks"] = (noise.NoiseDeck(setting, study.short_conditions()).text, 0)

    andor = "epidom_ao22_fb_1"
    netlist = REPO / "cells" / f"{andor}.spice"
    andor_setting = noise.Setting(andor, characterise.netlist_pins(netlist, andor), netlist, Path("header.spice"),
                                  Path("run"), 1.2, "footer_feedback", (("A1", "A2"), ("B1", "B2")))
    held = [replace(condition, case=case) for case in andor_setting.cases for condition in noise.conditions()]
    decks["NoiseDeck held cases"] = (noise.NoiseDeck(andor_setting, noise.groups_of(held, False)[0]).text, 0)

    def single_run(setting, text, *arguments):
        raise DeckWritten(text)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(noise, "single_run", single_run)
        for bench in (noise.lift, noise.droop):
            with pytest.raises(DeckWritten) as written:
                bench(setting, print)
            decks[f"noise.{bench.__name__}"] = (written.value.args[0], 0)
        with pytest.raises(DeckWritten) as written:
            noise.share(andor_setting, noise.share_orders(andor_setting.series), print)
        decks["noise.share"] = (written.value.args[0], 0)
    return decks


def review_decks():
    decks = {}
    for corner in spice.CORNERS:
        for pattern in ("a0", "all"):
            for delays in (False, True):
                deck = benches.or16_deck(corner, pattern, benches.RAMP, delays=delays)
                decks[f"or16_deck {corner} {pattern} delays={delays}"] = (deck, 1)
    for edge in (96.6e-12, 18.6e-12):
        decks[f"or8_clkd_deck {edge * 1e12:.1f} ps"] = (benches.or8_clkd_deck(edge), 1)
    return decks


def characterise_decks(extracted=EXTRACTED):
    netlist = Path(extracted) / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"missing {netlist}: run make (signoff extract) before the tests")
    cell = characterise.load_cell(CELL, extracted, REPO / "lef")
    fast, slow = characterise.CONSTRAINT_SLEWS[0], characterise.CONSTRAINT_SLEWS[1]

    decks = {}
    for corner in spice.CORNERS:
        vdd = spice.CORNERS[corner].vdd
        for slew, load in ((0, 0), liberty.REFERENCE, (-1, -1)):
            for passive in (True, False):
                deck, _, _ = characterise.arcs_deck(
                    cell, corner, characterise.SLEWS[slew], characterise.LOADS[load], passive
                )
                decks[f"arcs_deck {corner} {slew},{load} passive={passive}"] = (deck, 1)
        decks[f"leakage_deck {corner}"] = (characterise.leakage_deck(cell, corner), 0)

        scans = {
            "setup": [characterise.setup_cycle(cell, vdd, slow, fast, lead, ahead)
                      for lead in (-100e-12, 0.0, 300e-12) for ahead in (0.0, 100e-12)],
            "low width": [characterise.low_width_cycle(cell, vdd, fast, 50e-12, width) for width in (0.3e-9, 1e-9)],
            "high width": [characterise.high_width_cycle(cell, vdd, slow, "A0", width) for width in (2.2e-9, 3e-9)],
        }
        for title, cycles in scans.items():
            runnable = [timeline for timeline, feasible in cycles if feasible]
            if len(runnable) != len(cycles):
                raise AssertionError(f"{title}: a cycle meant to run is not feasible")
            deck, _ = characterise.scan_deck(cell, corner, runnable, title)
            decks[f"scan_deck {corner} {title}"] = (deck, len(runnable))
    return decks


def deck_failures(decks):
    failures = []
    for name, (deck, expected) in decks.items():
        count = len(transients(deck))
        if count != expected:
            failures.append(f"{name}: found {count} transients, expected {expected}")
        failures += [f"{name}: {failure}" for failure in step_failures(deck)]
    return failures


def option_failures(deck):
    found = [(number, text) for number, text in statements(deck) if text.split()[0].lower() in OPTION_COMMANDS]
    failures = [f"line {number}: {text!r} is not {spice.OPTIONS!r}" for number, text in found if text != spice.OPTIONS]
    if not failures and len(found) != 1:
        failures.append(f"{len(found)} lines of {spice.OPTIONS!r}, expected one")
    return failures


def filled_benches():
    # the benches take the option line as ${options}, as tests/test_schematic.py fills them
    return {name: (Template(deck).safe_substitute(options=spice.OPTIONS), count)
            for name, (deck, count) in bench_decks().items()}


def options_failures(decks):
    return [f"{name}: {failure}" for name, (deck, _) in decks.items() for failure in option_failures(deck)]


OPTION_SOURCES = [filled_benches, schematic_decks, module_decks, noise_decks, review_decks, characterise_decks]


@pytest.mark.parametrize("source", [bench_decks, schematic_decks, module_decks, review_decks, characterise_decks])
def test_every_transient_has_max_step(source):
    decks = source()
    found = sum(len(transients(deck)) for deck, _ in decks.values())
    print(f"\n{source.__name__}: {len(decks)} decks, {found} transients")
    assert found > 0
    assert deck_failures(decks) == []


def test_forced_step_in_generated_decks_is_caught(monkeypatch):
    monkeypatch.setattr(benches, "MAX_STEP", "50p")
    monkeypatch.setattr(characterise, "MAX_STEP", 50e-12)
    for source in (review_decks, characterise_decks):
        decks = source()
        failures = deck_failures(decks)
        assert len(failures) == sum(expected for _, expected in decks.values())
        assert all("maximum step under" in failure for failure in failures)


@pytest.mark.parametrize("source", OPTION_SOURCES)
def test_every_deck_carries_the_options(source):
    decks = source()
    print(f"\n{source.__name__}: {len(decks)} decks")
    assert decks
    assert options_failures(decks) == []


# every writer reads spice.OPTIONS as it writes, so a changed line reaches every deck
@pytest.mark.parametrize("source", OPTION_SOURCES)
def test_changed_options_reach_every_deck(monkeypatch, source):
    changed = spice.OPTIONS + " abstol=1e-13"
    monkeypatch.setattr(spice, "OPTIONS", changed)
    decks = source()
    assert options_failures(decks) == []
    assert all(changed in deck for deck, _ in decks.values())


def continued(line):
    words = line.split()
    return " ".join(words[:2]) + "\n+ " + " ".join(words[2:])


@pytest.mark.parametrize("deck, message", [
    ("title\nv1 a 0 1\n.end\n", "0 lines"),
    (f"title\n{spice.OPTIONS}\n{spice.OPTIONS}\n", "2 lines"),
    (f"title\n{spice.OPTIONS} abstol=1e-13\n", "line 2:"),
    (f"title\n{spice.OPTIONS.replace('.option', '.options')}\n", "line 2:"),
    (f"title\n{continued(spice.OPTIONS.upper())}\n", "line 2:"),
    (f"title\n{spice.OPTIONS}\n.control\noption trtol=1\ntran 10p 8n 0 100p\n.endc\n", "line 4:"),
    (f"title\n{spice.OPTIONS}\n.opt reltol=1e-3\n", "line 3:"),
])
def test_other_option_line_is_caught(deck, message):
    failures = option_failures(deck)
    assert len(failures) == 1 and message in failures[0]


def test_option_line_passes():
    assert option_failures(f"title\n{spice.OPTIONS}\n.tran 10p 8n 0 100p\n.end\n") == []
    assert option_failures(f"title\n{continued(spice.OPTIONS)}\n") == []


def test_wrong_transient_count_is_caught():
    decks = {"one": ("title\n.tran 10p 8n 0 100p\n.end\n", 2)}
    assert deck_failures(decks) == ["one: found 1 transients, expected 2"]


# parser checks

@pytest.mark.parametrize("line", [
    "tran 10p 8n 0 100p",
    ".tran 10p 8n 0 100p",
    ".TRAN 10P 8N 0 100PS",
    ".tran 10p 8n 0 1e-10",
    ".tran 10p 8n 0 0.1n",
    ".tran 10p 8n 0 100p uic",
    "tran 1e-11 3.2e-09 0 1e-10",
])
def test_line_with_max_step_passes(line):
    deck = f"title\n{line}\n.end\n"
    assert len(transients(deck)) == 1
    assert step_failures(deck) == []


@pytest.mark.parametrize("line, message", [
    (".tran 10p 8n", "no maximum step"),
    ("tran 10p 8n 0", "no maximum step"),
    (".tran 10p 8n uic", "no maximum step"),
    (".tran 10p 8n 0 50p", "under"),
    (".tran 10p 8n 0 99.9p", "under"),
    (".tran 10p 8n 0 0", "under"),
    (".tran 10p 8n 0 -1n", "under"),
])
def test_line_without_usable_max_step_fails(line, message):
    failures = step_failures(f"title\n{line}\n.end\n")
    assert len(failures) == 1
    assert failures[0].startswith("line 2:") and message in failures[0]


@pytest.mark.parametrize("line", [
    ".tran",
    ".tran 10p",
    ".tran 10p 8n 0 100p 1n",
    ".tran 10p 8n 0 abc",
    ".tran 10p 8n 0 {tmax}",
    ".tran 10p 8n 0 ${step}",
    ".tran 10p 8n 0 1mil",
    ".tran 10p 8n 0 100q",
    ".tran 10p 8n 0 1e",
    ".tran 10p 8n 0 1.0.0p",
])
def test_garbled_line_fails(line):
    failures = step_failures(f"title\n{line}\n.end\n")
    assert len(failures) == 1 and failures[0].startswith("line 2:")


def test_max_step_limit_is_inclusive():
    assert max_step(".tran 10p 8n 0 100p") == LEAST_MAX_STEP
    assert step_failures("title\n.tran 10p 8n 0 100p\n") == []
    assert step_failures("title\n.tran 10p 8n 0 100.001p\n") == []
    assert len(step_failures("title\n.tran 10p 8n 0 99.999p\n")) == 1


@pytest.mark.parametrize("word, value", [
    ("10p", 10e-12), ("8n", 8e-9), ("1e-11", 1e-11), ("2.5u", 2.5e-6), ("1meg", 1e6), ("3f", 3e-15), ("7", 7.0),
])
def test_seconds(word, value):
    assert seconds(word) == pytest.approx(value, rel=1e-12)


def test_continuation_joins_line():
    assert transients("title\n.tran 10p 8n\n+ 0 100p\n.end\n") == [(2, ".tran 10p 8n 0 100p")]
    assert step_failures("title\n.tran 10p 8n\n+ 0 100p\n.end\n") == []
    failures = step_failures("title\nv1 a 0 1\n.tran 10p\n+ 8n\n.end\n")
    assert len(failures) == 1 and failures[0].startswith("line 3:") and "no maximum step" in failures[0]


def test_continuation_needs_a_line_before():
    with pytest.raises(DeckError, match="continuation"):
        transients("title\n+ 0 100p\n")


def test_case_deck():
    deck = (CASES / "decks_control.sp").read_text()
    assert [number for number, _ in transients(deck)] == [6, 8, 11]
    failures = step_failures(deck)
    assert len(failures) == 1 and failures[0].startswith("line 11:")


def test_bench_folder_must_match_list(tmp_path):
    for name in BENCH_TRANSIENTS:
        (tmp_path / name).write_text((REPO / "benches" / name).read_text())
    assert len(bench_decks(tmp_path)) == len(BENCH_TRANSIENTS)

    (tmp_path / "noise_or_fb.sp").write_text("noise\n.tran 10p 8n 0 100p\n.end\n")
    with pytest.raises(AssertionError, match="noise_or_fb.sp is not listed"):
        bench_decks(tmp_path)

    (tmp_path / "noise_or_fb.sp").unlink()
    (tmp_path / "standby_or_fb.sp").unlink()
    with pytest.raises(AssertionError, match="expected"):
        bench_decks(tmp_path)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        characterise_decks(tmp_path)
