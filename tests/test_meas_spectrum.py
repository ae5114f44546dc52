import numpy as np
import pytest

from meas.spectrum import spur_rejection
from meas.wrdata import MeasError

DF = 10e6


def spectrum(lines, bins=2001):
    values = np.zeros(bins, complex)
    for frequency, amplitude in lines:
        values[round(frequency / DF)] = amplitude
    return values


def test_products_of_order_nine_are_skipped():
    # 5 f1 - 4 f2 is a ninth-order product, 6 f1 - 5 f2 an eleventh
    f1, f2 = 3.49e9, 3.51e9
    lines = [(f1, 1), (f2, 0.5), (5 * f1 - 4 * f2, 0.3), (6 * f1 - 5 * f2, 0.005)]
    rejection, frequency = spur_rejection(spectrum(lines), DF, (f1, f2))
    assert rejection == pytest.approx(20 * np.log10(0.5 / 0.005))
    assert frequency == pytest.approx(6 * f1 - 5 * f2)


def test_outside_band_is_skipped():
    lines = [(3.5e9, 1), (20e6, 0.5), (0.3e9, 1e-3)]
    rejection, frequency = spur_rejection(spectrum(lines), DF, (3.5e9,))
    assert rejection == pytest.approx(60)
    assert frequency == pytest.approx(0.3e9)


@pytest.mark.parametrize("tones, bins", [((3.505e9,), 2001), ((3.5e9,), 1500), ((25e9,), 2001)])
def test_failures(tones, bins):
    with pytest.raises(MeasError):
        spur_rejection(spectrum([(3.5e9, 1)], bins), DF, tones)


def test_silent_band_fails():
    with pytest.raises(MeasError):
        spur_rejection(spectrum([(3.5e9, 1)]), DF, (3.5e9,))
