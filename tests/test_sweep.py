# ============================================================================
# test_sweep.py  model sweep helpers and plot inputs
# ============================================================================
import numpy as np
import pytest

from khulp import ldi, plots, sweep


# ----------------------------------------------------------------------------
# Coherent frequencies
# ----------------------------------------------------------------------------
def test_coherent_frequency_known_answers():
    assert sweep.coherent_frequency(20e3) == (20e3, 1, 100)
    assert sweep.coherent_frequency(30e3) == (30e3, 3, 200)
    frequency, cycles, samples = sweep.coherent_frequency(127.0)
    assert (cycles, samples) == (1, 15748)
    assert frequency == pytest.approx(2e6 / 15748)


def test_coherent_frequency_refuses():
    with pytest.raises(ValueError, match="Nyquist"):
        sweep.coherent_frequency(1e6)
    with pytest.raises(ValueError, match="no coherent frequency"):
        sweep.coherent_frequency(123457.0, tolerance=1e-4, max_samples=8)


def test_grid_is_coherent_and_holds_the_key_frequencies():
    grid = sweep.frequency_grid()
    frequencies = [frequency for frequency, _, _ in grid]
    assert frequencies[0] == pytest.approx(100.0) and frequencies[-1] < 1e6
    for key in sweep.KEY_FREQUENCIES:
        assert key in frequencies
    for frequency, cycles, samples in grid:
        assert cycles * sweep.RATE / frequency == pytest.approx(samples, abs=1e-6)


# ----------------------------------------------------------------------------
# Group delay
# ----------------------------------------------------------------------------
def test_group_delay_of_linear_phase():
    frequencies = np.geomspace(1e3, 30e3, 40)
    delay = 23.5e-6
    phase = np.pi - 2 * np.pi * frequencies * delay
    wrapped = np.angle(np.exp(1j * phase))
    assert sweep.group_delay(frequencies, wrapped) == pytest.approx(delay, rel=1e-9)


def test_group_delay_needs_increasing_frequencies():
    with pytest.raises(ValueError):
        sweep.group_delay([3e3, 2e3, 1e3], [0.0, 0.1, 0.2])


# ----------------------------------------------------------------------------
# Model against the LDI evaluation
# ----------------------------------------------------------------------------
def test_model_matches_ldi_at_20k(tmp_path):
    capacitors = ldi.nominal_capacitors()
    result = sweep.tone_point(tmp_path, capacitors, 1e9, 1.1, 20e3, 1, 100, 0.5)
    ideal = ldi.response(20e3, capacitors)[0]
    assert result["gain_db"] == pytest.approx(20 * np.log10(abs(ideal)), abs=0.01)
    assert np.degrees(abs(np.angle(np.exp(1j * (result["phase_rad"] - np.angle(ideal)))))) < 0.1


# ----------------------------------------------------------------------------
# Plot inputs
# ----------------------------------------------------------------------------
def response_csv(folder):
    frequencies = [1e3, 10e3, 20e3, 120e3]
    lines = ["frequency_hz,gain_db,ldi_gain_db"]
    lines += [f"{f},{g},{g}" for f, g in zip(frequencies, ldi.gain_db(frequencies))]
    (folder / "response.csv").write_text("\n".join(lines) + "\n")


def test_plots_fail_on_missing_run(tmp_path, capsys):
    response_csv(tmp_path)
    assert plots.main(["--run", str(tmp_path / "absent"), "--model", str(tmp_path),
                       "--out", str(tmp_path)]) == 1
    assert "run folder not found" in capsys.readouterr().err


def test_plots_fail_on_garbled_values(tmp_path, capsys):
    response_csv(tmp_path)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "function,tt,-0.99x,dB,schematic\n")
    assert plots.main(["--run", str(tmp_path / "run"), "--model", str(tmp_path),
                       "--out", str(tmp_path)]) == 1
    assert "no number" in capsys.readouterr().err
    assert not (tmp_path / "response.png").exists()


def test_plots_fail_on_garbled_held_samples(tmp_path, capsys):
    response_csv(tmp_path)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "function,tt,-0.99,dB,schematic\n")
    held = spec / "thd10k" / "tt"
    held.mkdir(parents=True)
    (held / "run.log").write_text("release_us = 25.6\nadc_first_hold_us = 1.79\n")
    (held / "held.txt").write_text(" 1.0e-6  0.5\n 2.0e-6  garbled\n")
    assert plots.main(["--run", str(tmp_path / "run"), "--model", str(tmp_path),
                       "--out", str(tmp_path)]) == 1
    assert "khulp.plots:" in capsys.readouterr().err


def test_plots_fail_on_missing_model_sweep(tmp_path, capsys):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "function,tt,-0.99,dB,schematic\n")
    assert plots.main(["--run", str(tmp_path / "run"), "--model", str(tmp_path / "model"),
                       "--out", str(tmp_path)]) == 1
    assert "make model-sweep" in capsys.readouterr().err
