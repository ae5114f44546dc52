"""Two-tone level sweep in both gain modes, with the auxiliary transistor biased and grounded"""
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HOME = Path("build/tone_sweep")
DECKS = {"hg": "iip3_hg", "lg": "iip3_lg"}
LEVELS = {"hg": [-40, -35, -30, -25, -22.5, -20, -17.5, -15],
          "lg": [-30, -25, -20, -15, -12.5, -10, -7.5, -5]}
POST_FIGURES = ("iip3_dbm", "gain_db", "spur_rejection_db")
DECK_FIGURES = ("vce_peak_v", "lv_peak_v")
VCE_ROWS = {"hg": "vce_peak_hg", "lg": "vce_peak_lg"}
CORE_LINE = re.compile(r"^(Xcore .*) vb_aux (.*lna_core)$", re.MULTILINE)


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def level_name(dbm):
    return f"m{-dbm:g}".replace(".", "p")


def bench_name(mode, aux, dbm):
    return f"{mode}_aux_{aux}_{level_name(dbm)}"


def grounded_aux_include():
    """Copy of spice/ with vb_aux grounded at the core, and of the two-tone include that uses it."""
    spice = HOME / "aux_off" / "spice"
    if spice.exists():
        shutil.rmtree(spice)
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

    path = HOME / "decks" / f"{bench_name(mode, aux, dbm)}.sp"
    (ROOT / path).write_text(f"{title}\n{param}\n.include {include}\n.end\n")
    return path


def write_config(levels):
    config = tomllib.loads((ROOT / "signoff/lna.toml").read_text())
    posts = {bench["name"]: bench.get("post") for bench in config["bench"]}

    (ROOT / HOME / "decks").mkdir(parents=True, exist_ok=True)
    includes = {"on": "benches/iip3.inc", "off": grounded_aux_include()}
    lines = ['include = "signoff/lna.toml"', ""]
    names = []
    for mode, deck in DECKS.items():
        for aux, include in includes.items():
            for dbm in levels[mode]:
                name = bench_name(mode, aux, dbm)
                post, count = re.subn(r"--pin \S+", f"--pin {dbm:g}", posts[deck])
                if count != 1:
                    sys.exit(f"tone_sweep: the {deck} post in signoff/lna.toml has no single --pin")
                deck_path = write_deck(mode, aux, dbm, include)
                lines += ["[[bench]]", f"name = {json.dumps(name)}", f"deck = {json.dumps(str(deck_path))}",
                          f"post = {json.dumps(post)}", ""]
                names.append(name)

    path = HOME / "lna.toml"
    (ROOT / path).write_text("\n".join(lines))
    return path, names


def figures(folder):
    """Figures of one run: the post's 'name = value' lines and the deck's measures."""
    found = {}
    for log, names in (("post.log", POST_FIGURES), ("run.log", DECK_FIGURES)):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
            if match and match.group(1) in names:
                found[match.group(1)] = float(match.group(2))
    return found


def crossing(levels, values, target):
    """Level where values first reach target, interpolated; None if they never do."""
    for index, value in enumerate(values):
        if value >= target:
            if index == 0:
                return levels[0]
            low, high = values[index - 1], value
            return levels[index - 1] + (target - low) / (high - low) * (levels[index] - levels[index - 1])
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt,ss_hot")
    parser.add_argument("-j", "--jobs", default="5")
    parser.add_argument("--tables-only", action="store_true",
                        help="read the last run again without simulating")
    args = parser.parse_args()
    corners = args.corner.split(",")
    out = HOME / "out"

    config, names = write_config(LEVELS)
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())["spec"]}
    vce_limits = {mode: rows[name]["max"] for mode, name in VCE_ROWS.items()}
    status = 0
    if not args.tables_only:
        command = ["signoff", "sim", str(config), *names, "--corner", args.corner,
                   "--samples", "0", "-j", args.jobs, "--out", str(out)]
        print(" ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            print("tone_sweep: signoff sim failed", file=sys.stderr)
            status = 1

    # one line a point
    missing = []
    results = {}
    print("\n| Mode | M_aux | Corner | Pin, dBm a tone | Gain, dB | Gain change, dB | IIP3, dBm "
          "| Peak Vce, V | Peak lv, V | Spur rejection, dB |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for mode in DECKS:
        for aux in ("on", "off"):
            for corner in corners:
                points = []
                for dbm in LEVELS[mode]:
                    run = figures(ROOT / out / "spec" / bench_name(mode, aux, dbm) / corner)
                    absent = [name for name in POST_FIGURES + DECK_FIGURES if name not in run]
                    if absent:
                        missing.append(f"{bench_name(mode, aux, dbm)} {corner}: {', '.join(absent)}")
                        print(f"| {mode} | {aux} | {corner} | {dbm:g} | missing | | | | | |")
                        continue
                    points.append((dbm, run))
                    change = run["gain_db"] - points[0][1]["gain_db"]
                    print(f"| {mode} | {aux} | {corner} | {dbm:g} | {run['gain_db']:.2f} | {change:+.2f} "
                          f"| {run['iip3_dbm']:.2f} | {run['vce_peak_v']:.3f} | {run['lv_peak_v']:.3f} "
                          f"| {run['spur_rejection_db']:.1f} |")
                results[mode, aux, corner] = points

    # compression and stress limits
    print("\n| Mode | M_aux | Corner | Gain at the lowest level, dB | 1 dB compression, two tones, dBm a tone "
          "| Highest level with peak Vce under the row's limit, dBm a tone |")
    print("|---|---|---|---|---|---|")
    for (mode, aux, corner), points in results.items():
        if len(points) != len(LEVELS[mode]):
            print(f"| {mode} | {aux} | {corner} | incomplete | | |")
            continue
        levels = [dbm for dbm, _ in points]
        small_signal = points[0][1]["gain_db"]
        compression = [small_signal - run["gain_db"] for _, run in points]
        vce = [run["vce_peak_v"] for _, run in points]
        p1db = crossing(levels, compression, 1.0)
        vce_level = crossing(levels, vce, vce_limits[mode])
        p1db_text = f"{p1db:.1f}" if p1db is not None else \
            f"above {levels[-1]:g} ({max(compression):.2f} dB at most)"
        if vce_level is None:
            vce_text = f"above {levels[-1]:g} ({max(vce):.3f} V at most)"
        elif vce[0] >= vce_limits[mode]:
            vce_text = f"below {levels[0]:g} ({vce[0]:.3f} V there)"
        else:
            vce_text = f"{vce_level:.1f} (limit {vce_limits[mode]:g} V)"
        print(f"| {mode} | {aux} | {corner} | {small_signal:.2f} | {p1db_text} | {vce_text} |")

    if missing:
        print("\ntone_sweep: figures missing:\n  " + "\n  ".join(missing), file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
