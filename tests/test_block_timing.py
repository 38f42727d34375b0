import bisect
import json
import re
import shutil
from pathlib import Path

import pytest

from epidom import block_timing, verilog
from epidom.block_timing import TimingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_timing"
ROUTED = ROOT / "build" / "epidom_block"
ACTIVITY = ROUTED / "sim_tt" / "activity.vcd"
KIT_ACTIVITY = ROOT / "build" / "kit_block" / "sim_tt" / "activity.vcd"
KIT_LEF = Path("/opt/orfs/flow/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef")


def evaluate(name, domino_cells=2, design="epidom_block"):
    return block_timing.evaluate((CASES / name).read_text(), domino_cells, design, "tt", name)


# fake logs

def test_passing_log():
    summary, problems = evaluate("epidom.txt")
    assert problems == []
    assert summary["checks"]["domino data setup"] == {"slack": 0.794594, "at": "word_gate/A0", "count": 3}
    assert summary["checks"]["domino clock pulse width"]["at"] == "half[0].gate/CLK low"
    assert summary["worst_path_delay"] == pytest.approx(0.605873)
    assert summary["domino_capture_path"]["launch_edge"] == 0.0
    assert summary["domino_capture_path"]["edge"] == "rise"
    assert summary["result_path"]["endpoint"] == "word_any$_DFF_N_/D"
    assert summary["result_path_delay"] == pytest.approx(0.605873)
    assert summary["checks"]["result setup"]["count"] == 2
    assert summary["area"]["liberty"] == 4066.0704
    assert summary["power"]["total"] == pytest.approx(2.396666e-3)


@pytest.mark.parametrize("name, passes", [
    ("setup_below_zero.txt", False),
    ("setup_zero.txt", True),
    ("hold_below_zero.txt", False),
    ("hold_zero.txt", True),
])
def test_slack_limit(name, passes):
    _, problems = evaluate(name)
    assert (problems == []) is passes, problems
    if not passes:
        assert any("-0.000001" in problem for problem in problems)


def test_result_slack_below_zero_fails():
    _, problems = evaluate("setup_below_zero.txt")
    assert "result setup: slack -0.000001 ns at word_any$_DFF_N_/D" in problems


def test_rounded_negative_zero_fails():
    text = (CASES / "setup_zero.txt").read_text().replace(" 0.000000\n", " -0.000000\n")
    _, problems = block_timing.evaluate(text, 2, "epidom_block", "tt")
    assert any("-0.000000" in problem for problem in problems)


@pytest.mark.parametrize("name", ["worst_first.txt", "worst_last.txt"])
def test_worst_slack_in_either_order(name):
    summary, problems = evaluate(name)
    assert problems == []
    assert summary["checks"]["domino capture setup"]["slack"] == 0.2
    assert summary["checks"]["domino capture setup"]["at"] == "half_any[0]$_DFF_N_/D"
    assert summary["checks"]["domino capture hold"]["slack"] == 0.1
    assert summary["checks"]["domino capture hold"]["at"] == "word_any$_DFF_N_/D"
    assert summary["result_path"]["endpoint"] == "half_any[0]$_DFF_N_/D"
    assert summary["result_path"]["slack"] == 0.2
    assert summary["result_path_delay"] == 0.925276


@pytest.mark.parametrize("rows, least", [
    ([("a", 0.3), ("b", -0.1), ("c", 0.2)], ("b", -0.1)),
    ([("c", 0.2), ("b", -0.1), ("a", 0.3)], ("b", -0.1)),
    ([], None),
])
def test_worst(rows, least):
    assert block_timing.worst(rows) == least


@pytest.mark.parametrize("name, message", [
    ("missing_power.txt", "missing section 'power'"),
    ("garbled.txt", "'0.51x9403' is not a number"),
    ("empty.txt", "no sections"),
    ("missing_result.txt", "missing section 'result setup'"),
    ("garbled_result.txt", "'0.6O5873' is not a number"),
    ("no_result.txt", "section 'result setup' is empty"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(TimingError, match=re.escape(message)):
        evaluate(name)


def test_result_delay_must_follow_arrival():
    text = (CASES / "epidom.txt").read_text().replace("rise 0.531956 0.531956", "rise 0.531956 0.631956")
    with pytest.raises(TimingError, match="not the arrival less the launch edge"):
        block_timing.evaluate(text, 2, "epidom_block", "tt")


def test_result_rows_must_match_flops():
    text = (CASES / "epidom.txt").read_text().replace("result_flops 2\n", "result_flops 3\n")
    _, problems = block_timing.evaluate(text, 2, "epidom_block", "tt")
    assert "result setup: 2 paths into 3 result flops" in problems


def test_empty_domino_section_fails_with_epidom_cells():
    _, problems = evaluate("domino_empty.txt")
    assert any("domino data setup" in problem and "2 epidom cells" in problem for problem in problems)


def test_kit_twin_prints_none():
    summary, problems = evaluate("kit.txt", domino_cells=0, design="kit_block")
    assert problems == []
    for name in block_timing.SLACK_SECTIONS + (block_timing.WIDTH_SECTION,):
        assert summary["checks"][name] is None
    table = block_timing.text_table({"design": "kit_block", "corner": "tt", "passed": True, "problems": [], **summary})
    assert re.search(r"^domino capture setup\s+none$", table, re.MULTILINE)
    assert (summary["result_path"]["clock"], summary["result_path"]["edge"]) == ("clk", "fall")
    assert re.search(r"^result path delay\s+1\.392508 ns from the clk fall edge at 1\.000000 ns", table, re.MULTILINE)


def test_netlist_count_must_match_sta():
    _, problems = evaluate("epidom.txt", domino_cells=3)
    assert any("the netlist holds 3" in problem for problem in problems)


def test_missing_sta_fails(tmp_path):
    stale = tmp_path / "timing_tt.json"
    stale.write_text("{}")
    with pytest.raises(TimingError, match="not installed"):
        block_timing.run("epidom_block", "tt", CASES / "epidom.txt", tmp_path, sta=str(tmp_path / "sta"))
    assert not stale.exists()
    status = block_timing.main(["--design", "epidom_block", "--corner", "tt", "--out", str(tmp_path),
                                "--sta", str(tmp_path / "sta")])
    assert status == 1


@pytest.mark.parametrize("netlist, message", [
    ("no_result.v", "no register of bare_block drives an output port"),
    ("single_stage.v", "no setup path into the result flops of bare_block"),
])
def test_design_without_result_flops_fails(tmp_path, netlist, message):
    project = tmp_path / "project"
    (project / "block").mkdir(parents=True)
    for name in ("timing.tcl", "block.sdc"):
        shutil.copyfile(ROOT / "block" / name, project / "block" / name)
    (project / "lib").symlink_to(ROOT / "lib")
    results = project / "build" / "bare_block"
    results.mkdir(parents=True)
    shutil.copyfile(CASES / "bare" / netlist, results / "6_final.v")
    shutil.copyfile(CASES / "bare" / "parasitics.txt", results / "6_final.spef")
    # sta stops before the odb and the activity are read
    (results / "6_final.odb").write_text("")
    out = tmp_path / "out"
    with pytest.raises(TimingError, match="sta exited with status 1"):
        block_timing.run("bare_block", "tt", results / "6_final.v", out, project=project)
    assert message in (out / "timing_tt" / "timing.log").read_text()
    assert not (out / "timing_tt.json").exists()


def test_failing_sta_fails(tmp_path):
    # any file stands in for the activity, since sta stops at once
    with pytest.raises(TimingError, match="sta exited with status 1"):
        block_timing.run("epidom_block", "tt", CASES / "epidom.txt", tmp_path, sta=shutil.which("false"))
    assert not (tmp_path / "timing_tt.json").exists()


# comparison

def test_compare_table():
    table = block_timing.compare(CASES / "results")
    assert re.search(r"^Worst path delay at tt \(ns\)\s+0\.606\s+0\.483$", table, re.MULTILINE)
    assert re.search(r"^Result path delay at tt \(ns\)\s+0\.606\s+0\.879$", table, re.MULTILINE)
    assert re.search(r"^Result path start at ss\s+``clk`` on the clk rise\s+``launch\[10\]\$_DFF_N_/Q`` on the clk fall$",
                     table, re.MULTILINE)
    assert re.search(r"^Result path end at tt\s+``word_any\$_DFF_N_/D``\s+``word_any\$_DFF_N_/D``$", table, re.MULTILINE)
    assert re.search(r"^Total power at ss \(mW\)\s+1\.903\s+1\.480$", table, re.MULTILINE)
    assert "``build/epidom_block/sim_tt/activity.vcd``" in table


def test_compare_missing_json_fails(tmp_path):
    shutil.copytree(CASES / "results", tmp_path / "results")
    (tmp_path / "results" / "kit_block" / "timing_ss.json").unlink()
    with pytest.raises(TimingError, match="timing_ss.json"):
        block_timing.compare(tmp_path / "results")
    assert block_timing.main(["compare", "--build", str(tmp_path / "results")]) == 1


def test_compare_without_result_path_fails(tmp_path):
    shutil.copytree(CASES / "results", tmp_path / "results")
    path = tmp_path / "results" / "kit_block" / "timing_tt.json"
    record = json.loads(path.read_text())
    del record["result_path"]
    path.write_text(json.dumps(record))
    with pytest.raises(TimingError, match="no figure 'result_path'"):
        block_timing.compare(tmp_path / "results")


def test_compare_failed_run_fails(tmp_path):
    shutil.copytree(CASES / "results", tmp_path / "results")
    path = tmp_path / "results" / "epidom_block" / "timing_tt.json"
    path.write_text(path.read_text().replace('"passed": true', '"passed": false'))
    with pytest.raises(TimingError, match="the run failed"):
        block_timing.compare(tmp_path / "results")


# routed epidom_block at tt

def routed_run(factory, design, activity):
    assert activity.exists(), f"{activity} is missing: the gate-level testbench of the block writes it"
    out = factory.mktemp(design)
    record, _ = block_timing.run(design, "tt", activity, out)
    return record, (out / "timing_tt" / "timing.log").read_text()


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    return routed_run(tmp_path_factory, "epidom_block", ACTIVITY)


def test_routed_block_passes(routed):
    record, _ = routed
    assert record["passed"], record["problems"]
    checks = record["checks"]
    # nine OR4, four OR8, two OR16 and the AND-OR: 104 data pins, 16 CLK pins, 16 result flops
    assert checks["domino data setup"]["count"] == 104
    assert checks["domino data hold"]["count"] == 104
    assert checks["domino capture setup"]["count"] == 16
    assert checks["domino clock pulse width"]["count"] == 32
    assert record["domino_capture_path"]["clock"] == "clk"
    assert record["domino_capture_path"]["edge"] == "rise"


@pytest.fixture(scope="module")
def routed_kit(tmp_path_factory):
    return routed_run(tmp_path_factory, "kit_block", KIT_ACTIVITY)


def test_result_path_launch_edges(routed, routed_kit):
    (epidom, log), (kit, _) = routed, routed_kit
    assert kit["passed"], kit["problems"]
    for record in (epidom, kit):
        assert record["checks"]["result setup"]["count"] == 16
    assert (epidom["result_path"]["clock"], epidom["result_path"]["edge"]) == ("clk", "rise")
    assert (kit["result_path"]["clock"], kit["result_path"]["edge"]) == ("clk", "fall")

    # the epidom path is the evaluation through a domino gate
    report = log.split("worst result setup\n", 1)[1].split("data arrival time", 1)[0]
    assert re.search(r"\^ \S+/CLK \(epidom_\w+\)$", report, re.MULTILINE)
    assert re.search(r"\^ \S+/X \(epidom_\w+\)$", report, re.MULTILINE)


def interpolate(table, slew, load):
    """Bilinear in slew and load, as the delay calculator does inside the grid."""
    def place(index, value):
        low = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        return low, (value - index[low]) / (index[low + 1] - index[low])

    assert table.variables == ["input_net_transition", "total_output_net_capacitance"]
    row, across = place(table.indexes[0], slew)
    column, down = place(table.indexes[1], load)
    values = table.rows
    return ((1 - across) * (1 - down) * values[row][column] + across * (1 - down) * values[row + 1][column]
            + (1 - across) * down * values[row][column + 1] + across * down * values[row + 1][column + 1])


def test_clock_to_output_delay_matches_liberty(routed):
    _, log = routed
    report = log.split("worst domino capture setup\n", 1)[1].split("data arrival time", 1)[0]
    clock = re.search(r"^\s+(\S+)\s+(\S+)\s+(\S+)\s+([\^v]) (\S+)/CLK \((epidom_\w+)\)$", report, re.MULTILINE)
    assert clock, "no domino CLK pin on the worst domino capture path"
    slew, transition, instance, cell = float(clock.group(1)), clock.group(4), clock.group(5), clock.group(6)
    output = re.search(rf"^\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([\^v]) {re.escape(instance)}/X \({cell}\)$",
                       report, re.MULTILINE)
    assert output, f"no {instance}/X after its CLK pin"
    load, delay = float(output.group(1)), float(output.group(3))
    assert (transition, output.group(5)) == ("^", "^"), "the evaluation starts on the rise of the domino clock"

    library = verilog.Library(str(ROOT / "lib" / "epidom_tt_1p20V_25C.lib"))
    arc = verilog.arc(verilog.pins(library.cells[cell])["X"], "CLK", "combinational", cell)
    rise = interpolate(library.table(verilog.child(arc, "cell_rise", cell), "cell_rise"), slew, load)
    fall = interpolate(library.table(verilog.child(arc, "cell_fall", cell), "cell_fall"), slew, load)
    print(f"\n{instance} CLK to X rise at {slew * 1e3:.1f} ps and {load * 1e3:.1f} fF: STA {delay:.4f} ns, "
          f"Liberty {rise:.4f} ns")
    assert delay == pytest.approx(rise, rel=0.02)
    # the check must tell the edges apart
    assert abs(fall - delay) > 0.1 * delay


def lef_sizes(paths):
    sizes = {}
    for path in paths:
        for name, width, height in re.findall(r"^MACRO (\S+)\n(?:(?!END \1).*\n)*?\s*SIZE (\S+) BY (\S+) ;",
                                              path.read_text(), re.MULTILINE):
            sizes[name] = float(width) * float(height)
    return sizes


def test_cell_area_matches_lef_and_odb(routed):
    record, _ = routed
    sizes = lef_sizes([KIT_LEF, *sorted((ROOT / "lef").glob("epidom_*.lef"))])
    masters = re.findall(r"^\s*(sg13g2_\w+|epidom_\w+)\s+\S+\s*\(", (ROUTED / "6_final.v").read_text(), re.MULTILINE)
    kept = [master for master in masters if not master.startswith(("sg13g2_fill_", "sg13g2_decap_"))]
    assert len(kept) == record["area"]["cells"]
    total = sum(sizes[master] for master in kept)
    assert record["area"]["liberty"] == pytest.approx(total, abs=0.01)
    assert record["area"]["odb"] == pytest.approx(total, abs=0.01)


def test_missing_liberty_fails(tmp_path):
    project = tmp_path / "project"
    results = project / "build" / "epidom_block"
    results.mkdir(parents=True)
    for view in ("6_final.v", "6_final.spef", "6_final.odb"):
        (results / view).write_text("")
    with pytest.raises(TimingError, match="missing epidom Liberty file"):
        block_timing.run("epidom_block", "tt", CASES / "epidom.txt", tmp_path / "out", project=project)


# area of the odb's masters against the Liberty files

MASTERS = {"sg13g2_a22oi_1": (1, 10.8864), "sg13g2_inv_1": (3, 5.4432), "epidom_ao22_fb_1": (1, 27.216)}
AREAS = {"sg13g2_a22oi_1": 10.8486, "sg13g2_inv_1": 5.4432, "epidom_ao22_fb_1": 27.216}
ODB_TOTAL = 10.8864 + 3 * 5.4432 + 27.216
LIBERTY_TOTAL = 10.8486 + 3 * 5.4432 + 27.216


def test_kit_liberty_area_is_listed():
    problems, kit = block_timing.area_problems(LIBERTY_TOTAL, ODB_TOTAL, MASTERS, AREAS)
    assert problems == []
    assert kit == [{"cell": "sg13g2_a22oi_1", "count": 1, "liberty": 10.8486, "lef": 10.8864}]


@pytest.mark.parametrize("offset, fails", [(0.0009, False), (0.0011, True)], ids=["inside", "just_past"])
def test_project_liberty_area_must_match_its_lef(offset, fails):
    areas = dict(AREAS, epidom_ao22_fb_1=27.216 + offset)
    problems, _ = block_timing.area_problems(LIBERTY_TOTAL + offset, ODB_TOTAL, MASTERS, areas)
    assert bool(problems) == fails
    if fails:
        assert problems == ["epidom_ao22_fb_1: Liberty area 27.2171 um2 differs from its LEF's 27.2160 um2"]


@pytest.mark.parametrize("liberty, odb, message", [
    (LIBERTY_TOTAL + 0.011, ODB_TOTAL, "differs from 54.3942 um2 over the odb's cells"),
    (LIBERTY_TOTAL - 0.011, ODB_TOTAL, "differs from 54.3942 um2 over the odb's cells"),
    (LIBERTY_TOTAL, ODB_TOTAL + 0.011, "is not the sum over its masters"),
], ids=["liberty_high", "liberty_low", "odb_total"])
def test_area_totals_must_agree(liberty, odb, message):
    problems, _ = block_timing.area_problems(liberty, odb, MASTERS, AREAS)
    assert len(problems) == 1 and message in problems[0]


def test_master_without_liberty_area_fails(tmp_path):
    library = tmp_path / "one.lib"
    library.write_text('library (one) {\n  cell (sg13g2_inv_1) {\n    area : 5.4432;\n  }\n}\n')
    assert block_timing.liberty_areas(["sg13g2_inv_1"], [library]) == {"sg13g2_inv_1": 5.4432}
    with pytest.raises(TimingError, match="gives an area for sg13g2_a22oi_1"):
        block_timing.liberty_areas(["sg13g2_inv_1", "sg13g2_a22oi_1"], [library])
