# ============================================================================
# noise_bench.py  dynamic range estimate from .noise runs
# ============================================================================
"""Command bench: .noise of the integrator OTA, the output buffer and the
vcm node at the corner in $SIGNOFF_HEADER, then the dynamic range estimate
of khulp.noise. Prints each contribution in uV rms at the output."""

import os
import sys
from pathlib import Path

import numpy as np

from khulp import bench, netlist, noise

DECKS = Path(__file__).resolve().parents[1] / "benches"


def run_deck(folder, name, values):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    bench.run_spice(folder, f"{name}.sp", text)


def spectrum(path, columns):
    data = bench.waveform(path, columns=2 * columns)
    frequencies = data[:, 0]
    return frequencies, [data[:, 2 * k + 1] ** 2 for k in range(columns)]


def integrate(frequencies, density, low, high):
    keep = (frequencies >= low) & (frequencies <= high)
    return float(np.sqrt(np.trapezoid(density[keep], frequencies[keep])))


def main():
    folder = bench.run_folder()
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    bench.write_spiceinit(folder)
    values = {"header": header, "cells": cells}

    for name in ("noise_ota", "noise_buffer", "noise_vcm"):
        run_deck(folder, name, values)
    capacitors = netlist.array_capacitors(cells)

    # branch kT/C
    contributions = {"ktc": noise.total(noise.branch_ktc(capacitors, temperature))}

    # OTAs: wide-band part sampled at the summing node, low-frequency part in band
    frequencies, (output, inputs) = spectrum(folder / "ota_noise.txt", 2)
    gain = 1 + (capacitors["c1in"] * 3) / capacitors["ci1"]
    sampled = integrate(frequencies, output, noise.BAND_HZ[1], 1e9) / gain
    flicker = []
    for number, node in enumerate(("v1", "v2", "v3"), start=1):
        contributions[f"ota{number}"] = noise.amplifier_sampled(node, sampled ** 2, capacitors)
        flicker.append(noise.amplifier_flicker(node, frequencies, inputs, capacitors))
    contributions["ota_low_frequency"] = noise.total(dict(enumerate(flicker)))

    # output buffer: in band, and the rest folded by the 1 MHz ADC
    frequencies, (output,) = spectrum(folder / "buffer_noise.txt", 1)
    contributions["buffer"] = np.hypot(noise.in_band(frequencies, output),
                                       noise.folded(integrate(frequencies, output, 20e3, 1e9), 1e6))

    # analog ground: appears about twice in band, since vout holds (1 - H) vcm
    frequencies, (output,) = spectrum(folder / "vcm_noise.txt", 1)
    contributions["vcm"] = 2 * np.hypot(noise.in_band(frequencies, output),
                                        noise.folded(integrate(frequencies, output, 20e3, 1e9), 2e6))

    for name, value in contributions.items():
        bench.say(f"{name}_uv", value * 1e6)
    bench.say("total_uv", noise.total(contributions) * 1e6)
    bench.say("dr_db", noise.dynamic_range_db(contributions))
    print("note: estimate from .noise and sampled kT/C; ngspice has no periodic noise analysis")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"khulp.noise_bench: {error}", file=sys.stderr)
        sys.exit(1)
