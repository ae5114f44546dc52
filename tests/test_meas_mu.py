import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import mu

ROOT = Path(__file__).resolve().parents[1]
ORDER = "s_2_1", "s_1_1", "s_2_2", "s_1_2"
ATTENUATOR = {"s_1_1": 0, "s_1_2": 0.5, "s_2_1": 0.5, "s_2_2": 0}
UNILATERAL = {"s_1_1": 0.5j, "s_1_2": 0, "s_2_1": 5, "s_2_2": 0.3}
FEEDBACK = {"s_1_1": 0.5, "s_1_2": 0.1, "s_2_1": 2, "s_2_2": 0.5}


def write_sp(path, *rows, order=ORDER, scale="frequency"):
    names = [scale] + [name for name in order for _ in "ri"]
    table = [[1e9 * k] + [part for name in order for part in (row[name].real, row[name].imag)]
             for k, row in enumerate(rows, 1)]
    np.savetxt(path, np.array(table, dtype=float), fmt="% .8e", header=" ".join(names), comments="")
    return str(path)


@pytest.mark.parametrize("row, expected", [(ATTENUATOR, 1 / 0.25), (UNILATERAL, 1 / 0.3),
                                           (FEEDBACK, 0.75 / (0.5 - 0.5 * 0.05 + 0.2))])
def test_known_matrices(tmp_path, row, expected):
    assert mu.measure(write_sp(tmp_path / "sp.txt", row), "mu")["mu"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("rows, at_ghz", [((UNILATERAL, ATTENUATOR), 1), ((ATTENUATOR, UNILATERAL), 2)])
def test_minimum_row(tmp_path, rows, at_ghz):
    figures = mu.measure(write_sp(tmp_path / "sp.txt", *rows), "mu_hg_min")
    assert figures == pytest.approx({"mu_hg_min": 1 / 0.3, "mu_hg_min_at_ghz": at_ghz})


def test_command_line(tmp_path):
    write_sp(tmp_path / "sp_hg.txt", ATTENUATOR, UNILATERAL)
    write_sp(tmp_path / "sp_lg.txt", FEEDBACK, ATTENUATOR)
    run = subprocess.run([sys.executable, "-m", "meas.mu", "--file", "sp_hg.txt", "--name", "mu_hg_min",
                          "--file", "sp_lg.txt", "--name", "mu_lg_min"], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in run.stdout.splitlines())
    assert {name: float(value) for name, value in figures.items()} == pytest.approx(
        {"mu_hg_min": 3.3333, "mu_hg_min_at_ghz": 2, "mu_lg_min": 1.1111, "mu_lg_min_at_ghz": 1}, abs=1e-4)


def test_failures(tmp_path, capsys):
    paths = [str(tmp_path / "missing"),
             write_sp(tmp_path / "time.txt", ATTENUATOR, scale="time"),
             write_sp(tmp_path / "no_s12.txt", ATTENUATOR, order=ORDER[:3]),
             write_sp(tmp_path / "matched.txt", {**UNILATERAL, "s_2_2": 0})]
    (tmp_path / "garbled").write_text("frequency s_1_1 s_1_1\n1e9 0.1\n")
    (tmp_path / "single").write_text("frequency s_1_1 s_1_2 s_2_1 s_2_2\n1e9 0 0.5 0.5 0\n")
    for path in paths + [str(tmp_path / "garbled"), str(tmp_path / "single")]:
        assert mu.main(["--file", path, "--name", "mu_hg_min"]) == 1, path
        out, err = capsys.readouterr()
        assert out == "" and err.startswith("meas.mu: "), path
    with pytest.raises(SystemExit):
        mu.main(["--file", paths[1], "--file", paths[1], "--name", "mu_hg_min"])
