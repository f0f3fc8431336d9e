# ============================================================================
# test_model.py  real-number model against the charge simulation
# ============================================================================
import numpy as np
import pytest

from khulp import ldi, model, tone_bench


def test_model_matches_charge_simulation(tmp_path):
    # at a gain too large to matter, every node equals the charge simulation
    # of khulp.ldi, period by period, for the input that the model sampled
    record = model.run(tmp_path, ldi.nominal_capacitors(), 1e12, 20e3, periods=300)
    reference = ldi.simulate(record["vin"])
    for node in ("v1", "v3"):
        assert np.max(np.abs(record[node] - reference[node])) < 1e-9

    # the testbench reads v2 during p2, before the end of p2 updates it
    assert np.max(np.abs(record["v2"][1:] - reference["v2"][:-1])) < 1e-9
    assert np.max(np.abs(reference["v2"])) > 0.1


def test_finite_gain_lowers_the_pass_band(tmp_path):
    capacitors = ldi.nominal_capacitors()
    ideal = model.tone_gain_db(tmp_path, capacitors, 1e12, 20e3, 170e-6)
    finite = model.tone_gain_db(tmp_path, capacitors, 300.0, 20e3, 170e-6)
    assert ideal == pytest.approx(ldi.gain_db(20e3)[0], abs=0.01)
    assert -0.4 < finite - ideal < -0.1


def test_swing_clips(tmp_path):
    record = model.run(tmp_path, ldi.nominal_capacitors(), 1e12, 20e3, amplitude=1.5,
                       periods=400, swing=1.1)
    assert np.max(np.abs(record["v2"])) == pytest.approx(1.1)


def test_missing_capacitor_fails():
    capacitors = ldi.nominal_capacitors()
    del capacitors["c2b"]
    with pytest.raises(ValueError, match="c2b"):
        model.parameters(capacitors, 1e4)


def test_nonpositive_gain_fails():
    with pytest.raises(ValueError, match="GAIN"):
        model.parameters(ldi.nominal_capacitors(), 0.0)


VALUES = dict(model.parameters(ldi.nominal_capacitors(), 1e4), FREQUENCY=20e3,
              AMPLITUDE=1.0, OFFSET=0.0)
ECHO = "parameters " + " ".join(f"{VALUES[key]:.9e}" for key in model.ECHOED) + "\n"


def test_garbled_output_fails():
    with pytest.raises(ValueError, match="unparsed"):
        model.read(ECHO + "250.000 1.0 2.0 3.0\n", 1, VALUES)


def test_short_output_fails():
    line = "250.000 1.0 2.0 3.0 4.0\n"
    assert model.read(ECHO + line, 1, VALUES)["v3"][0] == 4.0
    with pytest.raises(ValueError, match="2 expected"):
        model.read(ECHO + line, 2, VALUES)


def test_default_kept_by_the_simulator_fails():
    # an override that does not parse leaves the default, which the echo shows
    wrong = dict(VALUES, C2A=VALUES["C2A"] * 1.01)
    with pytest.raises(ValueError, match="C2A"):
        model.read(ECHO + "250.000 1.0 2.0 3.0 4.0\n", 1, wrong)


def test_numpy_values_reach_the_model(tmp_path):
    capacitors = {name: np.float64(value) for name, value in ldi.nominal_capacitors().items()}
    capacitors["c3d"] = np.float64(0.3e-12)
    record = model.run(tmp_path, capacitors, np.float64(1e4), 20e3, offset=np.float64(0.5),
                       periods=10)
    assert record["vin"][0] == pytest.approx(0.5 + np.sin(2 * np.pi * 20e3 * 250e-9), abs=1e-6)


def test_missing_echo_fails():
    with pytest.raises(ValueError, match="parameter line"):
        model.read("250.000 1.0 2.0 3.0 4.0\n", 1, VALUES)


# ----------------------------------------------------------------------------
# tone bench deck assembly
# ----------------------------------------------------------------------------
def test_deck_text_puts_header_after_title():
    text = tone_bench.deck_text("tone20k", "/run/header.spice", "/run/cells.spice",
                                {"preroll": "/run/preroll.spice"})
    lines = text.splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert f".include {tone_bench.ROOT}/cells/ladder.spice" in lines
    assert "$ROOT" not in text


def test_ota_feedback_matches_deck():
    deck = (tone_bench.BENCHES / "ota_loop.sp").read_text()
    dividers = [line.split()[-1] for line in deck.splitlines() if line.startswith("edc")]
    assert dividers and all(float(value) == tone_bench.OTA_FEEDBACK for value in dividers)
