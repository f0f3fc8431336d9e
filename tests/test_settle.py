# ============================================================================
# test_settle.py  settling time on held samples
# ============================================================================
import numpy as np
import pytest

from khulp import settle, tone

TAU = 20e-6


def kicked_vout(step, duration=300e-6, mid=1.65):
    """Output settling with time constant TAU, pulled to mid-supply at each
    1 us track start by the ADC reset, as the bench output looks."""
    time = np.arange(0, duration, 5e-9)
    settled = mid + step * (1 - np.exp(-time / TAU))
    phase = np.mod(time, 1e-6)
    kick = (phase < 60e-9) * (mid - settled) * np.exp(-phase / 15e-9)
    return time, settled + kick


@pytest.mark.parametrize("step", [-0.8, 0.8])
def test_settling_through_kicks(step):
    time, vout = kicked_vout(step)
    instants = 0.8e-6 + 1e-6 * np.arange(299)
    held = tone.held_samples(time, vout, 0.8e-6, 1e-6, 299)
    expected = TAU * np.log(100)
    settled = settle.settling_time(instants, held, 1.65)
    assert settled == pytest.approx(expected, abs=1.01e-6)
    assert settle.settling_time(instants, held, 1.65, tolerance=0.001) == \
        pytest.approx(TAU * np.log(1000), abs=1.01e-6)


def test_raw_vout_does_not_settle():
    time, vout = kicked_vout(0.8)
    with pytest.raises(ValueError):
        settle.settling_time(time[::20], vout[::20], 1.65)


def test_unsettled_record_fails():
    instants = np.arange(100) * 1e-6
    values = 1.65 + 0.8 * (1 - np.exp(-instants / 200e-6))
    with pytest.raises(ValueError, match="ends before"):
        settle.settling_time(instants, values, 1.65)


@pytest.mark.parametrize("bad", ["short", "flat", "order"])
def test_garbled_input_fails(bad):
    instants = np.arange(100) * 1e-6
    values = np.full(100, 1.0)
    if bad == "short":
        instants, values = instants[:10], values[:10]
    if bad == "order":
        instants = instants[::-1]
        values = values + np.linspace(0, 1, 100)
    with pytest.raises(ValueError):
        settle.settling_time(instants, values, 1.65 if bad != "flat" else 1.0)


def test_final_value_decided_to_its_own_tolerance():
    # the last 20 of 100 samples still move by about 0.6% of the step
    instants = np.arange(100) * 1e-6
    values = 1.65 + 0.8 * (1 - np.exp(-instants / TAU))
    assert settle.settling_time(instants, values, 1.65) > 0
    with pytest.raises(ValueError, match="final value"):
        settle.settling_time(instants, values, 1.65, final_tolerance=0.001)
