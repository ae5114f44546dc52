"""Two-tone level sweep in both gain modes, with the auxiliary transistor biased and grounded, and the
largest two-tone level that keeps every stress figure within its limit"""
import argparse
import json
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import cw_limits
from analysis.cw_limits import FIGURES, LIMITS, VECTORS, bracket, closest, emf, names, over

HOME = Path("build/tone_sweep")
DECKS = {"hg": "iip3_hg", "lg": "iip3_lg"}
MODES = {"hg": "high gain", "lg": "low gain"}
LEVELS = {"hg": [-40, -35, -30, -25, -22.5, -20, -17.5, -15],
          "lg": [-30, -25, -20, -15, -12.5, -10, -7.5, -5]}
CAPS_DBM = {"hg": -5, "lg": 5}
FLOOR_DBM = -50
MOVE_DB = 2.5
POST_FIGURES = ("iip3_dbm", "gain_db", "spur_rejection_db")

# stress over the two-tone include's own analysis window
WINDOW = ("50n", "150n")
CORE_LINE = re.compile(r"^(Xcore .*) vb_aux (.*lna_core)$", re.MULTILINE)


def level_name(dbm):
    return cw_limits.token(dbm)


def bench_name(mode, aux, dbm):
    return f"{mode}_aux_{aux}_{level_name(dbm)}"


def run_folder(name, corner):
    return ROOT / HOME / "out" / corner / name / "spec" / name / corner


def grounded_aux_include():
    """Copy of spice/ with vb_aux grounded at the core, and of the two-tone include that uses it."""
    spice = HOME / "aux_off" / "spice"
    if (ROOT / spice).exists():
        shutil.rmtree(ROOT / spice)
    shutil.copytree(ROOT / "spice", ROOT / spice)

    netlist = (ROOT / spice / "lna.sp").read_text()
    netlist, count = CORE_LINE.subn(r"\1 GND \2", netlist)
    if count != 1:
        sys.exit(f"tone_sweep: no single Xcore line with vb_aux in spice/lna.sp ({count} found)")
    (ROOT / spice / "lna.sp").write_text(netlist)

    include = (ROOT / "benches/iip3.inc").read_text()
    include, count = re.subn(r"^\.include spice/lna\.sp$", f".include {spice}/lna.sp", include,
                             flags=re.MULTILINE)
    if count != 1:
        sys.exit(f"tone_sweep: no single '.include spice/lna.sp' in benches/iip3.inc ({count} found)")
    path = HOME / "aux_off" / "iip3.inc"
    (ROOT / path).write_text(include)
    return path


def write_deck(mode, aux, dbm, include):
    source = (ROOT / f"benches/{DECKS[mode]}.sp").read_text().splitlines()
    title, count = re.subn(r", [-+0-9.]+ dBm a tone$", f", {dbm:g} dBm a tone, auxiliary {aux}", source[0])
    if count != 1:
        sys.exit(f"tone_sweep: the title of benches/{DECKS[mode]}.sp names no level")

    # the level decks keep the mode's lg_on and set only the EMF
    params = [line for line in source if line.startswith(".param")]
    if len(params) != 1 or not re.search(r"\bemf=\S+", params[0]):
        sys.exit(f"tone_sweep: benches/{DECKS[mode]}.sp has no single .param line with emf")
    param = re.sub(r"\bemf=\S+", f"emf={emf(dbm):.6g}", params[0])

    measures = []
    for name, vector in VECTORS.items():
        measures += [f"meas tran peak max {vector} from={WINDOW[0]} to={WINDOW[1]}", f'echo "{name} = $&peak"']
    path = HOME / "decks" / f"{bench_name(mode, aux, dbm)}.sp"
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join([title, param, f".include {include}", ".include benches/cw_stress.inc", "",
                                        ".control", *measures, ".endc", ".end"]) + "\n")
    return path


def posts():
    """Each mode's post line from signoff/lna.toml, with {pin} in place of its level."""
    config = tomllib.loads((ROOT / "signoff/lna.toml").read_text())
    found = {bench["name"]: bench.get("post", "") for bench in config["bench"]}
    lines = {}
    for mode, deck in DECKS.items():
        line, count = re.subn(r"--pin \S+", "--pin {pin}", found.get(deck, ""))
        if count != 1:
            sys.exit(f"tone_sweep: the {deck} post in signoff/lna.toml has no single --pin")
        lines[mode] = line
    return lines


def figures(folder):
    """Figures of one run: the post's 'name = value' lines and the deck's measures."""
    found = {}
    for log, wanted in (("post.log", POST_FIGURES), ("run.log", FIGURES)):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", line.strip())
            if match and match.group(1) in wanted:
                found[match.group(1)] = float(match.group(2))
    return found


def complete(found):
    return all(name in found for name in POST_FIGURES + FIGURES)


# search

def next_level(points, cap):
    """Up by MOVE_DB while everything passes, to the cap; otherwise as cw_limits.next_level."""
    low, high = bracket(points)
    if high is None:
        level = max(points) + MOVE_DB
        return level if level <= cap else None
    return cw_limits.next_level(points, down=MOVE_DB, floor=FLOOR_DBM)


def crossing(levels, values, target):
    """Level where values first reach target, interpolated; None if they never do."""
    for index, value in enumerate(values):
        if value >= target:
            if index == 0:
                return levels[0]
            low, high = values[index - 1], value
            return levels[index - 1] + (target - low) / (high - low) * (levels[index] - levels[index - 1])
    return None


def rating(points, limit, cap):
    """Largest level of one mode at one corner within every limit, what sets it, and its rank."""
    passed = {dbm: not over(found, limit) for dbm, found in points.items()}
    low, high = bracket(passed)
    if high is None:
        return {"level": low, "text": f"{low:+g} dBm or more", "by": f"none up to {low:+g} dBm",
                "rank": (low, -closest(points[low], limit)[1]), "open": True}
    by = names(over(points[high], limit))
    if low is None:
        return {"level": None, "text": f"below {high:+g} dBm", "by": by, "rank": (-float("inf"), 0.0),
                "open": False}
    return {"level": low, "text": f"{low:+.1f} dBm", "by": by, "rank": (low, -closest(points[low], limit)[1]),
            "open": False}


def search(corners, jobs, limit, results, progress=None):
    """The grid in both modes with M_aux biased and grounded, then the biased mode's limit to the
    step; results maps (mode, aux, corner) to {dBm: figures or None}."""
    includes = {"on": "benches/iip3.inc", "off": str(grounded_aux_include())}
    lines = posts()
    netlists = {}
    cpu = {}
    with ThreadPoolExecutor(jobs) as pool:
        running = {}

        def launch(mode, aux, corner, dbm):
            name = bench_name(mode, aux, dbm)
            deck = write_deck(mode, aux, dbm, includes[aux])
            future = pool.submit(cw_limits.simulate, name, deck, corner, lines[mode].format(pin=f"{dbm:g}"), HOME)
            running[future] = (mode, aux, corner, dbm)

        for corner in corners:
            for mode in DECKS:
                for aux in includes:
                    results.setdefault((mode, aux, corner), {})
                    for dbm in LEVELS[mode]:
                        launch(mode, aux, corner, dbm)
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                mode, aux, corner, dbm = running.pop(future)
                folder, status, seconds, netlist = future.result()
                netlists.setdefault(corner, netlist)
                cpu[corner] = cpu.get(corner, 0.0) + seconds
                found = figures(folder)
                if status != 0 or not complete(found):
                    print(f"tone_sweep: {corner} {bench_name(mode, aux, dbm)}: run failed or figures missing, "
                          f"see {folder}", file=sys.stderr)
                    found = None
                points = results[mode, aux, corner]
                points[dbm] = found

                # only the amplifier as built is rated
                busy = any(key[:3] == (mode, aux, corner) for key in running.values())
                if aux == "on" and not busy and all(value is not None for value in points.values()):
                    passed = {level: not over(value, limit) for level, value in points.items()}
                    level = next_level(passed, CAPS_DBM[mode])
                    if level is not None:
                        launch(mode, aux, corner, level)
            if progress:
                progress(results, netlists, cpu)
    return netlists, cpu


# results

def save(results, netlists, cpu, path):
    runs = [{"mode": mode, "aux": aux, "corner": corner, "dbm": dbm, "figures": found}
            for (mode, aux, corner), points in results.items() for dbm, found in points.items()]
    (ROOT / path).write_text(json.dumps({"netlists": netlists, "cpu_s": cpu, "runs": runs}, indent=1))


def load(path):
    saved = json.loads((ROOT / path).read_text())
    results = {}
    for run in saved["runs"]:
        results.setdefault((run["mode"], run["aux"], run["corner"]), {})[run["dbm"]] = run["figures"]
    return results, saved["netlists"], saved["cpu_s"]


def tables(results, limit, corners):
    """The level table, the compression and limit table, and the datasheet's list-table."""
    levels = ["| Mode | M_aux | Corner | Pin, dBm a tone | Gain, dB | Gain change, dB | IIP3, dBm | Q1 Vce, V "
              "| Q2 Vce, V | Q1 reverse Vbe, V | sg13_lv, V | sg13_hv, V | Spur rejection, dB |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    limits = ["| Mode | M_aux | Corner | Gain at the lowest level, dB | 1 dB compression, dBm a tone "
              "| Largest level within the limits, dBm a tone | Set by |",
              "|---|---|---|---|---|---|---|"]
    ratings = {}
    for mode in DECKS:
        for aux in ("on", "off"):
            for corner in corners:
                points = results.get((mode, aux, corner))
                if points is None:
                    continue
                failed = sorted(dbm for dbm, found in points.items() if found is None)
                good = {dbm: found for dbm, found in sorted(points.items()) if found is not None}
                for dbm, found in good.items():
                    change = found["gain_db"] - good[min(good)]["gain_db"]
                    levels.append(f"| {mode} | {aux} | {corner} | {dbm:g} | {found['gain_db']:.2f} | {change:+.2f} "
                                  f"| {found['iip3_dbm']:.2f} | " + " | ".join(f"{found[name]:.3f}" for name in FIGURES)
                                  + f" | {found['spur_rejection_db']:.1f} |")
                if failed:
                    levels += [f"| {mode} | {aux} | {corner} | {dbm:g} | run failed | | | | | | | | |" for dbm in failed]
                    limits.append(f"| {mode} | {aux} | {corner} | incomplete | | | |")
                    ratings.setdefault(mode, {})[corner] = None
                    continue

                grid = [dbm for dbm in good]
                small_signal = good[grid[0]]["gain_db"]
                p1db = crossing(grid, [small_signal - good[dbm]["gain_db"] for dbm in grid], 1.0)
                p1db_text = f"{p1db:.1f}" if p1db is not None else f"above {grid[-1]:g}"
                result = rating(good, limit, CAPS_DBM[mode])
                limits.append(f"| {mode} | {aux} | {corner} | {small_signal:.2f} | {p1db_text} | {result['text']} "
                              f"| {result['by']} |")
                if aux == "on":
                    ratings.setdefault(mode, {})[corner] = result

    rst = [f".. Written by analysis/tone_sweep.py (make tone-sweep) at {', '.join(corners)}.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Mode", "     - Largest two-tone level, each tone", "     - Set by", "     - Worst corner"]
    for mode, found in ratings.items():
        if any(result is None for result in found.values()):
            rst += [f"   * - {MODES[mode].capitalize()}", "     - not found", "     - a run failed", "     -"]
            continue
        worst = min(found, key=lambda corner: found[corner]["rank"])
        where = "every corner" if all(result["open"] for result in found.values()) else worst
        rst += [f"   * - {MODES[mode].capitalize()}", f"     - {found[worst]['text']}", f"     - {found[worst]['by']}",
                f"     - {where}"]
    return "\n".join(levels) + "\n", "\n".join(limits) + "\n", "\n".join(rst) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=",".join(cw_limits.CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=5)
    parser.add_argument("--tables-only", action="store_true", help="write the last run's tables again")
    args = parser.parse_args()
    corners = args.corner.split(",")
    limit = cw_limits.limits()
    saved = HOME / "results.json"

    if args.tables_only:
        results, netlists, cpu = load(saved)
        corners = [corner for corner in corners if any(key[2] == corner for key in results)]
    else:
        start = time.monotonic()
        results = {}
        netlists, cpu = search(corners, args.jobs, limit, results,
                               progress=lambda results, netlists, cpu: save(results, netlists, cpu, saved))
        save(results, netlists, cpu, saved)
        count = sum(len(points) for points in results.values())
        print(f"tone_sweep: {count} runs, {sum(cpu.values()) / 3600:.1f} CPU hours, "
              f"{(time.monotonic() - start) / 3600:.1f} hours")

    level_table, limit_table, rst = tables(results, limit, corners)
    netlist_text = cw_limits.described(netlists)
    limit_text = ", ".join(f"{LIMITS[name][1]} {limit[name]:g} V" for name in FIGURES)
    header = f"Two tones 20 MHz apart about 3.5 GHz, stress from {WINDOW[0]} to {WINDOW[1]} ({netlist_text}).\n\n"
    cpu_text = "\nCPU time: " + ", ".join(f"{corner} {cpu.get(corner, 0) / 3600:.2f} h" for corner in corners) + ".\n"
    markdown = header + level_table + f"\nLimits: {limit_text}.\n\n" + limit_table + cpu_text
    (ROOT / HOME / "table.md").write_text(markdown)
    (ROOT / HOME / "ratings.rst").write_text(rst)
    print("\n" + markdown + "\n" + rst)

    if any(found is None for points in results.values() for found in points.values()):
        print("tone_sweep: some runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
