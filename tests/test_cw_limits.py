import math

import pytest

from analysis import cw_limits


def run_search(peak, limit=1.6):
    points = {level: peak(level) for level in cw_limits.GRID_DBM}
    while (level := cw_limits.next_level(points, limit)) is not None:
        assert level not in points
        points[level] = peak(level)
    return points


def linear(level):
    # crosses 1.6 V at -7.3 dBm
    return 1.6 + 0.05 * (level + 7.3)


def figures(vce, q1=None, vbe=0.5):
    return {"vce_peak_v": vce, "vce_q1_peak_v": vce if q1 is None else q1,
            "vce_q2_peak_v": 0.5, "vbe_reverse_v": vbe}


def test_bisection_known_answer():
    points = run_search(linear)
    assert cw_limits.bracket(points, 1.6)[0] == -7.5
    assert -7.0 in points and points[-7.0] > 1.6
    assert len(points) <= len(cw_limits.GRID_DBM) + 5


def test_limit_on_a_grid_level_passes():
    points = run_search(lambda level: 1.6 if level <= 4 else 2.0)
    assert cw_limits.bracket(points, 1.6)[0] == 4


def test_open_brackets():
    high = run_search(lambda level: 1.0)
    assert len(high) == len(cw_limits.GRID_DBM)
    assert cw_limits.level_text(cw_limits.bracket(high, 1.6)[0], 20) == ">= +20 dBm"
    low = run_search(lambda level: 2.0)
    assert cw_limits.bracket(low, 1.6)[0] is None


def test_not_monotonic():
    points = {-4: 1.0, 4: 1.7, 12: 1.5, 20: 1.8}
    assert cw_limits.bracket(points, 1.6) == (-4, 4)
    assert not cw_limits.monotonic(points, 1.6)
    assert cw_limits.monotonic({-4: 1.0, 4: 1.7, 12: 1.8}, 1.6)


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\nq1_max = 1.1 at= 2e-09\nvce_q1_peak_v = 1.1\n"
                   "vce_q2_peak_v = 1.25\nvce_peak_v = 1.25\nvbe_reverse_v = 0.72\n")
    assert cw_limits.read_figures(log) == {"vce_peak_v": 1.25, "vce_q1_peak_v": 1.1,
                                           "vce_q2_peak_v": 1.25, "vbe_reverse_v": 0.72}


@pytest.mark.parametrize("text", [
    None,
    "vce_q1_peak_v = 1.1\nvce_q2_peak_v = 1.25\nvbe_reverse_v = 0.72\n",
    "vce_q1_peak_v = 1.1\nvce_q2_peak_v = 1.25\nvce_peak_v = 1.2.5\nvbe_reverse_v = 0.72\n",
    "vce_q1_peak_v = 1.1\nvce_q2_peak_v = 1.25\nvce_peak_v = nan\nvbe_reverse_v = 0.72\n",
])
def test_read_figures_refuses(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(ValueError):
        cw_limits.read_figures(log)


def test_deck_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(cw_limits, "HOME", tmp_path)
    (tmp_path / "decks").mkdir()
    text = cw_limits.write_deck("unpowered", 5.0, 12.5).read_text()
    param = [line for line in text.splitlines() if line.startswith(".param")]
    assert param == [f".param cw_emf={cw_limits.emf(12.5):.6g} cw_freq=5e9 en_level=0 lg_level=0 vcc_on=0"]
    assert math.isclose(cw_limits.emf(10), 2, rel_tol=1e-3)

    deck = tmp_path / "broken.sp"
    deck.write_text("* title\n.param cw_emf=2 en_level=0 lg_level=0 vcc_on=1\n.end\n")
    monkeypatch.setattr(cw_limits, "DECK", deck)
    with pytest.raises(SystemExit):
        cw_limits.write_deck("hg", 3.5, 0)


def test_table_worst_corner():
    runs = {}
    for corner, shift in (("tt", 0), ("ff_cold", -3)):
        for state in cw_limits.STATES:
            for ghz in cw_limits.FREQUENCIES_GHZ:
                points = run_search(lambda level: linear(level - shift))
                runs[corner, state, ghz] = {level: figures(vce, q1=vce) for level, vce in points.items()}
    text, counts = cw_limits.table(runs, 1.6, ["tt", "ff_cold"], {"tt": "Schematic of lna_bias",
                                                                   "ff_cold": "Schematic of lna_bias"})
    assert counts == {"tt": 0, "ff_cold": 15}
    assert "| high gain | 3.5 | -7.5 dBm (0.50 V) | -10.5 dBm (0.50 V) | ff_cold | -10.5 dBm | 0.50 | Q1 |" in text
    assert "- low gain: ff_cold at 2.6, 3.5, 5.0 GHz" in text


def test_table_leaves_out_rows_at_the_cap():
    runs = {}
    for corner, vce in (("tt", 1.0), ("ss_hot", 1.2)):
        for state in cw_limits.STATES:
            for ghz in cw_limits.FREQUENCIES_GHZ:
                runs[corner, state, ghz] = {level: figures(vce) for level in cw_limits.GRID_DBM}
    text, counts = cw_limits.table(runs, 1.6, ["tt", "ss_hot"], {"tt": "", "ss_hot": ""})
    assert counts == {"tt": 0, "ss_hot": 0}
    assert "| unpowered, VCC at 0 V | 5.0 | >= +20 dBm (0.50 V) | >= +20 dBm (0.50 V) | ss_hot |" in text
    assert "- high gain: every corner reaches +20 dBm" in text
