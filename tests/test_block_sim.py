import re
import subprocess
import sys
from pathlib import Path

import pytest

from epidom import block_sim

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "block_sim"
RTL = {"epidom_block": REPO / "block" / "epidom_block.v", "kit_block": REPO / "block" / "kit_block.v"}


def sources(design_file):
    cells, primitives = block_sim.kit_models()
    return [design_file, *block_sim.epidom_models(REPO), cells, primitives]


def run(folder, design_file, design="epidom_block", **options):
    return block_sim.run_testbench(design, sources(design_file), folder,
                                   testbench=REPO / block_sim.TESTBENCH, **options)


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    routed = root / "build" / "epidom_block"
    routed.mkdir(parents=True)
    for name in ("lib", "verilog", "block"):
        (root / name).symlink_to(REPO / name)
    (routed / "6_final.v").write_text((CASES / "gates.v").read_text())
    (routed / "6_final.spef").write_text((CASES / "routed.spef").read_text())
    (routed / "6_final.sdc").write_text((REPO / "block" / "block.sdc").read_text())
    return root


# testbench on RTL stand-ins

@pytest.mark.parametrize("design", sorted(RTL))
def test_rtl_passes(tmp_path, design):
    result = run(tmp_path, RTL[design], design)
    assert result.line == f"RESULT PASS {block_sim.CYCLES} cycles"


def edited_rtl(folder, old, new, count):
    text = RTL["epidom_block"].read_text()
    assert text.count(old) == count, f"block/epidom_block.v no longer holds {old!r} {count} times"
    path = folder / "edited.v"
    path.write_text(text.replace(old, new))
    return path


# design review O1: launch and capture on the rising edge of clk
def test_wrong_edge_fails(tmp_path):
    design = edited_rtl(tmp_path, "always @(negedge clk)", "always @(posedge clk)", 2)
    with pytest.raises(block_sim.BlockSimError) as failure:
        run(tmp_path, design)
    message = str(failure.value)
    assert re.match(r"RESULT FAIL \d+ mismatches\n", message)
    assert "MISMATCH at 8.600 ns, word 1 ffffffff: expected 11111111_1111_11_1_1, seen 00000000_0000_00_0_0" in message


def test_wrong_bit_fails(tmp_path):
    # only the eight words with a single bit set in byte 3 leave bytes 0 to 2 empty
    with pytest.raises(block_sim.BlockSimError, match=r"^RESULT FAIL 8 mismatches\n") as failure:
        run(tmp_path, edited_rtl(tmp_path, ".A3(byte_x[3])", ".A3(byte_x[2])", 1))
    assert str(failure.value).count("MISMATCH at") == 5
    assert "word 26 01000000: expected 01000000_1000_10_1_0, seen 01000000_1000_10_0_0" in str(failure.value)


def test_cycle_limit(tmp_path):
    assert run(tmp_path / "least", RTL["epidom_block"], cycles=66).line == "RESULT PASS 66 cycles"
    with pytest.raises(block_sim.BlockSimError, match="65 cycles is fewer than the 66 directed words"):
        run(tmp_path / "short", RTL["epidom_block"], cycles=65)


def test_testbench_refuses_short_run(tmp_path):
    program = block_sim.compile_testbench("epidom_block", sources(RTL["epidom_block"]), tmp_path,
                                          cycles=65, testbench=REPO / block_sim.TESTBENCH)
    log = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60).stdout
    assert "testbench: CYCLES is 65, fewer than the 66 directed words" in log
    with pytest.raises(block_sim.BlockSimError, match="no RESULT line"):
        block_sim.check_log(log, 65)


def test_vcd_covers_checked_cycles(tmp_path):
    vcd = tmp_path / "activity.vcd"
    run(tmp_path, RTL["epidom_block"], cycles=66, vcd=vcd)
    text = vcd.read_text()
    assert "$scope module testbench $end\n$scope module dut $end" in text
    times = [int(stamp) for stamp in re.findall(r"^#(\d+)$", text, re.M)]
    # falling edges 2 and 68 of the 2 ns clock that falls at 1 ns
    assert times[0] == 5000
    assert times[-1] == 137000


# routed runs, on a small unplaced netlist with one parasitic net

def test_routed_run_passes(project):
    result, renamed, _, _ = block_sim.simulate("epidom_block", "tt", project)
    assert result.line == f"RESULT PASS {block_sim.CYCLES} cycles"
    assert renamed == 14
    assert result.ignored_checks == 64
    folder = project / "build" / "epidom_block" / "sim_tt"
    assert "\\nibble[0]_gate " in (folder / block_sim.NETLIST).read_text()
    assert "nibble\\[0\\]_gate" in (folder / block_sim.ANNOTATED_SDF).read_text()
    assert (folder / "epidom_block_tt.sdf").is_file()


def test_delays_reach_the_run(project, tmp_path):
    late = CASES / "late_capture.v"
    assert run(tmp_path / "zero_delay", late).line == f"RESULT PASS {block_sim.CYCLES} cycles"
    (project / "build" / "epidom_block" / "6_final.v").write_text(late.read_text())
    for corner in ("tt", "ss"):
        with pytest.raises(block_sim.BlockSimError, match=r"^RESULT FAIL \d+ mismatches"):
            block_sim.simulate("epidom_block", corner, project)


# missing and garbled inputs

@pytest.mark.parametrize("name, message", [
    ("6_final.v", "missing netlist"),
    ("6_final.spef", "missing parasitics file"),
    ("6_final.sdc", "missing constraints file"),
])
def test_missing_routed_view_fails(project, name, message):
    (project / "build" / "epidom_block" / name).unlink()
    with pytest.raises(block_sim.BlockSimError, match=message):
        block_sim.simulate("epidom_block", "tt", project)


def test_missing_netlist_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "epidom.block_sim", "--design", "kit_block", "--corner", "ss",
                             "--project", str(tmp_path)], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"block_sim kit_block ss: missing netlist {tmp_path}/build/kit_block/6_final.v" in result.stderr
    assert "RESULT" not in result.stdout


def test_missing_library_and_models_fail(project, tmp_path, monkeypatch):
    with pytest.raises(block_sim.BlockSimError, match="missing kit Liberty file"):
        block_sim.simulate("epidom_block", "tt", project, flow_home=tmp_path)
    with pytest.raises(block_sim.BlockSimError, match="missing kit model"):
        block_sim.simulate("epidom_block", "tt", project, pdk_root=tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(block_sim.BlockSimError, match="PDK_ROOT is not set"):
        block_sim.simulate("epidom_block", "tt", project)


def test_missing_epidom_views_fail(tmp_path):
    root = tmp_path / "project"
    (root / "build" / "epidom_block").mkdir(parents=True)
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        (root / "build" / "epidom_block" / name).write_text("")
    with pytest.raises(block_sim.BlockSimError, match="missing epidom Liberty file"):
        block_sim.simulate("epidom_block", "ss", root)
    (root / "lib").symlink_to(REPO / "lib")
    with pytest.raises(block_sim.BlockSimError, match="missing epidom models"):
        block_sim.simulate("epidom_block", "ss", root)


def test_unknown_design_and_corner_fail(project):
    with pytest.raises(block_sim.BlockSimError, match="unknown design nokit_block"):
        block_sim.simulate("nokit_block", "tt", project)
    with pytest.raises(block_sim.BlockSimError, match="unknown corner ff"):
        block_sim.simulate("epidom_block", "ff", project)


def test_missing_tool_fails(project, monkeypatch):
    monkeypatch.setenv("PATH", str(project / "lib"))
    with pytest.raises(block_sim.BlockSimError, match="sta is not on PATH"):
        block_sim.simulate("epidom_block", "tt", project)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(block_sim.BlockSimError, match=r"iverilog failed: .*garbled\.v:13: syntax error"):
        run(tmp_path, CASES / "garbled.v")


def test_garbled_parasitics_fail(project):
    spef = project / "build" / "epidom_block" / "6_final.spef"
    spef.write_text(spef.read_text().replace("1 domino_clk:1 0.02", "1 domino_clock:Z 0.02"))
    with pytest.raises(block_sim.BlockSimError, match="sta could not write the SDF: Warning"):
        block_sim.simulate("epidom_block", "tt", project)


# run logs

def test_clean_log_passes():
    result = block_sim.check_log((CASES / "pass.log").read_text(), 400, "/tmp/sim/annotated.sdf")
    assert result.line == "RESULT PASS 400 cycles"
    assert result.ignored_checks == 2


@pytest.mark.parametrize("case, cycles, message", [
    ("no_result.log", 400, "the testbench printed no RESULT line"),
    ("two_results.log", 400, "the testbench printed 2 RESULT lines"),
    ("fail.log", 400, "RESULT FAIL 2 mismatches\nMISMATCH at 58.600 ns"),
    ("pass.log", 401, "'RESULT PASS 400 cycles' where 401 cycles were asked for"),
    ("pass.log", 399, "'RESULT PASS 400 cycles' where 399 cycles were asked for"),
    ("interconnect_error.log", 400, "the run printed 'VPI error: Could not insert intermodpath!'"),
    ("unmatched_path.log", 400, "SDF annotation incomplete, 1 messages, first .*Unable to match ModPath CLK -> X"),
    ("conditional_path.log", 400, "SDF annotation incomplete, 2 messages, first .*: COND not supported"),
])
def test_bad_log_fails(case, cycles, message):
    with pytest.raises(block_sim.BlockSimError, match=message):
        block_sim.check_log((CASES / case).read_text(), cycles)


def test_sdf_not_loaded_fails():
    with pytest.raises(block_sim.BlockSimError, match="did not load /tmp/sim/other.sdf"):
        block_sim.check_log((CASES / "pass.log").read_text(), 400, "/tmp/sim/other.sdf")


def test_unreadable_result_fails():
    with pytest.raises(block_sim.BlockSimError, match="unreadable result 'RESULT PASS many cycles'"):
        block_sim.check_log("RESULT PASS many cycles\n", 400)


# simulated copies

def test_dotted_names_are_renamed():
    netlist = " epidom_or4_fb_1 \\nibble[0].gate  (.X(\\nibble_x[0] ),\n .CLK(domino_clk));\n"
    text, renamed = block_sim.undotted_netlist(netlist)
    assert text == netlist.replace("\\nibble[0].gate ", "\\nibble[0]_gate ")
    assert renamed == 1
    sdf = "(INTERCONNECT domino_clock.X nibble\\[0\\]\\.gate.CLK (0.0242::0.0242))\n(INSTANCE a\\\\.b)\n"
    assert block_sim.undotted_sdf(sdf) == \
        "(INTERCONNECT domino_clock.X nibble\\[0\\]_gate.CLK (0.0242::0.0242))\n(INSTANCE a\\\\.b)\n"


def conditional_sdf():
    return "\n".join((CASES / "conditional.sdf").read_text().splitlines()[1:]) + "\n"


def test_covered_conditions_are_dropped():
    text = conditional_sdf()
    kept, dropped = block_sim.unconditional_sdf(text)
    assert dropped == 6 and "COND" not in kept
    assert kept.count("(IOPATH") == 4 and "(IOPATH B1 Y (0.0831::0.0831) (0.0629::0.0629))" in kept
    empty = text.replace("(COND A1 == 1'b0 && A2 == 1'b1\n     (IOPATH B1 Y (0.0734::0.0734)",
                         "(COND A1 == 1'b0 && A2 == 1'b1\n     (IOPATH B1 Y ()")
    assert empty != text and block_sim.unconditional_sdf(empty)[1] == 6


@pytest.mark.parametrize("old, new", [
    ("(IOPATH B1 Y (0.0734::0.0734) (0.0624::0.0624))", "(IOPATH B1 Y (0.0734::0.0832) (0.0624::0.0624))"),
    ("(IOPATH B1 Y (0.0734::0.0734) (0.0624::0.0624))", "(IOPATH B1 Y (0.0734::0.0734) (0.0624::0.0630))"),
    ("    (IOPATH A2 Y (0.0870::0.0870) (0.0734::0.0734))\n", ""),
    ("    (IOPATH A2 Y (0.0870::0.0870) (0.0734::0.0734))\n", "    (IOPATH A2 Y () (0.0734::0.0734))\n"),
], ids=["rise_past_the_plain_path", "fall_past_the_plain_path", "no_plain_path", "empty_plain_edge"])
def test_uncovered_condition_fails(old, new):
    text = conditional_sdf()
    assert old in text
    with pytest.raises(block_sim.BlockSimError, match="is not covered"):
        block_sim.unconditional_sdf(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("(COND A1 == 1'b0 && A2 == 1'b1", "(COND (A1 == 1'b0) && A2 == 1'b1", "COND that is not a single IOPATH"),
    ("(IOPATH B2 Y (0.0750::0.0750)", "(IOPATH B2 Y (x::0.0750)", "is not a number"),
], ids=["bracketed_condition", "empty_delay"])
def test_garbled_condition_fails(old, new, message):
    with pytest.raises(block_sim.BlockSimError, match=message):
        block_sim.unconditional_sdf(conditional_sdf().replace(old, new, 1))


@pytest.mark.parametrize("existing", ["\\nibble[0]_gate ", "nibble_gate "])
def test_renaming_onto_a_used_name_fails(existing):
    dotted = "\\nibble[0].gate " if existing.startswith("\\") else "\\nibble.gate "
    netlist = f" wire {existing};\n epidom_or4_fb_1 {dotted} (.X({existing}));\n"
    with pytest.raises(block_sim.BlockSimError, match="which the netlist already uses"):
        block_sim.undotted_netlist(netlist)


def test_kit_cells_at_one_picosecond():
    text = "`timescale 1ns/10ps\nmodule a;\nendmodule\n`timescale 1ns/10ps\nmodule b;\nendmodule\n"
    assert block_sim.kit_cells(text).count("`timescale 1ns/1ps\n") == 2
    with pytest.raises(block_sim.BlockSimError, match="no `timescale 1ns/10ps line"):
        block_sim.kit_cells("`timescale 1ns/1ps\nmodule a;\nendmodule\n")
