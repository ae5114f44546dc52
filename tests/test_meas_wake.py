import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import wake

ROOT = Path(__file__).resolve().parents[1]
STEP, F0, T_EN = 10e-12, 3.5e9, 15e-9
ARGS = ["--node", "v(out)", "--en", "v(en)", "--f0", "3.5e9", "--pin", "-30",
        "--final", "300e-9", "400e-9", "--tol", "1", "--load", "50"]


def write_wake(path, envelope, enable=True, lines=(), vce=()):
    time = np.arange(40001) * STEP
    en = 1.2 * np.clip((time - 10e-9) / 10e-9, 0, 1) if enable else np.full_like(time, 1.2)
    after = np.maximum(time - T_EN, 0) * 1e9
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (-15 / 10)) * envelope(after) * (after > 0)
    out = 0.8 + amplitude * np.sin(2 * np.pi * F0 * time + 0.3)
    for frequency, dbc in lines:
        out += amplitude * 10 ** (dbc / 20) * np.cos(2 * np.pi * frequency * time)
    columns = [time, out, en] + [shape(time * 1e9) for shape in vce]
    names = ["time", "v(out)", "v(en)"] + [f"vce{k + 1}" for k in range(len(vce))]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=" ".join(names), comments="")
    return path


def exponential(ns):
    return 1 - np.exp(-ns / 20)


def overshoot(ns, centre=80):
    return (1 - np.exp(-ns / 2)) * (1 + 0.5 * np.exp(-(ns - centre) ** 2 / 50))


def test_exponential(tmp_path):
    path = write_wake(tmp_path / "wake.txt", exponential)
    figures = wake.measure(str(path), "v(out)", "v(en)", F0, -30, (300e-9, 400e-9), 1, 50)
    assert figures["wake_ns"] == pytest.approx(-20 * np.log(1 - 10 ** (-1 / 20)), abs=0.5)
    assert figures["gain_db"] == pytest.approx(15, abs=0.05)


def test_last_excursion_counts(tmp_path):
    path = write_wake(tmp_path / "wake.txt", overshoot)
    figures = wake.measure(str(path), "v(out)", "v(en)", F0, -30, (300e-9, 400e-9), 1, 50, "lg_")
    bump_end = 80 + 5 * np.sqrt(2 * np.log(0.5 / (10 ** (1 / 20) - 1)))
    assert figures["lg_wake_ns"] == pytest.approx(bump_end, abs=0.5)
    assert figures["lg_gain_db"] == pytest.approx(15, abs=0.05)


@pytest.mark.parametrize("first, second", [(-50, -62), (-62, -50)])
def test_spur(tmp_path, first, second):
    # the harmonic at 7 GHz is a product of the tone and is not counted
    lines = [(1.23e9, first), (17.01e9, second), (7e9, -20)]
    path = write_wake(tmp_path / "wake.txt", exponential, lines=lines)
    figures = wake.measure(str(path), "v(out)", "v(en)", F0, -30, (300e-9, 400e-9), 1, 50)
    assert figures["spur_rejection_db"] == pytest.approx(50, abs=0.1)
    assert figures["spur_ghz"] == pytest.approx(1.23 if first > second else 17.01, abs=1e-6)


def test_command_line(tmp_path):
    write_wake(tmp_path / "wake.txt", exponential)
    run = subprocess.run([sys.executable, "-m", "meas.wake", "--file", "wake.txt", *ARGS,
                          "--prefix", "lg_"], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in run.stdout.splitlines())
    assert sorted(figures) == ["lg_gain_db", "lg_spur_ghz", "lg_spur_rejection_db", "lg_wake_ns"]
    assert float(figures["lg_wake_ns"]) == pytest.approx(44.3, abs=0.5)


def test_failures(tmp_path, capsys):
    good = str(write_wake(tmp_path / "wake.txt", exponential))
    late = str(write_wake(tmp_path / "late.txt", lambda ns: overshoot(ns, centre=340)))
    always_on = str(write_wake(tmp_path / "on.txt", exponential, enable=False))
    (tmp_path / "garbled").write_text("time v(out) v(en)\n0 1 0\n1e-11 1\n")
    cases = [["--file", str(tmp_path / "missing")], ["--file", str(tmp_path / "garbled")],
             ["--file", good, "--en", "v(enable)"], ["--file", good, "--final", "300e-9", "500e-9"],
             ["--file", late], ["--file", always_on]]
    for case in cases:
        assert wake.main(ARGS + case) == 1, case
        out, err = capsys.readouterr()
        assert out == "" and err.startswith("meas.wake: "), case


def dip(depth, at_ns):
    """0.6 V with a narrow dip of the given depth at the given time"""
    return lambda ns: 0.6 - depth * np.exp(-(ns - at_ns) ** 2 / 2)


@pytest.mark.parametrize("first, second", [(dip(0.1, 100), dip(0.25, 200)),
                                           (dip(0.25, 200), dip(0.1, 100))])
def test_vce_least_after_wake(tmp_path, first, second):
    # a deeper dip before the 1 dB time (44.3 ns after EN) does not count
    early = lambda ns: first(ns) - 0.4 * np.exp(-(ns - 30) ** 2 / 2)
    path = write_wake(tmp_path / "wake.txt", exponential, vce=(early, second))
    figures = wake.measure(str(path), "v(out)", "v(en)", F0, -30, (300e-9, 400e-9), 1, 50,
                           vce=("vce1", "vce2"))
    assert figures["vce_least_v"] == pytest.approx(0.35, abs=1e-3)


def test_vce_least_counts_from_the_wake_time(tmp_path):
    # a dip 5 ns after the 1 dB time counts, one 5 ns before it does not
    settle_ns = 15 + 44.3
    path = write_wake(tmp_path / "wake.txt", exponential,
                      vce=(dip(0.2, settle_ns + 5), dip(0.3, settle_ns - 5)))
    figures = wake.measure(str(path), "v(out)", "v(en)", F0, -30, (300e-9, 400e-9), 1, 50,
                           vce=("vce1", "vce2"))
    assert figures["vce_least_v"] == pytest.approx(0.4, abs=2e-3)


def test_vce_missing_column(tmp_path, capsys):
    path = str(write_wake(tmp_path / "wake.txt", exponential, vce=(dip(0.1, 100),)))
    assert wake.main(ARGS + ["--file", path, "--vce", "vce1", "--vce", "vce2"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no column 'vce2'" in err
