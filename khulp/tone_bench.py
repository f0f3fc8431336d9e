# ============================================================================
# tone_bench.py  20 kHz gain on transistors, LDI function and model
# ============================================================================
"""Command bench at one corner and mismatch sample: the OTA block run, the
real-number model at the extracted ratios with that OTA gain, then the
whole filter on transistors with the extracted array."""

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

from khulp import bench, model, netlist, post

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# ota_loop drives the virtual ground through an ideal 0.86 divider, so its
# loop gain is the OTA's DC gain times 0.86
OTA_FEEDBACK = 0.86
INCLUDE = re.compile(r"^(\.include\s+)(?!/)(\S+)", re.IGNORECASE | re.MULTILINE)


def deck_text(name, header, cells):
    """A bench deck with the corner's header and netlist after its title
    line, its own includes and $ROOT made absolute."""
    lines = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    if len(lines) != 2:
        raise ValueError(f"deck {name}.sp has no body")
    body = INCLUDE.sub(lambda match: match.group(1) + str(ROOT / match.group(2)), lines[1])
    body = body.replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {cells}\n{body}"


def ota_gain(folder, header, cells):
    """OTA DC gain (V/V) from the ota_loop deck: the worst over the output range."""
    log = bench.run_spice(folder, "ota_loop.sp", deck_text("ota_loop", header, cells))
    loop_db = bench.figure(bench.printed_figures(log), "gain_db")
    return 10 ** (loop_db / 20) / OTA_FEEDBACK


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khulp.tone_bench")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--window-us", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    arguments = parser.parse_args(argv)

    folder = bench.run_folder()
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    if cells.resolve() != (folder / "cells.spice").resolve():
        shutil.copyfile(cells, folder / "cells.spice")
    netlist.require_extracted(folder / "cells.spice")
    capacitors = netlist.array_capacitors(folder / "cells.spice")
    bench.write_spiceinit(folder)

    # OTA block run and model
    gain = ota_gain(folder, header, cells)
    model_gain = model.tone_gain_db(folder, capacitors, gain, arguments.frequency,
                                    arguments.window_us * 1e-6, arguments.periods,
                                    amplitude=post.AMPLITUDE_IN)
    bench.say("model_ota_gain_db", 20 * math.log10(gain))
    bench.say("model_gain_db", model_gain)

    # transistors, read as the deck benches' post reads them
    bench.run_spice(folder, "run.sp", deck_text(arguments.deck, header, cells))
    transistors = post.tone_figures(argparse.Namespace(
        frequency=arguments.frequency, window_us=arguments.window_us,
        periods=arguments.periods, thd=False, attenuation=False, nodes=False))
    bench.say("model_error_db", abs(model_gain - transistors["gain_db"]))
    print("note: gain_db is the transistor run with the extracted array; ldi_gain_db the "
          "LDI function at the extracted ratios; model_gain_db the real-number model at "
          "the extracted ratios and the OTA gain of this corner's ota_loop run")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"khulp.tone_bench: {error}", file=sys.stderr)
        sys.exit(1)
