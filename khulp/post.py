# ============================================================================
# post.py  figures of the whole-filter benches from their run folders
# ============================================================================
"""Called by signoff after each run of a filter deck:

    python3 -m khulp.post tone --frequency 120e3 --window-us 60 --periods 6 --attenuation --taper
    python3 -m khulp.post buffer --frequency 10e3 --window-us 20 --periods 1
    python3 -m khulp.post wake
    python3 -m khulp.post array
"""

import argparse
import sys

import numpy as np

from khulp import bench, ldi, netlist, settle, tone

SAMPLE_RATE = 1.0e6
AMPLITUDE_IN = 1.0          # 2 Vpp sensor tone
RELEASE_SLIP_US = 0.6       # tone start against the measured integrator release
P1_END_BEFORE_HOLD_S = 0.25e-6

# node of nodes.txt, column pair, instant against the ADC's hold
NODES = (("vout_hold", 0, 0.0),
         ("v3", 1, 0.0),
         ("v1", 2, -P1_END_BEFORE_HOLD_S),
         ("v2", 3, 0.0))


def held_record(folder, figures):
    """Held ADC samples from the deck's waveform and its timing figures."""
    data = bench.waveform(folder / "held.txt")
    first = bench.figure(figures, "adc_first_hold_us") * 1e-6
    end = data[-1, 0]
    count = int(np.floor((end - first) * SAMPLE_RATE)) + 1
    instants = first + np.arange(count) / SAMPLE_RATE
    return instants, tone.held_samples(data[:, 0], data[:, 1], first, 1 / SAMPLE_RATE, count)


def hold_instant(figures, read_instant):
    """The ADC's hold instant for a held value read at read_instant."""
    return read_instant - (bench.figure(figures, "adc_first_hold_us")
                           - bench.figure(figures, "adc_hold_us")) * 1e-6


def window_start(figures, window_us):
    """The first hold instant at or after release + window_us (s)."""
    hold = bench.figure(figures, "adc_hold_us") * 1e-6
    start_time = (bench.figure(figures, "release_us") + window_us) * 1e-6
    return hold + np.ceil((start_time - hold) * SAMPLE_RATE - 1e-9) / SAMPLE_RATE


def hold_record(folder, figures, column=0, columns=2):
    """Hold instants of every conversion and a node of nodes.txt at each."""
    instants, _ = held_record(folder, figures)
    holds = hold_instant(figures, instants)
    data = bench.waveform(folder / "nodes.txt", columns=columns)
    return holds, tone.held_samples(data[:, 2 * column], data[:, 2 * column + 1], holds[0],
                                    1 / SAMPLE_RATE, len(holds))


def node_samples(folder, figures, frequency, start_time, periods):
    """[(name, samples)] of vout at the ADC's hold and of each integrator
    output at the end of its integrating phase, over the judged two windows,
    from nodes.txt."""
    data = bench.waveform(folder / "nodes.txt", columns=2 * len(NODES))
    hold = bench.figure(figures, "adc_hold_us") * 1e-6
    count = int(round(2 * periods * SAMPLE_RATE / frequency))
    nodes = []
    for name, column, shift in NODES:
        time, value = data[:, 2 * column], data[:, 2 * column + 1]
        first = hold + shift + np.ceil((start_time - hold - shift) * SAMPLE_RATE - 1e-9) / SAMPLE_RATE
        nodes.append((name, tone.held_samples(time, value, first, 1 / SAMPLE_RATE, count)))
    return nodes


def node_thd(nodes, frequency, periods):
    """THD of each node of node_samples over the judged window."""
    for name, samples in nodes:
        bench.say(f"thd_{name}_dbc", tone.window_thd(samples, SAMPLE_RATE, frequency, 0.0, 2 * periods))


def window_shifts(nodes, held, frequency, periods, tapered=False):
    """Second window's tone minus the first's, in dB, for the held samples and
    for each node of node_samples: where a refused settling check arises."""
    for name, samples in [("held", held)] + nodes:
        bench.say(f"window_shift_{name}_db",
                  tone.window_shift_db(samples, SAMPLE_RATE, frequency, periods, tapered))


def vcm_ripple_mv(folder, frequency, start_time, periods, tapered=False):
    """Amplitude of the tone on vcm at the ADC's hold instants, from vcm.txt."""
    data = bench.waveform(folder / "vcm.txt")
    count = int(round(2 * periods * SAMPLE_RATE / frequency))
    samples = tone.held_samples(data[:, 0], data[:, 1], start_time, 1 / SAMPLE_RATE, count)
    return tone.window_amplitude(samples, SAMPLE_RATE, frequency, 0.0, 2 * periods,
                                 tapered) * 1e3


def ldi_gain_db(folder, frequency):
    netlist.require_extracted(folder / "cells.spice")
    capacitors = netlist.array_capacitors(folder / "cells.spice")
    return float(ldi.gain_db(frequency, capacitors)[0])


def tone_figures(arguments):
    """Tone figures from vout at the ADC's hold, the sample that a bottom-plate
    ADC stores; the held value after the switches open is printed beside them
    as the bench ADC's own figures."""
    if arguments.thd and arguments.taper:
        raise ValueError("THD is read through untapered windows only")
    folder = bench.run_folder()
    figures = bench.printed_figures(folder / "run.log")
    release = bench.figure(figures, "release_us")
    tone_start = bench.figure(figures, "tone_start_us")
    if abs(release - tone_start) > RELEASE_SLIP_US:
        raise ValueError(f"tone starts at {tone_start} us but the integrators are released "
                         f"at {release} us")

    first_hold = window_start(figures, arguments.window_us)
    nodes = node_samples(folder, figures, arguments.frequency, first_hold, arguments.periods)
    vout = nodes[0][1]
    instants, held = held_record(folder, figures)
    offset = int(round((first_hold - hold_instant(figures, instants[0])) * SAMPLE_RATE))
    held = held[offset:offset + len(vout)]
    if offset < 0 or len(held) < len(vout):
        raise ValueError("held samples do not cover the window of vout at the hold")
    if arguments.nodes:
        window_shifts(nodes, held, arguments.frequency, arguments.periods, arguments.taper)

    result = tone.tone(vout, SAMPLE_RATE, arguments.frequency, 0.0, arguments.periods,
                       AMPLITUDE_IN, harmonics=arguments.thd, tapered=arguments.taper)
    held_gain = tone.window_gain_db(held, SAMPLE_RATE, arguments.frequency, 0.0,
                                    2 * arguments.periods, AMPLITUDE_IN, arguments.taper)
    ideal = ldi_gain_db(folder, arguments.frequency)
    if arguments.attenuation:
        bench.say("atten_db", -result["gain_db"])
        bench.say("atten_held_db", -held_gain)
        bench.say("vcm_ripple_mv", vcm_ripple_mv(folder, arguments.frequency, first_hold,
                                                 arguments.periods, arguments.taper))
    else:
        bench.say("gain_db", result["gain_db"])
        bench.say("gain_held_db", held_gain)
    if arguments.thd:
        bench.say("thd_dbc", result["thd_dbc"])
        bench.say("thd_held_dbc", tone.window_thd(held, SAMPLE_RATE, arguments.frequency,
                                                  0.0, 2 * arguments.periods))
        node_thd(nodes[1:], arguments.frequency, arguments.periods)
    bench.say("ldi_gain_db", ideal)
    bench.say("ldi_error_db", abs(result["gain_db"] - ideal))
    if arguments.offset:
        output, ground = output_offset(folder, figures, vout, first_hold)
        bench.say("offset_mv", output * 1e3)
        bench.say("vcm_mid_mv", ground * 1e3)
    return result


def output_offset(folder, figures, vout, first_hold):
    """Mean of vout at the hold over the judged windows against 2 vcm - vin,
    and vcm against vdd/2 (V). The sensor sits at vdd/2 and the windows hold
    whole periods, so the tone drops out of both means."""
    data = bench.waveform(folder / "vcm.txt")
    vcm = tone.held_samples(data[:, 0], data[:, 1], first_hold, 1 / SAMPLE_RATE, len(vout))
    middle = bench.figure(figures, "supply_v") / 2
    ground = float(np.mean(vcm))
    return float(np.mean(vout)) - (2 * ground - middle), ground - middle


def wake_figures(arguments):
    """Settling and ready margin from vout at the ADC's hold; the same from
    the held values, as the bench ADC's own figures."""
    folder = bench.run_folder()
    netlist.require_extracted(folder / "cells.spice")
    figures = bench.printed_figures(folder / "run.log")
    released = bench.figure(figures, "pd_release_us")
    ready = bench.figure(figures, "ready_rise_us")
    integrators = bench.figure(figures, "release_us")
    instants, held = held_record(folder, figures)
    holds, vout = hold_record(folder, figures)

    settled = {}
    for name, times, samples in (("vout", holds, vout), ("held", instants, held)):
        times_us = times * 1e6
        before = (times_us > integrators - 4) & (times_us < integrators)
        if np.count_nonzero(before) < 2:
            raise ValueError("no samples just before the integrators' release")
        reference = float(np.mean(samples[before]))
        after = times_us > integrators
        settled[name] = settle.settling_time(times_us[after], samples[after], reference,
                                             tolerance=arguments.tolerance,
                                             final_tolerance=arguments.final_tolerance)
    bench.say("settle_us", settled["vout"] - released)
    bench.say("ready_us", ready - released)
    bench.say("ready_margin_us", ready - settled["vout"])
    bench.say("settle_held_us", settled["held"] - released)
    bench.say("ready_margin_held_us", ready - settled["held"])


def buffer_figures(arguments):
    """THD of the held samples, of vout at the hold and of the follower's
    error, over two periods from the window start."""
    folder = bench.run_folder()
    figures = bench.printed_figures(folder / "run.log")
    instants, samples = held_record(folder, figures)
    start = arguments.window_us * 1e-6
    offset = int(np.ceil((start - instants[0]) * SAMPLE_RATE - 1e-9))
    count = int(round(2 * arguments.periods * SAMPLE_RATE / arguments.frequency))
    bench.say("thd_dbc", tone.window_thd(samples[offset:offset + count], SAMPLE_RATE,
                                         arguments.frequency, 0.0, 2 * arguments.periods))

    data = bench.waveform(folder / "follower.txt", columns=6)
    hold = hold_instant(figures, instants[offset])
    out = tone.held_samples(data[:, 0], data[:, 1], hold, 1 / SAMPLE_RATE, count)
    into = tone.held_samples(data[:, 2], data[:, 3], hold, 1 / SAMPLE_RATE, count)
    bench.say("thd_vout_hold_dbc", tone.window_thd(out, SAMPLE_RATE, arguments.frequency,
                                                   0.0, 2 * arguments.periods))
    error = out - into
    bench.say("error_swing_mv", (np.max(error) - np.min(error)) * 1e3)

    # the bench switch: settling of the 2 pF at the hold, then its own error
    plate = tone.held_samples(data[:, 4], data[:, 5], hold, 1 / SAMPLE_RATE, count)
    bench.say("adc_settle_mv", np.max(np.abs(out - plate)) * 1e3)
    switch = samples[offset:offset + count] - out
    bench.say("adc_error_swing_mv", (np.max(switch) - np.min(switch)) * 1e3)


def array_figures(arguments):
    """Refuses a run on the schematic array; prints the extracted wiring count."""
    folder = bench.run_folder()
    bench.say("array_wiring_caps", netlist.require_extracted(folder / "cells.spice"))


def argument_parser():
    """The parser of every post command; the command benches read their
    figures through it, so that each option has its default."""
    parser = argparse.ArgumentParser(prog="khulp.post")
    commands = parser.add_subparsers(dest="command", required=True)
    tone_parser = commands.add_parser("tone")
    tone_parser.add_argument("--frequency", type=float, required=True)
    tone_parser.add_argument("--window-us", type=float, required=True)
    tone_parser.add_argument("--periods", type=int, required=True)
    tone_parser.add_argument("--thd", action="store_true")
    tone_parser.add_argument("--attenuation", action="store_true")
    tone_parser.add_argument("--nodes", action="store_true")
    tone_parser.add_argument("--offset", action="store_true")
    tone_parser.add_argument("--taper", action="store_true",
                             help="Blackman-Harris windows with the mean removed")
    buffer_parser = commands.add_parser("buffer")
    buffer_parser.add_argument("--frequency", type=float, required=True)
    buffer_parser.add_argument("--window-us", type=float, required=True)
    buffer_parser.add_argument("--periods", type=int, required=True)
    wake_parser = commands.add_parser("wake")
    wake_parser.add_argument("--tolerance", type=float, default=0.01)
    wake_parser.add_argument("--final-tolerance", type=float, default=0.001)
    commands.add_parser("array")
    return parser


def main(argv=None):
    arguments = argument_parser().parse_args(argv)
    try:
        {"tone": tone_figures, "buffer": buffer_figures, "wake": wake_figures,
         "array": array_figures}[arguments.command](arguments)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"khulp.post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
