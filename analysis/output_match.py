"""Output match study: low-gain branches, tap and tank damping on copies of the core, sparam and noise"""
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.coil_dc import printed

HOME = Path("build/output_match")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DECKS = {"sparam": "benches/sparam.sp", "noise": "benches/noise.sp"}
SPARAM = ["s21_hg_min_db", "s11_hg_max_db", "s11_lg_max_db", "s22_hg_max_db", "s22_lg_max_db"]

# name: what it is, changes to a schematic copy of lna_gainsw, tap ratio (1 + C2/C1, drawn 2) of a
# schematic copy of lna_tap, parameters (r_shunt across Lc, l_tank). None keeps the drawn leaf. Gain-switch changes
# scale a device's drawn width, length or MIM area, or hold a branch's switch off in low gain.
VARIANTS = {
    "gainsw_copy": ("lna_gainsw as a schematic copy, as drawn", {}, None, {}),
    "load_only": ("feedback branch held off in low gain", {"M_sw": "off"}, None, {}),
    "feedback_only": ("load branch held off in low gain", {"M_t": "off"}, None, {}),
    "r_f_x2": ("R_f drawn twice as long", {"R_f": 2}, None, {}),
    "r_f_x4": ("R_f drawn four times as long", {"R_f": 4}, None, {}),
    "c_f1_half": ("C_f1 at half its area", {"C_f1": 0.5}, None, {}),
    "r_t_x2": ("R_t drawn twice as long", {"R_t": 2}, None, {}),
    "c_t_x2": ("C_t at twice its area", {"C_t": 2}, None, {}),
    "c_t_half": ("C_t at half its area", {"C_t": 0.5}, None, {}),
    "tap_copy": ("lna_tap as a schematic copy, as drawn", None, 2.0, {}),
    "tap_1p5": ("tap ratio 1.5, series capacitance kept", None, 1.5, {}),
    "tap_2p5": ("tap ratio 2.5, series capacitance kept", None, 2.5, {}),
    "shunt_1k": ("1 kohm across Lc", None, None, {"r_shunt": 1000}),
    "shunt_500": ("500 ohm across Lc", None, None, {"r_shunt": 500}),
    "shunt_300": ("300 ohm across Lc", None, None, {"r_shunt": 300}),
    "lc_1p9": ("Lc 1.9 nH", None, None, {"l_tank": "1.9n"}),
    "lc_2p05": ("Lc 2.05 nH", None, None, {"l_tank": "2.05n"}),
}

# device lines of the schematic netlists, and which of their parameters a scale applies to
SCALED = {"C_f1": ("w", "l"), "R_f": ("l",), "M_sw": ("w",), "C_t": ("w", "l"), "R_t": ("l",), "M_t": ("w",)}


def netlist(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    text = path.read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return body.group(0)


def set_parameter(line, name, value):
    new, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.9g}", line)
    if count != 1:
        raise ValueError(f"no single {name}= in: {line}")
    return new


def parameter(line, name):
    match = re.search(rf"\b{name}=([-+0-9.eE]+)(u)?\b", line)
    if not match:
        raise ValueError(f"no {name}= in: {line}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1)


def gain_switch(changes):
    """lna_gainsw's schematic, renamed, with devices scaled or a branch's switch held off."""
    lines = netlist("lna_gainsw").replace(".subckt lna_gainsw ", ".subckt gainsw_study ", 1).splitlines()
    for device, change in changes.items():
        index = [k for k, line in enumerate(lines) if line.startswith(f"X{device} ")]
        if len(index) != 1:
            raise ValueError(f"lna_gainsw: {len(index)} lines for X{device}")
        line = lines[index[0]]
        if change == "off":
            words = line.split()
            if words[2] != "gate":
                raise ValueError(f"lna_gainsw: X{device} gate is {words[2]}, not gate")
            words[2] = "GND"
            lines[index[0]] = " ".join(words)
            continue
        names = SCALED[device]
        for name in names:
            line = set_parameter(line, name, parameter(line, name) * change ** (1 / len(names)))
        lines[index[0]] = line
    return "\n".join(lines)


def tap(ratio):
    """lna_tap's schematic, renamed, with C1 and C2 resized for the ratio at the same series capacitance."""
    c1_scale, c2_scale = ratio / (ratio - 1) / 2, ratio / 2
    lines = netlist("lna_tap").replace(".subckt lna_tap ", ".subckt tap_study ", 1).splitlines()
    for index, line in enumerate(lines):
        for prefix, scale in (("XC1", c1_scale), ("XC2", c2_scale)):
            if line.startswith(prefix):
                for name in ("w", "l"):
                    line = set_parameter(line, name, parameter(line, name) * math.sqrt(scale))
        lines[index] = line
    return "\n".join(lines)


def core(gainsw_cell, tap_cell):
    """lna and lna_core from the project's netlist, renamed, with the given gain switch and tap."""
    texts = {}
    for cell, path in (("lna", "spice/lna.sp"), ("lna_core", "spice/lna_core.sp")):
        text = (ROOT / path).read_text()
        body = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", text, re.MULTILINE | re.DOTALL)
        if not body:
            raise ValueError(f"{path}: no subcircuit {cell}")
        texts[cell] = body.group(0)
    lna = texts["lna"].replace(".subckt lna ", ".subckt lna_study ", 1).replace(".ends lna", ".ends lna_study")
    lna, count = re.subn(r" lna_core$", " lna_core_study", lna, flags=re.MULTILINE)
    study = texts["lna_core"].replace(".subckt lna_core ", ".subckt lna_core_study ", 1)
    study = study.replace(".ends lna_core", ".ends lna_core_study")
    study, gainsw = re.subn(r"^(Xgainsw .*) lna_gainsw$", rf"\1 {gainsw_cell}", study, flags=re.MULTILINE)
    study, taps = re.subn(r"^(Xtap .*) lna_tap$", rf"\1 {tap_cell}", study, flags=re.MULTILINE)
    lna, lc = re.subn(r"^(Xlc (\S+) (\S+) coil .*)$", r"\1\nR_shunt \2 \3 {r_shunt}", lna, flags=re.MULTILINE)
    if (count, gainsw, taps, lc) != (1, 1, 1, 1):
        raise ValueError("lna or lna_core no longer has one core, gain switch, tap and Lc line each")
    return lna + "\n" + study


def write_deck(name, bench):
    title, changes, ratio, params = VARIANTS[name]
    text = (ROOT / DECKS[bench]).read_text()
    text, count = re.subn(r"^(Xdut .*) lna$", r"\1 lna_study", text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECKS[bench]}: no single Xdut ... lna line")
    lines = text.splitlines()
    leaves = [core("lna_gainsw" if changes is None else "gainsw_study", "lna_tap" if ratio is None else "tap_study")]
    if changes is not None:
        leaves.append(gain_switch(changes))
    if ratio is not None:
        leaves.append(tap(ratio))
    body = [f"* Output match study, {bench}: {title}", *lines[1:-1],
            "", *[f".param {key}={value}" for key, value in {"r_shunt": "1e12", **params}.items()], *leaves, ".end"]
    if lines[-1].strip().lower() != ".end":
        raise ValueError(f"{DECKS[bench]}: does not end with .end")
    path = HOME / "decks" / f"{name}_{bench}.sp"
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(body) + "\n")
    return path


def write_config():
    lines = ['include = "signoff/lna.toml"', ""]
    for name in VARIANTS:
        for bench in DECKS:
            lines += ["[[bench]]", f"name = {json.dumps(f'{name}_{bench}')}",
                      f"deck = {json.dumps(str(write_deck(name, bench)))}", ""]
    path = HOME / "lna.toml"
    (ROOT / path).write_text("\n".join(lines))
    return path


def figures(out, bench, corner, kind):
    """The study's figures of one run: the S-parameter maxima, S21 and the step, or NF."""
    log = ROOT / out / "spec" / bench / corner / "run.log"
    if kind == "noise":
        return printed(log, ["nf_hg_max_db"])
    found = printed(log, SPARAM)
    steps = [float(value) for value in re.findall(r"^gain_step_db = (\S+)$", log.read_text(), re.MULTILINE)]
    if len(steps) != 6:
        raise ValueError(f"{log}: {len(steps)} gain steps, not 6")
    found["step_min_db"], found["step_max_db"] = min(steps), max(steps)
    return found


def worst(values):
    """Worst of each figure over the corners: least S21 and step minimum, greatest of the rest."""
    result = {}
    for key in values[0]:
        pick = min if key in ("s21_hg_min_db", "step_min_db") else max
        result[key] = pick(value[key] for value in values)
    return result


COLUMNS = [("s21_hg_min_db", "S21 hg, least"), ("step_min_db", "step, least"), ("step_max_db", "step, greatest"),
           ("s11_hg_max_db", "S11 hg"), ("s11_lg_max_db", "S11 lg"), ("nf_hg_max_db", "NF hg"),
           ("s22_hg_max_db", "S22 hg"), ("s22_lg_max_db", "S22 lg")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", default="2")
    parser.add_argument("--tables-only", action="store_true", help="read the last runs again without simulating")
    args = parser.parse_args()

    out = HOME / "out"
    status = 0
    if not args.tables_only:
        shutil.rmtree(ROOT / HOME, ignore_errors=True)
        (ROOT / HOME).mkdir(parents=True)
        config = write_config()
        benches = ["sparam", "noise"] + [f"{name}_{bench}" for name in VARIANTS for bench in DECKS]
        command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(CORNERS), "--samples", "0",
                   "-j", args.jobs, "--out", str(out)]
        print(" ".join(command), flush=True)
        with open(ROOT / HOME / "sim.log", "w") as log:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode

    # the drawn core first, from the bench decks themselves
    header = "| Variant | " + " | ".join(label for _, label in COLUMNS) + " |"
    lines = ["Worst over " + ", ".join(CORNERS) + ", dB", "", header, "|---" * (len(COLUMNS) + 1) + "|"]
    for name, (sparam, noise) in [("drawn", ("sparam", "noise"))] + [(name, (f"{name}_sparam", f"{name}_noise"))
                                                                    for name in VARIANTS]:
        try:
            values = [{**figures(out, sparam, corner, "sparam"), **figures(out, noise, corner, "noise")}
                      for corner in CORNERS]
        except (OSError, ValueError) as error:
            print(f"output_match: {error}", file=sys.stderr)
            lines.append(f"| {name} | missing |" + " |" * (len(COLUMNS) - 1))
            status = 1
            continue
        result = worst(values)
        lines.append(f"| {name} | " + " | ".join(f"{result[key]:.2f}" for key, _ in COLUMNS) + " |")
    lines += ["", "Variants:"] + [f"  {name}: {title}" for name, (title, _, _, _) in VARIANTS.items()]
    (ROOT / HOME / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
