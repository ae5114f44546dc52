"""Largest CW at RFIN in five states that keeps every stress figure within its limit, at every corner"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.curves import printed

HOME = Path("build/cw_limits")
DECKS = {"onset": Path("benches/cw_limit.sp"), "hold": Path("benches/cw_hold.sp"),
         "release": Path("benches/cw_release.sp")}
STATES = {
    "off_lg_low": ("disabled, LG low", {"en_level": 0, "lg_level": 0, "vcc_on": 1}),
    "off_lg_high": ("disabled, LG high", {"en_level": 0, "lg_level": 1, "vcc_on": 1}),
    "hg": ("high gain", {"en_level": 1, "lg_level": 0, "vcc_on": 1}),
    "lg": ("low gain", {"en_level": 1, "lg_level": 1, "vcc_on": 1}),
    "unpowered": ("unpowered, VCC at 0 V", {"en_level": 0, "lg_level": 0, "vcc_on": 0}),
}
# A burst into the disabled amplifier pumps vb_casc down with a time constant of about 1 us (5 GHz,
# +15 dBm, ss_hot), and the base, emit, cn and vb_main follow it within 30 ns. A 20 ns burst misses
# that and a free run of several microseconds a level costs too much, so we hold vb_casc at a
# staircase of voltages, read where the hold's current crosses zero, and run from there (a release
# run). Without VCC, M_main_off no longer holds vb_main, which floats and is the node held instead.
HELD = {"off_lg_low": "vb_casc", "off_lg_high": "vb_casc", "unpowered": "vb_main"}
DISABLED = tuple(HELD)

# The enabled amplifier's bias settles within 60 ns of a burst's start (vb_casc 20 mV down and Q2's
# Vce 4 mV up after the first 20 ns, low gain at 3.5 GHz), so its bursts last 80 ns.
BURSTS = {"hg": "80n", "lg": "80n"}
FREQUENCIES_GHZ = (2.6, 3.5, 5.0)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GRID_DBM = (-20, -10, 0, 10, 20)
STEP_DB = 0.5
DOWN_DB = 2.0
FLOOR_DBM = -30

# figure: the row in signoff/lna.toml that gives its limit, and its name in the tables
LIMITS = {
    "vce_q1_peak_v": ("vce_peak_cw", "Q1 Vce"),
    "vce_q2_peak_v": ("vce_peak_cw", "Q2 Vce"),
    "vbe_reverse_v": ("vbe_reverse_cw", "Q1 reverse Vbe"),
    "lv_terminal_peak_v": ("lv_peak_cw", "sg13_lv terminal"),
    "hv_terminal_peak_v": ("hv_peak_cw", "sg13_hv NMOS"),
}
FIGURES = tuple(LIMITS)

# the release run's figures after the burst's start has passed
SETTLED = {"vce_q1_peak_v": "vce_q1_settled_v", "vce_q2_peak_v": "vce_q2_settled_v",
           "vbe_reverse_v": "vbe_reverse_settled_v", "lv_terminal_peak_v": "lv_terminal_settled_v",
           "hv_terminal_peak_v": "hv_terminal_settled_v"}

# the vectors of benches/cw_stress.inc behind each figure
VECTORS = {"vce_q1_peak_v": "vce_q1", "vce_q2_peak_v": "vce_q2", "vbe_reverse_v": "vbe_reverse",
           "lv_terminal_peak_v": "lv_terminal", "hv_terminal_peak_v": "hv_terminal"}

# the hold of the disabled states' slow node (benches/cw_hold.sp has six steps): the first step's
# length and the others'; without VCC the hold current on vb_main takes 60 ns to settle after a step
HOLD_STEPS = 6
HOLD_STEP_V = 0.15
HOLD_TIMES = {"vb_casc": ("100n", "60n"), "vb_main": ("100n", "100n")}
HOLD_REACH_V = 0.03
SETTLED_FRACTION = 0.05
SETTLED_FLOOR_UA = 0.05
DRIFT_MV = 10.0
MINUTES = 60


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


# limits

def limits():
    """Each stress figure's limit, from its row in signoff/lna.toml."""
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/lna.toml").read_text())["spec"]}
    found = {}
    for figure, (row, _) in LIMITS.items():
        if "max" not in rows.get(row, {}):
            sys.exit(f"cw_limits: no row {row} with a max in signoff/lna.toml")
        found[figure] = rows[row]["max"]
    return found


def over(figures, limit):
    """Figures over their limits, the most exceeded first."""
    ratios = {name: figures[name] / limit[name] for name in limit}
    return sorted((name for name in ratios if ratios[name] > 1), key=lambda name: -ratios[name])


def closest(figures, limit):
    """The figure nearest its limit, and its share of that limit."""
    name = max(limit, key=lambda name: figures[name] / limit[name])
    return name, figures[name] / limit[name]


def names(figures):
    return ", ".join(LIMITS[figure][1] for figure in figures)


# search

def bracket(points):
    """Highest passing level under the lowest failing one, and that failing level (None if absent)."""
    failing = sorted(level for level, passed in points.items() if not passed)
    high = failing[0] if failing else None
    passing = [level for level, passed in points.items() if passed and (high is None or level < high)]
    return (max(passing) if passing else None), high


def next_level(points, step=STEP_DB, down=DOWN_DB, floor=FLOOR_DBM):
    """Next level to run: down by `down` while nothing passes, then the bracket's midpoint on the step
    grid; None once the bracket is one step wide, nothing fails, or the floor fails."""
    low, high = bracket(points)
    if high is None:
        return None
    if low is None:
        level = high - down
        return level if level >= floor else None
    count = round((high - low) / step)
    if count <= 1:
        return None
    return low + step * (count // 2)


def monotonic(points):
    """True when no level passes above a failing one."""
    _, high = bracket(points)
    return high is None or all(not passed for level, passed in points.items() if level >= high)


# slow-node hold

def hold_steps(found):
    """The staircase's steps from one run's printed figures; ValueError when one is missing."""
    steps = []
    for index in range(HOLD_STEPS):
        wanted = ["held_v", "sink_first_ua", "sink_second_ua", *FIGURES]
        absent = [name for name in wanted if not math.isfinite(found.get(f"{name}_{index}", math.nan))]
        if absent:
            raise ValueError(f"no {', '.join(absent)} at step {index}")
        steps.append({name: found[f"{name}_{index}"] for name in wanted})
    return steps


def settled(step):
    first, second = step["sink_first_ua"], step["sink_second_ua"]
    return abs(first - second) <= max(SETTLED_FLOOR_UA, SETTLED_FRACTION * abs(second))


def end_value(steps):
    """The held node's end value, where the current the circuit draws from the hold crosses zero
    between two settled steps (linear between them), or None and the reason."""
    first, second = steps[0], steps[1]
    for step in (first, second):
        if not settled(step):
            return None, f"hold current not settled at {step['held_v']:.2f} V"

    # a node that sinks current falls; one that would move against the staircase may only do so by a
    # little, found from the first two steps
    sink = first["sink_second_ua"]
    if (second["held_v"] - first["held_v"]) * sink > 0:
        slope = (second["sink_second_ua"] - sink) / (second["held_v"] - first["held_v"])
        end = first["held_v"] - sink / slope if slope else math.inf
        if abs(end - first["held_v"]) > HOLD_REACH_V:
            return None, "the node moves away from the held range"
        return end, ""

    for before, after in zip(steps, steps[1:]):
        if not settled(after):
            return None, f"hold current not settled at {after['held_v']:.2f} V"
        if after["sink_second_ua"] * sink <= 0:
            low, high = before["sink_second_ua"], after["sink_second_ua"]
            share = low / (low - high) if low != high else 0.0
            return before["held_v"] + share * (after["held_v"] - before["held_v"]), ""
    return None, f"end value beyond the held range ({steps[-1]['held_v']:.2f} V)"


def end_figures(steps, end, release):
    """Worst of the release run and of every held step from the node's start to its end value."""
    start = steps[0]["held_v"]
    passed = [step for step in steps if min(start, end) <= step["held_v"] <= max(start, end)] or steps[:1]
    return {name: max([release[name]] + [step[name] for step in passed]) for name in FIGURES}


# runs

def token(value):
    return f"{'m' if value < 0 else 'p'}{abs(value):g}".replace(".", "p")


def bench_name(kind, state, ghz, dbm):
    return f"{kind}_{state}_{token(ghz)}g_{token(dbm)}"


def write_deck(kind, state, ghz, dbm, extra):
    lines = (ROOT / DECKS[kind]).read_text().splitlines()
    label, settings = STATES[state]
    values = {"cw_emf": f"{emf(dbm):.6g}", "cw_freq": f"{ghz:g}e9", **settings, **extra}
    params = [index for index, line in enumerate(lines) if line.startswith(".param")]
    if len(params) != 1:
        sys.exit(f"cw_limits: {DECKS[kind]} has no single .param line")
    line = lines[params[0]]
    for name, value in values.items():
        line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
        if count != 1:
            sys.exit(f"cw_limits: the .param line of {DECKS[kind]} has no single {name}")
    lines[params[0]] = line
    lines[0] += f", {label}, {ghz:g} GHz, {dbm:+g} dBm"
    text = "\n".join(lines) + "\n"

    # the decks hold and watch vb_casc, and a state that holds another node gets it in its place
    node = HELD.get(state, "vb_casc")
    if "xdut.vb_casc" not in text:
        sys.exit(f"cw_limits: {DECKS[kind]} names no xdut.vb_casc")
    text = text.replace("xdut.vb_casc", f"xdut.{node}")

    path = HOME / "decks" / f"{bench_name(kind, state, ghz, dbm)}.sp"
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text(text)
    return path


def simulate(name, deck, corner, post=None, home=None):
    """One signoff sim of one bench at one corner, in its own folder because signoff empties its
    --out. Returns the run's folder, signoff's exit status, its CPU seconds and its netlist line."""
    home = home or HOME
    config = home / "configs" / corner / f"{name}.toml"
    out = home / "out" / corner / name
    log = home / "logs" / corner / f"{name}.log"
    for path in (config, log):
        (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/lna.toml"', "", "[[bench]]", f"name = {json.dumps(name)}",
             f"deck = {json.dumps(str(deck))}", f"minutes = {MINUTES}"]
    if post:
        lines.append(f"post = {json.dumps(post)}")
    (ROOT / config).write_text("\n".join(lines) + "\n")

    command = ["signoff", "sim", str(config), name, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    with open(ROOT / log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    text = (ROOT / log).read_text(errors="replace")
    netlist = ""
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            netlist = re.sub(r"^Not a sign-off\. |; runs in .*$", "", line)
    return ROOT / out / "spec" / name / corner, process.returncode, usage.ru_utime + usage.ru_stime, netlist


def read_figures(log, wanted=FIGURES):
    """The named figures from one run.log; ValueError when the file or a figure is missing."""
    if not log.is_file():
        raise ValueError(f"{log}: missing")
    found = printed(log)
    absent = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if absent:
        raise ValueError(f"{log}: no {', '.join(absent)}")
    return {name: found[name] for name in wanted}


def run_one(corner, state, ghz, kind, dbm, extra):
    """One run of a case; its figures (None if the run failed), CPU seconds, netlist line and error."""
    name = bench_name(kind, state, ghz, dbm)
    deck = write_deck(kind, state, ghz, dbm, extra)
    folder, status, cpu, netlist = simulate(name, deck, corner)
    try:
        if status != 0:
            raise ValueError(f"signoff sim exited with {status}, see {folder / 'run.log'}")
        if kind == "onset":
            figures = read_figures(folder / "run.log", FIGURES + ("slow_start_v", "slow_drift_mv"))
        elif kind == "hold":
            figures = {"steps": hold_steps(printed(folder / "run.log"))}
        else:
            figures = read_figures(folder / "run.log", FIGURES + tuple(SETTLED.values()) + ("slow_drift_mv",))
        error = ""
    except (OSError, ValueError) as problem:
        figures, error = None, f"{corner} {name}: {problem}"
    return figures, cpu, netlist, error


# one case: a state at one frequency and corner

def new_case():
    return {"onset": {}, "hold": {}, "release": {}, "cpu_s": {kind: 0.0 for kind in DECKS}, "runs": 0,
            "error": ""}


def cpu_hours(cases, kinds=tuple(DECKS)):
    return sum(case["cpu_s"][kind] for case in cases for kind in kinds) / 3600


def end_result(case, dbm, limit):
    """Pass or fail of the end state at one level, and why it fails."""
    hold = case["hold"][dbm]
    if hold["end_v"] is None:
        return False, hold["reason"]
    release = case["release"].get(dbm)
    if release is None:
        return None, ""
    if abs(release["slow_drift_mv"]) > DRIFT_MV:
        return False, f"the held node still moving {release['slow_drift_mv']:+.1f} mV once released"
    figures = end_figures(hold["steps"], hold["end_v"], release)
    failing = over(figures, limit)
    return not failing, names(failing)


def combined(case, limit):
    """Pass or fail of a disabled state's levels: a failed onset fails, and a level passes only
    where its end state was run and passed. Levels under the onset's limit count as passing it."""
    points = {dbm: False for dbm, figures in case["onset"].items() if over(figures, limit)}
    for dbm in case["hold"]:
        passed, _ = end_result(case, dbm, limit)
        if passed is not None:
            points[dbm] = points.get(dbm, True) and passed
    return points


def onset_extra(state):
    return {"burst": BURSTS[state]} if state in BURSTS else {}


def plan(case, state, limit):
    """Next run of a case as (kind, dBm, deck parameters), or None when its search is over."""
    if case["error"]:
        return None
    onset = {dbm: not over(figures, limit) for dbm, figures in case["onset"].items()}
    level = next_level(onset)
    if level is not None:
        return "onset", level, onset_extra(state)
    top, _ = bracket(onset)
    if state not in DISABLED or top is None:
        return None

    for dbm, hold in case["hold"].items():
        if hold["end_v"] is not None and dbm not in case["release"]:
            return "release", dbm, {"hold_end": f"{hold['end_v']:.4f}"}
    if top not in case["hold"]:
        level = top
    else:
        level = next_level(combined(case, limit))
        if level is None:
            return None

    # the staircase starts where the node sat before the burst and steps the way the burst moved it
    figures = case["onset"][top]
    step = HOLD_STEP_V if figures["slow_drift_mv"] <= 0 else -HOLD_STEP_V
    first, length = HOLD_TIMES[HELD[state]]
    return "hold", level, {"hold_top": f"{figures['slow_start_v']:.4f}", "hold_step": f"{step:g}",
                           "hold_first": first, "hold_length": length}


def record(case, kind, dbm, figures, cpu, error):
    case["cpu_s"][kind] += cpu
    case["runs"] += 1
    if figures is None:
        case["error"] = error
    elif kind == "hold":
        end, reason = end_value(figures["steps"])
        case["hold"][dbm] = {"steps": figures["steps"], "end_v": end, "reason": reason}
    else:
        case[kind][dbm] = figures


def share(case, dbm, limit):
    """Largest share of its limit that any figure takes at one level, onset and end state."""
    found = [closest(case["onset"][dbm], limit)[1]] if dbm in case["onset"] else []
    hold = case["hold"].get(dbm)
    if hold and hold["end_v"] is not None and dbm in case["release"]:
        found.append(closest(end_figures(hold["steps"], hold["end_v"], case["release"][dbm]), limit)[1])
    return max(found, default=0.0)


def rating(case, state, limit):
    """Largest passing level of a case, what sets it, and how it ranks against other corners."""
    if case["error"]:
        return {"level": None, "text": "run failed", "by": case["error"], "rank": None, "open": False,
                "monotonic": True}
    points = combined(case, limit) if state in DISABLED else \
        {dbm: not over(figures, limit) for dbm, figures in case["onset"].items()}
    low, high = bracket(points)
    if high is None:
        return {"level": low, "text": f"{low:+g} dBm or more", "by": f"none up to {low:+g} dBm",
                "rank": (low, -share(case, low, limit)), "open": True, "monotonic": True}

    # what fails one step above
    reasons = []
    if high in case["onset"] and over(case["onset"][high], limit):
        reasons.append(names(over(case["onset"][high], limit)))
    if high in case["hold"]:
        passed, reason = end_result(case, high, limit)
        if passed is False:
            reasons.append(f"{reason} after a long burst")
    by = "; ".join(reasons)
    if low is None:
        return {"level": None, "text": f"below {high:+g} dBm", "by": by, "rank": (-math.inf, 0.0),
                "open": False, "monotonic": monotonic(points)}
    return {"level": low, "text": f"{low:+.1f} dBm", "by": by, "rank": (low, -share(case, low, limit)),
            "open": False, "monotonic": monotonic(points)}


def search(cases, limit, jobs, progress=None):
    """Every case's search, several runs at a time; cases maps (corner, state, GHz) to its record.
    Returns the netlist lines by corner."""
    netlists = {}
    with ThreadPoolExecutor(jobs) as pool:
        running = {}

        def launch(key, kind, dbm, extra):
            future = pool.submit(run_one, *key, kind, dbm, extra)
            running[future] = (key, kind, dbm)

        # the grid first; a resumed case goes on from its last run
        for key, case in cases.items():
            missing = [dbm for dbm in GRID_DBM if dbm not in case["onset"]]
            for dbm in missing:
                launch(key, "onset", dbm, onset_extra(key[1]))
            if not missing and (step := plan(case, key[1], limit)) is not None:
                launch(key, *step)
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                key, kind, dbm = running.pop(future)
                figures, cpu, netlist, error = future.result()
                if error:
                    print(f"cw_limits: {error}", file=sys.stderr)
                netlists.setdefault(key[0], netlist)
                record(cases[key], kind, dbm, figures, cpu, error)
                if not any(other == key for other, _, _ in running.values()):
                    step = plan(cases[key], key[1], limit)
                    if step is not None:
                        launch(key, *step)
            if progress:
                progress(cases, netlists)
    return netlists


# results

def save(cases, netlists, path):
    records = [{"corner": corner, "state": state, "ghz": ghz,
                **{part: ([[dbm, value] for dbm, value in case[part].items()]
                          if part in ("onset", "hold", "release") else case[part]) for part in case}}
               for (corner, state, ghz), case in cases.items()]
    (ROOT / path).write_text(json.dumps({"netlists": netlists, "cases": records}, indent=1))


def load(path):
    saved = json.loads((ROOT / path).read_text())
    cases = {}
    for record in saved["cases"]:
        case = new_case()
        for part in case:
            case[part] = {dbm: value for dbm, value in record[part]} \
                if part in ("onset", "hold", "release") else record[part]
        cases[record["corner"], record["state"], record["ghz"]] = case
    return cases, saved["netlists"]


def worst(results):
    """The corner with the lowest rating; between equal levels, the one nearer a limit there."""
    ranked = {corner: result for corner, result in results.items() if result["rank"] is not None}
    if len(ranked) != len(results):
        return None
    return min(ranked, key=lambda corner: ranked[corner]["rank"])


def described(netlists):
    return "; ".join(f"{', '.join(corner for corner in netlists if netlists[corner] == text)}: "
                     f"{text or 'no netlist line'}" for text in dict.fromkeys(netlists.values()))


def tables(cases, limit, corners, netlists):
    """The detailed markdown table, the datasheet's list-table, and the notes both need."""
    notes = []
    rows = []
    for state, (label, _) in STATES.items():
        for ghz in FREQUENCIES_GHZ:
            results = {}
            for corner in corners:
                case = cases.get((corner, state, ghz))
                if case is None:
                    continue
                results[corner] = rating(case, state, limit)
                if not results[corner].get("monotonic", True):
                    notes.append(f"{label}, {ghz:g} GHz, {corner}: the limits are not monotonic in level")
            if results:
                rows.append((state, label, ghz, results, worst(results)))

    limit_text = ", ".join(f"{LIMITS[name][1]} {limit[name]:g} V" for name in FIGURES)
    lines = [f"Largest CW at RFIN within every limit ({limit_text}), to {STEP_DB:g} dB "
             f"({described(netlists)}).", "",
             "| State | Frequency, GHz | " + " | ".join(corners) + " | Worst corner | Largest CW | Set by |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for state, label, ghz, results, corner in rows:
        cells = [f"{results[name]['text']} ({results[name]['by']})" if name in results else "not run"
                 for name in corners]
        tail = ["", "", ""]
        if corner is not None:
            tail = [corner, results[corner]["text"], results[corner]["by"]]
        elif results:
            tail = ["", "none: a run failed", ""]
        lines.append(f"| {label} | {ghz:.1f} | " + " | ".join(cells + tail) + " |")

    # the disabled states at their ratings: where the held node starts and ends, and the worst figures
    lines += ["", "| State | Frequency, GHz | Corner | Level | Held node | Start, V | End, V "
              "| Drift once released, mV | Onset, worst share | End state, worst share "
              "| Free run after 100 ns, worst share |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for state, label, ghz, results, _ in rows:
        for corner, result in results.items():
            case = cases[corner, state, ghz]
            level = result["level"]
            if state not in DISABLED or level is None or level not in case["release"]:
                continue
            hold, release = case["hold"][level], case["release"][level]
            onset = case["onset"].get(level)
            onset_text = "not run" if onset is None else \
                f"{LIMITS[closest(onset, limit)[0]][1]} {closest(onset, limit)[1]:.0%}"
            name, fraction = closest(end_figures(hold["steps"], hold["end_v"], release), limit)
            settled_text = "not recorded"
            if all(key in release for key in SETTLED.values()):
                settled_name, settled_fraction = closest({name: release[key] for name, key in SETTLED.items()}, limit)
                settled_text = f"{LIMITS[settled_name][1]} {settled_fraction:.0%}"
            lines.append(f"| {label} | {ghz:.1f} | {corner} | {level:+.1f} dBm | {HELD[state]} "
                         f"| {hold['steps'][0]['held_v']:.3f} | {hold['end_v']:.3f} | {release['slow_drift_mv']:+.1f} "
                         f"| {onset_text} | {LIMITS[name][1]} {fraction:.0%} | {settled_text} |")

    for corner in corners:
        chosen = [case for key, case in cases.items() if key[0] == corner]
        lines += ["", f"CPU time at {corner}: {sum(case['runs'] for case in chosen)} runs, "
                  + ", ".join(f"{kind} {cpu_hours(chosen, (kind,)):.2f} h" for kind in DECKS)
                  + f", {cpu_hours(chosen):.2f} h in all."]
    lines += [f"Note: {note}." for note in notes]

    rst = [f".. Written by analysis/cw_limits.py (make cw-limits) at {', '.join(corners)}.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - State", "     - Frequency", "     - Largest CW at RFIN", "     - Set by", "     - Worst corner"]
    for state, label, ghz, results, corner in rows:
        if corner is None:
            level, by, where = "not found", "a run failed", ""
        else:
            level, by, where = results[corner]["text"], results[corner]["by"], corner
            if all(result["open"] for result in results.values()):
                where = "every corner"
        rst += [f"   * - {label[0].upper() + label[1:]}", f"     - {ghz:.1f} GHz", f"     - {level}",
                f"     - {by}", f"     - {where}"]
    return "\n".join(lines) + "\n", "\n".join(rst) + "\n", notes


def main():
    global HOME
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--state", default=",".join(STATES))
    parser.add_argument("--ghz", default=",".join(f"{ghz:g}" for ghz in FREQUENCIES_GHZ))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--home", default=str(HOME), help="folder for the decks, runs and tables")
    parser.add_argument("--table-only", action="store_true", help="write the last run's tables again")
    parser.add_argument("--resume", action="store_true", help="go on from the last run's results")
    args = parser.parse_args()
    corners = args.corner.split(",")
    states = args.state.split(",")
    frequencies = [float(ghz) for ghz in args.ghz.split(",")]
    unknown = [state for state in states if state not in STATES] + \
        [f"{ghz:g} GHz" for ghz in frequencies if ghz not in FREQUENCIES_GHZ]
    if unknown:
        sys.exit(f"cw_limits: unknown {', '.join(unknown)}")
    limit = limits()
    HOME = Path(args.home)
    results = HOME / "results.json"

    if args.table_only:
        cases, netlists = load(results)
        corners = [corner for corner in corners if any(key[0] == corner for key in cases)]
    else:
        start = time.monotonic()
        cases = {(corner, state, ghz): new_case() for corner in corners for state in states
                 for ghz in frequencies}
        netlists = {}
        if args.resume:
            found, netlists = load(results)
            cases.update({key: case for key, case in found.items() if key in cases})
        netlists.update(search(cases, limit, args.jobs,
                               progress=lambda cases, found: save(cases, {**netlists, **found}, results)))
        save(cases, netlists, results)
        print(f"cw_limits: {sum(case['runs'] for case in cases.values())} runs, "
              f"{cpu_hours(cases.values()):.1f} CPU hours, "
              f"{(time.monotonic() - start) / 3600:.1f} hours")

    markdown, rst, _ = tables(cases, limit, corners, netlists)
    (ROOT / HOME / "table.md").write_text(markdown)
    (ROOT / HOME / "ratings.rst").write_text(rst)
    print("\n" + markdown + "\n" + rst)
    failed = [case["error"] for case in cases.values() if case["error"]]
    if failed:
        print("cw_limits: runs failed:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
