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
    dict(delay=13.5, rise=1.2, bump=0.05, bump_time=3.0, slow=-0.4, slow_time=12.0),
    dict(delay=16.5, rise=1.0, bump=0.3, bump_time=8.0, slow=-0.2, slow_time=15.0),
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


def test_wake_fit_keeps_an_overshoot_just_over_1_db():
    # peak near +1.07 dB: the 1 dB time is where the overshoot falls back, not where the rise ends
    time = np.arange(0.0, 400.0, 0.1)
    shape = dict(delay=16.0, rise=1.0, bump=0.245, bump_time=7.0, slow=-0.2, slow_time=14.0)
    amplitude = np.maximum(characterise.model_envelope(time, *shape.values()), 1e-6)
    assert 1.0 < 20 * np.log10(amplitude.max()) < 1.2
    fit = characterise.fit_wake(time, amplitude)
    model = characterise.model_envelope(time, *fit.values())
    target = characterise.one_db_time(time, amplitude)
    assert characterise.one_db_time(time, model) == pytest.approx(target, rel=0.02)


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


# checks at conditions the parameters were not fitted on

def write_table(path, time, **columns):
    names = " ".join(["time", *columns])
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, header=names, comments="", fmt="%.12e")


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / (2 * 50.0) / 1e-3)


def test_tone_lines_reads_each_line_and_the_floor(tmp_path):
    time = np.arange(0, 150e-9, 4e-12)
    amplitudes = {3.49e9: 0.20, 3.51e9: 0.10, 3.47e9: 2e-4, 3.53e9: 5e-5, 5.0e9: 1e-6}
    voltage = sum(a * np.cos(2 * np.pi * f * time) for f, a in amplitudes.items())
    write_table(tmp_path / "tran.txt", time, **{"v(rfout)": voltage})
    lines = characterise.tone_lines(tmp_path / "tran.txt", 50e-9, 100e-9)
    assert lines["tone_lower"] == pytest.approx(dbm(0.20), abs=1e-6)
    assert lines["tone_upper"] == pytest.approx(dbm(0.10), abs=1e-6)
    assert lines["im3_lower"] == pytest.approx(dbm(2e-4), abs=1e-6)
    assert lines["im3_upper"] == pytest.approx(dbm(5e-5), abs=1e-6)
    assert lines["floor"] == pytest.approx(dbm(1e-6), abs=1e-4)


def test_tone_lines_refuses_short_missing_and_garbled_data(tmp_path):
    time = np.arange(0, 120e-9, 4e-12)
    write_table(tmp_path / "short.txt", time, **{"v(rfout)": np.cos(2 * np.pi * 3.49e9 * time)})
    with pytest.raises(characterise.Failed):
        characterise.tone_lines(tmp_path / "short.txt", 50e-9, 100e-9)
    with pytest.raises(characterise.MeasError):
        characterise.tone_lines(tmp_path / "missing.txt", 50e-9, 100e-9)
    (tmp_path / "garbled.txt").write_text("time v(rfout)\n0 0\n4e-12 x\n")
    with pytest.raises(characterise.MeasError):
        characterise.tone_lines(tmp_path / "garbled.txt", 50e-9, 100e-9)


def test_line_errors_take_the_worse_sideband():
    model = {"tone_lower": -24.0, "tone_upper": -24.0, "im3_lower": -110.0, "im3_upper": -110.0}
    lna = {"tone_lower": -24.3, "tone_upper": -23.9, "im3_lower": -108.5, "im3_upper": -111.0}
    errors = characterise.line_errors(model, lna)
    assert errors["tone"] == pytest.approx(0.3)
    assert errors["im3"] == pytest.approx(1.5)


def test_last_rising_edge_finds_the_second_slot():
    time = np.arange(0, 100.0, 0.5)
    enable = np.interp(time, [0, 5, 6, 40, 41, 60, 61, 100], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert characterise.last_rising_edge(time, enable) == pytest.approx(60.5, abs=1e-9)
    with pytest.raises(characterise.Failed):
        characterise.last_rising_edge(time, np.zeros_like(time))


def test_wake_time_is_the_last_excursion_past_1_db():
    # 10 dB under the final gain at EN, recovering with 10 ns: 1 dB is left at 10 ln 10 ns
    time = np.arange(-5.0, 100.0, 0.01)
    gain = 15.0 - 10.0 * np.exp(-np.maximum(time, 0) / 10.0)
    assert characterise.wake_time(time, gain, (80.0, 95.0)) == pytest.approx(10 * np.log(10), abs=0.05)
    overshoot = 15.0 + 10.0 * np.exp(-np.maximum(time, 0) / 8.0)
    assert characterise.wake_time(time, overshoot, (80.0, 95.0)) == pytest.approx(8 * np.log(10), abs=0.02)
    with pytest.raises(characterise.Failed):
        characterise.wake_time(time, 15.0 + 0.2 * time, (80.0, 95.0))
    with pytest.raises(characterise.Failed):
        characterise.wake_time(time[time < 50], gain[time < 50], (80.0, 95.0))


def test_slot_wake_measures_from_the_second_edge(tmp_path):
    # carrier from 20 ns, second EN edge at 25.5 ns, amplitude 1 - 0.9 exp(-x / 10 ns) after it
    step = 5e-12
    time = np.arange(0, 150e-9, step)
    enable = np.interp(time, [0, 5e-9, 6e-9, 12e-9, 13e-9, 25e-9, 26e-9, 1], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    x = np.maximum(time - 25.5e-9, 0)
    amplitude = np.where(time >= 20e-9, 0.01 * (1 - 0.9 * np.exp(-x / 10e-9)), 0.0)
    write_table(tmp_path / "tran.txt", time, **{"v(rfout)": amplitude * np.sin(2 * np.pi * 3.5e9 * time),
                                               "v(en)": enable})
    assert characterise.slot_wake(tmp_path / "tran.txt") == pytest.approx(10 * np.log(0.9 / (1 - 10**-0.05)), abs=0.1)


# gain from 1 to 10 GHz

def write_sweep(path, freqs, high, low):
    rows = np.column_stack([freqs, high, low])
    np.savetxt(path, rows, header="frequency s21_hg s21_lg", comments="", fmt="%.9e")


def test_read_sweep_keeps_the_modes_apart(tmp_path):
    freqs = characterise.WIDE_FREQS
    write_sweep(tmp_path / "sweep.txt", freqs, freqs / 1e9, -freqs / 1e9)
    sweep = characterise.read_sweep(tmp_path / "sweep.txt")
    assert sweep["hg"][16] == pytest.approx(2.6)
    assert sweep["lg"][40] == pytest.approx(-5.0)


def test_read_sweep_refuses_other_grids_and_bad_files(tmp_path):
    freqs = characterise.WIDE_FREQS
    write_sweep(tmp_path / "band.txt", np.linspace(3e9, 4e9, 91), freqs * 0, freqs * 0)
    write_sweep(tmp_path / "short.txt", freqs[:-1], freqs[:-1] * 0, freqs[:-1] * 0)
    write_sweep(tmp_path / "nan.txt", freqs, np.where(freqs == 5e9, np.nan, 1.0), freqs * 0)
    (tmp_path / "garbled.txt").write_text("frequency s21_hg s21_lg\n1e9 3.0 x\n")
    for name in ("band.txt", "short.txt", "nan.txt", "garbled.txt", "missing.txt"):
        with pytest.raises(characterise.Failed):
            characterise.read_sweep(tmp_path / name)


def test_sweep_errors_at_the_check_frequencies_and_over_the_sweep():
    freqs = characterise.WIDE_FREQS
    lna = {"hg": np.full(freqs.size, 10.0), "lg": np.full(freqs.size, 0.0)}
    model = {"hg": lna["hg"] + 0.1, "lg": lna["lg"] - 0.05}
    model["hg"][freqs == 2.6e9] += 0.2
    model["hg"][freqs == 5.0e9] -= 0.8
    model["lg"][freqs == 2.6e9] -= 0.35
    model["lg"][freqs == 7.0e9] += 1.25
    for first, second in ((model, lna), (lna, model)):
        errors = characterise.sweep_errors(first, second)
        assert errors["hg_2p6"] == pytest.approx(0.3)
        assert errors["hg_5p0"] == pytest.approx(0.7)
        assert errors["hg_wide"] == pytest.approx(0.7)
        assert errors["lg_2p6"] == pytest.approx(0.4)
        assert errors["lg_5p0"] == pytest.approx(0.05)
        assert errors["lg_wide"] == pytest.approx(1.2)


def test_read_s_wants_the_model_grid(tmp_path):
    freqs = characterise.FREQS
    columns = [freqs] + [np.full(freqs.size, 0.1 * k) for k in range(8)]
    np.savetxt(tmp_path / "good.txt", np.column_stack(columns), header="frequency s", comments="")
    s = characterise.read_s(tmp_path / "good.txt", 2)
    assert s.shape == (freqs.size, 2, 2)
    assert s[0, 1, 0] == pytest.approx(0.4 + 0.5j)
    band = np.linspace(3e9, 4e9, 21)
    np.savetxt(tmp_path / "band.txt", np.column_stack([band] + [c[:21] for c in columns[1:]]),
               header="frequency s", comments="")
    with pytest.raises(characterise.Failed):
        characterise.read_s(tmp_path / "band.txt", 2)
