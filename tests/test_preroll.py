# ============================================================================
# test_preroll.py  tone pre-roll against the LDI ladder
# ============================================================================
import numpy as np
import pytest

from khulp import ldi, preroll


def after_preroll(solved, capacitors, periods=200, coefficients=None):
    """Largest error of the ladder's states against the tone's steady state
    from the first sample after T, with the pre-roll applied."""
    coefficients = np.array(solved.coefficients if coefficients is None else coefficients)
    tau = preroll.sample_times(periods)
    history = preroll.sample_times(4000 + periods, -4000)
    tone = solved.amplitude * np.sin(2 * np.pi * solved.frequency * tau)
    steady = preroll._states(solved.amplitude * np.sin(2 * np.pi * solved.frequency * history),
                             capacitors)[:, 4000:]
    states = preroll._states(tone + preroll._terms(tau, solved.duration, len(coefficients))
                             @ coefficients, capacitors)
    first = int(np.ceil(solved.duration * ldi.CLOCK_HZ - preroll.SAMPLE_PHASE))
    return np.abs(states - steady)[:, first:].max()


def skewed():
    capacitors = ldi.nominal_capacitors()
    capacitors["c3d"] *= 1.02
    capacitors["ci2"] *= 0.99
    return capacitors


@pytest.mark.parametrize("frequency, duration", [(10e3, 50e-6), (20e3, 60e-6)])
def test_ladder_leaves_the_preroll_in_steady_state(frequency, duration):
    capacitors = ldi.nominal_capacitors()
    solved = preroll.check(preroll.solve(frequency, duration, 8, capacitors))
    assert solved.residue < 1e-12
    assert after_preroll(solved, capacitors) < 1e-12
    assert after_preroll(solved, capacitors, coefficients=np.zeros(8)) > 0.05
    assert solved.input_peak <= 1.05
    assert solved.state_limits["v2"] == pytest.approx(1.04, abs=0.01)


def test_preroll_follows_the_array_it_is_solved_for():
    nominal = preroll.solve(20e3, 60e-6, 8, ldi.nominal_capacitors())
    capacitors = skewed()
    own = preroll.solve(20e3, 60e-6, 8, capacitors)
    assert after_preroll(own, capacitors) < 1e-12
    assert after_preroll(own, capacitors, coefficients=nominal.coefficients) > 1e-4


def test_preroll_scales_with_the_tone():
    capacitors = skewed()
    full = preroll.solve(10e3, 50e-6, 8, capacitors)
    half = preroll.solve(10e3, 50e-6, 8, capacitors, amplitude=0.5)
    # the least-peak programme is solved to its own tolerance, about 1e-5
    assert np.array(half.coefficients) == pytest.approx(0.5 * np.array(full.coefficients),
                                                        abs=1e-4)
    assert half.input_peak == pytest.approx(0.5 * full.input_peak, rel=1e-6)


def test_input_peak_is_the_sum_over_the_preroll():
    solved = preroll.solve(20e3, 60e-6, 8)
    time = np.linspace(0, 60e-6, 60001)
    vin = np.sin(2 * np.pi * 20e3 * time) + preroll._terms(time, 60e-6, 8) @ np.array(solved.coefficients)
    assert solved.input_peak == pytest.approx(np.abs(vin).max(), abs=1e-4)
    assert solved.input_peak > 1.0


def test_check_refuses_an_input_past_its_range():
    solved = preroll.solve(20e3, 60e-6, 8)
    wide = solved.__class__(**{**solved.__dict__, "input_peak": 1.06})
    with pytest.raises(ValueError, match="input"):
        preroll.check(wide)


def test_check_refuses_a_state_past_its_in_band_peak():
    solved = preroll.solve(20e3, 60e-6, 8)
    for node in preroll.NODES:
        peaks = dict(solved.state_peaks)
        peaks[node] = solved.state_limits[node] * 1.01
        with pytest.raises(ValueError, match=node):
            preroll.check(solved.__class__(**{**solved.__dict__, "state_peaks": peaks}))


def test_check_refuses_a_residue():
    solved = preroll.solve(20e3, 60e-6, 8)
    for residue in (1e-6, float("nan")):
        with pytest.raises(ValueError, match="leaves"):
            preroll.check(solved.__class__(**{**solved.__dict__, "residue": residue}))


@pytest.mark.parametrize("terms, duration", [(2, 60e-6), (8, 5e-6)])
def test_too_few_terms_or_too_short_fails(terms, duration):
    with pytest.raises(ValueError):
        preroll.solve(20e3, duration, terms)


def test_missing_capacitor_fails():
    capacitors = ldi.nominal_capacitors()
    del capacitors["c2b"]
    with pytest.raises(ValueError, match="c2b"):
        preroll.solve(20e3, 60e-6, 8, capacitors)


def test_spice_parameters_carry_every_coefficient():
    solved = preroll.solve(10e3, 50e-6, 8)
    values = {}
    for line in preroll.spice_parameters(solved).splitlines():
        keyword, name, equals, value = line.split()
        assert keyword == ".param" and equals == "="
        values[name] = float(value)
    assert values.pop("t_pre") == pytest.approx(50e-6, rel=1e-9)
    assert [values[f"pre_{k}"] for k in range(1, 9)] == pytest.approx(solved.coefficients,
                                                                        rel=1e-11)
