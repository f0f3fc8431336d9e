# ============================================================================
# test_flow.py  report parsing of the flow bench
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

from khulp import flow_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Route metrics
# ----------------------------------------------------------------------------
def test_route_violations_known_answer():
    assert flow_bench.route_violations(CASES / "flow_route.json") == 2


def test_route_metrics_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow_bench.route_violations(tmp_path / "5_2_route.json")


def test_route_count_garbled():
    with pytest.raises(ValueError):
        flow_bench.route_violations(CASES / "flow_route_garbled.json")


def test_route_key_absent(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__wirelength": 812}\n')
    with pytest.raises(KeyError):
        flow_bench.route_violations(path)


# ----------------------------------------------------------------------------
# STA logs
# ----------------------------------------------------------------------------
def test_slacks_known_answer():
    assert flow_bench.worst_slacks(CASES / "flow_sta.log") == (98.6877, 0.3994)


def test_sta_log_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow_bench.worst_slacks(tmp_path / "sta_slow.log")


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_unconstrained.log",
                                  "flow_sta_no_hold.log"])
def test_sta_log_refused(name):
    with pytest.raises(ValueError):
        flow_bench.worst_slacks(CASES / name)


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------
def bench_run(tmp_path, makefile, signoff_dir=True):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        (tmp_path / "run").mkdir()
        environment["SIGNOFF_DIR"] = str(tmp_path / "run")
    return subprocess.run([sys.executable, "-m", "khulp.flow_bench"], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("makefile", ["finish:\n\texit 2\n", "finish:\n\ttrue\n"])
def test_failed_or_empty_flow_prints_no_figure(tmp_path, makefile):
    result = bench_run(tmp_path, makefile)
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_run_folder_required(tmp_path):
    result = bench_run(tmp_path, "finish:\n\ttrue\n", signoff_dir=False)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
