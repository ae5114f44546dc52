import math

import pytest

from analysis import output_match

GAINSW = """\
.subckt lna_gainsw a b sw_gate precharge GND
XC_f1 a na cap_cmim w=19.5e-6 l=19.5e-6 m=1
XR_f na drain GND rppd w=2e-6 l=0.5e-6 m=1 b=0
XM_sw drain gate source GND sg13_hv_nmos w=112u l=0.45u ng=4 m=1
XC_t a nt cap_cmim w=23e-6 l=23e-6 m=1
XR_t nt load_drain GND rppd w=2e-6 l=0.5e-6 m=1 b=0
XM_t load_drain gate GND GND sg13_hv_nmos w=108u l=0.45u ng=4 m=1
.ends"""

TAP = """\
.subckt lna_tap coll rfout GND
XC1a coll rfout cap_cmim w=14.4e-6 l=14.4e-6 m=1
XC2a rfout GND cap_cmim w=14.4e-6 l=14.4e-6 m=1
.ends"""


@pytest.fixture
def leaves(monkeypatch):
    monkeypatch.setattr(output_match, "netlist", lambda cell: {"lna_gainsw": GAINSW, "lna_tap": TAP}[cell])


def line(text, device):
    return next(row for row in text.splitlines() if row.startswith(device + " "))


def test_gain_switch_scales(leaves):
    text = output_match.gain_switch({"R_f": 2, "C_t": 2, "M_sw": 0.5})
    assert text.startswith(".subckt gainsw_study ")
    assert output_match.parameter(line(text, "XR_f"), "l") == pytest.approx(1e-6)
    assert output_match.parameter(line(text, "XR_f"), "w") == pytest.approx(2e-6)
    assert output_match.parameter(line(text, "XC_t"), "w") == pytest.approx(23e-6 * math.sqrt(2))
    assert output_match.parameter(line(text, "XC_t"), "l") == pytest.approx(23e-6 * math.sqrt(2))
    assert output_match.parameter(line(text, "XM_sw"), "w") == pytest.approx(56e-6)
    assert output_match.parameter(line(text, "XC_f1"), "w") == pytest.approx(19.5e-6)


def test_gain_switch_holds_a_branch_off(leaves):
    text = output_match.gain_switch({"M_t": "off"})
    assert line(text, "XM_t").split()[1:5] == ["load_drain", "GND", "GND", "GND"]
    assert line(text, "XM_sw").split()[2] == "gate"


def test_gain_switch_refuses_an_unknown_device(leaves):
    with pytest.raises(ValueError):
        output_match.gain_switch({"M_x": "off"})


@pytest.mark.parametrize("ratio, c1, c2", [(2.0, 1.0, 1.0), (3.0, 0.75, 1.5), (2.5, 2.5 / 1.5 / 2, 1.25)])
def test_tap_ratio_keeps_the_series_capacitance(leaves, ratio, c1, c2):
    text = output_match.tap(ratio)
    area1 = output_match.parameter(line(text, "XC1a"), "w") ** 2 / 14.4e-6 ** 2
    area2 = output_match.parameter(line(text, "XC2a"), "w") ** 2 / 14.4e-6 ** 2
    assert (area1, area2) == (pytest.approx(c1), pytest.approx(c2))
    assert 1 + area2 / area1 == pytest.approx(ratio)
    assert area1 * area2 / (area1 + area2) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_per_figure(order):
    corners = [{"s21_hg_min_db": 13.4, "step_min_db": 10.6, "step_max_db": 12.0, "s22_lg_max_db": -3.3},
               {"s21_hg_min_db": 15.2, "step_min_db": 11.4, "step_max_db": 13.2, "s22_lg_max_db": -2.5}][::order]
    assert output_match.worst(corners) == {"s21_hg_min_db": 13.4, "step_min_db": 10.6, "step_max_db": 13.2,
                                           "s22_lg_max_db": -2.5}


SPARAM_LOG = ("s21_hg_min_db = 14.7\ns11_hg_max_db = -9.7\ns11_lg_max_db = -9.2\ns22_hg_max_db = -6.8\n"
              "s22_lg_max_db = -2.9\n" + "".join(f"gain_step_db = {value}\n" for value in
                                                (11.4, 11.8, 12.2, 12.5, 12.4, 12.1)))


def test_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(output_match, "ROOT", tmp_path)
    folder = tmp_path / "out" / "spec" / "copy_sparam" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(SPARAM_LOG)
    found = output_match.figures("out", "copy_sparam", "tt", "sparam")
    assert (found["step_min_db"], found["step_max_db"]) == (11.4, 12.5)
    assert found["s22_lg_max_db"] == -2.9


@pytest.mark.parametrize("text", [None, SPARAM_LOG.replace("gain_step_db = 12.1\n", ""),
                                  SPARAM_LOG.replace("-2.9", "x"), SPARAM_LOG.replace("s22_hg_max_db = -6.8\n", "")])
def test_figures_refuses(tmp_path, monkeypatch, text):
    monkeypatch.setattr(output_match, "ROOT", tmp_path)
    folder = tmp_path / "out" / "spec" / "copy_sparam" / "tt"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    with pytest.raises((OSError, ValueError)):
        output_match.figures("out", "copy_sparam", "tt", "sparam")


def test_core_swaps_only_the_named_leaves():
    text = output_match.core("gainsw_study", "lna_tap")
    assert ".subckt lna_study " in text and ".subckt lna_core_study " in text
    assert any(row.startswith("Xgainsw ") and row.endswith(" gainsw_study") for row in text.splitlines())
    assert any(row.startswith("Xtap ") and row.endswith(" lna_tap") for row in text.splitlines())
    assert any(row.startswith("Xcore ") and row.endswith(" lna_core_study") for row in text.splitlines())
    assert "R_shunt VCC coll {r_shunt}" in text.splitlines()
