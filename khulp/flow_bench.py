# ============================================================================
# flow_bench.py  sequencer through the OpenROAD flow, two-corner timing
# ============================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from khulp import bench

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "khulp_seq.sdc"
CORNERS = ("slow", "fast")
RESULTS = "results/ihp-sg13g2/khulp_seq/base"
ROUTE_METRICS = "logs/ihp-sg13g2/khulp_seq/base/5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
WORST_SLACK = re.compile(r"^worst slack (max|min)\s+(.*)$")

# The platform's tracks miss the cells' 0.48 by 0.42 um grid, which doubles
# the routing time. Both hooks are written into the run folder, because flow/
# holds only the configuration and the constraints.
MAKE_TRACKS = """foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
"""

# One corner a session, so that no clock latency mixes the two corners. Both
# read the flow's one SPEF, since the platform's RCX rules hold one model.
STA = """read_db {results}/6_final.odb
{liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late  1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def route_violations(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"route metrics not found: {path}")
    metrics = json.loads(path.read_text())
    if ROUTE_KEY not in metrics:
        raise KeyError(f"{ROUTE_KEY} missing from {path}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{ROUTE_KEY} in {path} is not a count: {value!r}")
    return value


def worst_slacks(path):
    """Setup and hold slack in ns from the log of one STA session."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"STA log not found: {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise ValueError(f"{path} reports the {kind} slack twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path} has an unreadable {kind} slack: {text!r}") from None
        # OpenSTA gives INF or 1e30 where nothing is constrained
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise ValueError(f"{path} has no constrained {kind} path: {text!r}")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"{path} has no {kind} slack")
    return found["max"], found["min"]


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------
def run(command, log, environment):
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise RuntimeError(f"{command[0]} exited {result.returncode}, see {log}\n" +
                           "\n".join(tail))


def make_command(flow_home, work, *targets, **variables):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", "NUM_CORES=1"]
    command += [f"{name}={value}" for name, value in variables.items()]
    return command + list(targets)


def liberty_files(flow_home, work, folder, environment):
    log = folder / "liberty.log"
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    run(make_command(flow_home, work, *names), log, environment)
    files = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(SLOW|FAST)_LIB_FILES:\s*(.*)$", line)
        if match:
            files[match.group(1).lower()] = match.group(2).split()
    for corner in CORNERS:
        if not files.get(corner):
            raise ValueError(f"no Liberty files for the {corner} corner in {log}")
    return files


def main():
    folder = bench.run_folder().resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    # Yosys's abc hangs when TMPDIR is a long path
    environment = dict(os.environ, TMPDIR="/tmp")

    (folder / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (folder / "fastroute.tcl").write_text(FASTROUTE)
    run(make_command(flow_home, work, "finish", MAKE_TRACKS=folder / "make_tracks.tcl",
                     FASTROUTE_TCL=folder / "fastroute.tcl"),
        folder / "flow.log", environment)
    violations = route_violations(work / ROUTE_METRICS)

    setup, hold = [], []
    for corner, files in liberty_files(flow_home, work, folder, environment).items():
        script = folder / f"sta_{corner}.tcl"
        script.write_text(STA.format(
            results=work / RESULTS, sdc=SDC,
            liberty="\n".join(f"read_liberty {name}" for name in files)))
        log = folder / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            log, environment)
        corner_setup, corner_hold = worst_slacks(log)
        setup.append(corner_setup)
        hold.append(corner_hold)

    bench.say("route_violations", violations)
    bench.say("setup_slack_ns", min(setup))
    bench.say("hold_slack_ns", min(hold))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"khulp.flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
