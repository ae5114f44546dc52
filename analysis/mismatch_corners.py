"""High-gain IIP3 over fixed-seed mismatch at the corners that the locked mismatch row leaves out"""
import argparse
import csv
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"
LIMITS = "signoff/lna.limits.toml"
OUT = Path("build/mismatch")
ROW = "iip3_hg_mismatch"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold,ff_cold,ff_hot")
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("-j", "--jobs", default="5")
    parser.add_argument("--tables-only", action="store_true",
                        help="read the last run again without simulating")
    args = parser.parse_args()
    corners = args.corner.split(",")

    rows = {row["name"]: row for row in tomllib.loads((ROOT / LIMITS).read_text())["spec"]}
    row = rows[ROW]
    bench = row["figure"].split(".")[0]

    failed = False
    if not args.tables_only:
        command = ["signoff", "sim", CONFIG, bench, "--corner", args.corner, "--samples", str(args.samples),
                   "-j", args.jobs, "--out", str(OUT)]
        print(" ".join(command), flush=True)
        failed = subprocess.run(command, cwd=ROOT).returncode != 0

    # nominal and samples by corner
    nominal, samples = {}, {corner: {} for corner in corners}
    with open(ROOT / OUT / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "iip3_hg":
                nominal[record["where"]] = float(record["value"])
            match = re.fullmatch(r"(\S+) sample (\d+)", record["where"])
            if record["row"] == ROW and match and match.group(1) in samples:
                samples[match.group(1)][int(match.group(2))] = float(record["value"])

    status = 0
    print(f"\n| Corner | Nominal, dBm | Samples | Least, dBm | Mean, dBm | Greatest, dBm | Sigma, dB "
          f"| Worst sample |")
    print("|---|---|---|---|---|---|---|---|")
    worst = None
    for corner in corners:
        values = samples[corner]
        if len(values) != args.samples or corner not in nominal:
            print(f"| {corner} | {nominal.get(corner, 'missing')} | {len(values)} of {args.samples} | | | | | |")
            status = 1
            continue
        number = min(values, key=values.get)
        least = values[number]
        print(f"| {corner} | {nominal[corner]:.2f} | {len(values)} | {least:.2f} "
              f"| {statistics.mean(values.values()):.2f} | {max(values.values()):.2f} "
              f"| {statistics.stdev(values.values()):.2f} | {number} |")
        if worst is None or least < worst[2]:
            worst = (corner, number, least)

    if worst:
        corner, number, least = worst
        verdict = "meets" if least >= row["min"] else "misses"
        print(f"\nWorst sample: {corner} sample {number}, {least:.2f} dBm, "
              f"which {verdict} the row's {row['min']:g} dBm")
        if least < row["min"]:
            status = 1
    if status or failed:
        print("mismatch_corners: a run failed, a sample is missing or a sample missed the row",
              file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
