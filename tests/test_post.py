# ============================================================================
# test_post.py  node THD, vcm ripple and buffer figures of the posts
# ============================================================================
import argparse

import numpy as np
import pytest

from khulp import post, tone, tone_bench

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


def tone_run(tmp_path, monkeypatch, vout, held_error):
    """A 10 kHz run folder: vout and integrator nodes, and held samples that
    carry held_error(k) on the k-th conversion."""
    folder = run_folder(tmp_path, monkeypatch, {
        "release_us": 25.6, "tone_start_us": 25.6, "adc_hold_us": 1.583, "adc_first_hold_us": 1.79})
    monkeypatch.setattr(post, "ldi_gain_db", lambda folder, frequency: -1.0)
    time = np.arange(0, 400e-6, 5e-9)
    out = vout(time)
    waveform(folder / "nodes.txt", time, out, out, out, out)
    last_hold = HOLD_S + np.floor((time - HOLD_S) / 1e-6) * 1e-6
    index = np.floor((time - HOLD_S) / 1e-6).astype(int)
    waveform(folder / "held.txt", time, np.interp(last_hold, time, out) + held_error(index))
    return folder


def tone_printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_tone_figures_read_vout_at_the_hold(tmp_path, monkeypatch, capsys):
    gain = 10 ** (-1.2 / 20)
    tone_run(tmp_path, monkeypatch,
             lambda t: 1.65 + gain * np.sin(2 * np.pi * 10e3 * t) + 0.001 * np.sin(2 * np.pi * 30e3 * t),
             lambda k: 0.05 * (k % 7 == 3))
    assert post.main(["tone", "--frequency", "10e3", "--window-us", "100", "--periods", "1",
                      "--thd", "--nodes"]) == 0
    figures = tone_printed(capsys)
    assert figures["gain_db"] == pytest.approx(-1.2, abs=1e-3)
    assert figures["thd_dbc"] == pytest.approx(-60.0 + 1.2, abs=0.05)
    assert figures["ldi_error_db"] == pytest.approx(0.2, abs=1e-3)
    assert figures["thd_held_dbc"] > figures["thd_dbc"] + 3
    assert figures["window_shift_vout_hold_db"] == pytest.approx(0.0, abs=1e-6)
    assert "thd_vout_hold_dbc" not in figures


def test_tone_figures_print_the_held_attenuation_beside(tmp_path, monkeypatch, capsys):
    amplitude = 10 ** (-52.0 / 20)
    tone_run(tmp_path, monkeypatch, lambda t: 1.65 + amplitude * np.sin(2 * np.pi * 120e3 * t),
             lambda k: 0.0)
    waveform(tmp_path / "vcm.txt", np.arange(0, 400e-6, 5e-9), np.full(80000, 1.65))
    assert post.main(["tone", "--frequency", "120e3", "--window-us", "100", "--periods", "3",
                      "--attenuation"]) == 0
    figures = tone_printed(capsys)
    assert figures["atten_db"] == pytest.approx(52.0, abs=1e-3)
    assert figures["atten_held_db"] == pytest.approx(52.0, abs=1e-3)
    assert "gain_db" not in figures


def test_tone_figures_read_the_120k_tone_through_the_taper(tmp_path, monkeypatch, capsys):
    amplitude = 10 ** (-52.0 / 20)
    after = lambda t: np.maximum(t - 25.6e-6, 0.0)
    ring = lambda t: 3e-3 * np.exp(-after(t) / 33e-6) * np.sin(2 * np.pi * 19.3e3 * after(t))
    tone_run(tmp_path, monkeypatch,
             lambda t: 1.65 + amplitude * np.sin(2 * np.pi * 120e3 * t) + ring(t),
             lambda k: 0.0)
    waveform(tmp_path / "vcm.txt", np.arange(0, 400e-6, 5e-9), np.full(80000, 1.65))
    assert post.main(["tone", "--frequency", "120e3", "--window-us", "100", "--periods", "3",
                      "--attenuation"]) == 1
    capsys.readouterr()
    assert post.main(["tone", "--frequency", "120e3", "--window-us", "100", "--periods", "6",
                      "--attenuation", "--nodes", "--taper"]) == 0
    figures = tone_printed(capsys)
    assert figures["atten_db"] == pytest.approx(52.0, abs=1e-3)
    assert figures["window_shift_vout_hold_db"] == pytest.approx(0.0, abs=1e-3)


def test_tone_figures_read_thd_untapered_only(tmp_path, monkeypatch):
    tone_run(tmp_path, monkeypatch, lambda t: 1.65 + np.sin(2 * np.pi * 120e3 * t),
             lambda k: 0.0)
    assert post.main(["tone", "--frequency", "120e3", "--window-us", "100", "--periods", "6",
                      "--thd", "--taper"]) == 1


def test_tone_bench_reads_the_transistors_as_the_command_line(tmp_path, monkeypatch, capsys):
    gain = 10 ** (-1.2 / 20)
    tone_run(tmp_path, monkeypatch, lambda t: 1.65 + gain * np.sin(2 * np.pi * 20e3 * t),
             lambda k: 0.0)
    bench_arguments = argparse.Namespace(frequency=20e3, window_us=100.0, periods=1,
                                         thd=False, nodes=False, offset=False)
    arguments = tone_bench.post_arguments(bench_arguments)
    command_line = post.argument_parser().parse_args(
        ["tone", "--frequency", "20e3", "--window-us", "100", "--periods", "1"])
    assert vars(arguments) == vars(command_line)
    result = post.tone_figures(arguments)
    assert result["gain_db"] == pytest.approx(-1.2, abs=1e-3)
    assert tone_printed(capsys)["gain_db"] == pytest.approx(-1.2, abs=1e-3)


def test_offset_reads_vout_against_twice_vcm_less_vin(tmp_path, monkeypatch, capsys):
    supply = 3.3
    vcm, offset = supply / 2 - 1.8e-3, -3.4e-3
    folder = tone_run(tmp_path, monkeypatch,
                      lambda t: 2 * vcm - supply / 2 + offset + 0.89 * np.sin(2 * np.pi * 10e3 * t),
                      lambda k: 0.0)
    with (folder / "run.log").open("a") as log:
        log.write(f"supply_v = {supply}\n")
    time = np.arange(0, 400e-6, 5e-9)
    waveform(folder / "vcm.txt", time, vcm + 0.1e-3 * np.sin(2 * np.pi * 10e3 * time))
    assert post.main(["tone", "--frequency", "10e3", "--window-us", "100", "--periods", "1",
                      "--offset"]) == 0
    figures = tone_printed(capsys)
    assert figures["offset_mv"] == pytest.approx(-3.4, abs=1e-3)
    assert figures["vcm_mid_mv"] == pytest.approx(-1.8, abs=1e-3)


def test_offset_needs_vcm(tmp_path, monkeypatch):
    folder = tone_run(tmp_path, monkeypatch, lambda t: 1.65 + np.sin(2 * np.pi * 10e3 * t),
                      lambda k: 0.0)
    with (folder / "run.log").open("a") as log:
        log.write("supply_v = 3.3\n")
    assert post.main(["tone", "--frequency", "10e3", "--window-us", "100", "--periods", "1",
                      "--offset"]) == 1


def test_tone_figures_refuse_a_moving_vout(tmp_path, monkeypatch):
    tone_run(tmp_path, monkeypatch,
             lambda t: 1.65 + np.where(t < 180e-6, 0.9, 0.95) * np.sin(2 * np.pi * 10e3 * t),
             lambda k: 0.0)
    assert post.main(["tone", "--frequency", "10e3", "--window-us", "100", "--periods", "1",
                      "--thd"]) == 1


def test_tone_figures_need_the_nodes(tmp_path, monkeypatch):
    folder = tone_run(tmp_path, monkeypatch, lambda t: 1.65 + np.sin(2 * np.pi * 10e3 * t),
                      lambda k: 0.0)
    (folder / "nodes.txt").unlink()
    assert post.main(["tone", "--frequency", "10e3", "--window-us", "100", "--periods", "1"]) == 1


def wake_run(tmp_path, monkeypatch, held_error, duration=250e-6, tau=25e-6):
    """A wake run folder: vout steps by 0.8 V with time constant tau from the
    integrators' release at 29.1 us, ready rises at 205.6 us."""
    from tests.test_netlist import extracted_array
    folder = run_folder(tmp_path, monkeypatch, {
        "pd_release_us": 5.0, "ready_rise_us": 205.6, "release_us": 29.1,
        "adc_hold_us": 1.583, "adc_first_hold_us": 1.79})
    extracted_array(folder / "cells.spice")
    time = np.arange(0, duration, 5e-9)
    after = np.maximum(time - 29.1e-6, 0.0)
    vout = 1.65 - 0.8 * (1 - np.exp(-after / tau))
    waveform(folder / "nodes.txt", time, vout)
    last_hold = HOLD_S + np.floor((time - HOLD_S) / 1e-6) * 1e-6
    held = np.interp(last_hold, time, vout) + held_error(time)
    waveform(folder / "held.txt", time, held)
    return folder


def test_wake_reads_vout_at_the_hold(tmp_path, monkeypatch, capsys):
    # a held value 0.8 V x 2% off until 150 us moves only the held figure
    wake_run(tmp_path, monkeypatch, lambda t: np.where(t < 150e-6, 0.016, 0.0))
    assert post.main(["wake"]) == 0
    figures = tone_printed(capsys)
    settled = 29.1 + 25 * np.log(100)
    assert figures["settle_us"] == pytest.approx(settled - 5.0, abs=1.01)
    assert figures["ready_us"] == pytest.approx(200.6, abs=1e-9)
    assert figures["ready_margin_us"] == pytest.approx(205.6 - settled, abs=1.01)
    assert figures["settle_held_us"] == pytest.approx(150.0 - 5.0, abs=1.01)


def test_wake_refuses_a_final_value_not_yet_decided(tmp_path, monkeypatch):
    # the last 20 samples of this record still move by about 0.2% of the step
    wake_run(tmp_path, monkeypatch, lambda t: 0.0, duration=170e-6)
    assert post.main(["wake"]) == 1
    assert post.main(["wake", "--final-tolerance", "0.01"]) == 0


@pytest.mark.parametrize("deck", ["wake", "tone120k", "tone20k", "thd10k"])
def test_filter_decks_print_the_figures_their_post_reads(deck):
    """The posts read the release and both ADC instants from the run log."""
    text = (tone_bench.BENCHES / f"{deck}.sp").read_text()
    for figure in ("release_us", "adc_first_hold_us", "adc_hold_us"):
        assert f'echo "{figure} = $&{figure}"' in text, figure
