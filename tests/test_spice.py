import math

import pytest

from epidom import spice

RESISTANCE = 1e3
CAPACITANCE = 1e-12

RC_DECK = f"""rc step
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out {RESISTANCE:g}
c1 out 0 {CAPACITANCE:g}
.tran 20p 5n 0 100p
.meas tran rc_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran out_end find v(out) at=5n
MORE
.end
"""

INVERTER_DECK = """kit inverter
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
vhigh high 0 1.2
xp1 y_low_in 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn1 y_low_in 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xp2 y_high_in high vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2 y_high_in high 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.control
op
print y_low_in y_high_in
.endc
.end
"""


def rc_deck(more=""):
    return RC_DECK.replace("MORE", more)


def test_rc_delay_matches_hand_calculation(tmp_path):
    figures = spice.run(rc_deck(), tmp_path, ("rc_delay", "out_end"))
    expected = math.log(2) * RESISTANCE * CAPACITANCE
    assert figures["rc_delay"] == pytest.approx(expected, rel=0.01)
    assert figures["out_end"] == pytest.approx(1 - math.exp(-4e-9 / (RESISTANCE * CAPACITANCE)), rel=0.01)


def test_kit_inverter_levels(tmp_path):
    figures = spice.run(INVERTER_DECK, tmp_path, ("y_low_in", "y_high_in"))
    assert figures["y_low_in"] > 1.19
    assert figures["y_high_in"] < 0.01


def test_run_folder_holds_deck_init_and_log(tmp_path):
    spice.run(rc_deck(), tmp_path / "run", ("rc_delay",))
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert (tmp_path / "run" / spice.DECK).read_text() == rc_deck()
    assert "rc_delay" in (tmp_path / "run" / spice.LOG).read_text()


def test_garbled_deck_raises(tmp_path):
    deck = "garbled\nv1 in 0 1\nxbad in out nosuchcell\n.tran 1p 1n 0 100p\n.end\n"
    with pytest.raises(spice.SpiceError, match="nosuchcell"):
        spice.run(deck, tmp_path)


def test_failed_measurement_raises(tmp_path):
    deck = rc_deck(".meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1")
    with pytest.raises(spice.SpiceError, match="never"):
        spice.run(deck, tmp_path, ("rc_delay",))


def test_missing_figure_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="not printed.*rc_rise"):
        spice.run(rc_deck(), tmp_path, ("rc_delay", "rc_rise"))


def test_warning_raises(tmp_path):
    deck = rc_deck("vbad spare 0 pwl(0 0 1n 1 0.5n 0)\nrspare spare 0 1k")
    with pytest.raises(spice.SpiceError, match="non-increasing"):
        spice.run(deck, tmp_path, ("rc_delay",))


def test_unparsed_value_raises(tmp_path):
    deck = "echo\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho vout = high\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="unparsed value for vout"):
        spice.run(deck, tmp_path)


def test_ngspice_not_found_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(rc_deck(), tmp_path, ngspice=str(tmp_path / "ngspice"))


def test_timeout_raises(tmp_path):
    deck = (
        "slow\nvin in 0 sin(0 1 10g)\nr1 in out 1k\nc1 out 0 1p\n"
        ".tran 1p 100u 0 100p\n.meas tran out_end find v(out) at=100u\n.end\n"
    )
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run(deck, tmp_path, timeout=1.0)


def test_wrong_kit_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.run(rc_deck(), tmp_path / "run", kit=tmp_path / "nokit")


def test_unset_pdk_root_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.run(rc_deck(), tmp_path)


def test_init_ignores_pdk_variable(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    init = spice.spiceinit_text()
    assert "$PDK" not in "\n".join(line for line in init.splitlines() if not line.startswith("*"))
    assert f"{spice.KIT}/libs.tech/ngspice/osdi/psp103.osdi" in init


def test_parse_both_forms():
    log = "\n".join([
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "rc_delay            =  6.931423e-10 targ=  1.693642e-09 trig=  1.000500e-09",
        "x_max               =  2.317857e-04 at=  1.110000e-09",
        "out_end             =  9.501883e-01",
        "standby_low = 1.945510e-10",
        "v(out)[10] = 0.000000e+00",
        "x1.dyn                                     1.2",
    ])
    assert spice.parse_figures(log) == {
        "rc_delay": 6.931423e-10,
        "x_max": 2.317857e-04,
        "out_end": 9.501883e-01,
        "standby_low": 1.945510e-10,
        "v(out)[10]": 0.0,
    }


@pytest.mark.parametrize("line", ["vout = high", "vout = nan", "vout = 1.0e+00,2.0e+00", "vout = inf"])
def test_parse_rejects_garbled_value(line):
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse_figures(line)


def test_parse_rejects_repeated_figure():
    with pytest.raises(spice.SpiceError, match="more than once"):
        spice.parse_figures("delay = 1e-10\nDELAY = 2e-10")


def test_error_lines():
    log = "\n".join([
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "Error: unknown subckt: xbad in out nosuchcell",
        "    in line no. 3 from file deck.sp",
        " .meas tran never trig v(in) val=0.5 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
        "tran simulation(s) aborted",
        "rc_delay = 6.9e-10",
    ])
    assert spice.error_lines(log) == [
        "Warning: Dynamic gmin stepping failed",
        "Error: unknown subckt: xbad in out nosuchcell",
        "    in line no. 3 from file deck.sp",
        " .meas tran never trig v(in) val=0.5 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
        "tran simulation(s) aborted",
    ]


NETS_CASE = """* two cells in one file, the first continued
.subckt first X CLK
+ A0 VDD VSS
XM1 DYN A0
+ FOOT VSS sg13_lv_nmos w=0.74u l=0.13u
* XM9 COMMENTED CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 dyn VSS 1.2e-16
R1 X OUT_R 10
.ends
.subckt second X A VDD VSS
XM2 OTHER A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_subckt_nets_of_one_cell(tmp_path):
    path = tmp_path / "nets.spice"
    path.write_text(NETS_CASE)
    assert spice.subckt_nets(path, "first") == {"x", "clk", "a0", "vdd", "vss", "dyn", "foot", "out_r"}
    assert spice.subckt_nets(path, "second") == {"x", "a", "vdd", "vss", "other"}


def test_subckt_nets_of_a_missing_cell_fails(tmp_path):
    path = tmp_path / "nets.spice"
    path.write_text(NETS_CASE)
    with pytest.raises(spice.NetlistError, match="no .subckt nokit_or8"):
        spice.subckt_nets(path, "nokit_or8")


def test_subckt_nets_without_ends_fails(tmp_path):
    path = tmp_path / "nets.spice"
    path.write_text(NETS_CASE.split(".subckt second")[0].replace(".ends\n", ""))
    with pytest.raises(spice.NetlistError, match="has no .ends"):
        spice.subckt_nets(path, "first")
