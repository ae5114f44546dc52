import pytest

from analysis import coil_dc

STEP = {"name": "gain_step", "figure": "sparam.gain_step_db", "min": 10, "max": 14, "unit": "dB"}
GAIN = {"name": "s21_hg", "figure": "sparam.s21_hg_min_db", "min": 12, "unit": "dB"}
MATCH = {"name": "s11_hg", "figure": "sparam.s11_hg_max_db", "max": -7, "unit": "dB"}


def test_margin_known_answers():
    assert coil_dc.margin(GAIN, [13.5]) == pytest.approx(1.5)
    assert coil_dc.margin(GAIN, [11.0]) == pytest.approx(-1.0)
    assert coil_dc.margin(MATCH, [-9.0]) == pytest.approx(2.0)
    assert coil_dc.margin(MATCH, [-6.5]) == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [[11.0, 13.5], [13.5, 11.0]])
def test_margin_takes_the_worst_value_in_either_order(values):
    assert coil_dc.margin(STEP, values) == pytest.approx(0.5)


@pytest.mark.parametrize("values, expected", [([9.5, 12.0], -0.5), ([12.0, 14.25], -0.25)])
def test_margin_of_a_two_sided_row(values, expected):
    assert coil_dc.margin(STEP, values) == pytest.approx(expected)
    assert coil_dc.margin(STEP, values[::-1]) == pytest.approx(expected)


def test_change_is_small_end_minus_signoff_end():
    assert coil_dc.change_text([15.11], [14.71]) == "+0.4"
    assert coil_dc.change_text([11.5, 12.25], [11.0, 12.5]) == "+0.5 / -0.25"
    assert coil_dc.value_text([12.25, 11.5]) == "11.5 to 12.25"


def test_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\nie1 = 6.3e-03 from= 5e-07 to= 6e-07\n"
                   "q1_emitter_ma = 6.307\nlc_drop_mv = 1.7\n")
    assert coil_dc.printed(log, ["q1_emitter_ma", "lc_drop_mv"]) == {"q1_emitter_ma": 6.307, "lc_drop_mv": 1.7}


@pytest.mark.parametrize("text", [
    None,
    "q1_emitter_ma = 6.307\n",
    "q1_emitter_ma = 6.3.07\nlc_drop_mv = 1.7\n",
    "q1_emitter_ma = nan\nlc_drop_mv = 1.7\n",
    "q1_emitter_ma = 6.307\nlc_drop_mv = 1.7\nq1_emitter_ma = 6.2\n",
])
def test_printed_refuses(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises((OSError, ValueError)):
        coil_dc.printed(log, ["q1_emitter_ma", "lc_drop_mv"])


def write_values(path, records):
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"{row},{where},{value},dB,schematic\n" for row, where, value in records))
    return path


def test_row_values_by_end(tmp_path):
    small = write_values(tmp_path / "small.csv", [
        ("s21_hg", "tt coil_dc_fraction=0.05", 15.11),
        ("gain_step", "ss_hot coil_dc_fraction=0.05", 10.9),
        ("gain_step", "ss_hot coil_dc_fraction=0.05", 12.1),
        ("idd_off", "ff_cold temp=85 coil_dc_fraction=0.05", 1.1),
    ])
    assert coil_dc.row_values(small, 0.05) == {("s21_hg", "tt"): [15.11], ("gain_step", "ss_hot"): [10.9, 12.1],
                                               ("idd_off", "ff_cold"): [1.1]}
    signoff = write_values(tmp_path / "signoff.csv", [("s21_hg", "tt", 14.71)])
    assert coil_dc.row_values(signoff, 1.0) == {("s21_hg", "tt"): [14.71]}


@pytest.mark.parametrize("records, fraction", [
    ([("s21_hg", "tt", 14.71)], 0.05),
    ([("s21_hg", "tt coil_dc_fraction=0.05", 15.11)], 1.0),
    ([], 1.0),
])
def test_row_values_refuses_the_wrong_end(tmp_path, records, fraction):
    with pytest.raises(ValueError):
        coil_dc.row_values(write_values(tmp_path / "values.csv", records), fraction)


def test_run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(coil_dc, "ROOT", tmp_path)
    for name in ("tt_coil_dc_fraction_0.05", "ss_hot_coil_dc_fraction_0.05"):
        (tmp_path / "small" / "spec" / "sparam" / name).mkdir(parents=True)
    (tmp_path / "signoff" / "spec" / "sparam" / "tt").mkdir(parents=True)
    assert coil_dc.run_folder("small", "sparam", "tt").name == "tt_coil_dc_fraction_0.05"
    assert coil_dc.run_folder("signoff", "sparam", "tt").name == "tt"
    with pytest.raises(ValueError):
        coil_dc.run_folder("signoff", "sparam", "ss_hot")
    with pytest.raises(ValueError):
        coil_dc.run_folder("small", "noise", "tt")
    (tmp_path / "signoff" / "spec" / "sparam" / "tt_coil_dc_fraction_0.05").mkdir()
    with pytest.raises(ValueError):
        coil_dc.run_folder("signoff", "sparam", "tt")


def test_table_flags_misses_and_missing_figures(monkeypatch):
    monkeypatch.setattr(coil_dc, "CORNERS", ["tt", "ss_hot"])
    monkeypatch.setattr(coil_dc, "FIGURES", [("bias_point", "q1_emitter_ma", "Q1 emitter current", "mA")])
    small = {("s21_hg", "tt"): [15.1], ("s21_hg", "ss_hot"): [11.8], ("gain_step", "tt"): [11.5, 12.5],
             ("gain_step", "ss_hot"): [10.6, 13.1], ("q1_emitter_ma", "tt"): [6.3], ("q1_emitter_ma", "ss_hot"): [6.0]}
    signoff = {("s21_hg", "tt"): [14.7], ("s21_hg", "ss_hot"): [13.4], ("gain_step", "tt"): [11.4, 12.5],
               ("q1_emitter_ma", "tt"): [5.7], ("q1_emitter_ma", "ss_hot"): [5.5]}
    lines, misses, missing = coil_dc.table([GAIN, STEP], small, signoff, 0.05)
    assert missing == ["gain_step at ss_hot"]
    assert [text for _, text in misses] == ["row s21_hg at ss_hot, coil_dc_fraction=0.05: 11.8 dB, limit >= 12 dB"]
    assert "| s21_hg | >= 12 dB | ss_hot | 11.8 dB | 13.4 dB | -1.6 | -0.2 MISSED | 1.4 |" in lines
    assert "| Q1 emitter current (q1_emitter_ma) | none | tt | 6.3 mA | 5.7 mA | +0.6 | | |" in lines


def test_table_says_so_for_a_row_held_only_at_other_corners(monkeypatch):
    monkeypatch.setattr(coil_dc, "CORNERS", ["tt", "ss_hot"])
    monkeypatch.setattr(coil_dc, "FIGURES", [])
    crossing = dict(STEP, name="gain_step_crossing", corners=["ss_hot_bcs_rc"])
    partly = dict(GAIN, name="s21_partly", corners=["ss_hot_bcs_rc", "tt"])
    small = {("s21_partly", "tt"): [15.1]}
    signoff = {("s21_partly", "tt"): [14.7]}
    lines, misses, missing = coil_dc.table([crossing, partly], small, signoff, 0.05)
    assert missing == [] and misses == []
    assert ("| gain_step_crossing | >= 10 and <= 14 dB | ss_hot_bcs_rc | not run here, the row's corners "
            "are not among this target's | | | | |") in lines
    assert "| s21_partly | >= 12 dB | tt | 15.1 dB | 14.7 dB | +0.4 | 3.1 | 2.7 |" in lines
    lines, misses, missing = coil_dc.table([partly], {}, signoff, 0.05)
    assert missing == ["s21_partly at tt"]
