# =============================================================================
# test_bench_minutes.py          core-minutes of a sign-off run
# =============================================================================
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from bench_minutes import bench_minutes, counts_table, table, tt_counts  # noqa: E402

START = 1_800_000_000


def make_run(spec, bench, name, seconds, files=("run.sp", "run.log")):
    run = spec / bench / name
    run.mkdir(parents=True)
    start, end = (run / name for name in files)
    start.write_text("* deck\n")
    end.write_text("log\n")
    os.utime(start, (START, START))
    os.utime(end, (START + seconds, START + seconds))


def test_command_runs_count_from_command_to_log(tmp_path):
    make_run(tmp_path, "model", "tt", 90, ("command.log.cmd", "command.log"))
    make_run(tmp_path, "ota1", "tt", 30)
    benches = bench_minutes(tmp_path)
    assert benches["model"] == pytest.approx((1, 1.5, 1.5))
    assert benches["ota1"] == pytest.approx((1, 0.5, 0.5))


def test_known_times(tmp_path):
    make_run(tmp_path, "density", "tt_a", 60)
    make_run(tmp_path, "density", "tt_b", 180)
    make_run(tmp_path, "comp", "tt", 30)
    benches = bench_minutes(tmp_path)
    assert benches["density"] == pytest.approx((2, 4.0, 3.0))
    assert benches["comp"] == pytest.approx((1, 0.5, 0.5))
    lines = table(benches).splitlines()
    assert lines[2] == "| density | 2 | 4.0 | 3.0 |"
    assert lines[3] == "| comp | 1 | 0.5 | 0.5 |"
    assert lines[4] == "| all | 3 | 4.5 | |"


def test_longest_bench_first_in_both_orders(tmp_path):
    make_run(tmp_path / "one", "alpha", "tt", 600)
    make_run(tmp_path / "one", "beta", "tt", 60)
    make_run(tmp_path / "two", "alpha", "tt", 60)
    make_run(tmp_path / "two", "beta", "tt", 600)
    assert table(bench_minutes(tmp_path / "one")).splitlines()[2].startswith("| alpha |")
    assert table(bench_minutes(tmp_path / "two")).splitlines()[2].startswith("| beta |")


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "density", "tt", 60)
    (tmp_path / "density" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError, match="no run.sp and run.log"):
        bench_minutes(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "density", "tt", -5)
    with pytest.raises(ValueError, match="older"):
        bench_minutes(tmp_path)


def test_empty_folders_fail(tmp_path):
    with pytest.raises(ValueError, match="no benches"):
        bench_minutes(tmp_path)
    (tmp_path / "density").mkdir()
    with pytest.raises(ValueError, match="no runs"):
        bench_minutes(tmp_path)


def test_missing_folder_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_minutes.py"),
                             str(tmp_path / "absent")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "bench_minutes:" in result.stderr


RUSAGE = """Total iterations = 330
Transient iterations = 321
Circuit Equations = 25
Transient timepoints = 68
"""


def test_counts_of_the_first_tt_run(tmp_path):
    make_run(tmp_path, "density", "ff_hot_mode_0.0", 60)
    make_run(tmp_path, "density", "tt_mode_0.0_vin_-0.5", 60)
    make_run(tmp_path, "density", "tt_mode_0.0_vin_0.5", 60)
    make_run(tmp_path, "comp", "tt", 30)
    for name in ("ff_hot_mode_0.0", "tt_mode_0.0_vin_0.5"):
        (tmp_path / "density" / name / "run.log").write_text("Transient timepoints = 1\n"
                                                           "Transient iterations = 1\n"
                                                           "Circuit Equations = 1\n")
    (tmp_path / "density" / "tt_mode_0.0_vin_-0.5" / "run.log").write_text(RUSAGE)
    counts = tt_counts(tmp_path)
    assert list(counts) == ["density"]
    assert counts["density"] == ("tt_mode_0.0_vin_-0.5",
                                 {"points": 68, "iterations": 321, "equations": 25})
    assert counts_table(counts).splitlines()[2] == "| density | tt_mode_0.0_vin_-0.5 | 68 | 321 | 25 |"


def test_unreadable_count_fails(tmp_path):
    make_run(tmp_path, "density", "tt", 60)
    (tmp_path / "density" / "tt" / "run.log").write_text(RUSAGE.replace("= 68", "= 6.8e1"))
    with pytest.raises(ValueError, match="Transient timepoints"):
        tt_counts(tmp_path)
