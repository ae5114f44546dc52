import subprocess
import sys
from pathlib import Path

import pytest

from meas import noise
from meas.wrdata import MeasError

ROOT = Path(__file__).resolve().parents[1]


def write_dump(path, entries):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in entries))
    return str(path)


# 3^2 + 4^2 = 5^2: the source takes 36 %, the device 64 %
GOOD = [("frequency", 3.8e9), ("inoise_spectrum", 1e-9), ("onoise_spectrum", 5e-9),
        ("onoise_rl", 3e-9), ("onoise_rl_thermal", 3e-9), ("onoise_rlg", 4e-9),
        ("onoise_rlg body thermal noise", 4e-9)]


def test_shares(tmp_path):
    result = noise.shares(noise.read_dump(write_dump(tmp_path / "dump.txt", GOOD)))
    assert list(result) == ["rlg", "rl"]
    assert result["rlg"] == pytest.approx(0.64) and result["rl"] == pytest.approx(0.36)


@pytest.mark.parametrize("entries", [GOOD[:2] + GOOD[3:], GOOD[:3] + GOOD[5:]])
def test_missing_total_or_device_fails(tmp_path, entries):
    with pytest.raises(MeasError):
        noise.shares(noise.read_dump(write_dump(tmp_path / "dump.txt", entries)))


def test_garbled_and_missing(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("onoise_spectrum = 5e-9\nthis line is cut\n")
    for path in (bad, tmp_path / "absent.txt"):
        with pytest.raises(MeasError):
            noise.read_dump(str(path))


def test_command_line(tmp_path):
    write_dump(tmp_path / "dump.txt", GOOD)
    done = subprocess.run([sys.executable, "-m", "meas.noise", "--file", "dump.txt"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "64.00  rlg" in done.stdout and "=" not in done.stdout

    done = subprocess.run([sys.executable, "-m", "meas.noise", "--file", "absent.txt"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
