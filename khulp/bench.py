# ============================================================================
# bench.py  run-folder access for the bench post scripts
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"run folder not found: {folder}")
    return folder


def printed_figures(log_path):
    """name = number lines of an ngspice log; the last value of a name wins."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise FileNotFoundError(f"log not found: {log_path}")
    figures = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name):
    if name not in figures:
        raise KeyError(f"figure {name} missing from the run log")
    value = figures[name]
    if not np.isfinite(value):
        raise ValueError(f"figure {name} is not finite")
    return value


def waveform(path, columns=2):
    """Columns of an ngspice wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform not found: {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < 2:
        raise ValueError(f"waveform {path} has {data.shape[1]} columns and {data.shape[0]} rows")
    return data


def say(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# ngspice runs of the command benches
# ----------------------------------------------------------------------------
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""
SPICE_ERROR = re.compile(r"error|fatal|timestep too small|aborted", re.IGNORECASE)


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (Path(folder) / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))


def run_spice(folder, deck_name, text):
    """Writes the deck into folder, runs ngspice there and returns its log."""
    folder = Path(folder)
    (folder / deck_name).write_text(text)
    log_name = Path(deck_name).with_suffix(".log").name
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0 or SPICE_ERROR.search(log):
        raise RuntimeError(f"ngspice failed on {deck_name}, see {log_name}")
    return folder / log_name
