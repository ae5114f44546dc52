import math

import pytest

from analysis import cw_limits

LIMIT = {"vce_q1_peak_v": 1.6, "vce_q2_peak_v": 1.6, "vbe_reverse_v": 1.0,
         "lv_terminal_peak_v": 1.2, "hv_terminal_peak_v": 3.3}


def figures(**values):
    found = {"vce_q1_peak_v": 0.5, "vce_q2_peak_v": 0.5, "vbe_reverse_v": 0.2, "lv_terminal_peak_v": 0.3,
             "hv_terminal_peak_v": 1.0, "slow_start_v": 0.9, "slow_drift_mv": -1.0}
    found.update(values)
    return found


def q2_crossing(level, at=-7.3):
    # Q2's Vce reaches 1.6 V at `at` dBm
    return figures(vce_q2_peak_v=1.6 + 0.05 * (level - at))


def run_search(stress):
    points = {level: not cw_limits.over(stress(level), LIMIT) for level in cw_limits.GRID_DBM}
    while (level := cw_limits.next_level(points)) is not None:
        assert level not in points
        points[level] = not cw_limits.over(stress(level), LIMIT)
    return points


# limits

def test_limits_from_the_rows():
    assert cw_limits.limits() == LIMIT


def test_over_orders_by_share_of_the_limit():
    # Q2 over by 10 %, reverse Vbe by 20 %, then the other way round
    assert cw_limits.over(figures(vce_q2_peak_v=1.76, vbe_reverse_v=1.2), LIMIT) == \
        ["vbe_reverse_v", "vce_q2_peak_v"]
    assert cw_limits.over(figures(vce_q2_peak_v=1.92, vbe_reverse_v=1.1), LIMIT) == \
        ["vce_q2_peak_v", "vbe_reverse_v"]
    assert cw_limits.over(figures(vbe_reverse_v=1.0), LIMIT) == []
    assert cw_limits.over(figures(hv_terminal_peak_v=3.31), LIMIT) == ["hv_terminal_peak_v"]


def test_closest():
    assert cw_limits.closest(figures(vce_q1_peak_v=1.5, lv_terminal_peak_v=1.15), LIMIT)[0] == \
        "lv_terminal_peak_v"
    assert cw_limits.closest(figures(vce_q1_peak_v=1.2, lv_terminal_peak_v=0.8), LIMIT) == \
        ("vce_q1_peak_v", pytest.approx(0.75))


# search

def test_bisection_known_answer():
    points = run_search(q2_crossing)
    assert cw_limits.bracket(points) == (-7.5, -7.0)
    assert len(points) <= len(cw_limits.GRID_DBM) + 5


def test_limit_on_a_grid_level_passes():
    points = run_search(lambda level: figures(vbe_reverse_v=1.0 if level <= 10 else 1.3))
    assert cw_limits.bracket(points)[0] == 10


def test_open_brackets():
    high = run_search(lambda level: figures())
    assert len(high) == len(cw_limits.GRID_DBM)
    assert cw_limits.bracket(high) == (20, None)

    # nothing passes: down in 2 dB steps to the floor, and no further
    low = run_search(lambda level: figures(vce_q1_peak_v=2.0))
    assert cw_limits.bracket(low)[0] is None
    assert min(low) == -30 and -28 in low and -32 not in low


def test_steps_down_below_the_grid():
    points = run_search(lambda level: q2_crossing(level, at=-24.2))
    assert cw_limits.bracket(points) == (-24.5, -24.0)


def test_not_monotonic():
    points = {-4: True, 4: False, 12: True, 20: False}
    assert cw_limits.bracket(points) == (-4, 4)
    assert not cw_limits.monotonic(points)
    assert cw_limits.monotonic({-4: True, 4: False, 12: False})


# deck and log

def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\nvce_q1_peak_v       =  1.1e+00 at=  2e-09\n"
                   "vce_q1_peak_v = 1.1\nvce_q2_peak_v = 1.25\nvbe_reverse_v = 0.72\n"
                   "lv_terminal_peak_v = 0.6\nhv_terminal_peak_v = 1.9\n")
    assert cw_limits.read_figures(log) == {"vce_q1_peak_v": 1.1, "vce_q2_peak_v": 1.25, "vbe_reverse_v": 0.72,
                                           "lv_terminal_peak_v": 0.6, "hv_terminal_peak_v": 1.9}


@pytest.mark.parametrize("text", [
    None,
    "vce_q1_peak_v = 1.1\nvce_q2_peak_v = 1.25\nlv_terminal_peak_v = 0.6\nhv_terminal_peak_v = 1.9\n",
    "vce_q1_peak_v = 1.1\nvce_q2_peak_v = 1.2.5\nvbe_reverse_v = 0.72\nlv_terminal_peak_v = 0.6\n"
    "hv_terminal_peak_v = 1.9\n",
    "vce_q1_peak_v = 1.1\nvce_q2_peak_v = nan\nvbe_reverse_v = 0.72\nlv_terminal_peak_v = 0.6\n"
    "hv_terminal_peak_v = 1.9\n",
])
def test_read_figures_refuses(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(ValueError):
        cw_limits.read_figures(log)


@pytest.mark.parametrize("kind, extra, expected", [
    ("onset", {}, "cw_freq=5e9 en_level=0 lg_level=0 vcc_on=0 burst=20n"),
    ("onset", {"burst": "80n"}, "cw_freq=5e9 en_level=0 lg_level=0 vcc_on=0 burst=80n"),
    ("hold", {"hold_top": "0.8777", "hold_step": "-0.15", "hold_first": "100n", "hold_length": "100n"},
     "cw_freq=5e9 en_level=0 lg_level=0 vcc_on=0 hold_top=0.8777 hold_step=-0.15 hold_first=100n "
     "hold_length=100n"),
    ("release", {"hold_end": "0.4321"}, "cw_freq=5e9 en_level=0 lg_level=0 vcc_on=0 hold_end=0.4321"),
])
def test_deck_parameters(tmp_path, monkeypatch, kind, extra, expected):
    monkeypatch.setattr(cw_limits, "HOME", tmp_path)
    text = (cw_limits.ROOT / cw_limits.write_deck(kind, "unpowered", 5.0, 12.5, extra)).read_text()
    param = [line for line in text.splitlines() if line.startswith(".param")]
    assert param == [f".param cw_emf={cw_limits.emf(12.5):.6g} {expected}"]
    assert text.splitlines()[0].endswith(", unpowered, VCC at 0 V, 5 GHz, +12.5 dBm")
    assert math.isclose(cw_limits.emf(10), 2, rel_tol=1e-3)


def test_deck_without_a_parameter(tmp_path, monkeypatch):
    monkeypatch.setattr(cw_limits, "HOME", tmp_path)
    deck = tmp_path / "broken.sp"
    deck.write_text("* title\n.param cw_emf=2 en_level=0 lg_level=0 vcc_on=1\n.end\n")
    monkeypatch.setitem(cw_limits.DECKS, "onset", deck)
    with pytest.raises(SystemExit):
        cw_limits.write_deck("onset", "hg", 3.5, 0, {})


def test_hold_decks_step_as_the_script_expects():
    text = (cw_limits.ROOT / cw_limits.DECKS["hold"]).read_text()
    last = cw_limits.HOLD_STEPS - 1
    assert f"foreach step {' '.join(str(index) for index in range(cw_limits.HOLD_STEPS))}\n" in text
    assert f"{{hold_first+{last}*hold_length}} {{hold_top-{last}*hold_step}})" in text
    assert f".csparam stop = {{hold_first+{last}*hold_length}}" in text
    assert set(cw_limits.HOLD_TIMES) == set(cw_limits.HELD.values())


# vb_casc hold

def staircase(end, top=0.9, step=0.15, slope=20.0, **values):
    """Steps whose sink current falls linearly through zero at `end`."""
    steps = []
    for index in range(cw_limits.HOLD_STEPS):
        held = top - index * step
        sink = slope * (held - end)
        steps.append({"held_v": held, "sink_first_ua": sink, "sink_second_ua": sink,
                      **figures(vbe_reverse_v=0.8 + 0.5 * (top - held), **values)})
    return steps


def hold_log(steps):
    return "".join(f"{name}_{index} = {value}\n" for index, step in enumerate(steps) for name, value in step.items()
                   if name in ("held_v", "sink_first_ua", "sink_second_ua") + cw_limits.FIGURES)


def test_hold_steps_from_the_log(tmp_path):
    steps = staircase(0.43)
    log = tmp_path / "run.log"
    log.write_text(hold_log(steps))
    found = cw_limits.hold_steps(cw_limits.printed(log))
    assert [step["held_v"] for step in found] == pytest.approx([0.9 - 0.15 * index for index in range(6)])
    assert found[2]["vbe_reverse_v"] == pytest.approx(0.95)

    log.write_text(hold_log(steps[:-1]))
    with pytest.raises(ValueError):
        cw_limits.hold_steps(cw_limits.printed(log))


def test_end_value_known_answer():
    assert cw_limits.end_value(staircase(0.43)) == (pytest.approx(0.43), "")
    assert cw_limits.end_value(staircase(0.7)) == (pytest.approx(0.7), "")

    # the node rises: a staircase stepping up, with a source of current
    assert cw_limits.end_value(staircase(0.25, top=0.0, step=-0.15)) == (pytest.approx(0.25), "")


def test_end_value_when_the_node_stays():
    assert cw_limits.end_value(staircase(0.9)) == (pytest.approx(0.9), "")

    # a node that would rise a little against a falling staircase
    assert cw_limits.end_value(staircase(0.92)) == (pytest.approx(0.92), "")
    assert cw_limits.end_value(staircase(0.88, step=-0.15)) == (pytest.approx(0.88), "")


@pytest.mark.parametrize("steps, reason", [
    (staircase(-0.2), "beyond the held range"),
    (staircase(1.1), "moves away"),
    (staircase(2.0, step=-0.15), "beyond the held range"),
])
def test_end_value_out_of_range(steps, reason):
    end, text = cw_limits.end_value(steps)
    assert end is None and reason in text


def test_end_value_needs_settled_steps():
    steps = staircase(0.43)
    steps[2]["sink_first_ua"] *= 1.2
    end, text = cw_limits.end_value(steps)
    assert end is None and "not settled at 0.60 V" in text
    steps = staircase(0.43)
    steps[0]["sink_second_ua"] *= 0.9
    assert "not settled at 0.90 V" in cw_limits.end_value(steps)[1]

    # a step past the crossing is not read
    steps = staircase(0.7)
    steps[4]["sink_first_ua"] *= 1.2
    assert cw_limits.end_value(steps)[0] == pytest.approx(0.7)


def test_end_figures_cover_the_way_down():
    steps = staircase(0.43)
    release = figures(vbe_reverse_v=0.9, vce_q2_peak_v=1.4)
    found = cw_limits.end_figures(steps, 0.43, release)

    # steps at 0.9, 0.75, 0.6 and 0.45 V count, the one at 0.3 V does not
    assert found["vbe_reverse_v"] == pytest.approx(0.8 + 0.5 * 0.45)
    assert found["vce_q2_peak_v"] == 1.4

    # a node that rises a little against the staircase passes no step but the first
    found = cw_limits.end_figures(staircase(0.92), 0.92, figures(vbe_reverse_v=0.5))
    assert found["vbe_reverse_v"] == pytest.approx(0.8)


# a whole search on a made-up amplifier

def made_up_run(onset_at, end_at, end_v=0.45):
    """Onset: Q2's Vce reaches its limit at onset_at. Long burst: vb_casc ends at end_v and Q1's
    reverse Vbe reaches 1.0 V there at end_at."""
    def run(kind, dbm, extra):
        if kind == "onset":
            return q2_crossing(dbm, at=onset_at)
        if kind == "hold":
            top, step = float(extra["hold_top"]), float(extra["hold_step"])
            steps = staircase(end_v, top=top, step=step)
            for step_figures in steps:
                step_figures["vbe_reverse_v"] = 0.9 + 0.05 * (dbm - end_at) * (top - step_figures["held_v"]) / (top - end_v)
            return {"steps": steps}
        assert float(extra["hold_end"]) == pytest.approx(end_v, abs=1e-4)
        found = figures(vbe_reverse_v=1.0 + 0.05 * (dbm - end_at), slow_drift_mv=0.5)
        return found | {key: found[name] - 0.01 for name, key in cw_limits.SETTLED.items()}
    return run


def run_case(state, run):
    case = cw_limits.new_case()
    for dbm in cw_limits.GRID_DBM:
        cw_limits.record(case, "onset", dbm, run("onset", dbm, {}), 1.0, "")
    kinds = []
    while (step := cw_limits.plan(case, state, LIMIT)) is not None:
        kind, dbm, extra = step
        kinds.append((kind, dbm))
        cw_limits.record(case, kind, dbm, run(kind, dbm, extra), 2.0, "")
    return case, kinds


def test_disabled_search_reaches_the_end_state():
    case, kinds = run_case("off_lg_low", made_up_run(onset_at=12.3, end_at=10.8))
    result = cw_limits.rating(case, "off_lg_low", LIMIT)
    assert result["level"] == 10.5
    assert result["by"] == "Q1 reverse Vbe after a long burst"

    # the onset first, then the end state from the onset's limit down, each hold followed by its release
    first_hold = kinds.index(("hold", 12.0))
    assert all(kind == "onset" for kind, _ in kinds[:first_hold])
    assert kinds[first_hold + 1] == ("release", 12.0)
    assert ("hold", 10.0) in kinds and ("hold", 10.5) in kinds and ("hold", 11.0) in kinds
    assert case["cpu_s"]["release"] > 0 and case["runs"] == len(kinds) + len(cw_limits.GRID_DBM)


def test_disabled_search_limited_by_the_onset():
    case, _ = run_case("unpowered", made_up_run(onset_at=7.2, end_at=15))
    result = cw_limits.rating(case, "unpowered", LIMIT)
    assert (result["level"], result["by"]) == (7.0, "Q2 Vce")
    assert 7.0 in case["hold"] and 6.0 not in case["hold"]


def test_enabled_search_runs_no_hold():
    case, kinds = run_case("hg", made_up_run(onset_at=-12.8, end_at=-30))
    assert all(kind == "onset" for kind, _ in kinds)
    assert cw_limits.plan(cw_limits.new_case() | {"onset": {-20: figures(), 20: figures(vce_q2_peak_v=2)}},
                          "lg", LIMIT) == ("onset", 0, {"burst": "80n"})
    assert cw_limits.rating(case, "hg", LIMIT)["level"] == -13.0


def test_drifting_release_fails_its_level():
    run = made_up_run(onset_at=12.3, end_at=30)

    def drifting(kind, dbm, extra):
        found = run(kind, dbm, extra)
        if kind == "release" and dbm > 9:
            found["slow_drift_mv"] = -12.0
        return found
    case, _ = run_case("off_lg_high", drifting)
    result = cw_limits.rating(case, "off_lg_high", LIMIT)
    assert result["level"] == 9.0 and "still moving" in result["by"]


def test_search_in_parallel_and_resumed(monkeypatch):
    run = made_up_run(onset_at=12.3, end_at=10.8)
    monkeypatch.setattr(cw_limits, "run_one",
                        lambda corner, state, ghz, kind, dbm, extra: (run(kind, dbm, extra), 1.0, "Schematic", ""))
    cases = {("tt", "off_lg_low", 5.0): cw_limits.new_case(), ("tt", "hg", 5.0): cw_limits.new_case()}
    assert cw_limits.search(cases, LIMIT, 3) == {"tt": "Schematic"}
    assert cw_limits.rating(cases["tt", "off_lg_low", 5.0], "off_lg_low", LIMIT)["level"] == 10.5
    assert cw_limits.rating(cases["tt", "hg", 5.0], "hg", LIMIT)["level"] == 12.0

    # cut after the first hold, before its release
    full = cases["tt", "off_lg_low", 5.0]
    cut = {**cw_limits.new_case(), "onset": dict(full["onset"]), "hold": {12.0: full["hold"][12.0]}}
    resumed = {("tt", "off_lg_low", 5.0): cut}
    cw_limits.search(resumed, LIMIT, 2)
    assert cut["hold"].keys() == full["hold"].keys() and cut["release"].keys() == full["release"].keys()
    assert cut["runs"] == full["runs"] - len(full["onset"]) - 1


def test_failed_run_ends_the_case():
    case = cw_limits.new_case()
    cw_limits.record(case, "onset", -20, None, 1.0, "tt onset: no vbe_reverse_v")
    assert cw_limits.plan(case, "hg", LIMIT) is None
    assert cw_limits.rating(case, "hg", LIMIT)["rank"] is None


# tables

def cases_with(corners_at):
    cases = {}
    for corner, at in corners_at.items():
        for state in cw_limits.STATES:
            for ghz in cw_limits.FREQUENCIES_GHZ:
                case, _ = run_case(state, made_up_run(onset_at=at, end_at=at - 1.7))
                cases[corner, state, ghz] = case
    return cases


@pytest.mark.parametrize("corners_at, lowest, row", [
    ({"tt": 12.3, "ss_hot": 9.8}, "ss_hot", "| high gain | 3.5 | +12.0 dBm (Q2 Vce) | +9.5 dBm (Q2 Vce) | ss_hot | +9.5 dBm | Q2 Vce |"),
    ({"tt": 9.8, "ss_hot": 12.3}, "tt", "| high gain | 3.5 | +9.5 dBm (Q2 Vce) | +12.0 dBm (Q2 Vce) | tt | +9.5 dBm | Q2 Vce |"),
])
def test_tables_name_the_lowest_corner(corners_at, lowest, row):
    cases = cases_with(corners_at)
    markdown, rst, notes = cw_limits.tables(cases, LIMIT, list(corners_at), {"tt": "Schematic", "ss_hot": "Schematic"})
    assert notes == []
    assert row in markdown
    assert f"   * - Disabled, LG low\n     - 5.0 GHz\n     - +8.0 dBm\n     - Q1 reverse Vbe after a long burst\n" \
           f"     - {lowest}\n" in rst
    assert rst.count("   * - ") == 1 + len(cw_limits.STATES) * len(cw_limits.FREQUENCIES_GHZ)
    assert f"| disabled, LG low | 5.0 | {lowest} | +8.0 dBm | vb_casc | 0.900 | 0.450 | +0.5 | not run " \
           f"| Q1 reverse Vbe 99% | Q1 reverse Vbe 98% |" in markdown


def test_tables_break_a_tie_on_the_share_of_the_limit():
    cases = {}
    for corner, shift in (("tt", 0.0), ("ff_cold", 0.1)):
        case, _ = run_case("hg", made_up_run(onset_at=-12.8 - shift, end_at=-30))
        cases[corner, "hg", 3.5] = case
    _, rst, _ = cw_limits.tables(cases, LIMIT, ["tt", "ff_cold"], {"tt": "", "ff_cold": ""})
    assert "     - -13.0 dBm\n     - Q2 Vce\n     - ff_cold\n" in rst


def test_tables_at_the_cap():
    cases = {}
    for corner in ("tt", "ss_hot"):
        case, _ = run_case("hg", lambda kind, dbm, extra: figures())
        cases[corner, "hg", 2.6] = case
    markdown, rst, _ = cw_limits.tables(cases, LIMIT, ["tt", "ss_hot"], {"tt": "", "ss_hot": ""})
    assert "     - +20 dBm or more\n     - none up to +20 dBm\n     - every corner\n" in rst


def test_results_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(cw_limits, "ROOT", tmp_path)
    cases = cases_with({"tt": 12.3})
    cw_limits.save(cases, {"tt": "Schematic"}, tmp_path / "results.json")
    loaded, netlists = cw_limits.load(tmp_path / "results.json")
    assert loaded == cases and netlists == {"tt": "Schematic"}
