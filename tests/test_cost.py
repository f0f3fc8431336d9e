# ============================================================================
# test_cost.py  simulation cost table from ngspice logs
# ============================================================================
import os

from khulp import cost

USAGE = """Circuit: * run at tt
Total analysis time (seconds) = {first}
Total iterations = 10
Accepted timepoints = {accepted}
Rejected timepoints = 3
Total analysis time (seconds) = {last}
Total iterations = 20
Accepted timepoints = {accepted}
Rejected timepoints = 4
"""


def write(folder, name, text, stamp):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    os.utime(path, (stamp, stamp))


def test_cost_sums_last_usage_of_each_log(tmp_path, capsys):
    run = tmp_path / "khulp"
    write(run / "spec/thd10k/tt", "run.sp", "deck", 1000)
    write(run / "spec/thd10k/tt", "run.log", USAGE.format(first=60, last=120, accepted=500), 1600)
    write(run / "spec/tone20k/slow", "run.log", USAGE.format(first=1, last=30, accepted=100), 1300)
    write(run / "spec/tone20k/slow", "ota_loop.log", USAGE.format(first=1, last=30, accepted=7), 1200)
    write(run / "spec/tone20k/slow", "netgen.log", "no circuit here", 1100)

    assert cost.main([str(run)]) == 0
    printed = capsys.readouterr().out
    assert "| thd10k | tt | 1 | 2.0 | 500 | 4 | 10.0 |" in printed
    assert "| tone20k | slow | 2 | 1.0 | 107 | 8 | 3.3 |" in printed
    assert "total analysis time 3.0 min in 3 ngspice runs at 2 points; wall 10.0 min" in printed


def test_log_without_rusage_fails(tmp_path, capsys):
    run = tmp_path / "khulp"
    write(run / "spec/pd/tt", "run.log", USAGE.format(first=1, last=2, accepted=5), 10)
    write(run / "spec/wake/tt", "run.log", "Circuit: * wake\nno usage\n", 20)
    assert cost.main([str(run)]) == 1
    assert "printed no rusage" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path):
    assert cost.main([str(tmp_path / "none")]) == 1
