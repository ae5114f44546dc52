"""Tables written by ngspice wrdata with wr_vecnames and wr_singlescale"""
import os
import sys

import numpy as np


class MeasError(Exception):
    pass


def resolve(path):
    if os.path.isabs(path):
        return path
    return os.path.join(os.environ.get("SIGNOFF_DIR") or os.getcwd(), path)


class Table:
    def __init__(self, path, scale):
        self.path = resolve(path)
        try:
            with open(self.path) as handle:
                lines = [line.split() for line in handle if line.strip()]
        except OSError as error:
            raise MeasError(f"cannot read {self.path}: {error.strerror}") from None

        if not lines or lines[0][0].lower() != scale:
            raise MeasError(f"{self.path}: the header line does not start with '{scale}'")
        self.names = [name.lower() for name in lines[0]]
        if len(lines) < 2:
            raise MeasError(f"{self.path}: no data rows")

        rows = []
        for number, fields in enumerate(lines[1:], 1):
            if len(fields) != len(self.names):
                raise MeasError(f"{self.path}: data row {number} has {len(fields)} columns, "
                                f"the header {len(self.names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasError(f"{self.path}: data row {number} is not numeric") from None
        self.data = np.array(rows)
        bad = ~np.isfinite(self.data).all(axis=1)
        if bad.any():
            raise MeasError(f"{self.path}: data row {np.argmax(bad) + 1} holds NaN or infinity")
        self.scale = self.data[:, 0]

    def columns(self, name):
        found = [i for i, header in enumerate(self.names) if i > 0 and header == name.lower()]
        if not found:
            raise MeasError(f"{self.path}: no column '{name}' in the header {' '.join(self.names)}")
        return found

    def real(self, name):
        found = self.columns(name)
        if len(found) != 1:
            raise MeasError(f"{self.path}: '{name}' is not a single real column")
        return self.data[:, found[0]]

    def complex(self, name):
        found = self.columns(name)
        if len(found) != 2 or found[1] != found[0] + 1:
            raise MeasError(f"{self.path}: '{name}' is not a pair of real and imaginary columns")
        return self.data[:, found[0]] + 1j * self.data[:, found[1]]


def uniform_step(time):
    if len(time) < 2:
        raise MeasError("fewer than two time points")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.abs(np.diff(time) - step).max() > 1e-3 * step:
        raise MeasError("the time step is not uniform to 0.1 %; resample with linearize")
    return step


def run(prog, measure):
    """Print the figures from measure() as name = number, or the problem to stderr and return 1."""
    try:
        figures = measure()
        bad = [name for name, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise MeasError(f"not a finite number: {', '.join(bad)}")
    except MeasError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0
