import pytest

from analysis import cw_limits, tone_sweep

LIMIT = {"vce_q1_peak_v": 1.6, "vce_q2_peak_v": 1.6, "vbe_reverse_v": 1.0,
         "lv_terminal_peak_v": 1.2, "hv_terminal_peak_v": 3.3}


def run(dbm, q2_at=-19.6, lv_at=10.0):
    """A two-tone run whose Q2 Vce reaches 1.6 V at q2_at and whose M_aux reaches 1.2 V at lv_at."""
    return {"iip3_dbm": 3.0, "gain_db": 15.5 - max(0.0, 0.3 * (dbm + 25)), "spur_rejection_db": 60.0,
            "vce_q1_peak_v": 0.9, "vce_q2_peak_v": 1.6 + 0.04 * (dbm - q2_at), "vbe_reverse_v": 0.1,
            "lv_terminal_peak_v": 1.2 + 0.04 * (dbm - lv_at), "hv_terminal_peak_v": 1.5}


def searched(mode, **shape):
    points = {dbm: run(dbm, **shape) for dbm in tone_sweep.LEVELS[mode]}
    while True:
        passed = {dbm: not cw_limits.over(found, LIMIT) for dbm, found in points.items()}
        level = tone_sweep.next_level(passed, tone_sweep.CAPS_DBM[mode])
        if level is None:
            return points
        assert level not in points
        points[level] = run(level, **shape)


def test_names_keep_the_grid_folders():
    assert tone_sweep.bench_name("hg", "on", -22.5) == "hg_aux_on_m22p5"
    assert tone_sweep.bench_name("lg", "off", -40) == "lg_aux_off_m40"
    assert tone_sweep.bench_name("lg", "on", 2.5) == "lg_aux_on_p2p5"
    assert tone_sweep.run_folder("hg_aux_on_m20", "ff_cold").parts[-6:] == \
        ("out", "ff_cold", "hg_aux_on_m20", "spec", "hg_aux_on_m20", "ff_cold")


def test_level_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(tone_sweep, "HOME", tmp_path)
    text = (tone_sweep.ROOT / tone_sweep.write_deck("hg", "on", -19.5, "benches/iip3.inc")).read_text()
    lines = text.splitlines()
    assert lines[0].endswith(", -19.5 dBm a tone, auxiliary on")
    assert lines[1] == f".param lg_on=0 emf={tone_sweep.emf(-19.5):.6g}"
    assert lines.index(".include benches/iip3.inc") < lines.index(".include benches/cw_stress.inc")
    measure = lines.index("meas tran peak max vbe_reverse from=50n to=150n")
    assert lines[measure + 1] == 'echo "vbe_reverse_v = $&peak"'
    assert lines[lines.index("meas tran peak max hv_terminal from=50n to=150n") + 1] == \
        'echo "hv_terminal_peak_v = $&peak"'
    assert lines[-1] == ".end"


def test_level_deck_needs_a_level_in_the_title(tmp_path, monkeypatch):
    monkeypatch.setattr(tone_sweep, "HOME", tmp_path)
    monkeypatch.setattr(tone_sweep, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/iip3_lg.sp").write_text("* LNA two-tone test, low gain\n.param lg_on=1 emf=63.2m\n")
    with pytest.raises(SystemExit):
        tone_sweep.write_deck("lg", "on", -10, "benches/iip3.inc")


def test_posts_take_the_level():
    lines = tone_sweep.posts()
    assert "--pin {pin}" in lines["hg"] and "--pin {pin}" in lines["lg"]
    assert "--pin -17.5 " in lines["hg"].format(pin="-17.5")


def test_figures_from_both_logs(tmp_path):
    (tmp_path / "post.log").write_text("iip3_dbm = 2.95\ngain_db = 15.41\nspur_rejection_db = 61.2\n")
    (tmp_path / "run.log").write_text("vce_q1_peak_v       =  9.0e-01 at=  6e-08\nvce_q1_peak_v = 0.9\n"
                                      "vce_q2_peak_v = 1.55\nvbe_reverse_v = 0.12\nlv_terminal_peak_v = 0.8\n"
                                      "hv_terminal_peak_v = 1.7\nlv_peak_v = 0.79\n")
    found = tone_sweep.figures(tmp_path)
    assert tone_sweep.complete(found)
    assert found["vce_q2_peak_v"] == 1.55 and found["gain_db"] == 15.41 and "lv_peak_v" not in found


@pytest.mark.parametrize("post, deck", [
    (None, "vce_q1_peak_v = 0.9\nvce_q2_peak_v = 1.55\nvbe_reverse_v = 0.12\nlv_terminal_peak_v = 0.8\n"
           "hv_terminal_peak_v = 1.7\n"),
    ("iip3_dbm = 2.95\ngain_db = 15.41\nspur_rejection_db = 61.2\n", None),
    ("iip3_dbm = 2.95\ngain_db = 15.4.1\nspur_rejection_db = 61.2\n",
     "vce_q1_peak_v = 0.9\nvce_q2_peak_v = 1.55\nvbe_reverse_v = 0.12\nlv_terminal_peak_v = 0.8\n"
     "hv_terminal_peak_v = 1.7\n"),
])
def test_figures_missing_or_garbled(tmp_path, post, deck):
    for name, text in (("post.log", post), ("run.log", deck)):
        if text is not None:
            (tmp_path / name).write_text(text)
    assert not tone_sweep.complete(tone_sweep.figures(tmp_path))


def test_crossing_known_answer():
    assert tone_sweep.crossing([-30, -20, -10], [0.1, 0.5, 1.5], 1.0) == pytest.approx(-15)
    assert tone_sweep.crossing([-30, -20], [0.1, 0.5], 1.0) is None


def test_search_bisects_between_grid_levels():
    points = searched("hg")
    result = tone_sweep.rating(points, LIMIT, tone_sweep.CAPS_DBM["hg"])
    assert (result["level"], result["by"]) == (-20.0, "Q2 Vce")
    assert -19.5 in points and len(points) <= len(tone_sweep.LEVELS["hg"]) + 3


def test_search_above_the_grid_and_the_cap():
    points = searched("lg", q2_at=1.3)
    assert tone_sweep.rating(points, LIMIT, 5)["level"] == 1.0
    assert max(points) == 2.5

    points = searched("lg", q2_at=30)
    result = tone_sweep.rating(points, LIMIT, 5)
    assert max(points) == 5 and result["text"] == "+5 dBm or more" and result["open"]


def test_search_below_the_grid():
    points = searched("lg", q2_at=-33.2)
    assert tone_sweep.rating(points, LIMIT, 5)["level"] == -33.5


def test_limit_set_by_another_figure():
    points = searched("hg", q2_at=0, lv_at=-21.1)
    assert tone_sweep.rating(points, LIMIT, -5)["by"] == "sg13_lv terminal"


@pytest.mark.parametrize("shapes, worst", [({"tt": -19.6, "ff_cold": -21.1}, "ff_cold"),
                                           ({"tt": -21.1, "ff_cold": -19.6}, "tt")])
def test_tables_take_the_lowest_corner(shapes, worst):
    results = {}
    for corner, at in shapes.items():
        for mode in tone_sweep.DECKS:
            for aux in ("on", "off"):
                results[mode, aux, corner] = searched(mode, q2_at=at if mode == "hg" else at + 14)
    levels, limits, rst = tone_sweep.tables(results, LIMIT, list(shapes))
    assert f"   * - High gain\n     - -21.5 dBm\n     - Q2 Vce\n     - {worst}\n" in rst
    assert f"   * - Low gain\n     - -7.5 dBm\n     - Q2 Vce\n     - {worst}\n" in rst
    assert f"| hg | on | {worst} | 15.50 | " in limits
    assert f"| hg | on | {worst} | -21.5 | " in levels


def test_tables_with_a_failed_run():
    results = {("hg", "on", "tt"): {**searched("hg"), -25: None}}
    _, limits, rst = tone_sweep.tables(results, LIMIT, ["tt"])
    assert "| hg | on | tt | incomplete | | | |" in limits
    assert "   * - High gain\n     - not found\n" in rst


def test_results_round_trip(tmp_path):
    results = {("hg", "on", "tt"): searched("hg"), ("lg", "off", "tt"): {-30: None}}
    tone_sweep.save(results, {"tt": "Schematic"}, {"tt": 12.0}, tmp_path / "results.json")
    assert tone_sweep.load(tmp_path / "results.json") == (results, {"tt": "Schematic"}, {"tt": 12.0})
