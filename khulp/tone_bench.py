# ============================================================================
# tone_bench.py  tone decks with a pre-roll, LDI function and model
# ============================================================================
"""Command bench at one corner and mismatch sample: the pre-roll solved from
the run's own array, the whole filter on transistors, and for the 20 kHz
deck the OTA block run and the real-number model at the extracted ratios."""

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

from khulp import bench, model, netlist, post, preroll

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
PREROLL_TERMS = 8           # pre_1 to pre_8 in the tone decks

# ota_loop drives the virtual ground through an ideal 0.86 divider, so its
# loop gain is the OTA's DC gain times 0.86
OTA_FEEDBACK = 0.86
INCLUDE = re.compile(r"^(\.include\s+)(?!/)(\S+)", re.IGNORECASE | re.MULTILINE)


def deck_text(name, header, cells, fills=None):
    """A bench deck with the corner's header and netlist after its title
    line, its @name@ fields filled, its own includes and $ROOT made absolute."""
    lines = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    if len(lines) != 2:
        raise ValueError(f"deck {name}.sp has no body")
    body = lines[1]
    for field, value in (fills or {}).items():
        body = body.replace(f"@{field}@", str(value))
    left = re.search(r"@[a-z_]+@", body)
    if left:
        raise ValueError(f"deck {name}.sp has an unfilled field {left.group(0)}")
    body = INCLUDE.sub(lambda match: match.group(1) + str(ROOT / match.group(2)), body)
    body = body.replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {cells}\n{body}"


def ota_gain(folder, header, cells):
    """OTA DC gain (V/V) from the ota_loop deck: the worst over the output range."""
    log = bench.run_spice(folder, "ota_loop.sp", deck_text("ota_loop", header, cells))
    loop_db = bench.figure(bench.printed_figures(log), "gain_db")
    return 10 ** (loop_db / 20) / OTA_FEEDBACK


def write_preroll(folder, frequency, duration_s, capacitors):
    """Solves and checks the pre-roll at the run's ratios and writes its
    parameters for the deck."""
    solved = preroll.check(preroll.solve(frequency, duration_s, PREROLL_TERMS, capacitors,
                                         amplitude=post.AMPLITUDE_IN))
    path = Path(folder) / "preroll.spice"
    path.write_text(preroll.spice_parameters(solved))
    bench.say("preroll_input_peak_v", solved.input_peak)
    for node in preroll.NODES:
        bench.say(f"preroll_{node}_peak_v", solved.state_peaks[node])
        bench.say(f"inband_{node}_peak_v", solved.state_limits[node])
    return path


def post_arguments(arguments):
    """The tone post's arguments for this deck, through the post's own parser."""
    words = ["tone", "--frequency", repr(arguments.frequency),
             "--window-us", repr(arguments.window_us), "--periods", str(arguments.periods)]
    words += [flag for flag, wanted in (("--thd", arguments.thd), ("--nodes", arguments.nodes),
                                        ("--offset", arguments.offset)) if wanted]
    return post.argument_parser().parse_args(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khulp.tone_bench")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--window-us", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--preroll-us", type=float, required=True)
    parser.add_argument("--thd", action="store_true")
    parser.add_argument("--nodes", action="store_true")
    parser.add_argument("--offset", action="store_true")
    parser.add_argument("--model-window-us", type=float,
                        help="also run the OTA block and the model, whose tone has no "
                             "pre-roll, with windows from this time after the release")
    arguments = parser.parse_args(argv)
    if arguments.window_us < arguments.preroll_us + 10:
        raise ValueError("the windows must start at least 10 us after the pre-roll")

    folder = bench.run_folder()
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    if cells.resolve() != (folder / "cells.spice").resolve():
        shutil.copyfile(cells, folder / "cells.spice")
    netlist.require_extracted(folder / "cells.spice")
    capacitors = netlist.array_capacitors(folder / "cells.spice")
    bench.write_spiceinit(folder)

    # OTA block run and model
    if arguments.model_window_us is not None:
        gain = ota_gain(folder, header, cells)
        model_gain = model.tone_gain_db(folder, capacitors, gain, arguments.frequency,
                                        arguments.model_window_us * 1e-6, arguments.periods,
                                        amplitude=post.AMPLITUDE_IN)
        bench.say("model_ota_gain_db", 20 * math.log10(gain))
        bench.say("model_gain_db", model_gain)

    # transistors, read as the deck benches' post reads them
    fills = {"preroll": write_preroll(folder, arguments.frequency,
                                      arguments.preroll_us * 1e-6, capacitors)}
    bench.run_spice(folder, "run.sp", deck_text(arguments.deck, header, cells, fills))
    transistors = post.tone_figures(post_arguments(arguments))
    if arguments.model_window_us is not None:
        bench.say("model_error_db", abs(model_gain - transistors["gain_db"]))
        print("note: gain_db is vout at the ADC's hold on transistors with the extracted "
              "array; ldi_gain_db the LDI function at the extracted ratios; model_gain_db "
              "the real-number model at the extracted ratios and the OTA gain of this "
              "corner's ota_loop run")
    else:
        print("note: gain_db and thd_dbc are vout at the ADC's hold on transistors with "
              "the extracted array; ldi_gain_db the LDI function at the extracted ratios")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"khulp.tone_bench: {error}", file=sys.stderr)
        sys.exit(1)
