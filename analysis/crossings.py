"""Every bench at the supply, logic-level and passive crossings that the specification's ranges allow"""
import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HOME = Path("build/crossings")
BASE = "signoff/lna.toml"
SWAPPED = {"wcs": "bcs", "bcs": "wcs"}

# name, corners, --at settings; the passive crossings' corners come from write_config
GROUPS = [
    ("slow_1v65", ["ss_cold", "ss_hot"], ["vdd=1.65"]),
    ("fast_1v35", ["ff_cold", "ff_hot"], ["vdd=1.35"]),
    ("passives", None, []),
    ("logic_1v08", ["tt", "ff_hot"], ["vlogic=1.08", "vdd=1.65"]),
]


def load(path, seen=()):
    """Corners, benches and rows of a configuration and everything it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        if include in seen:
            sys.exit(f"crossings: {include} includes itself")
        for key, items in load(include, (*seen, path)).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def write_config(corners):
    """Own configuration: each slow and fast corner with its resistors and capacitors at the other
    extreme, the MOS and HBT models kept; a crossing that the base configuration already has is
    taken from there. Returns the configuration's path and the crossings' names."""
    names = {corner["name"] for corner in corners}
    crossings = []
    lines = [f"include = {json.dumps(BASE)}", ""]
    for corner in corners:
        if corner["process"] not in ("ss", "ff") or not corner["res"] == corner["cap"] == corner["hbt"]:
            continue
        name = f"{corner['name']}_{SWAPPED[corner['res']]}_rc"
        crossings.append(name)
        if name in names:
            continue
        lines += ["[[corner]]", f"name = {json.dumps(name)}"]
        for key in ("process", "vdd", "temp", "hbt"):
            lines.append(f"{key} = {json.dumps(corner[key])}")
        for key in ("res", "cap"):
            lines.append(f"{key} = {json.dumps(SWAPPED[corner[key]])}")
        params = ", ".join(f"{name} = {json.dumps(value)}" for name, value in corner.get("params", {}).items())
        lines += [f"params = {{{params}}}", ""]
    path = HOME / "lna.toml"
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(lines))
    return path, crossings


def uses_vlogic(deck, seen=()):
    """Whether a deck or anything it includes reads the vlogic parameter."""
    path = ROOT / deck
    text = path.read_text()
    if "vlogic" in text:
        return True
    for line in text.splitlines():
        if line.lower().startswith(".include "):
            name = line.split(None, 1)[1].strip().strip("'\"")
            for candidate in (ROOT / name, path.parent / name):
                if candidate.exists() and candidate not in seen:
                    if uses_vlogic(candidate.relative_to(ROOT), (*seen, candidate)):
                        return True
                    break
    return False


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", default="5")
    parser.add_argument("--tables-only", action="store_true",
                        help="read the last runs again without simulating")
    args = parser.parse_args()

    base = load(BASE)
    config, passives = write_config(base["corner"])
    groups = [(name, passives if corners is None else corners, settings) for name, corners, settings in GROUPS]
    # the model's command benches characterise at the five sign-off corners only
    decks = {bench["name"]: bench["deck"] for bench in base["bench"] if "deck" in bench}
    benches = list(decks)
    skipped = [bench["name"] for bench in base["bench"] if "deck" not in bench]
    if skipped:
        print("not run at the crossings (command benches): " + ", ".join(skipped), flush=True)
    rows = [row for row in base["spec"]
            if row["figure"].split(".")[0] in benches and not row.get("samples")]

    # runs; signoff refuses a logic level for a deck that never reads it, so those benches run
    # at the group's other settings in a folder of their own
    failed = []
    folders = {}
    for name, corners, settings in groups:
        logic = [setting for setting in settings if setting.startswith("vlogic=")]
        parts = [(name, benches, settings)]
        if logic:
            deaf = [bench for bench in benches if not uses_vlogic(decks[bench])]
            rest = [setting for setting in settings if setting not in logic]
            parts = [(name, [bench for bench in benches if bench not in deaf], settings),
                     (f"{name}_no_vlogic", deaf, rest)]
        folders[name] = [part[0] for part in parts if part[1]]

        for folder, group_benches, group_settings in parts:
            if not group_benches or args.tables_only:
                continue
            command = ["signoff", "sim", str(config), *group_benches, "--corner", ",".join(corners),
                       "--samples", "0", "-j", args.jobs, "--out", str(HOME / folder)]
            for setting in group_settings:
                command += ["--at", setting]
            print(" ".join(command), flush=True)
            with open(ROOT / HOME / f"{folder}.log", "w") as log:
                process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True)
                for line in process.stdout:
                    sys.stdout.write(line)
                    log.write(line)
                if process.wait() != 0:
                    failed.append(folder)

    # values by row and crossing
    columns = []
    values = {}
    for name, corners, settings in groups:
        for folder in folders[name]:
            path = ROOT / HOME / folder / "spec" / "values.csv"
            if not path.exists():
                sys.exit(f"crossings: {path.relative_to(ROOT)} is missing")
            with open(path, newline="") as handle:
                for record in csv.DictReader(handle):
                    corner = record["where"].split()[0]
                    values.setdefault((record["row"], name, corner), []).append(float(record["value"]))
        label = " ".join(setting.replace("=", " ") + " V" for setting in settings)
        columns += [(name, corner, f"{corner} {label}".strip()) for corner in corners]

    # one table
    misses, missing = [], []
    print("\n| Row | Figure | Limit | " + " | ".join(label for _, _, label in columns) + " |")
    print("|---|---|---|" + "---|" * len(columns))
    for row in rows:
        cells = []
        for name, corner, label in columns:
            found = values.get((row["name"], name, corner))
            if not found:
                missing.append(f"{row['name']} at {label}")
                cells.append("missing")
                continue
            text = f"{min(found):.5g}" if len(found) == 1 else f"{min(found):.5g} to {max(found):.5g}"
            if any(missed(row, value) for value in found):
                if row.get("stretch"):
                    text += " (stretch, missed)"
                else:
                    text += " MISSED"
                    misses.append(f"{row['name']} ({row['figure']}, {limit_text(row)}) at {label}: {text}")
            cells.append(text)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row.get("corners"):
            name += f" (row at {', '.join(row['corners'])})"
        if row.get("at"):
            name += " (at " + ", ".join(f"{key} {value}" for key, value in row["at"].items()) + ")"
        print(f"| {name} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")

    status = 0
    if misses:
        print("\nMissed:\n  " + "\n  ".join(misses))
        status = 1
    if missing:
        print("\ncrossings: figures missing:\n  " + "\n  ".join(missing), file=sys.stderr)
        status = 1
    if failed and not misses and not missing:
        print(f"\ncrossings: signoff sim failed for {', '.join(failed)} with every figure present; "
              f"see {HOME}/NAME.log", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
