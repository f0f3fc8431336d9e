# ============================================================================
# test_post.py  node THD, vcm ripple and buffer figures of the posts
# ============================================================================
import numpy as np
import pytest

from khulp import post, tone

RATE = 1e6
HOLD_S = 1.583e-6
READ_S = 1.79e-6


def waveform(path, time, *columns):
    """An ngspice wrdata file: a time and value pair for every column."""
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def run_folder(tmp_path, monkeypatch, figures):
    (tmp_path / "run.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_window_thd_reads_a_known_harmonic():
    n = np.arange(200)
    signal = np.sin(2 * np.pi * n / 100) + 0.01 * np.sin(2 * np.pi * 3 * n / 100)
    assert tone.window_thd(signal, RATE, 10e3, 0.0, 2) == pytest.approx(-40.0, abs=0.01)
    half = np.sin(2 * np.pi * n / 100) + 0.001 * np.sin(2 * np.pi * 2 * n / 100)
    assert tone.window_thd(half, RATE, 10e3, 0.0, 2) == pytest.approx(-60.0, abs=0.01)


def test_window_thd_past_the_record_fails():
    with pytest.raises(ValueError, match="runs past"):
        tone.window_thd(np.sin(np.arange(150)), RATE, 10e3, 0.0, 2)


def test_vcm_ripple_reads_its_amplitude(tmp_path):
    time = np.arange(0, 120e-6, 10e-9)
    ripple = 1.65 + 0.5e-3 * np.sin(2 * np.pi * 120e3 * time) + 0.2e-3
    waveform(tmp_path / "vcm.txt", time, ripple)
    value = post.vcm_ripple_mv(tmp_path, 120e3, 10e-6, 3)
    assert value == pytest.approx(0.5, rel=1e-3)


def test_vcm_ripple_needs_its_waveform(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.vcm_ripple_mv(tmp_path, 120e3, 10e-6, 3)


def test_buffer_figures_locate_a_switch_error(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch, {"adc_hold_us": 1.583, "adc_first_hold_us": 1.79})
    time = np.arange(0, 260e-6, 5e-9)
    signal = 1.65 + np.sin(2 * np.pi * 10e3 * time)
    vout = signal + 0.002 * np.sin(2 * np.pi * 20e3 * time)      # -54 dBc in the buffer
    plate = vout - 1e-3                                          # 1 mV short of vout at the hold
    last_hold = HOLD_S + np.floor((time - HOLD_S) / 1e-6) * 1e-6
    held = np.interp(last_hold, time, vout) + 0.5e-3             # held with a constant offset
    waveform(folder / "held.txt", time, held)
    waveform(folder / "follower.txt", time, vout, signal, plate)
    post.main(["buffer", "--frequency", "10e3", "--window-us", "20", "--periods", "1"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_vout_hold_dbc"]) == pytest.approx(-54.0, abs=0.1)
    assert float(figures["thd_dbc"]) == pytest.approx(-54.0, abs=0.1)
    assert float(figures["adc_settle_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["adc_error_swing_mv"]) == pytest.approx(0.0, abs=0.05)
    assert float(figures["error_swing_mv"]) == pytest.approx(4.0, rel=0.05)


def test_buffer_figures_fail_without_the_follower_record(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch, {"adc_hold_us": 1.583, "adc_first_hold_us": 1.79})
    time = np.arange(0, 260e-6, 5e-9)
    waveform(folder / "held.txt", time, 1.65 + np.sin(2 * np.pi * 10e3 * time))
    assert post.main(["buffer", "--frequency", "10e3", "--window-us", "20", "--periods", "1"]) == 1


def test_node_thd_names_the_distorting_node(tmp_path, capsys):
    time = np.arange(0, 260e-6, 5e-9)
    clean = 1.65 + np.sin(2 * np.pi * 10e3 * time)
    bent = clean + 0.01 * np.sin(2 * np.pi * 20e3 * time)
    waveform(tmp_path / "nodes.txt", time, clean, clean, clean, bent)
    post.node_thd(post.node_samples(tmp_path, {"adc_hold_us": 1.583}, 10e3, 20e-6, 1), 10e3, 1)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_v2_dbc"]) == pytest.approx(-40.0, abs=0.05)
    for name in ("vout_hold", "v3", "v1"):
        assert float(figures[f"thd_{name}_dbc"]) < -100


def test_window_shifts_name_the_node_that_moves(tmp_path, capsys):
    time = np.arange(0, 100e-6, 5e-9)
    clean = 1.65 + 1e-3 * np.sin(2 * np.pi * 120e3 * time)
    growing = 1.65 + 1e-3 * np.where(time < 45e-6, 1.0, 1.01) * np.sin(2 * np.pi * 120e3 * time)
    waveform(tmp_path / "nodes.txt", time, clean, growing, clean, clean)
    held = 1.65 + 1e-3 * np.sin(2 * np.pi * 120e3 * (20e-6 + np.arange(50) * 1e-6))
    post.window_shifts(post.node_samples(tmp_path, {"adc_hold_us": 1.583}, 120e3, 20e-6, 3),
                       held, 120e3, 3)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["window_shift_v3_db"]) == pytest.approx(20 * np.log10(1.01), abs=1e-3)
    for name in ("held", "vout_hold", "v1", "v2"):
        assert abs(float(figures[f"window_shift_{name}_db"])) < 1e-6


def test_node_thd_needs_every_node(tmp_path):
    time = np.arange(0, 260e-6, 5e-9)
    waveform(tmp_path / "nodes.txt", time, np.sin(time), np.sin(time))
    with pytest.raises(ValueError, match="columns"):
        post.node_thd(post.node_samples(tmp_path, {"adc_hold_us": 1.583}, 10e3, 20e-6, 1), 10e3, 1)
