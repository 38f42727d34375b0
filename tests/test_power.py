import re
import shutil
import subprocess
from pathlib import Path

import pytest

from epidom import characterise, liberty, measure, spice

REPO = Path(__file__).resolve().parent.parent
CELL = "epidom_or8_fb_1"
LIBRARY = REPO / "lib" / "epidom_tt_1p20V_25C.lib"
VDD = 1.2
SLEW = 96.6e-12
LOAD = 23.4e-15
PERIOD = 4e-9
CYCLES = 3
LEAD = 1e-9
WAVES = "cycle.txt"
TOLERANCE = 0.10

CASES = {"a0_high": {"A0"}, "all_low": set()}

POWER_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+dut\s*$")


class PowerError(RuntimeError):
    pass


# transient of whole cycles

def cycle_deck(cell, high):
    ramp = SLEW / 0.6
    points = [(0.0, 0.0)]
    for index in range(CYCLES):
        rise = LEAD + index * PERIOD
        points += [(rise, 0.0), (rise + ramp, VDD), (rise + PERIOD / 2, VDD), (rise + PERIOD / 2 + ramp, 0.0)]
    lines = [characterise.header(f"{cell.name} cycles, inputs high: {sorted(high)}", cell, "tt")]
    lines.append("vclk clk 0 pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")")
    for pin in cell.pins:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {VDD if pin in high else 0:g}")
    lines.append(characterise.instance(cell))
    lines.append(f"cload x 0 {LOAD:.6e}")
    lines.append(characterise.control(["v(x)", "i(vvdd)"], [([], LEAD + CYCLES * PERIOD, WAVES)]))
    return "\n".join(lines)


def cycle_energy(waves, leakage):
    """Supply energy of the second cycle less leakage and, where X rose, the load's C VDD^2."""
    start = LEAD + PERIOD - PERIOD / 8
    stop = start + PERIOD
    drawn = -VDD * measure.integral(waves["i(vvdd)"], start, stop)
    x = waves["v(x)"]
    rose = measure.extreme(x, start, stop, highest=True) > VDD / 2
    return drawn - leakage * PERIOD - (LOAD * VDD * VDD if rose else 0.0), rose


def simulate(folder, high):
    cell = characterise.load_cell(CELL, REPO / "build" / "extracted", REPO / "lef")
    spice.run(cycle_deck(cell, high), folder)
    return measure.read_columns(folder / WAVES, ["v(x)", "i(vvdd)"])


# OpenSTA over the same cycle

def sta_script(high):
    pins = [f"A{index}" for index in range(8)]
    # OpenSTA weighs a when by the duty of its pins, taken as independent, not by case analysis
    cases = "\n".join(f"set_case_analysis {1 if pin in high else 0} [get_ports {pin}]\n"
                      f"set_power_activity -input_ports [get_ports {pin}] -activity 0 -duty {1 if pin in high else 0}"
                      for pin in pins)
    # STA carries CLK through the cell as a clock, so X is held quiet by hand when no input is high
    quiet = "" if high else "set_power_activity -pins [get_pins dut/X] -activity 0 -duty 0\n"
    return f"""read_liberty {LIBRARY}
read_verilog top.v
link_design top
create_clock -name clk -period {PERIOD * 1e9:g} [get_ports CLK]
set_clock_transition {SLEW * 1e9:g} [get_clocks clk]
set_input_transition {SLEW * 1e9:g} [all_inputs]
set_load {LOAD * 1e12:g} [get_ports X]
{cases}
{quiet}report_power -instances [get_cells dut] -digits 6
exit
"""


TOP = """module top(CLK, A0, A1, A2, A3, A4, A5, A6, A7, X);
  input CLK, A0, A1, A2, A3, A4, A5, A6, A7;
  output X;
  epidom_or8_fb_1 dut(.X(X), .CLK(CLK), .A0(A0), .A1(A1), .A2(A2), .A3(A3), .A4(A4), .A5(A5), .A6(A6), .A7(A7));
endmodule
"""


def internal_power(report):
    """Internal power of instance dut in W from report_power -instances."""
    found = [POWER_LINE.match(line) for line in report.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise PowerError(f"report_power gives {len(found)} lines for dut")
    try:
        return float(found[0].group(1))
    except ValueError:
        raise PowerError(f"internal power {found[0].group(1)!r} is not a number") from None


def sta_energy(folder, high):
    if shutil.which("sta") is None:
        raise PowerError("sta is not on PATH")
    (folder / "top.v").write_text(TOP)
    (folder / "power.tcl").write_text(sta_script(high))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "power.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise PowerError(f"sta failed:\n{run.stdout}{run.stderr}")
    return internal_power(run.stdout) * PERIOD


def cell_leakage():
    value = liberty.Library(str(LIBRARY)).cells[CELL].attribute("cell_leakage_power")
    return float(value) * 1e-12


# report reader

def test_internal_power_read():
    report = """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.435e-05 8.404257e-06 2.437307e-10 2.654339e-05 dut
"""
    assert internal_power(report) == pytest.approx(1.435e-05)


@pytest.mark.parametrize("report", ["", "nothing here\n", " x 1 2 3 dut\n", " 1 2 3 4 dut\n 1 2 3 4 dut\n"])
def test_garbled_report_fails(report):
    with pytest.raises(PowerError):
        internal_power(report)


def test_energy_takes_the_load_only_where_x_rose():
    times = (0.0, LEAD + PERIOD - PERIOD / 8, LEAD + PERIOD * 1.5, LEAD + 3 * PERIOD)
    current = measure.Wave(times, (-1e-6,) * 4)
    high = {"i(vvdd)": current, "v(x)": measure.Wave(times, (0.0, 0.0, VDD, 0.0))}
    low = {"i(vvdd)": current, "v(x)": measure.Wave(times, (0.0,) * 4)}
    drawn = 1e-6 * VDD * PERIOD
    assert cycle_energy(high, 0.0) == (pytest.approx(drawn - LOAD * VDD * VDD, rel=1e-9, abs=0), True)
    assert cycle_energy(low, 0.0) == (pytest.approx(drawn, rel=1e-9, abs=0), False)
    assert cycle_energy(low, 1e-7)[0] == pytest.approx(drawn - 1e-7 * PERIOD, rel=1e-9, abs=0)


# the comparison

@pytest.mark.parametrize("case", sorted(CASES))
def test_report_power_matches_a_transient(tmp_path, case):
    high = CASES[case]
    (tmp_path / "spice").mkdir()
    waves = simulate(tmp_path / "spice", high)
    simulated, rose = cycle_energy(waves, cell_leakage())
    assert rose == bool(high)
    (tmp_path / "sta").mkdir()
    estimated = sta_energy(tmp_path / "sta", high)
    print(f"{case}: OpenSTA internal {estimated * 1e15:.2f} fJ, transient {simulated * 1e15:.2f} fJ")
    assert estimated == pytest.approx(simulated, rel=TOLERANCE, abs=0)
