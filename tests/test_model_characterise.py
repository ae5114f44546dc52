import numpy as np
import pytest

from model import characterise


def test_admittance_of_a_series_resistor():
    # a 100 ohm series element between two 50 ohm ports
    z = 100.0
    s11 = z / (z + 100.0)
    s21 = 100.0 / (z + 100.0)
    y = characterise.admittance(np.array([[[s11, s21], [s21, s11]]]))
    assert y[0] == pytest.approx(np.array([[1 / z, -1 / z], [-1 / z, 1 / z]]), abs=1e-12)


@pytest.mark.parametrize("shape", [
    dict(delay=13.5, rise=1.2, fast=-0.6, fast_time=1.1, slow=-0.4, slow_time=12.0),
    dict(delay=16.5, rise=2.0, fast=0.5, fast_time=3.0, slow=-0.1, slow_time=15.0),
])
def test_wake_fit_follows_the_envelope(shape):
    time = np.arange(0.0, 400.0, 0.1)
    amplitude = np.maximum(characterise.model_envelope(time, *shape.values()), 1e-6)
    fit = characterise.fit_wake(time, amplitude)
    model = characterise.model_envelope(time, *fit.values())
    after = time >= time[np.nonzero(amplitude >= 0.5)[0][0]]
    error = np.abs(20 * np.log10(np.maximum(model[after], 1e-6)) - 20 * np.log10(amplitude[after]))
    assert error.max() < 0.2
    assert fit["delay"] == pytest.approx(shape["delay"], abs=0.5)


def test_wake_fit_needs_a_rise():
    time = np.arange(0.0, 400.0, 0.1)
    with pytest.raises(characterise.Failed):
        characterise.fit_wake(time, np.full_like(time, 1.0))


def test_envelope_error_compares_from_the_half_amplitude_point():
    time = np.arange(0.0, 100.0, 0.5)
    amplitude = np.clip(time / 20.0, 1e-3, 1.0)
    model_gain = 20 * np.log10(np.clip(time / 20.0, 1e-3, 1.0)) + 15.0
    assert characterise.envelope_error(time, amplitude, time, model_gain) == pytest.approx(0.0, abs=1e-9)
    shifted = model_gain.copy()
    shifted[time >= 50] += 0.7
    assert characterise.envelope_error(time, amplitude, time, shifted) == pytest.approx(0.7, abs=1e-6)


def test_expand_inlines_includes(tmp_path):
    (tmp_path / "inner.sp").write_text("R1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("* title\n.include inner.sp\n.end\n")
    assert characterise.expand(tmp_path / "deck.sp") == "* title\nR1 a b 1k\n.end\n"
    (tmp_path / "loop.sp").write_text("* loop\n.include loop.sp\n")
    with pytest.raises(characterise.Failed):
        characterise.expand(tmp_path / "loop.sp")
