# ============================================================================
# model.py  runs the real-number ladder model in Icarus
# ============================================================================
"""Compiles model/khulp_ladder.sv with its tone testbench at the given
capacitors and OTA gain, and returns the integrator outputs at the end of
every clock period."""

import subprocess
from pathlib import Path

import numpy as np

from khulp import ldi, tone

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "khulp_ladder.sv", ROOT / "model" / "khulp_tone_tb.sv")
TOP = "khulp_tone_tb"
SAMPLE_RATE = ldi.CLOCK_HZ

# model parameter, array capacitor
CAPACITORS = (("CI1", "ci1"), ("CI2", "ci2"), ("CI3", "ci3"),
              ("C1IN", "c1in"), ("C1D", "c1d"), ("C1C", "c1c"),
              ("C2A", "c2a"), ("C2B", "c2b"), ("C3A", "c3a"), ("C3D", "c3d"))


# parameters in the order of the testbench's echo line
ECHOED = tuple(parameter for parameter, _ in CAPACITORS) + (
    "GAIN", "SWING", "FREQUENCY", "AMPLITUDE", "OFFSET")


def parameters(capacitors, gain, swing=1.1):
    values = {}
    for parameter, name in CAPACITORS:
        if name not in capacitors:
            raise ValueError(f"capacitor {name} missing")
        values[parameter] = capacitors[name]
    values["GAIN"] = gain
    values["SWING"] = swing
    for key, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"model parameter {key} is not a positive value: {value}")
    return values


def run(folder, capacitors, gain, frequency, amplitude=1.0, offset=0.0, periods=800,
        swing=1.1, name="model"):
    """{"time", "vin", "v1", "v2", "v3"}: time after the release of each end of
    p1, the input sampled there, and the outputs read in the following p2."""
    folder = Path(folder)
    values = parameters(capacitors, gain, swing)
    values.update(FREQUENCY=frequency, AMPLITUDE=amplitude, OFFSET=offset)
    values = {key: float(value) for key, value in values.items()}
    options = [f"-P{TOP}.{key}={value!r}" for key, value in values.items()]
    options.append(f"-P{TOP}.PERIODS={int(periods)}")
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *options,
               *map(str, SOURCES)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed on the model, see {name}.log")
    return read(result.stdout, periods, values)


def read(text, periods, values):
    """Parses the testbench's output. Its first line echoes the parameters,
    because iverilog keeps a default without a word when an override does
    not parse."""
    lines = [line for line in text.splitlines() if "$finish" not in line]
    if not lines or not lines[0].startswith("parameters "):
        raise ValueError("model output has no parameter line")
    echoed = [float(word) for word in lines[0].split()[1:]]
    if len(echoed) != len(ECHOED):
        raise ValueError(f"model echoed {len(echoed)} parameters, {len(ECHOED)} expected")
    for key, value in zip(ECHOED, echoed):
        if not np.isclose(value, values[key], rtol=1e-8, atol=0.0):
            raise ValueError(f"model ran with {key} = {value}, not {values[key]}")

    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 5:
            raise ValueError(f"unparsed model line: {line!r}")
        rows.append([float(word) for word in words])
    data = np.array(rows, ndmin=2)
    if len(rows) != periods or not np.all(np.isfinite(data)):
        raise ValueError(f"model printed {len(rows)} finite rows, {periods} expected")
    return {"time": data[:, 0] * 1e-9, "vin": data[:, 1], "v1": data[:, 2],
            "v2": data[:, 3], "v3": data[:, 4]}


def settled_run(folder, capacitors, gain, frequency, window_s, periods, **options):
    """A record long enough for two coherent windows of `periods` from
    window_s after the release, and the first window's start in it."""
    span = 2 * periods / frequency
    count = int(np.ceil((window_s + span) * SAMPLE_RATE)) + 2
    record = run(folder, capacitors, gain, frequency, periods=count, **options)
    start = np.ceil((window_s - record["time"][0]) * SAMPLE_RATE - 1e-9) / SAMPLE_RATE
    return record, start


def tone_gain_db(folder, capacitors, gain, frequency, window_s, periods=1, amplitude=1.0):
    """Gain of the model's v3 over two coherent windows from window_s after
    the release, with the settling check of the transistor benches."""
    record, start = settled_run(folder, capacitors, gain, frequency, window_s, periods,
                                amplitude=amplitude)
    result = tone.tone(record["v3"], SAMPLE_RATE, frequency, start, periods, amplitude,
                       harmonics=False)
    return result["gain_db"]
