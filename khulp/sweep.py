# ============================================================================
# sweep.py  frequency and level sweeps of the ladder model
# ============================================================================
import argparse
import csv
import sys
import time
from fractions import Fraction
from pathlib import Path

import numpy as np

from khulp import ldi, model, netlist, tone

RATE = model.SAMPLE_RATE
GAIN_DEFAULT = 10 ** (80 / 20)
SWING_DEFAULT = 1.1
FULL_SCALE = 1.0

# The 19.3 kHz pole pair decays with 32 us, so 500 us leaves e^-15 of the
# start-up transient in the first window.
SETTLE_S = 500e-6

LOG_START_HZ = 100.0
LOG_STOP_HZ = 0.98e6
LOG_POINTS = 30
PASS_BAND_HZ = 20e3
KEY_FREQUENCIES = (10e3, 20e3, 120e3)

LINEARITY_HZ = 10e3
AMPLITUDES = [round(0.1 * step, 3) for step in range(1, 16)]
OFFSETS = [round(-1.5 + 0.05 * step, 3) for step in range(61)]
OFFSET_FIT_V = 0.5
DC_PERIODS = 1200
THD_LIMIT_DBC = -60.0
NODES = ("v1", "v2", "v3")


# ----------------------------------------------------------------------------
# Coherent frequencies and group delay
# ----------------------------------------------------------------------------
def coherent_frequency(target, rate=RATE, tolerance=0.02, max_samples=None):
    """(frequency, cycles, samples): the frequency nearest the target whose
    `cycles` periods take exactly `samples` clock periods."""
    if not 0 < target < rate / 2:
        raise ValueError(f"{target:g} Hz is not between 0 and the Nyquist frequency "
                         f"{rate / 2:g} Hz")
    if max_samples is None:
        max_samples = max(200, int(np.ceil(rate / target)))
    ratio = Fraction(target / rate).limit_denominator(max_samples)
    frequency = rate * ratio.numerator / ratio.denominator
    if ratio.numerator == 0 or not 0 < frequency < rate / 2:
        raise ValueError(f"no coherent frequency below Nyquist near {target:g} Hz")
    if abs(frequency - target) > tolerance * target:
        raise ValueError(f"{target:g} Hz has no coherent frequency within "
                         f"{tolerance:.0%} in {max_samples} samples")
    return frequency, ratio.numerator, ratio.denominator


def window_cycles(cycles, samples, minimum=64):
    """Cycles of a window at least `minimum` samples long."""
    return cycles * int(np.ceil(minimum / samples))


def group_delay(frequencies, phase):
    """-d(phase)/d(omega) in seconds, phase in radians."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase = np.unwrap(np.asarray(phase, dtype=float))
    if frequencies.size < 3 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("group delay needs at least three increasing frequencies")
    return -np.gradient(phase, 2 * np.pi * frequencies)


def frequency_grid():
    targets = np.geomspace(LOG_START_HZ, LOG_STOP_HZ, LOG_POINTS)
    targets = np.concatenate([targets, np.arange(1e3, PASS_BAND_HZ + 1, 1e3), KEY_FREQUENCIES])
    picked = {}
    for target in targets:
        frequency, cycles, samples = coherent_frequency(target)
        picked[frequency] = (cycles, samples)
    return [(frequency, *picked[frequency]) for frequency in sorted(picked)]


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def fundamental(window, cycles):
    count = len(window)
    return np.sum(window * np.exp(-2j * np.pi * cycles * np.arange(count) / count)) * 2 / count


def tone_point(folder, capacitors, gain, swing, frequency, cycles, samples, amplitude,
               thd=False):
    periods = window_cycles(cycles, samples, 64 if not thd else 2 * samples)
    record, start = model.settled_run(folder, capacitors, gain, frequency, SETTLE_S, periods,
                                      amplitude=amplitude, swing=swing, name="sweep")
    result = tone.tone(record["v3"], RATE, frequency, start, periods, amplitude,
                       harmonics=thd)
    vin = tone.coherent_window(record["vin"], RATE, frequency, start, 2 * periods)
    out = tone.coherent_window(record["v3"], RATE, frequency, start, 2 * periods)
    result["phase_rad"] = float(np.angle(fundamental(out, 2 * periods)
                                         / fundamental(vin, 2 * periods)))
    for node in NODES:
        window = tone.coherent_window(record[node], RATE, frequency, start, 2 * periods)
        result[f"{node}_peak"] = float(np.max(np.abs(window)))
        result[f"{node}_record_peak"] = float(np.max(np.abs(record[node])))
    return result


def response_sweep(folder, capacitors, gain, swing):
    rows = []
    grid = frequency_grid()
    for frequency, cycles, samples in grid:
        result = tone_point(folder, capacitors, gain, swing, frequency, cycles, samples,
                            FULL_SCALE)
        rows.append({"frequency_hz": frequency, **result})
    frequencies = np.array([row["frequency_hz"] for row in rows])
    ideal = ldi.response(frequencies, capacitors)
    model_delay = group_delay(frequencies, [row["phase_rad"] for row in rows])
    step = frequencies * 1e-4
    ideal_delay = -(np.unwrap(np.angle(ldi.response(frequencies + step, capacitors)
                                       / ldi.response(frequencies - step, capacitors))))
    ideal_delay /= 2 * np.pi * 2 * step
    for row, value, delay, exact in zip(rows, ideal, model_delay, ideal_delay):
        row["ldi_gain_db"] = 20 * np.log10(abs(value))
        row["ldi_phase_rad"] = float(np.angle(value))
        row["gain_difference_db"] = row["gain_db"] - row["ldi_gain_db"]
        row["phase_difference_deg"] = np.degrees(np.angle(np.exp(1j * (row["phase_rad"]
                                                                       - row["ldi_phase_rad"]))))
        row["group_delay_us"] = delay * 1e6
        row["ldi_group_delay_us"] = exact * 1e6
    return rows


def amplitude_sweep(folder, capacitors, gain, swing):
    frequency, cycles, samples = coherent_frequency(LINEARITY_HZ)
    rows = []
    for amplitude in AMPLITUDES:
        result = tone_point(folder, capacitors, gain, swing, frequency, cycles, samples,
                            amplitude, thd=True)
        rows.append({"amplitude_v": amplitude, "frequency_hz": frequency, **result})
    return rows


def offset_sweep(folder, capacitors, gain, swing):
    rows = []
    for offset in OFFSETS:
        record = model.run(folder, capacitors, gain, 1.0, amplitude=0.0, offset=offset,
                           periods=DC_PERIODS, swing=swing, name="sweep")
        row = {"vin_v": offset}
        for node in NODES:
            row[f"{node}_v"] = float(record[node][-1])
            if abs(record[node][-1] - record[node][-2]) > 1e-6:
                raise ValueError(f"{node} still moves at the end of the {offset} V DC run")
        rows.append(row)
    vin = np.array([row["vin_v"] for row in rows])
    v3 = np.array([row["v3_v"] for row in rows])
    central = np.abs(vin) <= OFFSET_FIT_V + 1e-9
    slope, intercept = np.polyfit(vin[central], v3[central], 1)
    for row, value in zip(rows, v3 - (slope * vin + intercept)):
        row["v3_deviation_mv"] = value * 1e3
    return rows, slope


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[column]:.9g}" for column in columns])


def gain_at(rows, frequency):
    for row in rows:
        if abs(row["frequency_hz"] - frequency) < 1e-6:
            return row["gain_db"]
    raise ValueError(f"{frequency:g} Hz is not on the swept grid")


def summary(response, amplitudes, offsets, slope, capacitor_source, gain, swing, seconds):
    frequency = np.array([row["frequency_hz"] for row in response])
    gain_db = np.array([row["gain_db"] for row in response])
    delay = np.array([row["group_delay_us"] for row in response])
    band = frequency <= PASS_BAND_HZ + 1e-6
    audio = band & (frequency >= 1e3 - 1e-6)
    difference = np.array([row["gain_difference_db"] for row in response])
    phase_difference = np.array([row["phase_difference_deg"] for row in response])
    worst_gain = int(np.argmax(np.abs(difference)))
    worst_phase = int(np.argmax(np.abs(phase_difference)))

    peaks = [(row[f"{node}_peak"], node, row["frequency_hz"]) for row in response
             for node in NODES]
    peak, peak_node, peak_frequency = max(peaks)
    record_peaks = [(row[f"{node}_record_peak"], node, row["frequency_hz"])
                    for row in response for node in NODES]
    record_peak, record_node, record_frequency = max(record_peaks)

    clean = [row["amplitude_v"] for row in amplitudes if row["thd_dbc"] < THD_LIMIT_DBC]
    largest = max(clean) if clean else float("nan")
    first_bad = [row["amplitude_v"] for row in amplitudes if row["thd_dbc"] >= THD_LIMIT_DBC]
    full = next(row for row in amplitudes if abs(row["amplitude_v"] - FULL_SCALE) < 1e-9)
    inputs = np.array([row["vin_v"] for row in offsets])
    straight = np.array([abs(row["v3_deviation_mv"]) <= 1.0 for row in offsets])
    centre = int(np.argmin(np.abs(inputs)))
    low = high = centre
    while low > 0 and straight[low - 1]:
        low -= 1
    while high < len(inputs) - 1 and straight[high + 1]:
        high += 1
    at_1k = int(np.argmin(np.abs(frequency - 1e3)))
    lines = [
        "KHULP ladder model sweep, model/khulp_ladder.sv in Icarus",
        f"capacitors            {capacitor_source}",
        f"OTA gain              {gain:.6g} V/V ({20 * np.log10(gain):.1f} dB), "
        f"swing +-{swing:g} V",
        f"run time              {seconds:.0f} s",
        "",
        "Response at 1 V peak input",
        f"pass band gain        {gain_db[band].max():+.3f} to {gain_db[band].min():+.3f} dB "
        f"from {frequency[band][0]:g} Hz to {PASS_BAND_HZ / 1e3:g} kHz, "
        f"ripple {gain_db[band].max() - gain_db[band].min():.3f} dB",
        f"ripple to 19 kHz      {np.ptp(gain_db[frequency <= 19e3 + 1e-6]):.3f} dB",
        f"gain at 10 kHz        {gain_at(response, 10e3):+.3f} dB",
        f"gain at 20 kHz        {gain_at(response, 20e3):+.3f} dB",
        f"attenuation 120 kHz   {-gain_at(response, 120e3):.2f} dB",
        f"model - LDI gain      {difference[worst_gain]:+.4f} dB largest, at "
        f"{frequency[worst_gain]:.6g} Hz",
        f"model - LDI phase     {phase_difference[worst_phase]:+.3f} deg largest, at "
        f"{frequency[worst_phase]:.6g} Hz",
        f"group delay at 1 kHz  {delay[at_1k]:.2f} us (LDI {response[at_1k]['ldi_group_delay_us']:.2f} us)",
        f"group delay 1-20 kHz  {delay[audio].min():.2f} to {delay[audio].max():.2f} us, "
        f"variation {np.ptp(delay[audio]):.2f} us",
        f"worst node peak       {peak:.3f} V on {peak_node} at {peak_frequency:.6g} Hz "
        f"(settled), range +-{swing:g} V",
        f"start-up peak         {record_peak:.3f} V on {record_node} at "
        f"{record_frequency:.6g} Hz",
        "",
        f"Linearity at {LINEARITY_HZ / 1e3:g} kHz and DC",
        f"THD at 1 V peak       {full['thd_dbc']:.1f} dBc, gain {full['gain_db']:+.3f} dB",
        f"THD under {THD_LIMIT_DBC:g} dBc     up to {largest:g} V peak "
        f"(steps of {AMPLITUDES[1] - AMPLITUDES[0]:g} V)",
        f"THD {THD_LIMIT_DBC:g} dBc or more   "
        + (f"from {min(first_bad):g} V peak" if first_bad else f"none up to {AMPLITUDES[-1]:g} V"),
        f"DC gain               {slope:.5f} V/V (fit over +-{OFFSET_FIT_V:g} V)",
        f"DC line within 1 mV   {inputs[low]:+g} to {inputs[high]:+g} V input "
        f"(steps of {OFFSETS[1] - OFFSETS[0]:g} V)",
        f"DC output at ends     {offsets[0]['v3_v']:+.3f} V at {inputs[0]:+g} V, "
        f"{offsets[-1]['v3_v']:+.3f} V at {inputs[-1]:+g} V",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khulp.sweep")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--cells", type=Path, help="netlist whose cap_array is used")
    parser.add_argument("--gain", type=float, default=GAIN_DEFAULT, help="OTA DC gain, V/V")
    parser.add_argument("--swing", type=float, default=SWING_DEFAULT,
                        help="OTA output range about vcm, V")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        arguments.outdir.mkdir(parents=True, exist_ok=True)
        if arguments.cells:
            capacitors = netlist.array_capacitors(arguments.cells)
            source = str(arguments.cells)
        else:
            capacitors = ldi.nominal_capacitors()
            source = "nominal units of 200 fF"
        work = arguments.outdir / "work"
        work.mkdir(exist_ok=True)

        response = response_sweep(work, capacitors, arguments.gain, arguments.swing)
        write_csv(arguments.outdir / "response.csv", response,
                  ["frequency_hz", "gain_db", "phase_rad", "group_delay_us", "ldi_gain_db",
                   "ldi_phase_rad", "ldi_group_delay_us", "gain_difference_db",
                   "phase_difference_deg"])
        write_csv(arguments.outdir / "swing.csv", response,
                  ["frequency_hz"] + [f"{node}_peak" for node in NODES]
                  + [f"{node}_record_peak" for node in NODES])

        amplitudes = amplitude_sweep(work, capacitors, arguments.gain, arguments.swing)
        write_csv(arguments.outdir / "amplitude.csv", amplitudes,
                  ["amplitude_v", "frequency_hz", "gain_db", "thd_dbc"]
                  + [f"{node}_peak" for node in NODES])

        offsets, slope = offset_sweep(work, capacitors, arguments.gain, arguments.swing)
        write_csv(arguments.outdir / "dc.csv", offsets,
                  ["vin_v", "v1_v", "v2_v", "v3_v", "v3_deviation_mv"])

        text = summary(response, amplitudes, offsets, slope, source, arguments.gain,
                       arguments.swing, time.monotonic() - started)
        (arguments.outdir / "summary.txt").write_text(text)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"khulp.sweep: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
