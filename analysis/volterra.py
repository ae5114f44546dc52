"""IM3 of the cascode with the auxiliary at cn, by Volterra series at 3.5 GHz"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"tt": ("tt", "typ", "typ", 1.5, 27, 1.2), "ss_cold": ("ss", "wcs", "wcs", 1.35, -40, 1.08),
           "ss_hot": ("ss", "wcs", "wcs", 1.35, 85, 1.08), "ff_cold": ("ff", "bcs", "bcs", 1.65, -40, 1.32),
           "ff_hot": ("ff", "bcs", "bcs", 1.65, 85, 1.32)}
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# sizes from the schematics and lna.sp
LG, LE = 3.15e-9, 0.36e-9
R_B, R_REPLICA = 1e3, 20e3
C_IN, C_BE, C_AC = 24e-6, 22e-6, 30e-6
R_G, C_VBMAIN = 1e3, 2e-12
TAU_F, RE_Q1, RE_Q2 = 0.208e-12, 7.13 * 4 / 10 / 2, 7.13 * 4 / 10 / 2
C_JE, C_CN, C_GS = 70e-15, 0.3e-12, 0.2e-12
WIRE_BASE, WIRE_EMIT = 30e-15, 20e-15


def cmim(side):
    return side * side * 1.5e-3 + 4 * side * 40e-12


def parallel(a, b):
    return a * b / (a + b)


def header(corner):
    process, res, hbt, vdd, temp, vlogic = CORNERS[corner]
    models = os.path.expandvars(MODELS)
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}",
                      f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{res}",
                      f".lib {models}/cornerHBT.lib hbt_{hbt}", f".temp {temp}",
                      f".param vdd={vdd} vlogic={vlogic}"])


def ngspice(deck, folder):
    osdi = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n" + "".join(f"osdi {osdi}/{name}\n" for name in OSDI))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        sys.exit(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def operating_point(corner, root, folder):
    """Q1, Q2 and M_aux currents and the nodes the expansion is taken at."""
    netlists = "".join(f".include {root}/build/xschem/{cell}.spice\n"
                       for cell in ("lna_main", "lna_aux", "lna_gainsw", "lna_tap", "lna_bias"))
    deck = f"""* operating point
{header(corner)}
{netlists}.include {root}/spice/lna.sp
Vcc VCC 0 {{vdd}}
Iref 0 IREF 50u
Ven EN 0 {{vlogic}}
Vlg LG 0 0
Xdut RFIN RFOUT VCC 0 EN LG IREF lna
Rs RFIN 0 50
Rl RFOUT 0 50
.control
op
print v(xdut.xcore.base) v(xdut.vb_main) v(xdut.xcore.cn) v(xdut.vb_aux) v(xdut.emit)
print @q.xdut.xcore.xmain.xq1a.qnpn13g2[ic] @q.xdut.xcore.xmain.xq2a.qnpn13g2[ie]
.endc
.end
"""
    values = {}
    for line in ngspice(deck, folder).splitlines():
        name, _, value = line.partition(" = ")
        if value:
            try:
                values[name.strip()] = float(value.split()[0])
            except ValueError:
                pass
    q1 = 2 * values["@q.xdut.xcore.xmain.xq1a.qnpn13g2[ic]"]
    q2 = -2 * values["@q.xdut.xcore.xmain.xq2a.qnpn13g2[ie]"]
    base_current = (values["v(xdut.vb_main)"] - values["v(xdut.xcore.base)"]) / R_B
    return dict(ic=q1, beta=q1 / base_current, i2=q2, cn=values["v(xdut.xcore.cn)"],
                vb_aux=values["v(xdut.vb_aux)"])


def aux_taylor(corner, gate, drain, folder):
    """Coefficients c[m, n] of the drain current in vg^m vd^n about the bias, by a 2-D DC sweep."""
    step = 0.01
    deck = f"""* auxiliary expansion
{header(corner)}
Vg g 0 {gate}
Vd d 0 {drain}
Xm d g 0 0 sg13_lv_nmos w=160u l=0.13u ng=16
.control
dc vg {gate - 5 * step} {gate + 5 * step + step / 2} {step} vd {drain - 5 * step} {drain + 5 * step + step / 2} {step}
set wr_singlescale
wrdata sweep.txt -i(vd)
.endc
.end
"""
    ngspice(deck, folder)
    data = np.loadtxt(os.path.join(folder, "sweep.txt"))
    vg = data[:, 0] - gate
    vd = np.repeat((np.arange(11) - 5) * step, 11)
    terms = [(m, n) for m in range(4) for n in range(4) if 0 < m + n <= 3]
    design = np.array([np.ones_like(vg)] + [vg**m * vd**n for m, n in terms]).T
    fit, *_ = np.linalg.lstsq(design, data[:, 1], rcond=None)
    return dict(zip(terms, fit[1:]))


def im3(point, aux, temp, cascoded=False, frequency=3.5e9, spacing=20e6):
    """Fundamental and IM3 output currents per volt of source EMF, and the IIP3 in dBm.

    With cascoded, M_aux's drain goes to the output through an hv cascode instead of drawing from cn.
    """
    vt = BOLTZMANN * (temp + 273.15) / CHARGE
    gm, beta = point["ic"] / vt, point["beta"]
    c_pi = cmim(C_BE) + C_JE
    z_replica = (R_REPLICA + beta * vt / (point["ic"] / 20)) / beta

    def z_source(w):
        return 50 + 1j * w * LG + 2 * np.pi * 3.5e9 * LG / 10 + 1 / (1j * w * cmim(C_IN))

    def z_feed(w):
        return parallel(R_B + parallel(z_replica, 1 / (1j * w * C_VBMAIN)), 1 / (1j * w * WIRE_BASE))

    def z_base(w):
        return parallel(z_source(w), z_feed(w))

    def z_emit(w):
        return parallel(1j * w * LE + 2 * np.pi * 3.5e9 * LE / 10, 1 / (1j * w * WIRE_EMIT)) + RE_Q1

    # effective degeneration seen by the intrinsic base-emitter voltage
    def z_degen(w):
        zb, ze = z_base(w), z_emit(w)
        return (zb * (1 / beta + 1j * w * TAU_F) + ze * (1 + 1 / beta + 1j * w * TAU_F)) / (1 + 1j * w * c_pi * (zb + ze))

    def loop(w):
        return 1 / (1 + gm * z_degen(w))

    def drive(w):
        return z_feed(w) / (z_source(w) + z_feed(w)) / (1 + 1j * w * c_pi * (z_base(w) + z_emit(w)))

    w, wd, w2 = 2 * np.pi * frequency, 2 * np.pi * spacing, 4 * np.pi * frequency
    g1, g2, g3 = gm, gm / (2 * vt), gm / (6 * vt**2)
    epsilon = 1 - 2 * gm * z_degen(wd) * loop(wd) - gm * z_degen(w2) * loop(w2)

    # Q1 collector-current kernels
    k1 = g1 * loop(w) * drive(w)
    k2_diff = g2 * abs(loop(w))**2 * loop(wd) * abs(drive(w))**2
    k2_sum = g2 * loop(w)**2 * loop(w2) * drive(w)**2
    k3 = g3 * epsilon * loop(w)**2 * abs(loop(w))**2 * drive(w) * abs(drive(w))**2

    # Q2 emitter current as a series in the cascode-node voltage, re2 included
    i2 = point["i2"]
    a1, a2, a3 = vt / i2 + RE_Q2, -vt / (2 * i2**2), vt / (3 * i2**3)
    q1, q2, q3 = -1 / a1, -a2 / a1**3, -(2 * a2**2 - a1 * a3) / a1**5

    def c(m, n):
        return aux.get((m, n), 0.0)

    def gate(x):
        return 1j * x * C_AC_F * R_G / (1 + 1j * x * R_G * (C_AC_F + C_GS))

    # the drain follows cn in the diode form and is held by the cascode otherwise
    drain = 0.0 if cascoded else 1.0

    def a_1(x):
        return drain * c(0, 1) + c(1, 0) * gate(x)

    def a_2(x, y):
        return c(2, 0) * gate(x) * gate(y) + drain * (c(1, 1) * (gate(x) + gate(y)) / 2 + c(0, 2))

    h, hc = gate(w), np.conj(gate(w))
    a_3 = c(3, 0) * h * h * hc + drain * (c(2, 1) * (h * h + 2 * h * hc) / 3 + c(1, 2) * (2 * h + hc) / 3 + c(0, 3))

    # cn draws the aux current only in the diode form
    load = 0.0 if cascoded else 1.0

    def admittance(x):
        return q1 - load * a_1(x) - 1j * x * C_CN

    v1 = k1 / admittance(w)
    v2_diff = (k2_diff - (q2 - load * a_2(w, -w)) * abs(v1)**2) / admittance(wd)
    v2_sum = (k2_sum - (q2 - load * a_2(w, w)) * v1**2) / admittance(w2)
    second = (2 / 3) * (2 * (q2 - load * a_2(w, wd)) * v1 * v2_diff
                        + (q2 - load * a_2(-w, w2)) * np.conj(v1) * v2_sum)
    v3 = (k3 - second - (q3 - load * a_3) * v1 * abs(v1)**2) / admittance(w)

    # output: Q2's current, plus the aux drain current in the cascoded form
    y1 = q1 * v1 + (1 - load) * a_1(w) * v1
    y3 = (q1 * v3 + (2 / 3) * q2 * (2 * v1 * v2_diff + np.conj(v1) * v2_sum) + q3 * v1 * abs(v1)**2)
    if cascoded:
        y3 = y3 + a_1(w) * v3 + (2 / 3) * (2 * a_2(w, wd) * v1 * v2_diff + a_2(-w, w2) * np.conj(v1) * v2_sum) \
            + a_3 * v1 * abs(v1)**2
    emf = np.sqrt(4 / 3 * abs(y1 / y3))
    return dict(epsilon=epsilon, y1=y1, y3=y3, iip3=10 * np.log10(emf**2 / (8 * 50) / 1e-3))


C_AC_F = cmim(C_AC)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    arguments = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    temp = CORNERS[arguments.corner][4]

    with tempfile.TemporaryDirectory() as folder:
        point = operating_point(arguments.corner, root, folder)
        aux = aux_taylor(arguments.corner, point["vb_aux"], point["cn"], folder)

    print(f"corner {arguments.corner}: Q1 {1e3 * point['ic']:.2f} mA, beta {point['beta']:.0f}, "
          f"Q2 {1e3 * point['i2']:.2f} mA, cn {point['cn']:.3f} V, vb_aux {point['vb_aux']:.3f} V")
    print(f"M_aux: gm {1e3 * aux[1, 0]:.1f} mS, gds {1e3 * aux[0, 1]:.2f} mS, "
          f"c20 {aux[2, 0]:.3f} A/V2, c30 {aux[3, 0]:.3f} A/V3")

    off = im3(dict(point, i2=point["ic"]), {}, temp)
    print(f"Q1 alone: epsilon {off['epsilon']:.3f}, IIP3 {off['iip3']:.2f} dBm")
    print("M_aux width scale, gm (mS), then IM3 phasor and IIP3 (dBm) at cn and in the cascoded form")
    extra = point["i2"] - point["ic"]
    for scale in (0.25, 0.5, 1, 1.5, 2, 3):
        scaled = {key: scale * value for key, value in aux.items()}
        diode = im3(dict(point, i2=point["ic"] + scale * extra), scaled, temp)
        cascode = im3(dict(point, i2=point["ic"]), scaled, temp, cascoded=True)
        print(f"  {scale:4.2f}  {1e3 * scaled[1, 0]:5.1f}  {diode['y3']:.3e}  {diode['iip3']:6.2f}"
              f"  {cascode['y3']:.3e}  {cascode['iip3']:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
