"""Two-tone IIP3 from a transient of the output voltage"""
import argparse
import sys

import numpy as np

from meas.spectrum import spur_rejection
from meas.wrdata import MeasError, Table, run, uniform_step


def tone_dbm(spectrum, df, frequency, load):
    k = frequency / df
    if abs(k - round(k)) >= 1e-3:
        raise MeasError(f"{frequency:g} Hz is not on a bin of the {df:g} Hz grid")
    k = round(k)
    if not 0 < k < len(spectrum) - 1:
        raise MeasError(f"{frequency:g} Hz is outside the spectrum")

    # A floating-point noise floor is not a tone, and would give a meaningless IIP3.
    amplitude = abs(spectrum[k])
    if not amplitude > 1e-12 * np.abs(spectrum).max():
        raise MeasError(f"no power at {frequency:g} Hz")
    return 10 * np.log10(amplitude**2 / (2 * load) / 1e-3)


def measure(path, node, pin, f1, f2, start, window, load):
    table = Table(path, "time")
    time, voltage = table.scale, table.real(node)
    step = uniform_step(time)

    # analysis window
    count = round(window / step)
    if abs(window / step - count) > 1e-3 or count < 2:
        raise MeasError(f"the window of {window:g} s is not two or more whole steps of {step:g} s")
    edge = 1e-3 * step
    inside = (time >= start - edge) & (time < start + window - edge)
    if start < time[0] - edge or inside.sum() != count:
        raise MeasError(f"the window {start:g} s to {start + window:g} s is not inside "
                        f"the data, {time[0]:g} s to {time[-1]:g} s")

    # tones and third-order products
    spectrum = np.fft.rfft(voltage[inside]) * 2 / count
    df = 1 / (count * step)
    p1, p2, im3_lower, im3_upper = (tone_dbm(spectrum, df, f, load)
                                    for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1))

    lower = pin + (p1 - im3_lower) / 2
    upper = pin + (p2 - im3_upper) / 2
    rejection, spur = spur_rejection(spectrum, df, (f1, f2))
    return {"iip3_dbm": min(lower, upper), "iip3_lower_dbm": lower,
            "iip3_upper_dbm": upper, "gain_db": (p1 + p2) / 2 - pin,
            "spur_rejection_db": rejection, "spur_ghz": spur * 1e-9}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.iip3", description=__doc__)
    parser.add_argument("--file", required=True)
    parser.add_argument("--node", required=True)
    parser.add_argument("--pin", type=float, required=True, help="available power per tone, dBm")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--load", type=float, default=50.0)
    a = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(a.file, a.node, a.pin, a.f1, a.f2,
                                            a.start, a.window, a.load))


if __name__ == "__main__":
    sys.exit(main())
