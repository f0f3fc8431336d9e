# ============================================================================
# tone.py  tone gain and THD from held ADC samples
# ============================================================================
"""Gain and harmonic distortion of a tone, by DFT over coherent windows of
the bench ADC's held samples. Two consecutive windows must agree, so a
window that still holds the start-up transient is refused.

A window may be tapered (4-term Blackman-Harris, periodic), with its mean
removed first. A coherent tone reads the same through the taper, while
content five or more bins away, such as the 19.1 kHz start-up ring beside a
120 kHz tone and the output's DC level, falls under its -92 dB sidelobes.
"""

import numpy as np

AGREE_GAIN_DB = 0.01
AGREE_HARMONIC = 1e-4          # -80 dBc
HARMONICS = 10
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
TAPER_MIN_CYCLES = 5           # the tone five bins from DC, past the main lobe


class NotSettled(ValueError):
    pass


def held_samples(time, value, first, period, count):
    """Values at first + k * period, read from a waveform held between them."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("waveform needs matching time and value vectors")
    if not np.all(np.diff(time) >= 0):
        raise ValueError("waveform time is not monotonic")
    instants = first + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"samples from {instants[0]:.3e} to {instants[-1]:.3e} s "
                         f"lie outside the waveform ({time[0]:.3e} to {time[-1]:.3e} s)")
    return np.interp(instants, time, value)


def taper(count):
    """Periodic 4-term Blackman-Harris window of count samples."""
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))


def _bins(window, cycles, tapered=False):
    if tapered and cycles < TAPER_MIN_CYCLES:
        raise ValueError(f"a tapered window needs at least {TAPER_MIN_CYCLES} periods, "
                         f"not {cycles}")
    weights = taper(len(window)) if tapered else np.ones(len(window))
    if tapered:
        window = window - np.mean(window)
    spectrum = np.fft.rfft(window * weights) * 2 / np.sum(weights)
    top = min(HARMONICS, (len(spectrum) - 1) // cycles)
    return np.array([spectrum[cycles * h] for h in range(1, top + 1)])


def _thd_dbc(bins):
    distortion = np.sqrt(np.sum(np.abs(bins[1:]) ** 2)) if len(bins) > 1 else 0.0
    return 20 * np.log10(max(distortion, 1e-30) / abs(bins[0]))


def coherent_window(samples, sample_rate, frequency, start_s, periods):
    """Slice of whole periods with a whole number of samples."""
    count = periods * sample_rate / frequency
    if abs(count - round(count)) > 1e-9 or round(count) < 4:
        raise ValueError(f"{periods} periods of {frequency} Hz are not a whole number "
                         f"of samples at {sample_rate} Hz")
    count = int(round(count))
    first = start_s * sample_rate
    if abs(first - round(first)) > 1e-6:
        raise ValueError("window start is not on a sample")
    first = int(round(first))
    if first < 0 or first + count > len(samples):
        raise ValueError(f"window of {count} samples from sample {first} runs past "
                         f"the {len(samples)} samples recorded")
    return np.asarray(samples[first:first + count], dtype=float)


def _window_pair(samples, sample_rate, frequency, start_s, periods, tapered=False):
    """Bins of two consecutive coherent windows of `periods` each."""
    span = periods / frequency
    first = coherent_window(samples, sample_rate, frequency, start_s, periods)
    second = coherent_window(samples, sample_rate, frequency, start_s + span, periods)
    return _bins(first, periods, tapered), _bins(second, periods, tapered)


def tone(samples, sample_rate, frequency, start_s, periods, amplitude_in, harmonics=True,
         tapered=False):
    """Gain (dB) and THD (dBc) over two consecutive windows of `periods` each.
    Their gains must agree within AGREE_GAIN_DB and, where harmonics are
    judged, their harmonics within AGREE_HARMONIC of the fundamental."""
    if amplitude_in <= 0:
        raise ValueError("input amplitude must be positive")
    bins_first, bins_second = _window_pair(samples, sample_rate, frequency, start_s, periods,
                                           tapered)
    bins = _bins(coherent_window(samples, sample_rate, frequency, start_s, 2 * periods),
                 2 * periods, tapered)
    fundamental = abs(bins[0])
    if fundamental <= 0:
        raise ValueError("no tone at the fundamental")
    gain_first = 20 * np.log10(abs(bins_first[0]) / amplitude_in)
    gain_second = 20 * np.log10(abs(bins_second[0]) / amplitude_in)
    harmonic_change = 0.0
    if harmonics and len(bins) > 1:
        harmonic_change = np.max(np.abs(bins_first[1:] - bins_second[1:])) / fundamental
    if abs(gain_first - gain_second) > AGREE_GAIN_DB or harmonic_change > AGREE_HARMONIC:
        detail = f"gain {gain_first:.4f} against {gain_second:.4f} dB"
        if harmonics:
            detail += f", harmonics change {20 * np.log10(max(harmonic_change, 1e-30)):.1f} dBc"
        raise NotSettled(f"windows disagree: {detail}")
    return {
        "gain_db": 20 * np.log10(fundamental / amplitude_in),
        "thd_dbc": _thd_dbc(bins),
        "window_gain_change_db": abs(gain_first - gain_second),
    }


def window_thd(samples, sample_rate, frequency, start_s, periods, tapered=False):
    """THD (dBc) of one coherent window, with no settling check, for nodes
    that are read beside the judged samples."""
    bins = _bins(coherent_window(samples, sample_rate, frequency, start_s, periods), periods,
                 tapered)
    if abs(bins[0]) <= 0:
        raise ValueError("no tone at the fundamental")
    return _thd_dbc(bins)


def window_amplitude(samples, sample_rate, frequency, start_s, periods, tapered=False):
    """Amplitude of the tone in one coherent window, with no settling check."""
    bins = _bins(coherent_window(samples, sample_rate, frequency, start_s, periods), periods,
                 tapered)
    return abs(bins[0])


def window_gain_db(samples, sample_rate, frequency, start_s, periods, amplitude_in,
                   tapered=False):
    """Gain (dB) of one coherent window, with no settling check, for samples
    that are printed beside the judged ones."""
    if amplitude_in <= 0:
        raise ValueError("input amplitude must be positive")
    amplitude = window_amplitude(samples, sample_rate, frequency, start_s, periods, tapered)
    if amplitude <= 0:
        raise ValueError("no tone at the fundamental")
    return 20 * np.log10(amplitude / amplitude_in)


def window_shift_db(samples, sample_rate, frequency, periods, tapered=False):
    """Tone of the second window of `periods` minus that of the first, in dB,
    with no settling check: the quantity that tone() holds to AGREE_GAIN_DB."""
    first, second = _window_pair(samples, sample_rate, frequency, 0.0, periods, tapered)
    if abs(first[0]) <= 0 or abs(second[0]) <= 0:
        raise ValueError("no tone at the fundamental")
    return 20 * np.log10(abs(second[0]) / abs(first[0]))
