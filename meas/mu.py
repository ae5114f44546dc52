"""Edwards-Sinsky stability factor, lowest over frequency"""
import argparse
import re
import sys

import numpy as np

from meas.wrdata import MeasError, Table, run


def mu(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11)**2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def measure(path, name):
    table = Table(path, "frequency")
    s11, s12, s21, s22 = (table.complex(f"s_{i}_{j}") for i, j in ((1, 1), (1, 2), (2, 1), (2, 2)))
    with np.errstate(divide="ignore", invalid="ignore"):
        values = mu(s11, s12, s21, s22)
    if not np.isfinite(values).all():
        raise MeasError(f"{table.path}: mu is not finite at every frequency")

    k = np.argmin(values)
    return {name: values[k], f"{name}_at_ghz": table.scale[k] / 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.mu", description=__doc__)
    parser.add_argument("--file", action="append", required=True)
    parser.add_argument("--name", action="append", required=True)
    a = parser.parse_args(argv)
    if len(a.file) != len(a.name):
        parser.error("give one --name for each --file")
    for name in a.name:
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            parser.error(f"'{name}' is not a figure name")

    def measure_all():
        figures = {}
        for path, name in zip(a.file, a.name):
            figures.update(measure(path, name))
        return figures

    return run(parser.prog, measure_all)


if __name__ == "__main__":
    sys.exit(main())
