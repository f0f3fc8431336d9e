# ============================================================================
# test_tone.py  tone gain and THD on held samples
# ============================================================================
import numpy as np
import pytest

from khulp import ldi, tone

RATE = 1e6


def sine(frequency, amplitude, count, harmonics=(), offset=1.65, phase=0.3):
    n = np.arange(count)
    signal = offset + amplitude * np.sin(2 * np.pi * frequency * n / RATE + phase)
    for order, level in harmonics:
        signal += level * amplitude * np.sin(2 * np.pi * order * frequency * n / RATE + phase * order)
    return signal


def ideal_output(frequency, duration):
    clock = ldi.CLOCK_HZ
    time = np.arange(int(duration * clock)) / clock
    v3 = ldi.simulate(np.sin(2 * np.pi * frequency * time))["v3"]
    return v3[::2]


def test_gain_of_known_sine():
    result = tone.tone(sine(10e3, 0.5, 400), RATE, 10e3, 0.0, 1, 1.0)
    assert result["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    doubled = tone.tone(sine(10e3, 1.0, 400), RATE, 10e3, 0.0, 1, 1.0)
    assert doubled["gain_db"] - result["gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_thd_of_known_harmonics():
    signal = sine(10e3, 0.8, 400, harmonics=((2, 0.01), (3, 0.003)))
    result = tone.tone(signal, RATE, 10e3, 0.0, 1, 1.0)
    assert result["thd_dbc"] == pytest.approx(20 * np.log10(np.hypot(0.01, 0.003)), abs=0.05)


def test_ideal_filter_with_bench_window():
    samples = ideal_output(10e3, 500e-6)
    result = tone.tone(samples, RATE, 10e3, 250e-6, 1, 1.0)
    assert result["thd_dbc"] < -80
    assert result["gain_db"] == pytest.approx(ldi.gain_db(10e3)[0], abs=0.01)


def test_early_window_is_refused():
    samples = ideal_output(10e3, 500e-6)
    early = tone.coherent_window(samples, RATE, 10e3, 100e-6, 2)
    bins = np.fft.rfft(early)
    distortion = np.sqrt(np.sum(np.abs(bins[4:21:2]) ** 2)) / np.abs(bins[2])
    assert 20 * np.log10(distortion) > -60
    with pytest.raises(tone.NotSettled):
        tone.tone(samples, RATE, 10e3, 100e-6, 1, 1.0)


def test_120k_window_rejects_dc():
    level = 2.3e-3
    base = sine(120e3, level, 100, offset=0.0)
    shifted = base + 1.65
    assert tone.tone(shifted, RATE, 120e3, 0.0, 3, 1.0, harmonics=False)["gain_db"] == \
        pytest.approx(tone.tone(base, RATE, 120e3, 0.0, 3, 1.0, harmonics=False)["gain_db"], abs=1e-9)
    assert tone.tone(shifted, RATE, 120e3, 0.0, 3, 1.0, harmonics=False)["gain_db"] == \
        pytest.approx(20 * np.log10(level), abs=1e-3)


def ringing(count, level=2e-3, frequency=19.3e3, decay_s=33e-6, first=60e-6):
    """The ladder's start-up ring: 19.3 kHz decaying with its pole pair."""
    time = first + np.arange(count) / RATE
    return level * np.exp(-time / decay_s) * np.sin(2 * np.pi * frequency * time + 0.7)


def test_taper_reads_a_coherent_tone_unchanged():
    level = 2.3e-3
    base = sine(120e3, level, 100, offset=1.65)
    plain = tone.tone(base, RATE, 120e3, 0.0, 6, 1.0, harmonics=False)["gain_db"]
    tapered = tone.tone(base, RATE, 120e3, 0.0, 6, 1.0, harmonics=False, tapered=True)["gain_db"]
    assert tapered == pytest.approx(plain, abs=1e-9)
    assert tapered == pytest.approx(20 * np.log10(level), abs=1e-6)


def test_taper_keeps_the_start_up_ring_out_of_the_120k_bin():
    level = 2.3e-3
    samples = sine(120e3, level, 100, offset=1.65) + ringing(100)
    with pytest.raises(tone.NotSettled):
        tone.tone(samples, RATE, 120e3, 0.0, 3, 1.0, harmonics=False)
    result = tone.tone(samples, RATE, 120e3, 0.0, 6, 1.0, harmonics=False, tapered=True)
    assert result["gain_db"] == pytest.approx(20 * np.log10(level), abs=1e-3)


def test_taper_still_refuses_a_changing_tone():
    samples = sine(120e3, 2.3e-3, 100, offset=1.65)
    samples[50:] = 1.65 + 1.01 * (samples[50:] - 1.65)
    with pytest.raises(tone.NotSettled):
        tone.tone(samples, RATE, 120e3, 0.0, 6, 1.0, harmonics=False, tapered=True)


def test_taper_needs_five_periods():
    with pytest.raises(ValueError, match="at least 5 periods"):
        tone.tone(sine(120e3, 0.1, 100), RATE, 120e3, 0.0, 3, 1.0, harmonics=False, tapered=True)


def test_incoherent_window_fails():
    with pytest.raises(ValueError, match="whole number"):
        tone.tone(sine(120e3, 0.1, 200), RATE, 120e3, 0.0, 2, 1.0)


def test_short_record_fails():
    with pytest.raises(ValueError, match="runs past"):
        tone.tone(sine(10e3, 0.5, 150), RATE, 10e3, 0.0, 1, 1.0)


def test_held_samples_read_the_hold():
    time = np.array([0.0, 1e-6, 1e-6, 2e-6, 2e-6, 3e-6])
    value = np.array([1.0, 1.0, 2.0, 2.0, 3.0, 3.0])
    assert tone.held_samples(time, value, 0.5e-6, 1e-6, 3) == pytest.approx([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        tone.held_samples(time, value, 0.5e-6, 1e-6, 4)
    with pytest.raises(ValueError):
        tone.held_samples(time[::-1], value, 0.5e-6, 1e-6, 2)


def test_window_shift_reads_a_change_between_windows():
    steady = sine(120e3, 1e-3, 50)
    assert tone.window_shift_db(steady, RATE, 120e3, 3) == pytest.approx(0.0, abs=1e-9)
    grown = steady.copy()
    grown[25:] = 1.65 + 1.01 * (steady[25:] - 1.65)
    assert tone.window_shift_db(grown, RATE, 120e3, 3) == pytest.approx(20 * np.log10(1.01), abs=1e-9)


def test_window_shift_needs_two_windows():
    with pytest.raises(ValueError, match="runs past"):
        tone.window_shift_db(sine(120e3, 1e-3, 40), RATE, 120e3, 3)
