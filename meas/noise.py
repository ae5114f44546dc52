"""Output noise by device, as shares of the total, from an ngspice 'print all' dump"""
import argparse
import re
import sys

from meas.wrdata import MeasError, resolve

LINE = re.compile(r"^(\S.*?) = (\S+)$")


def read_dump(path):
    path = resolve(path)
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            raise MeasError(f"{path}: line {number} is not 'name = value'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasError(f"{path}: line {number} has no number") from None
    if "onoise_spectrum" not in values:
        raise MeasError(f"{path}: no onoise_spectrum")
    return values


def shares(values):
    total = values["onoise_spectrum"] ** 2
    if not total > 0:
        raise MeasError("the total output noise is zero")
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]

    # A device's total is the name that its own terms extend, e.g. onoise_rs and onoise_rs_thermal.
    devices = [name for name in names
               if not any(name.startswith(other + "_") or name.startswith(other + " ") for other in names)]
    result = {name[len("onoise_"):]: values[name] ** 2 / total for name in devices}

    covered = sum(result.values())
    if abs(covered - 1) > 0.02:
        raise MeasError(f"the devices add up to {100 * covered:.1f} % of the output noise")
    return dict(sorted(result.items(), key=lambda item: -item[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.noise", description=__doc__)
    parser.add_argument("--file", required=True)
    parser.add_argument("--least", type=float, default=0.5, help="smallest share listed, percent")
    arguments = parser.parse_args(argv)
    try:
        result = shares(read_dump(arguments.file))
    except MeasError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    # plain lines, so that none is read as a figure
    print("output noise by device, percent of the total power")
    for device, share in result.items():
        if 100 * share >= arguments.least:
            print(f"  {100 * share:6.2f}  {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
