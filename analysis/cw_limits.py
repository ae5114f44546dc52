"""Largest CW at RFIN that keeps the peak Vce of both HBTs within the limit, in five states"""
import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.curves import printed
from analysis.tone_sweep import emf

HOME = Path("build/cw_limits")
DECK = Path("benches/cw_limit.sp")
VCE_ROW = "vce_peak_cw"
STATES = {
    "off_lg_low": ("disabled, LG low", {"en_level": 0, "lg_level": 0, "vcc_on": 1}),
    "off_lg_high": ("disabled, LG high", {"en_level": 0, "lg_level": 1, "vcc_on": 1}),
    "hg": ("high gain", {"en_level": 1, "lg_level": 0, "vcc_on": 1}),
    "lg": ("low gain", {"en_level": 1, "lg_level": 1, "vcc_on": 1}),
    "unpowered": ("unpowered, VCC at 0 V", {"en_level": 0, "lg_level": 0, "vcc_on": 0}),
}
FREQUENCIES_GHZ = (2.6, 3.5, 5.0)
CORNERS = ("tt", "ss_hot", "ff_cold")
GRID_DBM = (-20, -10, 0, 10, 20)
STEP_DB = 0.5
FIGURES = ("vce_peak_v", "vce_q1_peak_v", "vce_q2_peak_v", "vbe_reverse_v")


# search

def bracket(points, limit):
    """Highest passing level under the lowest failing one, and that failing level (None if absent)."""
    levels = sorted(points)
    failing = [level for level in levels if points[level] > limit]
    high = failing[0] if failing else None
    passing = [level for level in levels if points[level] <= limit and (high is None or level < high)]
    return (passing[-1] if passing else None), high


def next_level(points, limit, step=STEP_DB):
    """Midpoint of the bracket on the step grid, or None once the bracket is one step wide or open."""
    low, high = bracket(points, limit)
    if low is None or high is None:
        return None
    count = round((high - low) / step)
    if count <= 1:
        return None
    return low + step * (count // 2)


def monotonic(points, limit):
    """True when no level passes above a failing one."""
    low, high = bracket(points, limit)
    return high is None or all(points[level] > limit for level in points if level >= high)


def level_text(level, cap):
    if level is None:
        return "fails at the lowest level"
    if level >= cap:
        return f">= {level:+g} dBm"
    return f"{level:+.1f} dBm"


# runs

def read_figures(log):
    """The deck's figures from one run.log; ValueError when the file or a figure is missing."""
    if not log.is_file():
        raise ValueError(f"{log}: missing")
    found = printed(log)
    absent = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if absent:
        raise ValueError(f"{log}: no {', '.join(absent)}")
    return {name: found[name] for name in FIGURES}


def vce_limit():
    rows = tomllib.loads((ROOT / "signoff/lna.toml").read_text())["spec"]
    found = [row["max"] for row in rows if row["name"] == VCE_ROW]
    if len(found) != 1:
        sys.exit(f"cw_limits: no single row {VCE_ROW} with a max in signoff/lna.toml")
    return found[0]


def token(value):
    return f"{'m' if value < 0 else 'p'}{abs(value):g}".replace(".", "p")


def bench_name(state, ghz, dbm):
    return f"{state}_{token(ghz)}g_{token(dbm)}"


def write_deck(state, ghz, dbm):
    lines = (ROOT / DECK).read_text().splitlines()
    label, settings = STATES[state]
    values = {"cw_emf": f"{emf(dbm):.6g}", "cw_freq": f"{ghz:g}e9", **settings}
    params = [index for index, line in enumerate(lines) if line.startswith(".param")]
    if len(params) != 1:
        sys.exit(f"cw_limits: {DECK} has no single .param line")
    line = lines[params[0]]
    for name, value in values.items():
        line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
        if count != 1:
            sys.exit(f"cw_limits: the .param line of {DECK} has no single {name}")
    lines[params[0]] = line
    lines[0] += f", {label}, {ghz:g} GHz, {dbm:+g} dBm"

    path = HOME / "decks" / f"{bench_name(state, ghz, dbm)}.sp"
    (ROOT / path).write_text("\n".join(lines) + "\n")
    return path


def simulate(corner, cases, out, jobs):
    """One signoff sim at one corner for every (state, GHz, dBm) in cases; figures or None a case."""
    (ROOT / HOME / "decks").mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/lna.toml"', ""]
    for case in cases:
        lines += ["[[bench]]", f"name = {json.dumps(bench_name(*case))}",
                  f"deck = {json.dumps(str(write_deck(*case)))}", ""]
    config = HOME / f"lna_{corner}.toml"
    (ROOT / config).write_text("\n".join(lines))

    names = [bench_name(*case) for case in cases]
    command = ["signoff", "sim", str(config), *names, "--corner", corner, "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)

    # signoff prints every run's figures; keep its errors and its netlist line
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    netlist = ""
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"error|fail", line, re.IGNORECASE):
            print(line, file=sys.stderr)
        if line.startswith("Not a sign-off."):
            netlist = re.sub(r"^Not a sign-off\. |; runs in .*$", "", line)

    found = {}
    for case in cases:
        try:
            found[case] = read_figures(ROOT / out / "spec" / bench_name(*case) / corner / "run.log")
        except ValueError as error:
            print(f"cw_limits: {error}", file=sys.stderr)
            found[case] = None
    return found, netlist


def run_corner(corner, limit, jobs, runs):
    """Grid, then bisection rounds, at one corner; runs maps (corner, state, GHz) to {dBm: figures}.
    Returns signoff's netlist line."""
    cases = [(state, ghz) for state in STATES for ghz in FREQUENCIES_GHZ]
    pending = [(state, ghz, dbm) for state, ghz in cases for dbm in GRID_DBM]
    round_number = 0
    while pending:
        found, netlist = simulate(corner, pending, HOME / "out" / corner / f"round{round_number}", jobs)
        for (state, ghz, dbm), figures in found.items():
            runs.setdefault((corner, state, ghz), {})[dbm] = figures

        # a failed run ends its case's search
        pending = []
        for state, ghz in cases:
            points = runs[corner, state, ghz]
            if any(figures is None for figures in points.values()):
                continue
            level = next_level(peaks(points), limit)
            if level is not None:
                pending.append((state, ghz, level))
        round_number += 1
    return netlist


def peaks(points):
    return {dbm: figures["vce_peak_v"] for dbm, figures in points.items()}


# results

def save(runs, netlists, path):
    records = [{"corner": corner, "state": state, "ghz": ghz, "dbm": dbm, "figures": figures}
               for (corner, state, ghz), points in runs.items() for dbm, figures in points.items()]
    path.write_text(json.dumps({"netlists": netlists, "runs": records}, indent=1))


def load(path):
    saved = json.loads(path.read_text())
    runs = {}
    for record in saved["runs"]:
        key = (record["corner"], record["state"], record["ghz"])
        runs.setdefault(key, {})[record["dbm"]] = record["figures"]
    return runs, saved["netlists"]


def summary(points, limit, cap):
    """Largest passing level of one case, with its figures and the HBT that fails one step above."""
    if any(figures is None for figures in points.values()):
        failed = min(dbm for dbm, figures in points.items() if figures is None)
        return {"level": None, "text": f"run failed at {failed:+g} dBm", "rank": None, "vbe": None,
                "hbt": "", "monotonic": True}
    vce = peaks(points)
    low, high = bracket(vce, limit)
    if low is None:
        rank_level, rank_vce = -math.inf, vce[min(vce)]
    else:
        rank_level, rank_vce = low, vce[low]
    hbt = ""
    if high is not None:
        figures = points[high]
        hbt = "Q1" if figures["vce_q1_peak_v"] >= figures["vce_q2_peak_v"] else "Q2"
    return {"level": low, "text": level_text(low, cap), "rank": (rank_level, -rank_vce),
            "vbe": points[low]["vbe_reverse_v"] if low is not None else None, "hbt": hbt,
            "monotonic": monotonic(vce, limit)}


def table(runs, limit, corners, netlists, cap=max(GRID_DBM)):
    """Markdown table, and how many rows each corner is the lowest in."""
    described = "; ".join(f"{', '.join(corner for corner in netlists if netlists[corner] == text)}: "
                          f"{text or 'no netlist line'}" for text in dict.fromkeys(netlists.values()))
    lines = [f"Largest CW at RFIN with the peak Vce of both HBTs at most {limit:g} V, and Q1's peak "
             f"reverse Vbe at that level (benches/cw_limit.sp, 20 ns CW at 10 ps steps; leaves extracted "
             f"except as signoff reports, {described}).",
             "",
             "| State | Frequency, GHz | " + " | ".join(f"{corner}: largest CW (reverse Vbe)" for corner in corners)
             + " | Worst corner | Largest at the worst corner | Reverse Vbe there, V | HBT over the limit above it |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|---|"]
    worst_count = {corner: 0 for corner in corners}
    by_state = {}
    notes = []
    for state, (label, _) in STATES.items():
        for ghz in FREQUENCIES_GHZ:
            results = {}
            cells = []
            for corner in corners:
                points = runs.get((corner, state, ghz))
                if not points:
                    cells.append("not run")
                    continue
                result = summary(points, limit, cap)
                vbe = f" ({result['vbe']:.2f} V)" if result["vbe"] is not None else ""
                cells.append(result["text"] + vbe)
                if result["rank"] is not None:
                    results[corner] = result
                if not result["monotonic"]:
                    notes.append(f"{label}, {ghz:g} GHz, {corner}: peak Vce is not monotonic in level")
            tail = ["", "", "", ""]
            if results:
                worst = min(results, key=lambda corner: results[corner]["rank"])
                result = results[worst]
                vbe = f"{result['vbe']:.2f}" if result["vbe"] is not None else ""
                tail = [worst, result["text"], vbe, result["hbt"] or "none up to the cap"]

                # a row where every corner reaches the cap names no worst corner
                if any(result["level"] is None or result["level"] < cap for result in results.values()):
                    worst_count[worst] += 1
                    by_state.setdefault(label, {}).setdefault(worst, []).append(f"{ghz:.1f}")
            lines.append(f"| {label} | {ghz:.1f} | " + " | ".join(cells + tail) + " |")

    lines += ["", "Lowest figure, by state (rows where every corner reaches the cap left out):", ""]
    for state, (label, _) in STATES.items():
        found = by_state.get(label)
        text = "; ".join(f"{corner} at {', '.join(ghz)} GHz" for corner, ghz in found.items()) if found \
            else f"every corner reaches {cap:+g} dBm"
        lines.append(f"- {label}: {text}")
    lines += ["", "Rows where each corner is the lowest: "
              + ", ".join(f"{corner} {count}" for corner, count in worst_count.items())
              + ". Between equal levels the corner with the higher peak Vce there counts as lower."]
    lines += [f"Note: {note}." for note in notes]
    return "\n".join(lines) + "\n", worst_count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--table-only", action="store_true", help="print the last run's table again")
    args = parser.parse_args()
    corners = args.corner.split(",")
    limit = vce_limit()
    results = ROOT / HOME / "results.json"
    status = 0

    if args.table_only:
        runs, netlists = load(results)
    else:
        start = time.monotonic()
        runs, netlists = {}, {}
        for corner in corners:
            netlists[corner] = run_corner(corner, limit, args.jobs, runs)
            save(runs, netlists, results)
        print(f"cw_limits: {sum(len(points) for points in runs.values())} runs in "
              f"{(time.monotonic() - start) / 60:.1f} min")

    text, _ = table(runs, limit, corners, netlists)
    (ROOT / HOME / "table.md").write_text(text)
    print("\n" + text)
    if any(figures is None for points in runs.values() for figures in points.values()):
        print("cw_limits: some runs failed", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
