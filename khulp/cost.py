# ============================================================================
# cost.py  simulation cost of a sign-off run, by bench and corner
# ============================================================================
"""Reads the ngspice logs of a run folder and prints analysis time and time
points:

    python3 -m khulp.cost build/signoff/khulp
"""

import argparse
import re
import sys
from pathlib import Path

# ngspice rusage lines, cumulative within one ngspice run. ngspice's "Total
# analysis time" is elapsed time: a run pinned to a core beside a busy loop
# printed 21.5 s for 10.8 s of CPU (27 Dec), so it counts any time spent
# waiting for a core.
USAGE = {"analysis_s": re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M),
         "accepted":   re.compile(r"^Accepted timepoints = (\d+)", re.M),
         "rejected":   re.compile(r"^Rejected timepoints = (\d+)", re.M)}
CIRCUIT = re.compile(r"^Circuit: ", re.M)


def log_usage(text):
    """Last rusage figures of one ngspice log, or None when it printed none."""
    usage = {}
    for key, pattern in USAGE.items():
        found = pattern.findall(text)
        if not found:
            return None
        usage[key] = float(found[-1])
    return usage


def group_of(run, path):
    """spec/BENCH/POINT (or the first three folders) of a log."""
    parts = path.relative_to(run).parent.parts
    return "/".join(parts[:3])


def collect(run):
    """Analysis time, points and file-time span of each group; logs that lack rusage."""
    groups, missing = {}, []
    for log in sorted(run.rglob("*.log")):
        text = log.read_text(errors="replace")
        if not CIRCUIT.search(text):
            continue
        usage = log_usage(text)
        if usage is None:
            missing.append(log)
            continue
        group = groups.setdefault(group_of(run, log), {"analysis_s": 0.0, "accepted": 0,
                                                       "rejected": 0, "runs": 0})
        for key in USAGE:
            group[key] += usage[key]
        group["runs"] += 1
    for name, group in groups.items():
        times = [item.stat().st_mtime for item in (run / name).rglob("*") if item.is_file()]
        group["wall_s"] = max(times) - min(times)
    return groups, missing


def table(run, groups):
    lines = ["| Bench | Point | ngspice runs | Analysis min | Accepted | Rejected | Wall min |",
             "|---|---|---|---|---|---|---|"]
    for name in sorted(groups, key=lambda item: -groups[item]["analysis_s"]):
        group = groups[name]
        parts = name.split("/")
        bench, point = (parts[1], "/".join(parts[2:])) if parts[0] == "spec" else (name, "")
        minutes = group["analysis_s"] / 60
        lines.append(f"| {bench} | {point} | {group['runs']} | {minutes:.1f} | "
                     f"{int(group['accepted'])} | {int(group['rejected'])} | "
                     f"{group['wall_s'] / 60:.1f} |")
    every = [item.stat().st_mtime for item in run.rglob("*") if item.is_file()]
    total = sum(group["analysis_s"] for group in groups.values()) / 60
    runs = sum(group["runs"] for group in groups.values())
    lines.append("")
    lines.append(f"total analysis time {total:.1f} min in {runs} ngspice runs at "
                 f"{len(groups)} points; wall "
                 f"{(max(every) - min(every)) / 60:.1f} min from the first to the last file "
                 f"of {run}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khulp.cost")
    parser.add_argument("run", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.run.is_dir():
        print(f"khulp.cost: no run folder {arguments.run}", file=sys.stderr)
        return 1
    groups, missing = collect(arguments.run)
    if not groups:
        print(f"khulp.cost: no ngspice log in {arguments.run}", file=sys.stderr)
        return 1
    print(table(arguments.run, groups))
    for log in missing:
        print(f"khulp.cost: {log} printed no rusage", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
