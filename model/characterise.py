"""Block runs, parameters and Icarus runs of the LNA model at one corner (signoff command bench)"""
import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas.iip3 import tone_dbm
from meas.spectrum import spur_rejection
from meas.wake import enable_edge, envelope, final_gain
from meas.wrdata import MeasError, Table, uniform_step

ROOT = Path(__file__).resolve().parent.parent
Z0 = 50.0
FREQS = np.linspace(1.0e9, 10.0e9, 181)
LNA_FREQS = np.linspace(3.0e9, 4.0e9, 21)
CARRIER = 10
BAND = slice(6, 17)
WIDE_DECK = "benches/curves_s21_wide.sp"
WIDE_FREQS = np.linspace(1.0e9, 10.0e9, 91)
WIDE_CHECKS = {"2p6": 2.6e9, "5p0": 5.0e9}
WAKE_FINAL = (300e-9, 400e-9)
TONES = (3.49e9, 3.51e9)
TONE_WINDOW = (50e-9, 100e-9)
CHECK_LEVELS = {"m40": -40.0, "m20": -20.0}
SLOT_FINAL = (80.0, 95.0)
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                         r"Timestep too small|Unable to open|no such command|^Undefined parameter",
                         re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class Failed(Exception):
    pass


# decks

def expand(path, seen=()):
    """A deck with its .include lines inlined, paths taken from the including file or the root."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        name = Path(match.group(1))
        found = next((p for p in (path.parent / name, ROOT / name) if p.is_file()), None)
        if found is None:
            raise Failed(f"{path}: cannot find {name}")
        if found.resolve() in seen:
            raise Failed(f"{path}: {name} includes itself")
        lines += expand(found, seen + (found.resolve(),)).splitlines()
    return "\n".join(lines) + "\n"


def simulate(name, deck, folder):
    """Runs one bench deck through the corner's header and netlist; returns its folder and log."""
    body = expand(ROOT / deck).splitlines()
    title, body = body[0], body[1:]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text("\n".join([title, header, netlist, *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    if result.returncode != 0 or SPICE_ERROR.search(log):
        raise Failed(f"{deck} failed, see {run / 'run.log'}")
    return run, log


def read_s(path, ports):
    """S-matrices over frequency from a wrdata file of s_i_j columns, row by row."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (len(FREQS), 1 + 2 * ports * ports) or not np.allclose(data[:, 0], FREQS):
        raise Failed(f"{path}: not {ports}-port S-parameters on the model's grid")
    s = data[:, 1::2] + 1j * data[:, 2::2]
    return s.reshape(len(FREQS), ports, ports)


def admittance(s):
    eye = np.eye(s.shape[-1])
    return np.linalg.solve(eye + s, eye - s) / Z0


# gain parameters

def block_parameters(folder):
    """Input stage with its source, tank and tap into 50 ohm, gain switch in both modes."""
    params = {}

    run, log = simulate("input", "benches/model_input.sp", folder)
    y = admittance(read_s(run / "input.txt", 3))
    source = y[:, 0, 0] + 1 / Z0
    params["y_bb"] = y[:, 1, 1] - y[:, 1, 0] * y[:, 0, 1] / source
    params["y_bc"] = y[:, 1, 2] - y[:, 1, 0] * y[:, 0, 2] / source
    params["y_cb"] = y[:, 2, 1] - y[:, 2, 0] * y[:, 0, 1] / source
    params["y_cc"] = y[:, 2, 2] - y[:, 2, 0] * y[:, 0, 2] / source
    params["j_b"] = -y[:, 1, 0] / Z0 / source
    params["j_c"] = -y[:, 2, 0] / Z0 / source
    params["idd_on"] = figure(log, "idd_ma", "model_input") * 1e-3

    run, _ = simulate("load", "benches/model_load.sp", folder)
    y = admittance(read_s(run / "load.txt", 2))
    load = y[:, 1, 1] + 1 / Z0
    params["y_load"] = y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / load
    params["tap"] = -y[:, 1, 0] / load

    run, _ = simulate("switch", "benches/model_switch.sp", folder)
    for mode in ("hg", "lg"):
        y = admittance(read_s(run / f"switch_{mode}.txt", 2))
        params[f"sw_{mode}_cc"], params[f"sw_{mode}_cb"] = y[:, 0, 0], y[:, 0, 1]
        params[f"sw_{mode}_bc"], params[f"sw_{mode}_bb"] = y[:, 1, 0], y[:, 1, 1]
    return params


def figure(log, name, where):
    values = dict(VALUE.findall(log))
    if name not in values:
        raise Failed(f"{where} printed no {name}")
    value = float(values[name])
    if not math.isfinite(value):
        raise Failed(f"{where} printed {name} = {value}")
    return value


def transistor_s21(folder):
    run, _ = simulate("lna", "benches/model_lna.sp", folder)
    s21 = {}
    for mode in ("hg", "lg"):
        data = np.loadtxt(run / f"lna_{mode}.txt", skiprows=1, ndmin=2)
        if data.shape != (len(LNA_FREQS), 5) or not np.allclose(data[:, 0], LNA_FREQS):
            raise Failed(f"lna_{mode}.txt: not S21 and S11 from 3 to 4 GHz")
        s21[mode] = 20 * np.log10(np.abs(data[:, 1] + 1j * data[:, 2]))
    return s21


# gain from 1 to 10 GHz

def read_sweep(path):
    """High- and low-gain S21 in dB from a file of a title line and rows of frequency, high, low."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failed(f"{path}: {error}") from None
    if data.shape != (len(WIDE_FREQS), 3) or not np.allclose(data[:, 0], WIDE_FREQS, rtol=0, atol=1e3):
        raise Failed(f"{path}: not S21 from 1 to 10 GHz in 100 MHz steps")
    if not np.isfinite(data).all():
        raise Failed(f"{path}: S21 is not finite")
    return {"hg": data[:, 1], "lg": data[:, 2]}


def sweep_errors(model, lna):
    """Absolute dB differences at the check frequencies and the largest over the sweep, each mode."""
    errors = {}
    for mode in ("hg", "lg"):
        difference = np.abs(model[mode] - lna[mode])
        for label, freq in WIDE_CHECKS.items():
            errors[f"{mode}_{label}"] = float(difference[np.argmin(np.abs(WIDE_FREQS - freq))])
        errors[f"{mode}_wide"] = float(difference.max())
    return errors


# distortion and wake-up parameters from the whole amplifier's transient benches

def posts():
    config = tomllib.loads((ROOT / "signoff/lna.toml").read_text())
    return {bench["name"]: bench for bench in config["bench"]}


def transient(name, folder, benches):
    """One of the sign-off transient benches, run with its own post."""
    run, log = simulate(name, benches[name]["deck"], folder)
    result = subprocess.run(shlex.split(benches[name]["post"]), cwd=run, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(run)})
    (run / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failed(f"the post of {name} failed, see {run / 'post.log'}")
    return run, log + result.stdout


def wake_shape(path, pin):
    """Time from EN (ns) and amplitude over its final value, from the transistors' output."""
    table, time, _, step, centre, gain = envelope(path, "v(rfout)", 3.5e9, pin, Z0)
    final = final_gain(time, step, centre, gain, WAKE_FINAL, 1.0)
    t_en = enable_edge(time, table.real("v(en)"), step, *WAKE_FINAL, "v(en)")
    keep = centre >= t_en
    return (centre[keep] - t_en) * 1e9, 10 ** ((gain[keep] - final) / 20)


def crossing(time, amplitude, level):
    above = np.nonzero(amplitude >= level)[0]
    if not above.size or above[0] == 0:
        raise Failed(f"the envelope never rises through {level:g} of its final value")
    k = above[0]
    return time[k - 1] + (level - amplitude[k - 1]) / (amplitude[k] - amplitude[k - 1]) * (time[k] - time[k - 1])


def rise_shape(x, time):
    """Step response of two equal real poles: 1 - (1 + x/T) exp(-x/T)."""
    return 1 - (1 + x / time) * np.exp(-x / time)


def bump(x, time):
    """x/T exp(1 - x/T): zero at the start, peak 1 at x = T."""
    return x / time * np.exp(1 - x / time)


def model_envelope(time, delay, rise, bump_size, bump_time, slow, slow_time):
    x = np.maximum(time - delay, 0.0)
    return rise_shape(x, rise) * (1 + bump_size * bump(x, bump_time) + slow * np.exp(-x / slow_time))


def one_db_time(time, amplitude):
    """Last time the envelope lies more than 1 dB from its final value (amplitude 1)."""
    outside = np.abs(20 * np.log10(np.maximum(amplitude, 1e-12))) > 1.0
    return np.max(np.broadcast_to(time, outside.shape), axis=-1, initial=0.0, where=outside)


def fit_wake(time, amplitude):
    """Delay, rise, an overshoot bump and a settling term that fit the envelope from -20 dB on.

    For each delay, rise, bump time and settling time the two amplitudes follow by linear least
    squares (normal equations for every pair of times at once). Near a 1 dB overshoot the least
    squared error alone can put the peak on the wrong side of 1 dB and move the wake-up time by a
    fifth, so of the 2000 best candidates the first whose 1 dB time is within 2 % of the
    transistors' wins. At ss_hot the transistors' overshoot peaks at 1.05 dB, and the 400 best
    held none within 2 %."""
    t20, t6 = crossing(time, amplitude, 0.1), crossing(time, amplitude, 0.5)
    grid = np.arange(t20, 200.0, 0.25)
    measured = np.interp(grid, time, amplitude)
    bump_times = np.geomspace(0.5, 40.0, 24)
    slow_times = np.geomspace(2.0, 100.0, 20)
    candidates = []
    for delay in np.arange(t20 - 4.0, t6, 0.1):
        x = np.maximum(grid - delay, 0.0)
        for rise in np.geomspace(0.1, 10.0, 40):
            shape = rise_shape(x, rise)
            residual = measured - shape
            bumps = shape * bump(x[None, :], bump_times[:, None])
            slow = shape * np.exp(-x[None, :] / slow_times[:, None])
            a11 = np.sum(bumps * bumps, axis=1)[:, None]
            a22 = np.sum(slow * slow, axis=1)[None, :]
            a12 = bumps @ slow.T
            b1 = (bumps @ residual)[:, None]
            b2 = (slow @ residual)[None, :]
            det = a11 * a22 - a12 * a12
            with np.errstate(divide="ignore", invalid="ignore"):
                c1 = (b1 * a22 - b2 * a12) / det
                c2 = (b2 * a11 - b1 * a12) / det
                error = residual @ residual - (c1 * b1 + c2 * b2)
            error = np.where(np.isfinite(error), error, np.inf)
            for i, j in zip(*np.unravel_index(np.argsort(error, axis=None)[:4], error.shape)):
                if np.isfinite(error[i, j]):
                    candidates.append((error[i, j], delay, rise, c1[i, j], bump_times[i], c2[i, j], slow_times[j]))

    best = np.array(sorted(candidates, key=lambda candidate: candidate[0])[:2000])
    fine = np.arange(0.0, 200.0, 0.05)
    shapes = model_envelope(fine[None, :], *(best[:, k, None] for k in range(1, 7)))
    target = one_db_time(time[time <= 200.0], amplitude[time <= 200.0])
    miss = np.abs(one_db_time(fine[None, :], shapes) - target) / target
    pick = int(np.argmax(miss <= 0.02)) if (miss <= 0.02).any() else 0
    _, delay, rise, bump_size, bump_time, slow, slow_time = best[pick]
    return {"delay": delay, "rise": rise, "bump": bump_size, "bump_time": bump_time, "slow": slow,
            "slow_time": slow_time}


def envelope_error(time, amplitude, model_time, model_gain_db):
    """Largest dB difference from the transistors' -6 dB point on, model taken at their times."""
    start = crossing(time, amplitude, 0.5)
    keep = (time >= start) & (time <= model_time[-1])
    model = np.interp(time[keep], model_time, model_gain_db - model_gain_db[-1])
    return float(np.abs(model - 20 * np.log10(amplitude[keep])).max())


# checks at conditions the parameters were not fitted on

def tone_lines(path, start, window):
    """Output tones, third-order products and the largest other line in dBm, from a two-tone run."""
    table = Table(path, "time")
    time, voltage = table.scale, table.real("v(rfout)")
    step = uniform_step(time)
    edge = 1e-3 * step
    inside = (time >= start - edge) & (time < start + window - edge)
    count = inside.sum()
    if abs(window / step - count) > 1e-3 or start < time[0] - edge:
        raise Failed(f"{path}: the window {start:g} s to {start + window:g} s is not inside the data")

    spectrum = np.fft.rfft(voltage[inside]) * 2 / count
    df = 1 / (count * step)
    lower, upper = TONES
    lines = {"tone_lower": tone_dbm(spectrum, df, lower, Z0), "tone_upper": tone_dbm(spectrum, df, upper, Z0),
             "im3_lower": tone_dbm(spectrum, df, 2 * lower - upper, Z0),
             "im3_upper": tone_dbm(spectrum, df, 2 * upper - lower, Z0)}
    rejection, _ = spur_rejection(spectrum, df, TONES)
    lines["floor"] = min(lines["tone_lower"], lines["tone_upper"]) - rejection
    return lines


def last_rising_edge(time, enable):
    """Time at which the enable last rises through half its swing."""
    half = (enable.max() + enable.min()) / 2
    above = enable >= half
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if not enable.max() > enable.min() or not rising.size:
        raise Failed("the enable never rises")
    k = rising[-1]
    return time[k] + (half - enable[k]) / (enable[k + 1] - enable[k]) * (time[k + 1] - time[k])


def wake_time(time, gain, final, tol=1.0):
    """Last time from EN at which the gain lies more than tol dB from its mean over the final window."""
    settled = (time >= final[0]) & (time <= final[1])
    if not settled.any():
        raise Failed(f"no envelope from {final[0]:g} to {final[1]:g} ns")
    value = gain[settled].mean()
    if not np.isfinite(value) or np.abs(gain[settled] - value).max() > tol:
        raise Failed(f"the gain is not settled to {tol:g} dB from {final[0]:g} to {final[1]:g} ns")
    after = (time >= 0) & (time <= final[1])
    outside = after & ~(np.abs(gain - value) <= tol)
    return time[outside][-1] if outside.any() else time[after][0]


def slot_wake(path):
    """Wake-up time (ns) after the last EN edge of a transistor run."""
    table, time, _, _, centre, gain = envelope(path, "v(rfout)", 3.5e9, -30.0, Z0)
    t_en = last_rising_edge(time, table.real("v(en)"))
    return wake_time((centre - t_en) * 1e9, gain, SLOT_FINAL)


def line_errors(model, lna):
    """Largest absolute difference over both sidebands, for the tones and for the products."""
    return {kind: max(abs(model[f"{kind}_{side}"] - lna[f"{kind}_{side}"]) for side in ("lower", "upper"))
            for kind in ("tone", "im3")}


# parameter file and Icarus

def write_params(path, params, kind):
    lines = [f"# LNA model parameters at {os.environ.get('SIGNOFF_CORNER', '?')}, "
             f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C",
             "# generated by model/characterise.py; do not edit",
             f"kind {kind}", f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
             f"f_start {FREQS[0]:.6e}", f"f_step {FREQS[1] - FREQS[0]:.6e}"]
    for name, value in params.items():
        if isinstance(value, np.ndarray):
            lines += [f"{name} {k} {v.real:.9e} {v.imag:.9e}" for k, v in enumerate(value)]
        else:
            lines.append(f"{name} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def icarus(folder, params_file, envelope="", sweep=""):
    build = folder / "lna_tb.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model/lna.sv"),
                               str(ROOT / "model/lna_tb.sv")], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise Failed("iverilog: " + compile_.stderr.strip())
    args = ["vvp", "-n", str(build), f"+lna_params={params_file}", f"+vcc={os.environ['SIGNOFF_VDD']}"]
    if envelope:
        args.append(f"+envelope={envelope}")
    if sweep:
        args.append(f"+sweep={sweep}")
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "icarus.log").write_text(log)
    if result.returncode != 0 or "FAIL" in log or "checks_failed = 0" not in log:
        raise Failed(f"the model's testbench failed in Icarus, see {folder / 'icarus.log'}")
    return log


# the two command benches

def gain(folder):
    params = block_parameters(folder)
    write_params(folder / "gain.params", params, "gain")
    log = icarus(folder, folder / "gain.params", sweep=folder / "sweep.txt")
    s21 = transistor_s21(folder)
    run, _ = simulate("s21_wide", WIDE_DECK, folder)
    model_wide, lna_wide = read_sweep(folder / "sweep.txt"), read_sweep(run / "s21_wide.txt")
    wide = sweep_errors(model_wide, lna_wide)

    model = {name: figure(log, name, "the model's testbench")
             for name in ("gain_hg_db", "gain_lg_db", "s21_hg_min_db", "gain_step_min_db", "gain_step_max_db")}
    lna_step = s21["hg"][BAND] - s21["lg"][BAND]
    checks = {}
    for mode in ("hg", "lg"):
        for label, freq in WIDE_CHECKS.items():
            point = np.argmin(np.abs(WIDE_FREQS - freq))
            checks[f"model_gain_{mode}_{label}_db"] = model_wide[mode][point]
            checks[f"lna_gain_{mode}_{label}_db"] = lna_wide[mode][point]
            checks[f"check_gain_{mode}_{label}_error_db"] = wide[f"{mode}_{label}"]
        checks[f"wide_{mode}_error_db"] = wide[f"{mode}_wide"]
    return {
        "gain_error_db": abs(model["gain_hg_db"] - s21["hg"][CARRIER]),
        "gain_lg_error_db": abs(model["gain_lg_db"] - s21["lg"][CARRIER]),
        "model_gain_hg_db": model["gain_hg_db"],
        "model_gain_lg_db": model["gain_lg_db"],
        "lna_gain_hg_db": s21["hg"][CARRIER],
        "lna_gain_lg_db": s21["lg"][CARRIER],
        "model_s21_hg_min_db": model["s21_hg_min_db"],
        "lna_s21_hg_min_db": s21["hg"][BAND].min(),
        "model_step_min_db": model["gain_step_min_db"],
        "model_step_max_db": model["gain_step_max_db"],
        "lna_step_min_db": lna_step.min(),
        "lna_step_max_db": lna_step.max(),
        **checks,
    }


def dynamics(folder):
    params = block_parameters(folder)
    benches = posts()

    # The fitted transients and the check runs are independent, one ngspice run and folder each.
    # LNA_MODEL_JOBS limits how many run at once on a shared machine.
    names = ("iip3_hg", "iip3_lg", "wake", "wake_lg")
    checks = {f"check_{level}": f"benches/model_check_two_tone_{level}.sp" for level in CHECK_LEVELS}
    checks["check_slot"] = "benches/model_check_wake_slot.sp"
    jobs = [lambda name=name: transient(name, folder, benches) for name in names]
    jobs += [lambda name=name, deck=deck: simulate(name, deck, folder) for name, deck in checks.items()]
    workers = int(os.environ.get("LNA_MODEL_JOBS", len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda job: job(), jobs))
    runs = dict(zip((*names, *checks), done))

    lna = {}
    for mode, name in (("hg", "iip3_hg"), ("lg", "iip3_lg")):
        lna[f"iip3_{mode}"] = figure(runs[name][1], "iip3_dbm", name)
        params[f"iip3_{mode}_dbm"] = lna[f"iip3_{mode}"]
    shapes = {}
    for mode, name in (("hg", "wake"), ("lg", "wake_lg")):
        run, log = runs[name]
        lna[f"wake_{mode}"] = figure(log, "wake_ns", name)
        shapes[mode] = wake_shape(run / "tran.txt", -30.0)
        for key, value in fit_wake(*shapes[mode]).items():
            params[f"wake_{key}_{mode}"] = value

    write_params(folder / "full.params", params, "full")
    log = icarus(folder, folder / "full.params", envelope="envelope")

    results = {}
    for mode in ("hg", "lg"):
        iip3 = figure(log, f"iip3_{mode}_dbm", "the model's testbench")
        wake = figure(log, f"wake_{mode}_ns", "the model's testbench")
        data = np.loadtxt(folder / f"envelope_{mode}.txt", ndmin=2)
        results[f"model_iip3_{mode}_dbm"] = iip3
        results[f"lna_iip3_{mode}_dbm"] = lna[f"iip3_{mode}"]
        results[f"iip3_{mode}_error_db"] = abs(iip3 - lna[f"iip3_{mode}"])
        results[f"model_wake_{mode}_ns"] = wake
        results[f"lna_wake_{mode}_ns"] = lna[f"wake_{mode}"]
        results[f"wake_{mode}_error_pct"] = abs(wake - lna[f"wake_{mode}"]) / lna[f"wake_{mode}"] * 100
        results[f"envelope_{mode}_error_db"] = envelope_error(*shapes[mode], data[:, 0], data[:, 1])
    results["model_p_mw"] = figure(log, "p_mw", "the model's testbench")

    # two tones in high gain at -40 and -20 dBm, the parameter being from -30 dBm
    for level in CHECK_LEVELS:
        lna_lines = tone_lines(runs[f"check_{level}"][0] / "tran.txt", *TONE_WINDOW)
        model_lines = {f"{kind}_{side}": figure(log, f"{kind}_{level}_{side}_dbm", "the model's testbench")
                       for kind in ("tone", "im3") for side in ("lower", "upper")}
        errors = line_errors(model_lines, lna_lines)
        results[f"model_im3_{level}_dbm"] = max(model_lines["im3_lower"], model_lines["im3_upper"])
        results[f"lna_im3_{level}_dbm"] = max(lna_lines["im3_lower"], lna_lines["im3_upper"])
        results[f"tone_{level}_error_db"] = errors["tone"]
        results[f"im3_{level}_error_db"] = errors["im3"]
        results[f"im3_{level}_over_floor_db"] = min(lna_lines["im3_lower"], lna_lines["im3_upper"]) - lna_lines["floor"]

    # high-gain wake-up in the second slot of EN, 500 ns on and 500 ns off
    lna_slot = slot_wake(runs["check_slot"][0] / "tran.txt")
    data = np.loadtxt(folder / "envelope_slot_hg.txt", ndmin=2)
    model_slot = wake_time(data[:, 0], data[:, 1], SLOT_FINAL)
    results["model_wake_slot_hg_ns"] = model_slot
    results["lna_wake_slot_hg_ns"] = lna_slot
    results["wake_slot_hg_error_pct"] = abs(model_slot - lna_slot) / lna_slot * 100
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=("gain", "dynamics"))
    args = parser.parse_args()
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if name not in os.environ]
    if missing:
        print(f"characterise: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        results = gain(folder) if args.part == "gain" else dynamics(folder)
    except (Failed, MeasError, OSError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
