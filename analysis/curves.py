"""Runs behind the datasheet's curves: S-parameters, wide-band S21, noise figure and wake-up at every corner"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HOME = Path("build/curves")
BASE = "signoff/lna.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NEW_BENCHES = {"curves_sparam": "benches/curves_sparam.sp", "curves_noise": "benches/curves_noise.sp",
               "curves_s21_wide": "benches/curves_s21_wide.sp"}

# files and printed figures that each run must leave
EXPECTED = {
    "curves_sparam": ("curves.txt", "run.log", ("s21_hg_3p5_db", "s21_lg_3p5_db")),
    "curves_noise": ("nf.txt", "run.log", ("nf_hg_3p5_db",)),
    "curves_s21_wide": ("s21_wide.txt", "run.log", ("s21_hg_2p6_db", "s21_hg_band_min_db", "s21_hg_5p0_db",
                                                     "s21_lg_2p6_db", "s21_lg_band_min_db", "s21_lg_5p0_db")),
    "wake": ("tran.txt", "post.log", ("wake_ns", "gain_db")),
    "wake_lg": ("tran.txt", "post.log", ("wake_ns", "gain_db")),
}


def write_config():
    lines = [f"include = {json.dumps(BASE)}", ""]
    for name, deck in NEW_BENCHES.items():
        lines += ["[[bench]]", f"name = {json.dumps(name)}", f"deck = {json.dumps(deck)}", ""]
    path = HOME / "lna.toml"
    (ROOT / HOME).mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(lines))
    return path


def printed(path):
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def check(out, corners):
    """Problems with the runs' files and figures, one line each."""
    problems = []
    for bench, (data, log, names) in EXPECTED.items():
        for corner in corners:
            folder = out / "spec" / bench / corner
            for name in (data, log):
                if not (ROOT / folder / name).is_file() or (ROOT / folder / name).stat().st_size == 0:
                    problems.append(f"{folder / name}: missing or empty")
            if (ROOT / folder / log).is_file():
                figures = printed(ROOT / folder / log)
                absent = [name for name in names if name not in figures]
                if absent:
                    problems.append(f"{folder / log}: no {', '.join(absent)}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", default="3")
    parser.add_argument("--check-only", action="store_true", help="check the last run without simulating")
    args = parser.parse_args()
    corners = args.corner.split(",")
    out = HOME / "out"
    status = 0

    if not args.check_only:
        config = write_config()
        command = ["signoff", "sim", str(config), *EXPECTED, "--corner", args.corner,
                   "--samples", "0", "-j", args.jobs, "--out", str(out)]
        print(" ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            print("curves: signoff sim failed", file=sys.stderr)
            status = 1

    problems = check(out, corners)
    if problems:
        print("curves: runs incomplete:\n  " + "\n  ".join(problems), file=sys.stderr)
        status = 1
    else:
        print(f"curves: {len(EXPECTED)} benches at {len(corners)} corners complete in {out}/spec")
    return status


if __name__ == "__main__":
    sys.exit(main())
