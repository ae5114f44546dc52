"""Rows and figures with the coils' DC resistance at a small fraction of their loss, against the sign-off end"""
import argparse
import csv
import json
import math
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.crossings import limit_text, load

HOME = Path("build/coil_dc")
BASE = "signoff/lna.toml"
PARAMETER = "coil_dc_fraction"
SIGNOFF_FRACTION = 1.0
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BENCHES = ["sparam", "noise", "iip3_hg", "op", "wake", "off", "off_cw"]

# The curves benches give the 3.5 GHz points, where both ends have the same coil impedance and
# only the DC resistance moves a figure. The band edges also carry the two ends' loss slopes.
OWN_BENCHES = {"bias_point": str(HOME / "bias_point.sp"), "curves_sparam": "benches/curves_sparam.sp",
               "curves_noise": "benches/curves_noise.sp"}

# figures that no row judges: bench, name, label, unit
FIGURES = [
    ("bias_point", "q1_emitter_ma", "Q1 emitter current", "mA"),
    ("bias_point", "lc_drop_mv", "DC drop across Lc", "mV"),
    ("curves_sparam", "s21_hg_3p5_db", "high-gain S21 at 3.5 GHz", "dB"),
    ("curves_sparam", "s21_lg_3p5_db", "low-gain S21 at 3.5 GHz", "dB"),
    ("curves_noise", "nf_hg_3p5_db", "high-gain NF at 3.5 GHz", "dB"),
    ("op", "p_op_mw", "supply power, high gain", "mW"),
    ("sparam", "s22_hg_max_db", "high-gain S22, band maximum", "dB"),
    ("sparam", "s22_lg_max_db", "low-gain S22, band maximum", "dB"),
    ("sparam", "s12_hg_max_db", "high-gain S12, band maximum", "dB"),
    ("sparam", "s12_lg_max_db", "low-gain S12, band maximum", "dB"),
]

# Q1's emitter current is read in Le's winding, since the coil's R2 carries no DC
BIAS_DECK = """\
* Q1 emitter current and DC drop across Lc, high gain, settled
.include spice/lna.sp

Vcc VCC 0 {vdd}
Iref 0 IREF 50u
Ven en_src 0 {vlogic}
Ren en_src EN 1k
Vlg lg_src 0 0
Rlg lg_src LG 1k
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Rs RFIN 0 50
Rl RFOUT 0 50

.control
tran 1n 600n
let drop = v(VCC) - v(xdut.coll)
meas tran ie1 avg i(l.xdut.xle.l1) from=500n to=600n
meas tran lc_drop avg drop from=500n to=600n
let ie1_ma = ie1*1e3
let drop_mv = lc_drop*1e3
echo "q1_emitter_ma = $&ie1_ma"
echo "lc_drop_mv = $&drop_mv"
.endc
.end
"""

NUMBER = re.compile(r"^(\w+) = (\S+)$")


def write_config():
    (ROOT / HOME).mkdir(parents=True, exist_ok=True)
    (ROOT / OWN_BENCHES["bias_point"]).write_text(BIAS_DECK)
    lines = [f"include = {json.dumps(BASE)}", ""]
    for name, deck in OWN_BENCHES.items():
        lines += ["[[bench]]", f"name = {json.dumps(name)}", f"deck = {json.dumps(deck)}", ""]
    path = HOME / "lna.toml"
    (ROOT / path).write_text("\n".join(lines))
    return path


def printed(path, names):
    """The named figures of a run log; each must appear exactly once as a finite number."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = NUMBER.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{path}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    absent = [name for name in names if name not in found]
    if absent:
        raise ValueError(f"{path}: no {', '.join(absent)}")
    return found


def row_values(path, fraction):
    """Row values by (row, corner) from a values.csv, every record taken at the given fraction."""
    values = {}
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise ValueError(f"{path}: no records")
    for record in records:
        words = record["where"].split()
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        at = float(settings.get(PARAMETER, SIGNOFF_FRACTION))
        if at != fraction:
            raise ValueError(f"{path}: {record['row']} at {record['where']} is not at {PARAMETER}={fraction:g}")
        values.setdefault((record["row"], words[0]), []).append(float(record["value"]))
    return values


def run_folder(out, bench, corner):
    """The one run folder of a bench at a corner, with or without the fraction in its name."""
    folder = ROOT / out / "spec" / bench
    found = [path for path in folder.glob(f"{corner}*")
             if path.name == corner or path.name.startswith(f"{corner}_{PARAMETER}_")] if folder.is_dir() else []
    if len(found) != 1:
        raise ValueError(f"{folder.relative_to(ROOT)}: {len(found)} run folders for {corner}")
    return found[0]


def margin(row, values):
    """Least distance of the values inside the row's limits, negative when one is outside."""
    distances = []
    for value in values:
        if "min" in row:
            distances.append(value - row["min"])
        if "max" in row:
            distances.append(row["max"] - value)
    return min(distances)


def value_text(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def change_text(small, signoff):
    if len(small) == 1 and len(signoff) == 1:
        return f"{small[0] - signoff[0]:+.3g}"
    return f"{min(small) - min(signoff):+.3g} / {max(small) - max(signoff):+.3g}"


def simulate(config, fraction, out, jobs):
    """One signoff sim over every bench and corner, its CPU and wall time appended to its log."""
    shutil.rmtree(ROOT / out, ignore_errors=True)
    command = ["signoff", "sim", str(config), *BENCHES, *OWN_BENCHES, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", jobs, "--out", str(out)]
    if fraction != SIGNOFF_FRACTION:
        command += ["--at", f"{PARAMETER}={fraction:g}"]
    print(" ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(ROOT / f"{out}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            log.write(line)
        code = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    with open(ROOT / f"{out}.log", "a") as log:
        log.write(f"cpu_s = {cpu:.0f}\nwall_s = {time.monotonic() - start:.0f}\n")
    return code


def table(rows, small, signoff, fraction):
    """Table lines, missed rows at each end and missing figures."""
    lines = [f"| Row or figure | Limit | Corner | Fraction {fraction:g} | Fraction 1 (sign-off) | Change "
             f"| Margin at {fraction:g} | Margin at 1 |", "|---|---|---|---|---|---|---|---|"]
    misses, missing = [], []
    for row in rows:
        unit = f" {row['unit']}" if "unit" in row else ""
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        corners = [corner for corner in row.get("corners", CORNERS) if corner in CORNERS]
        if not corners:
            lines.append(f"| {name} | {limit_text(row)} | {', '.join(row['corners'])} | not run here, "
                         f"the row's corners are not among this target's | | | | |")
        for corner in corners:
            ends = [small.get((row["name"], corner)), signoff.get((row["name"], corner))]
            if not all(ends):
                missing.append(f"{row['name']} at {corner}")
                lines.append(f"| {name} | {limit_text(row)} | {corner} | missing | | | | |")
                continue
            margins = [margin(row, values) for values in ends]
            for label, values, least in zip((f"{PARAMETER}={fraction:g}", "sign-off end"), ends, margins):
                if least < 0:
                    kind = "stretch row" if row.get("stretch") else "row"
                    misses.append((row.get("stretch", False), f"{kind} {row['name']} at {corner}, {label}: "
                                   f"{value_text(values)}{unit}, limit {limit_text(row)}"))
            lines.append(f"| {name} | {limit_text(row)} | {corner} | {value_text(ends[0])}{unit} "
                         f"| {value_text(ends[1])}{unit} | {change_text(*ends)} "
                         f"| {margins[0]:.3g}{'' if margins[0] >= 0 else ' MISSED'} "
                         f"| {margins[1]:.3g}{'' if margins[1] >= 0 else ' MISSED'} |")
    for bench, figure, label, unit in FIGURES:
        for corner in CORNERS:
            ends = [small.get((figure, corner)), signoff.get((figure, corner))]
            if not all(ends):
                missing.append(f"{bench}.{figure} at {corner}")
                lines.append(f"| {label} ({figure}) | none | {corner} | missing | | | | |")
                continue
            lines.append(f"| {label} ({figure}) | none | {corner} | {value_text(ends[0])} {unit} "
                         f"| {value_text(ends[1])} {unit} | {change_text(*ends)} | | |")
    return lines, misses, missing


def read_end(out, fraction):
    """Row values and the figures without rows of one end, by (name, corner)."""
    values = row_values(ROOT / out / "spec" / "values.csv", fraction)
    for bench in sorted({bench for bench, _, _, _ in FIGURES}):
        names = [figure for figure_bench, figure, _, _ in FIGURES if figure_bench == bench]
        for corner in CORNERS:
            try:
                found = printed(run_folder(out, bench, corner) / "run.log", names)
            except (OSError, ValueError) as error:
                print(f"coil_dc: {error}", file=sys.stderr)
                continue
            for figure, value in found.items():
                values[(figure, corner)] = [value]
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fraction", type=float, default=0.05)
    parser.add_argument("-j", "--jobs", default="2")
    parser.add_argument("--tables-only", action="store_true", help="read the last runs again without simulating")
    args = parser.parse_args()
    if not 0 < args.fraction < SIGNOFF_FRACTION:
        parser.error(f"--fraction must lie between 0 and {SIGNOFF_FRACTION:g}")

    base = load(BASE)
    rows = [row for row in base["spec"] if row["figure"].split(".")[0] in BENCHES and not row.get("samples")]
    ends = {args.fraction: HOME / "fraction_small", SIGNOFF_FRACTION: HOME / "fraction_signoff"}

    failed = []
    if not args.tables_only:
        config = write_config()
        for fraction, out in ends.items():
            code = simulate(config, fraction, out, args.jobs)
            if code != 0:
                failed.append(str(out))

    try:
        small, signoff = (read_end(out, fraction) for fraction, out in ends.items())
    except (OSError, ValueError) as error:
        print(f"coil_dc: {error}", file=sys.stderr)
        return 1
    lines, misses, missing = table(rows, small, signoff, args.fraction)
    for fraction, out in ends.items():
        try:
            times = printed(ROOT / f"{out}.log", ["cpu_s", "wall_s"])
        except (OSError, ValueError) as error:
            print(f"coil_dc: {error}", file=sys.stderr)
            return 1
        lines.append(f"\nAt {PARAMETER}={fraction:g}: {times['cpu_s'] / 60:.1f} CPU minutes, "
                     f"{times['wall_s'] / 60:.1f} minutes wall time.")
    if misses:
        lines += ["", "Missed:"] + [f"  {text}" for _, text in misses]
    (ROOT / HOME / "table.md").write_text("\n".join(lines) + "\n")
    print("\n" + "\n".join(lines))

    status = 1 if any(not stretch for stretch, _ in misses) else 0
    if missing:
        print("\ncoil_dc: figures missing:\n  " + "\n  ".join(missing), file=sys.stderr)
        status = 1
    if failed and not misses and not missing:
        print(f"\ncoil_dc: signoff sim failed for {', '.join(failed)} with every figure present; "
              f"see {HOME}/NAME.log", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
