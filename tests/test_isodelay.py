from pathlib import Path

import pytest

from epidom import isodelay
from epidom.isodelay import IsodelayError

REPO = Path(__file__).resolve().parents[1]
FB, CK, HS = isodelay.CELLS


def test_figures():
    found = isodelay.figures({FB: 290e-12, CK: 280e-12, HS: 300e-12}, {FB: 0.50, CK: 0.60, HS: 0.40})
    assert found["delay_mismatch_pct"] == pytest.approx(100 * 20 / 290)
    assert found["ung_ratio_ck"] == pytest.approx(0.50 / 0.60)
    assert found["ung_ratio_hs"] == pytest.approx(0.50 / 0.40)


@pytest.mark.parametrize("ck, hs", [(280e-12, 300e-12), (300e-12, 280e-12)])
def test_largest_difference_in_both_orders(ck, hs):
    found = isodelay.figures({FB: 290e-12, CK: ck, HS: hs}, {FB: 0.5, CK: 0.5, HS: 0.5})
    assert found["delay_mismatch_pct"] == pytest.approx(100 * 20 / 290)


def test_baseline_outside_the_peers():
    found = isodelay.figures({FB: 310e-12, CK: 290e-12, HS: 300e-12}, {FB: 0.5, CK: 0.5, HS: 0.5})
    assert found["delay_mismatch_pct"] == pytest.approx(100 * 20 / 310)


@pytest.mark.parametrize("missing", [CK, HS, FB])
def test_missing_ung_fails(missing):
    ungs = {FB: 0.5, CK: 0.6, HS: 0.6}
    del ungs[missing]
    with pytest.raises(IsodelayError, match=f"no ung of {missing}"):
        isodelay.figures({FB: 290e-12, CK: 280e-12, HS: 300e-12}, ungs)


def test_missing_delay_fails():
    with pytest.raises(IsodelayError, match=f"no reference delay of {HS}"):
        isodelay.figures({FB: 290e-12, CK: 280e-12}, {FB: 0.5, CK: 0.6, HS: 0.6})


@pytest.mark.parametrize("value", [0.0, -0.5, float("nan"), None, True])
def test_garbled_ung_fails(value):
    with pytest.raises(IsodelayError, match="not a positive number"):
        isodelay.figures({FB: 290e-12, CK: 280e-12, HS: 300e-12}, {FB: 0.5, CK: value, HS: 0.6})


def test_corner_must_agree():
    assert isodelay.corner_of("tt", 1.2, 25.0) == "tt"
    with pytest.raises(IsodelayError, match="1.08 V and 25 C here"):
        isodelay.corner_of("ss", 1.08, 25.0)
    with pytest.raises(IsodelayError, match="none of"):
        isodelay.corner_of("nokit_ff", 1.2, 25.0)


def test_missing_peer_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = REPO / "cells" / f"{FB}.spice"
    code = isodelay.main(["--netlist", str(netlist), "--peers", str(tmp_path / "none"), "--header", str(header),
                          "--dir", str(tmp_path / "run"), "--corner", "tt", "--vdd", "1.2", "--temp", "25"])
    assert code == 1
    assert f"missing netlist {tmp_path / 'none' / (CK + '.spice')} of {CK}" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_no_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert isodelay.main([]) == 1
    assert "no netlist, header, dir, corner" in capsys.readouterr().err
