"""Linear study of bypass-switch placements around the drawn core, S-parameters in both states"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HOME = Path("build/bypass_study")
FIGURES = ("amp_s21_min_db", "amp_s11_max_db", "bypass_s21_min_db", "bypass_s11_max_db")

# the core and bias as in lna, with the amplifier's enable and every switch gate from ideal
# sources (a study, not the product); byp=1 turns the amplifier off and the bypass on
HEAD = """\
* Bypass study: {title}
.include spice/coil.sp
.include spice/lna_core.sp
.param l_in=3.15n l_degen=0.36n l_tank=2.05n coil_dc_fraction=1
.param byp=0
Vcc VCC 0 {{vdd}}
Iref 0 IREF 50u
Ven en 0 {{(1-byp)*vlogic}}
Xbias VCC 0 IREF en 0 vb_main vb_casc vb_aux sw_gate en_bleed precharge mute lna_bias
Xmain {rf_core} base emit cn coll vb_main vb_casc en_bleed 0 0 gnd_cb gnd_sn lna_main
Lcb_loop gnd_cb 0 {{cb_loop}}
Lsnub_loop gnd_sn 0 {{snub_loop}}
Xaux cn vb_aux 0 lna_aux
Xgainsw coll base sw_gate precharge 0 lna_gainsw
Xtap coll {tap} 0 lna_tap
Xwiring rf_in base emit cn coll RFOUT 0 lna_wiring
Xlg RFIN rf_in coil L={{l_in}}
Xle emit 0 coil L={{l_degen}}
Xlc VCC coll coil L={{l_tank}}
Vamp gate_amp_source 0 {{(1-byp)*vdd}}
Vbyp gate_byp_source 0 {{byp*vdd}}
"""

TAIL = """\
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 6 3.3e9 3.8e9
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let a21 = vecmin(s21)
let a11 = vecmax(s11)
echo "amp_s21_min_db = $&a21"
echo "amp_s11_max_db = $&a11"
alterparam byp=1
reset
sp lin 6 3.3e9 3.8e9
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let b21 = vecmin(s21)
let b11 = vecmax(s11)
echo "bypass_s21_min_db = $&b21"
echo "bypass_s11_max_db = $&b11"
.endc
.end
"""


def switch(name, drain, gate, source, width):
    """An hv NMOS with its own 20 kohm gate feed, so no two switches share a gate node at RF."""
    fingers = max(1, round(width / 2))
    return (f"R{name} {gate}_source {name}_gate 20k\n"
            f"X{name} {drain} {name}_gate {source} 0 sg13_hv_nmos w={width}u l=0.45u ng={fingers}\n")


def tee(width, shunt, start="RFIN"):
    """Two series switches with a shunt to GND between them, on when the bypass is off."""
    return (switch("b1", start, "gate_byp", "middle", width) + switch("b2", "middle", "gate_byp", "RFOUT", width)
            + switch("bs", "middle", "gate_amp", "0", shunt) + "Rh_middle middle 0 10k\n")


VARIANTS = {
    "none": ("no bypass, the reference", "rf_in", "RFOUT", ""),
    "series": ("series switches in the amplifier's input and output, and a tee at the pins",
               "rf_core", "rf_tap",
               switch("in", "rf_in", "gate_amp", "rf_core", 400) + switch("out", "rf_tap", "gate_amp", "RFOUT", 400)
               + tee(200, 20) + "Rh_core rf_core 0 10k\nRh_tap rf_tap 0 10k\n"),
    "input": ("a series switch in the amplifier's input only, and a tee at the pins", "rf_core", "RFOUT",
              switch("in", "rf_in", "gate_amp", "rf_core", 400) + tee(200, 20) + "Rh_core rf_core 0 10k\n"),
    "output": ("a series switch in the amplifier's output only, and a tee at the pins", "rf_in", "rf_tap",
               switch("out", "rf_tap", "gate_amp", "RFOUT", 400) + tee(200, 20) + "Rh_tap rf_tap 0 10k\n"),
    "pins": ("a tee at the pins, the amplifier off but not isolated", "rf_in", "RFOUT", tee(200, 20)),
    "shunt": ("a shunt switch from rf_in to GND and a tee behind a series MIM at RFIN",
              "rf_in", "RFOUT",
              switch("shunt", "rf_in", "gate_byp", "0", 100) + "Xcb RFIN nb cap_cmim w=35u l=35u\n"
              + "Rh_nb nb 0 10k\n" + tee(200, 20, start="nb")),
    "hybrid": ("the shunt switch at rf_in, a series switch in the amplifier's output, and the tee behind "
               "a series MIM at RFIN", "rf_in", "rf_tap",
               switch("shunt", "rf_in", "gate_byp", "0", 100) + switch("out", "rf_tap", "gate_amp", "RFOUT", 400)
               + "Rh_tap rf_tap 0 10k\nXcb RFIN nb cap_cmim w=35u l=35u\nRh_nb nb 0 10k\n" + tee(200, 20, start="nb")),
    "branch": ("a switched branch from coll to base, like the feedback branch without R_f",
               "rf_in", "RFOUT",
               "Xc1 coll branch_drain cap_cmim w=30u l=30u\n" + switch("branch", "branch_drain", "gate_byp", "branch_source", 100)
               + "Xc2 branch_source base cap_cmim w=30u l=30u\n"
               + "Rh_drain branch_drain 0 10k\nRh_source branch_source 0 10k\n"),
}


def write(name):
    title, rf_core, tap, body = VARIANTS[name]
    deck = HEAD.format(title=title, rf_core=rf_core, tap=tap) + body + TAIL
    path = HOME / "decks" / f"bypass_{name}.sp"
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text(deck)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt,ss_hot")
    parser.add_argument("-j", "--jobs", default="5")
    args = parser.parse_args()

    lines = ['include = "signoff/lna.toml"', ""]
    for name in VARIANTS:
        lines += ["[[bench]]", f"name = {json.dumps('bypass_' + name)}", f"deck = {json.dumps(str(write(name)))}", ""]
    (ROOT / HOME / "lna.toml").write_text("\n".join(lines))
    out = HOME / "out"
    command = ["signoff", "sim", str(HOME / "lna.toml"), *[f"bypass_{name}" for name in VARIANTS],
               "--corner", args.corner, "--samples", "0", "-j", args.jobs, "--out", str(out)]
    print(" ".join(command), flush=True)
    status = subprocess.run(command, cwd=ROOT).returncode

    print("\n| Placement | Corner | High-gain S21, least, dB | High-gain S11, greatest, dB "
          "| Bypass S21, least, dB | Bypass S11, greatest, dB |")
    print("|---|---|---|---|---|---|")
    for name in VARIANTS:
        for corner in args.corner.split(","):
            log = ROOT / out / "spec" / f"bypass_{name}" / corner / "run.log"
            found = dict(re.findall(r"^(\w+) = (\S+)", log.read_text(), re.MULTILINE)) if log.exists() else {}
            if not all(figure in found for figure in FIGURES):
                print(f"| {name} | {corner} | missing | | | |")
                status = 1
                continue
            print(f"| {name} | {corner} | " + " | ".join(f"{float(found[f]):.2f}" for f in FIGURES) + " |")
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
