"""Results table in the README's form from the values that a signoff sim run left"""
import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.crossings import load, missed as outside


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def worst(row, values):
    """The value that is nearest its limit, or past it furthest, with where it was."""
    def margin(item):
        value = item[1]
        low = value - row["min"] if "min" in row else float("inf")
        high = row["max"] - value if "max" in row else float("inf")
        return min(low, high)
    return min(values, key=margin)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff sim or run folder")
    parser.add_argument("--config", default="signoff/lna.toml")
    args = parser.parse_args()

    path = Path(args.values)
    if not path.is_file():
        print(f"results_table: no {path}", file=sys.stderr)
        return 1
    found = defaultdict(list)
    with path.open() as file:
        for record in csv.DictReader(file):
            found[record["row"]].append((record["where"], float(record["value"]), record["unit"],
                                         record["netlist"]))

    missed, stretch_missed, absent = [], [], []
    print("| Row | Limit | Value | Where | Run | Netlist |")
    print("|---|---|---|---|---|---|")
    for row in load(args.config)["spec"]:
        name, bench = row["name"], row["figure"].split(".")[0]
        about = row.get("about", name) + (" (stretch)" if row.get("stretch") else "")
        if name not in found:
            absent.append(name)
            print(f"| {about} | {limit_text(row)} | no value | | {bench} | |")
            continue
        where, value, unit, netlist = worst(row, found[name])
        print(f"| {about} | {limit_text(row)} {row.get('unit', unit)} | {value:.4g} {unit} | {where} "
              f"| {bench} | {netlist} |")
        if outside(row, value):
            (stretch_missed if row.get("stretch") else missed).append(name)

    print()
    print("signoff names a run 'schematic' while lna_bias is one; the four core leaves are extracted.")
    if absent:
        print(f"rows with no value in this run: {', '.join(absent)}")
    if stretch_missed:
        print(f"stretch rows missed (they gate nothing): {', '.join(stretch_missed)}")
    if missed:
        print(f"missed: {', '.join(missed)}")
        return 1
    print("every row with a value is met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
