# ============================================================================
# seq_bench.py  sequencer and ladder model in Icarus and Verilator
# ============================================================================
"""Command bench of the sequencer waking the ladder model. Every build
product stays in $SIGNOFF_DIR."""

import re
import subprocess
import sys
from pathlib import Path

from khulp import bench

ROOT = Path(__file__).resolve().parents[1]
TOP = "khulp_wake_tb"
SOURCES = [ROOT / "rtl" / "khulp_seq.sv",
           ROOT / "model" / "khulp_ladder.sv",
           ROOT / "rtl" / "khulp_wake_tb.sv"]

BUILD_SECONDS = 600
RUN_SECONDS = 120

SUMMARY = re.compile(r"^RESULT simulator=(\w+) failures=(\d+) unknowns=(\d+|unchecked)$")


def parse_summary(text, simulator):
    """Failures and unknowns from the one summary line of a run log."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("RESULT")]
    if not lines:
        raise ValueError(f"{simulator}: no summary line in the run log")
    if len(lines) > 1:
        raise ValueError(f"{simulator}: {len(lines)} summary lines in the run log")
    match = SUMMARY.match(lines[0])
    if not match:
        raise ValueError(f"{simulator}: garbled summary line: {lines[0]}")
    if match.group(1) != simulator:
        raise ValueError(f"{simulator}: summary line is from {match.group(1)}")

    unknowns = match.group(3)
    if simulator == "icarus" and unknowns == "unchecked":
        raise ValueError("icarus: unknown outputs were not counted")
    return {"failures": int(match.group(2)),
            "unknowns": None if unknowns == "unchecked" else int(unknowns)}


def run(command, folder, log, seconds):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired as error:
        output = error.stdout or b""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        (folder / log).write_text(f"timed out after {seconds} s\n{output}")
        raise RuntimeError(f"{command[0]} timed out after {seconds} s, see {log}") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def icarus(folder):
    sources = [str(path) for path in SOURCES]
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", "wake.vvp", *sources],
        folder, "icarus_build.log", BUILD_SECONDS)
    return run(["vvp", "-n", "wake.vvp"], folder, "icarus.log", RUN_SECONDS)


# One job builds the model, and Verilator's defaults add no -march=native.
def verilator(folder):
    sources = [str(path) for path in SOURCES]
    run(["verilator", "--binary", "--timing", "--threads", "1", "-j", "1",
         "--build-jobs", "1", "--top-module", TOP, "-Mdir", "verilator", *sources],
        folder, "verilator_build.log", BUILD_SECONDS)
    return run([str(folder / "verilator" / f"V{TOP}")], folder, "verilator.log", RUN_SECONDS)


def report_failures(text, simulator):
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:5]:
        print(f"{simulator}: {line}", file=sys.stderr)


def main():
    folder = bench.run_folder()
    errors = []

    try:
        text = icarus(folder)
        summary = parse_summary(text, "icarus")
        report_failures(text, "icarus")
        bench.say("icarus_failures", summary["failures"])
        bench.say("reset_unknowns", summary["unknowns"])
    except (OSError, ValueError, RuntimeError) as error:
        errors.append(str(error))

    try:
        text = verilator(folder)
        summary = parse_summary(text, "verilator")
        report_failures(text, "verilator")
        bench.say("verilator_failures", summary["failures"])
        print("note: Verilator is two-state, so reset_unknowns is counted in Icarus only")
    except (OSError, ValueError, RuntimeError) as error:
        errors.append(str(error))

    for error in errors:
        print(f"khulp.seq_bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError) as error:
        print(f"khulp.seq_bench: {error}", file=sys.stderr)
        sys.exit(1)
