# ============================================================================
# test_seq.py  summary lines of the sequencer bench
# ============================================================================
from pathlib import Path

import pytest

from khulp import seq_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_icarus_summary():
    text = (CASES / "seq_icarus.log").read_text()
    assert seq_bench.parse_summary(text, "icarus") == {"failures": 3, "unknowns": 2}


def test_verilator_summary_has_no_unknowns():
    text = "note: Verilator is two-state\nRESULT simulator=verilator failures=0 unknowns=unchecked\n"
    assert seq_bench.parse_summary(text, "verilator") == {"failures": 0, "unknowns": None}


def test_missing_summary_fails():
    with pytest.raises(ValueError, match="no summary"):
        seq_bench.parse_summary((CASES / "seq_missing.log").read_text(), "icarus")


def test_garbled_summary_fails():
    with pytest.raises(ValueError, match="garbled"):
        seq_bench.parse_summary((CASES / "seq_garbled.log").read_text(), "icarus")


@pytest.mark.parametrize("line", [
    "RESULT simulator=icarus failures=0 unknowns=0 extra",
    "RESULT simulator=icarus failures=-1 unknowns=0",
    "RESULT failures=0 unknowns=0",
])
def test_malformed_summaries_fail(line):
    with pytest.raises(ValueError, match="garbled"):
        seq_bench.parse_summary(line, "icarus")


def test_unchecked_unknowns_in_icarus_fail():
    with pytest.raises(ValueError, match="not counted"):
        seq_bench.parse_summary("RESULT simulator=icarus failures=0 unknowns=unchecked", "icarus")


def test_summary_of_the_other_simulator_fails():
    with pytest.raises(ValueError, match="from icarus"):
        seq_bench.parse_summary("RESULT simulator=icarus failures=0 unknowns=0", "verilator")


def test_two_summaries_fail():
    text = "RESULT simulator=icarus failures=0 unknowns=0\n" * 2
    with pytest.raises(ValueError, match="2 summary lines"):
        seq_bench.parse_summary(text, "icarus")


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        seq_bench.main()


def test_failed_tool_raises(tmp_path):
    with pytest.raises(RuntimeError, match="exited with 1"):
        seq_bench.run(["false"], tmp_path, "false.log", 10)
    assert (tmp_path / "false.log").is_file()


def test_time_out_raises(tmp_path):
    with pytest.raises(RuntimeError, match="timed out"):
        seq_bench.run(["sleep", "5"], tmp_path, "sleep.log", 0.2)
