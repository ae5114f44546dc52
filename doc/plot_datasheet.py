"""Generates the datasheet's PNG plots: doc/sparam.png, doc/s21_wide.png, doc/nf.png, doc/tone_sweep.png
and doc/wake.png.

The S-parameter, wide-band S21, noise and wake-up curves come from analysis/curves.py (make curves),
the two-tone sweep from analysis/tone_sweep.py (make tone-sweep).
"""
import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis.tone_sweep import LEVELS, bench_name, figures, run_folder
from meas import wake
from meas.wrdata import MeasError, Table

CURVES = ROOT / "build/curves/out/spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
BAND_GHZ = (3.3, 3.8)
SIZE = (6, 3.5)
DPI = 100
LIMIT = {"color": "tab:green", "linestyle": ":", "linewidth": 1.2}

# wake-up envelope, as meas.wake measures it
F0 = 3.5e9
PIN_DBM = -30
LOAD = 50.0
FINAL = (300e-9, 400e-9)
TOLERANCE_DB = 1.0


def fail(message):
    sys.exit(f"plot_datasheet: {message}")


def run_file(home, bench, corner, name, producer):
    path = home / bench / corner / name
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"{path.relative_to(ROOT)} is missing or empty; run {producer} first")
    return path


def table(path, scale):
    try:
        return Table(str(path), scale)
    except MeasError as error:
        fail(str(error))


def limits():
    rows = tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def style(axes):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=7)


def mark_band(axes):
    axes.axvspan(*BAND_GHZ, color="0.9", zorder=0)


def save(figure, name):
    path = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


def corner_legend(axes, modes=True):
    handles = [plt.Line2D([], [], color=COLOURS[corner], linewidth=1) for corner in CORNERS]
    labels = list(CORNERS)
    if modes:
        handles += [plt.Line2D([], [], color="0.4", linestyle=line, linewidth=1) for line in ("-", "--")]
        labels += ["high gain", "low gain"]
    handles.append(plt.Line2D([], [], **LIMIT))
    labels.append("limit")
    axes.legend(handles, labels, fontsize=6, ncol=2, loc="best", framealpha=0.8)


def plot_sparam(rows):
    figure, (s21_axes, s11_axes) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        data = table(run_file(CURVES, "curves_sparam", corner, "curves.txt", "make curves"), "frequency")
        ghz = data.scale / 1e9
        for mode, line in (("hg", "-"), ("lg", "--")):
            s21_axes.plot(ghz, data.real(f"s21_{mode}"), line, color=COLOURS[corner], linewidth=1)
            s11_axes.plot(ghz, data.real(f"s11_{mode}"), line, color=COLOURS[corner], linewidth=1)

    # limits over the band
    s21_axes.hlines(rows["s21_hg"]["min"], *BAND_GHZ, **LIMIT)
    s11_axes.hlines(max(rows["s11_hg"]["max"], rows["s11_lg"]["max"]), *BAND_GHZ, **LIMIT)
    for axes, title in ((s21_axes, "S21"), (s11_axes, "S11")):
        mark_band(axes)
        style(axes)
        axes.set_xlabel("Frequency, GHz", fontsize=8)
        axes.set_ylabel(f"{title}, dB", fontsize=8)
    corner_legend(s11_axes)
    save(figure, "sparam.png")


def plot_s21_wide(rows):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run_file(CURVES, "curves_s21_wide", corner, "s21_wide.txt", "make curves"), "frequency")
        for mode, line in (("hg", "-"), ("lg", "--")):
            axes.plot(data.scale / 1e9, data.real(f"s21_{mode}"), line, color=COLOURS[corner], linewidth=1)
    axes.hlines(rows["s21_hg"]["min"], *BAND_GHZ, **LIMIT)
    for ghz in (2.6, 5.0):
        axes.axvline(ghz, color="0.5", linewidth=0.6)
    axes.set_xlim(1, 10)
    mark_band(axes)
    style(axes)
    axes.set_xlabel("Frequency, GHz", fontsize=8)
    axes.set_ylabel("S21, dB", fontsize=8)
    corner_legend(axes)
    save(figure, "s21_wide.png")


def plot_nf(rows):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run_file(CURVES, "curves_noise", corner, "nf.txt", "make curves"), "frequency")
        axes.plot(data.scale / 1e9, data.real("nf"), color=COLOURS[corner], linewidth=1, label=corner)
    axes.hlines(rows["nf_hg"]["max"], *BAND_GHZ, **LIMIT)
    axes.set_ylim(top=rows["nf_hg"]["max"] + 0.5)
    mark_band(axes)
    style(axes)
    axes.set_xlabel("Frequency, GHz", fontsize=8)
    axes.set_ylabel("High-gain NF, dB", fontsize=8)
    corner_legend(axes, modes=False)
    save(figure, "nf.png")


def tone_points(mode, aux, corner):
    levels, gains, iip3s = [], [], []
    for dbm in LEVELS[mode]:
        name = bench_name(mode, aux, dbm)
        folder = run_file(run_folder(name, corner).parents[1], name, corner, "post.log", "make tone-sweep").parent
        found = figures(folder)
        absent = [figure for figure in ("gain_db", "iip3_dbm") if figure not in found]
        if absent:
            fail(f"{(folder / 'post.log').relative_to(ROOT)} has no {', '.join(absent)}")
        levels.append(dbm)
        gains.append(found["gain_db"])
        iip3s.append(found["iip3_dbm"])
    return levels, gains, iip3s


def plot_tone_sweep(corners):
    figure, (gain_axes, iip3_axes) = plt.subplots(1, 2, figsize=SIZE)
    colours = {"hg": "tab:blue", "lg": "tab:red"}
    lines = {"on": "-", "off": "--"}
    markers = {"tt": "o", "ss_hot": "s"}
    for corner in corners:
        for mode in ("hg", "lg"):
            for aux in ("on", "off"):
                levels, gains, iip3s = tone_points(mode, aux, corner)
                label = f"{mode.upper()}, auxiliary {'biased' if aux == 'on' else 'grounded'}"
                if len(corners) > 1:
                    label += f", {corner}"
                marker = markers.get(corner, "^")
                for axes, values in ((gain_axes, gains), (iip3_axes, iip3s)):
                    axes.plot(levels, values, lines[aux], color=colours[mode], marker=marker,
                              markersize=3, linewidth=1, label=label,
                              alpha=1.0 if corner == corners[0] else 0.5)
    for axes, name in ((gain_axes, "Gain per tone, dB"), (iip3_axes, "IIP3, dBm")):
        style(axes)
        axes.set_xlabel("Input power per tone, dBm", fontsize=8)
        axes.set_ylabel(name, fontsize=8)
    iip3_axes.legend(fontsize=6, loc="best", framealpha=0.8)
    figure.suptitle(f"Two tones 20 MHz apart about 3.5 GHz, {', '.join(corners)}", fontsize=8)
    save(figure, "tone_sweep.png")


def envelope(path):
    """Gain at F0 against time after EN, and the settled gain, from a wake-up transient."""
    try:
        data, time, _, step, centre, gain = wake.envelope(str(path), "v(rfout)", F0, PIN_DBM, LOAD)
        final = wake.final_gain(time, step, centre, gain, FINAL, TOLERANCE_DB)
        t_en = wake.enable_edge(time, data.real("v(en)"), step, *FINAL, "v(en)")
    except MeasError as error:
        fail(f"{path.relative_to(ROOT)}: {error}")
    return (centre - t_en) * 1e9, gain, final


def plot_wake(rows):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, bench, mode, title in zip(panels, ("wake", "wake_lg"), ("hg", "lg"), ("High gain", "Low gain")):
        for corner in CORNERS:
            ns, gain, final = envelope(run_file(CURVES, bench, corner, "tran.txt", "make curves"))
            keep = slice(None, None, 10)
            axes.plot(ns[keep], gain[keep], color=COLOURS[corner], linewidth=0.9, label=corner)
            axes.axhspan(final - TOLERANCE_DB, final + TOLERANCE_DB, color=COLOURS[corner], alpha=0.12,
                         linewidth=0)
        style(axes)
        axes.set_xlim(-5, 100)
        axes.set_title(f"{title}, limit {rows[f'wake_{mode}']['max']:g} ns", fontsize=8)
        axes.set_xlabel("Time after EN, ns", fontsize=8)
    panels[0].set_ylim(-40, 22)
    panels[0].set_ylabel("Gain at 3.5 GHz, dB", fontsize=8)
    panels[1].legend(fontsize=6, ncol=2, loc="lower right", framealpha=0.8)
    figure.suptitle(f"Shaded: {TOLERANCE_DB:g} dB about each corner's final gain", fontsize=8)
    save(figure, "wake.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tone-corner", default="tt", help="tone sweep corners, comma separated")
    args = parser.parse_args()
    rows = limits()

    plot_sparam(rows)
    plot_s21_wide(rows)
    plot_nf(rows)
    plot_tone_sweep(args.tone_corner.split(","))
    plot_wake(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
