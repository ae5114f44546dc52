"""Largest spectral line away from the tones and their mixing products"""
import itertools

import numpy as np

from meas.wrdata import MeasError


def tone_bin(frequency, df, bins):
    k = frequency / df
    if abs(k - round(k)) >= 1e-3:
        raise MeasError(f"{frequency:g} Hz is not on a bin of the {df:g} Hz grid")
    k = round(k)
    if not 0 < k < bins - 1:
        raise MeasError(f"{frequency:g} Hz is outside the spectrum")
    return k


def spur_rejection(spectrum, df, tones, order=9, band=(50e6, 20e9)):
    """Weaker tone over the largest line in band that no product of the tones up to order explains.

    Returns the ratio in dB (positive while the tones dominate) and the line's frequency in Hz.
    """
    magnitude = np.abs(spectrum)
    bins = [tone_bin(f, df, len(magnitude)) for f in tones]
    low, high = int(np.ceil(band[0] / df - 1e-6)), int(np.floor(band[1] / df + 1e-6))
    if high >= len(magnitude):
        raise MeasError(f"the band up to {band[1]:g} Hz is past the {len(magnitude) * df:g} Hz "
                        "of the spectrum")

    # every m f1 + n f2 with |m| + |n| up to the order, harmonics and the difference tone among them
    products = set()
    for weights in itertools.product(range(-order, order + 1), repeat=len(bins)):
        if sum(abs(w) for w in weights) <= order:
            products.add(abs(sum(w * k for w, k in zip(weights, bins))))
    others = np.array([k for k in range(low, high + 1) if k not in products])
    if not others.size:
        raise MeasError("every bin of the band is a product of the tones")

    worst = others[np.argmax(magnitude[others])]
    tone = min(magnitude[k] for k in bins)
    if not magnitude[worst] > 0:
        raise MeasError("the spectrum is empty away from the tones")
    return 20 * np.log10(tone / magnitude[worst]), worst * df
