"""Wake-up time and settled gain from the output envelope after EN rises"""
import argparse
import re
import sys

import numpy as np

from meas.spectrum import spur_rejection
from meas.wrdata import MeasError, Table, run, uniform_step


def window_samples(f0, step):
    # Seven periods is 2 ns at 3.5 GHz; longer windows are tried only when the step needs them.
    for periods in range(7, 36):
        samples = periods / (f0 * step)
        if abs(samples - round(samples)) < 1e-3:
            return round(samples)
    raise MeasError(f"no window of 7 to 35 periods of {f0:g} Hz is a whole number of {step:g} s steps")


def envelope(path, node, f0, pin, load):
    """Time, output, step, window centres and gain in dB from a sliding single-bin DFT at f0."""
    table = Table(path, "time")
    time, output = table.scale, table.real(node)
    step = uniform_step(time)

    samples = window_samples(f0, step)
    if len(time) < samples:
        raise MeasError(f"{len(time)} points are fewer than one envelope window of {samples}")
    mixed = output * np.exp(-2j * np.pi * f0 * step * np.arange(len(time)))
    amplitude = 2 / samples * np.abs(np.convolve(mixed, np.ones(samples), "valid"))
    centre = time[:len(amplitude)] + (samples - 1) * step / 2
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(amplitude) - 10 * np.log10(2 * load * 1e-3) - pin
    return table, time, output, step, centre, gain


def enable_edge(time, enable, step, first, last, en):
    """Time at which the enable crosses half its value in the final window."""
    en_final = enable[(time >= first) & (time <= last)].mean()
    above = enable >= en_final / 2
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if not en_final > 0 or not edges.size:
        raise MeasError(f"'{en}' never crosses half its final value of {en_final:g}")
    k = edges[0]
    t_en = time[k] + (en_final / 2 - enable[k]) / (enable[k + 1] - enable[k]) * step
    if t_en >= first:
        raise MeasError(f"EN rises at {t_en:g} s, not before the final window")
    return t_en


def final_gain(time, step, centre, gain, final, tol):
    """Mean gain over the final window, which must be settled to tol."""
    first, last = final
    settled = (centre >= first) & (centre <= last)
    edge = 1e-3 * step
    if first < time[0] - edge or last > time[-1] + edge or not settled.any():
        raise MeasError(f"the final window {first:g} s to {last:g} s is not inside the data, "
                        f"{time[0]:g} s to {time[-1]:g} s")
    value = gain[settled].mean()
    if not np.isfinite(value):
        raise MeasError("no output at f0 in the final window")
    if np.abs(gain[settled] - value).max() > tol:
        raise MeasError(f"the gain is not settled to {tol:g} dB in the final window")
    return value


def least_after(time, columns, start):
    """Lowest value of any column from start to the end of the data."""
    after = time >= start
    if not after.any():
        raise MeasError(f"no data after {start:g} s")
    return min(column[after].min() for column in columns)


def measure(path, node, en, f0, pin, final, tol, load, prefix="", vce=()):
    table, time, output, step, centre, gain = envelope(path, node, f0, pin, load)
    final_value = final_gain(time, step, centre, gain, final, tol)
    t_en = enable_edge(time, table.real(en), step, *final, en)
    first, last = final
    edge = 1e-3 * step

    # last excursion beyond tol
    search = centre >= t_en
    outside = search & (np.abs(gain - final_value) > tol)
    settle = centre[outside][-1] if outside.any() else centre[search][0]

    # lines other than the tone and its harmonics in the final window
    inside = (time >= first - edge) & (time < last - edge)
    count = inside.sum()
    spectrum = np.fft.rfft(output[inside]) * 2 / count
    rejection, spur = spur_rejection(spectrum, 1 / (count * step), (f0,))
    figures = {f"{prefix}wake_ns": (settle - t_en) * 1e9, f"{prefix}gain_db": final_value,
               f"{prefix}spur_rejection_db": rejection, f"{prefix}spur_ghz": spur * 1e-9}

    # headroom once the gain is usable: from the 1 dB time to the end of the run
    if vce:
        figures[f"{prefix}vce_least_v"] = least_after(time, [table.real(name) for name in vce],
                                                      settle)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.wake", description=__doc__)
    parser.add_argument("--file", required=True)
    parser.add_argument("--node", required=True)
    parser.add_argument("--en", required=True)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--pin", type=float, required=True, help="available input power, dBm")
    parser.add_argument("--final", type=float, nargs=2, required=True, metavar=("FROM", "TO"))
    parser.add_argument("--tol", type=float, default=1.0, help="dB")
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--prefix", default="")
    parser.add_argument("--vce", action="append", default=[], metavar="COLUMN",
                        help="a collector-emitter voltage whose least value after the wake-up time "
                             "is printed as vce_least_v; repeat for each device")
    a = parser.parse_args(argv)
    if not re.fullmatch(r"\w*", a.prefix):
        parser.error(f"'{a.prefix}' is not a name prefix")
    return run(parser.prog, lambda: measure(a.file, a.node, a.en, a.f0, a.pin, a.final,
                                            a.tol, a.load, a.prefix, a.vce))


if __name__ == "__main__":
    sys.exit(main())
