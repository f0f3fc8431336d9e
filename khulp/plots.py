# ============================================================================
# plots.py  response, spectrum and wake figures for the notes
# ============================================================================
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from khulp import bench, post, settle, tone  # noqa: E402

SIZE_IN = (6.4, 4.2)
DPI = 100
CORNERS = ("tt", "slow", "fast")
MARKERS = {"tt": "o", "slow": "v", "fast": "^"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RESPONSE_COLUMNS = ("frequency_hz", "gain_db", "ldi_gain_db")

# row of values.csv, tone frequency, sign of the gain
TRANSISTOR_ROWS = (("function", 10e3, 1.0),
                   ("gain_20k", 20e3, 1.0),
                   ("atten_120k", 120e3, -1.0))

THD_WINDOW_US = 140.0
THD_FREQUENCY = 10e3
SETTLE_TOLERANCE = 0.01
FINAL_TOLERANCE = 0.001


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_values(path):
    """[(row, where, value, netlist)] of a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"values not found: {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path} line {number} has {len(line)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise ValueError(f"{path} line {number} has no number: {line[2]!r}") from None
        values.append((line[0], line[1], value, line[4]))
    return values


def read_response(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model sweep not found: {path} (run make model-sweep)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in RESPONSE_COLUMNS
                   if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
        try:
            rows = [[float(row[column]) for column in RESPONSE_COLUMNS] for row in reader]
        except (TypeError, ValueError):
            raise ValueError(f"{path} holds a field that is not a number") from None
    data = np.array(rows, ndmin=2)
    if data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds {data.shape[0]} usable rows")
    return {column: data[:, index] for index, column in enumerate(RESPONSE_COLUMNS)}


def transistor_points(values):
    """{corner: [(frequency, gain_db)]} and the rows that are absent."""
    points = {corner: [] for corner in CORNERS}
    netlists = set()
    absent = []
    for name, frequency, sign in TRANSISTOR_ROWS:
        found = [(where, value, kind) for row, where, value, kind in values
                 if row == name and where in CORNERS]
        if not found:
            absent.append(name)
        for where, value, kind in found:
            points[where].append((frequency, sign * value))
            netlists.add(kind)
    return points, absent, netlists


# the run's name in the footers, where its folder is a scratch copy
LABEL = {}


def run_label(run):
    return LABEL.get("run") or f"run {Path(run).resolve()}"


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------
def response_plot(run, model_folder, path):
    values = read_values(Path(run) / "spec" / "values.csv")
    model = read_response(Path(model_folder) / "response.csv")
    points, absent, netlists = transistor_points(values)
    if not any(points.values()):
        raise ValueError("values.csv holds none of the rows function, gain_20k, atten_120k")

    figure, (full, band) = plt.subplots(1, 2, figsize=SIZE_IN,
                                        gridspec_kw={"width_ratios": [3, 2]})
    frequency = model["frequency_hz"]
    kept = frequency >= 1e3 - 1e-6
    for axes, low, high in ((full, 1e3, 1e6), (band, 1e3, 30e3)):
        shown = kept & (frequency <= high * 1.0001)
        axes.semilogx(frequency[shown], model["ldi_gain_db"][shown], "-", color="0.6",
                      linewidth=2.5, label="LDI, scipy")
        axes.semilogx(frequency[shown], model["gain_db"][shown], ".", color="C0",
                      markersize=4, label="model, Icarus")
        for corner in CORNERS:
            if points[corner]:
                x, y = zip(*points[corner])
                axes.plot(x, y, MARKERS[corner], markerfacecolor="none", markersize=7,
                          label=f"transistors, {corner}")
        axes.set_xlim(low, high)
        axes.grid(True, which="both", linewidth=0.3)
        axes.set_xlabel("frequency (Hz)")
    full.set_ylabel("gain (dB)")
    full.set_ylim(-100, 5)
    band.set_ylim(-2.0, 0.2)
    band.set_title("pass band", fontsize=9)
    full.legend(fontsize=7, loc="lower left")

    notes = [run_label(run) + f", {'/'.join(sorted(netlists))} netlist",
             f"model from {Path(model_folder)}"]
    if absent:
        notes.append("values.csv holds no row " + ", ".join(absent))
    figure.suptitle("Gain of the filter, vout over vin", fontsize=10)
    figure.text(0.01, 0.01, "\n".join(notes), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.08, 1, 0.97))
    save(figure, path)


# ----------------------------------------------------------------------------
# 10 kHz output spectrum
# ----------------------------------------------------------------------------
def spectrum_plot(run, path, corner="tt"):
    folder = Path(run) / "spec" / "thd10k" / corner
    figures = bench.printed_figures(folder / "run.log")
    start = post.window_start(figures, THD_WINDOW_US)
    periods = 2
    samples = post.node_samples(folder, figures, THD_FREQUENCY, start, periods // 2)[0][1]
    window = tone.coherent_window(samples, post.SAMPLE_RATE, THD_FREQUENCY, 0.0, periods)
    thd = tone.window_thd(samples, post.SAMPLE_RATE, THD_FREQUENCY, 0.0, periods)

    spectrum = np.abs(np.fft.rfft(window - np.mean(window)))
    level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[periods])
    bins = np.fft.rfftfreq(len(window), 1 / post.SAMPLE_RATE)
    floor = -140.0
    level = np.maximum(level, floor)

    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.vlines(bins[1:] / 1e3, floor, level[1:], color="C0", linewidth=1.0)
    harmonics = np.arange(2, 11) * periods
    harmonics = harmonics[harmonics < len(level)]
    axes.plot(bins[harmonics] / 1e3, level[harmonics], "o", color="C3", markersize=3,
              label="harmonics 2 to 10")
    axes.set_xlim(0, post.SAMPLE_RATE / 2e3)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title(f"vout at the ADC's hold, {corner}, 2 Vpp {THD_FREQUENCY / 1e3:g} kHz tone, "
                   f"THD {thd:.1f} dBc", fontsize=10)
    figure.text(0.01, 0.01, f"{run_label(run)}\n{periods} periods ({len(window)} samples "
                f"at {post.SAMPLE_RATE / 1e6:g} MHz) from {THD_WINDOW_US:g} us after "
                f"the release, rectangular window", fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)
    return thd, periods


# ----------------------------------------------------------------------------
# Wake from power-down
# ----------------------------------------------------------------------------
def wake_plot(run, path, corner="tt"):
    folder = Path(run) / "spec" / "wake" / corner
    figures = bench.printed_figures(folder / "run.log")
    released = bench.figure(figures, "pd_release_us")
    ready = bench.figure(figures, "ready_rise_us")
    integrators = bench.figure(figures, "release_us")
    instants, samples = post.hold_record(folder, figures)
    times_us = instants * 1e6

    before = (times_us > integrators - 4) & (times_us < integrators)
    if np.count_nonzero(before) < 2:
        raise ValueError(f"{folder / 'nodes.txt'} has no samples just before the "
                         f"integrators' release")
    reference = float(np.mean(samples[before]))
    after = times_us > integrators
    settled = settle.settling_time(times_us[after], samples[after], reference,
                                   tolerance=SETTLE_TOLERANCE, final_tolerance=FINAL_TOLERANCE)
    final = float(np.mean(samples[-20:]))
    band = SETTLE_TOLERANCE * abs(final - reference)

    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.step(times_us - released, samples, where="post", color="C0", linewidth=0.8,
              label="vout at the ADC's hold")
    axes.axhspan(final - band, final + band, color="C2", alpha=0.25,
                 label=f"{SETTLE_TOLERANCE:.0%} band, settled at {settled - released:.1f} us")
    axes.axvline(integrators - released, color="0.5", linestyle=":", linewidth=1,
                 label=f"integrators released, {integrators - released:.1f} us")
    axes.axvline(ready - released, color="C3", linestyle="--", linewidth=1,
                 label=f"ready rises, {ready - released:.1f} us")
    axes.axvline(settled - released, color="C2", linestyle="-", linewidth=0.8)
    axes.set_xlim(0, times_us[-1] - released)
    axes.set_xlabel("time after power-down release (us)")
    axes.set_ylabel("vout at the hold (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Wake from power-down at {corner}", fontsize=10)
    figure.text(0.01, 0.01, run_label(run), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)
    return settled - released, ready - released


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khulp.plots")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/khulp"))
    parser.add_argument("--model", type=Path, default=Path("build/model"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--label", default="")
    arguments = parser.parse_args(argv)
    LABEL["run"] = arguments.label
    try:
        if not arguments.run.is_dir():
            raise FileNotFoundError(f"run folder not found: {arguments.run}")
        arguments.out.mkdir(parents=True, exist_ok=True)
        response_plot(arguments.run, arguments.model, arguments.out / "response.png")
        thd, periods = spectrum_plot(arguments.run, arguments.out / "spectrum_10k.png")
        settled, ready = wake_plot(arguments.run, arguments.out / "wake.png")
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"khulp.plots: {error}", file=sys.stderr)
        return 1
    print(f"spectrum_10k: THD {thd:.2f} dBc over {periods} periods")
    print(f"wake: settled {settled:.2f} us, ready {ready:.2f} us after power-down release")
    return 0


if __name__ == "__main__":
    sys.exit(main())
