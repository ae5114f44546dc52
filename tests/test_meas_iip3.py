import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import iip3

ROOT = Path(__file__).resolve().parents[1]
STEP, F1, F2 = 10e-12, 3.49e9, 3.51e9
ARGS = ["--node", "v(out)", "--pin", "-30", "--f1", "3.49e9", "--f2", "3.51e9",
        "--start", "100e-9", "--window", "100e-9", "--load", "50"]


def amplitude(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_tran(path, im3_lower, im3_upper, lines=()):
    time = np.arange(25001) * STEP
    tones = ((F1, -15), (F2, -15), (2 * F1 - F2, im3_lower), (2 * F2 - F1, im3_upper), (2 * F1, -40),
             *lines)
    phases = np.random.default_rng(1).uniform(0, 2 * np.pi, len(tones))
    out = 0.4 + sum(amplitude(p) * np.cos(2 * np.pi * f * time + phase)
                    for (f, p), phase in zip(tones, phases))

    # Steps just outside the window spoil the spectrum if one extra sample is taken.
    out[time < 100e-9 - STEP / 2] += 0.2
    out[time > 200e-9 - STEP / 2] -= 0.2
    np.savetxt(path, np.column_stack([time, out]), fmt="% .8e", header="time v(out)", comments="")
    return path


@pytest.mark.parametrize("lower, upper", [(-75, -71), (-71, -75)])
def test_worse_side(tmp_path, lower, upper):
    path = write_tran(tmp_path / "tran.txt", lower, upper)
    figures = iip3.measure(str(path), "v(out)", -30, F1, F2, 100e-9, 100e-9, 50)
    assert figures["iip3_lower_dbm"] == pytest.approx(-30 + (-15 - lower) / 2, abs=0.05)
    assert figures["iip3_upper_dbm"] == pytest.approx(-30 + (-15 - upper) / 2, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-2, abs=0.05)
    assert figures["gain_db"] == pytest.approx(15, abs=0.05)


@pytest.mark.parametrize("first, second", [(-60, -72), (-72, -60)])
def test_spur(tmp_path, first, second):
    # the fifth-order product 3 f1 - 2 f2 and the difference tone are not counted
    lines = [(1.2e9, first), (14.57e9, second), (3 * F1 - 2 * F2, -35), (F2 - F1, -30)]
    path = write_tran(tmp_path / "tran.txt", -75, -71, lines)
    figures = iip3.measure(str(path), "v(out)", -30, F1, F2, 100e-9, 100e-9, 50)
    assert figures["spur_rejection_db"] == pytest.approx(45, abs=0.1)
    assert figures["spur_ghz"] == pytest.approx(1.2 if first > second else 14.57, abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(-2, abs=0.05)


def test_command_line(tmp_path):
    write_tran(tmp_path / "tran.txt", -75, -71)
    run = subprocess.run([sys.executable, "-m", "meas.iip3", "--file", "tran.txt", *ARGS],
                         cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in run.stdout.splitlines())
    assert sorted(figures) == ["gain_db", "iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm",
                              "spur_ghz", "spur_rejection_db"]
    assert float(figures["iip3_dbm"]) == pytest.approx(-2, abs=0.05)


def test_failures(tmp_path, capsys):
    good = str(write_tran(tmp_path / "tran.txt", -75, -71))
    files = {"garbled": "time v(out)\n0 1\n1e-11 oops\n", "short": "time v(out)\n",
             "unnamed": "0 1\n1e-11 2\n", "nan": "time v(out)\n0 1\n1e-11 nan\n"}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    cases = [["--file", str(tmp_path / "missing")]] + [["--file", str(tmp_path / name)] for name in files]
    cases += [["--file", good, "--node", "v(in)"], ["--file", good, "--start", "200e-9"],
              ["--file", good, "--f1", "3.495e9"], ["--file", good, "--window", "100.005e-9"]]
    for case in cases:
        assert iip3.main(ARGS + case) == 1, case
        out, err = capsys.readouterr()
        assert out == "" and err.startswith("meas.iip3: "), case
