# =============================================================================
# test_sample_lines.py          density figures of the mismatch samples as run lines
# =============================================================================
import pathlib
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sample_lines.py"
CASES  = ROOT / "tests" / "cases" / "density_compare"

sys.path.insert(0, str(ROOT / "scripts"))
import compare_density  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def test_sample_runs_become_run_lines():
    result = run(CASES / "samples")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "density tt mode=0 vin=-0.5 sample=5: clk_en_ns=250.961, rst_ns=2651.14,"
        " valid_us=3.25101, ones=64, period_error_ns=9.76563E-05, density_error_pct=0",
        "density tt mode=0 vin=0.5 sample=5: clk_en_ns=250.961, rst_ns=2651.14,"
        " valid_us=3.25101, ones=191, period_error_ns=9.76563E-05, density_error_pct=0.78125",
    ]


def test_run_lines_read_back_as_samples(tmp_path):
    log = tmp_path / "samples.log"
    log.write_text(run(CASES / "samples").stdout)
    runs = compare_density.read_log(log)
    assert sorted(runs) == [("tt", 0.0, -0.5, 5), ("tt", 0.0, 0.5, 5)]
    assert runs[("tt", 0.0, 0.5, 5)]["ones"] == 191


def test_run_without_a_figure_fails():
    result = run(CASES / "samples_missing")
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.strip().endswith("tt_mode_0_vin_0.5_sample_1/run.log: no figure ones")


def test_folder_without_samples_fails():
    result = run(CASES / "samples_none")
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.strip().endswith("samples_none: no sample runs")


def test_absent_folder_and_usage_fail():
    absent = run(CASES / "absent")
    assert absent.returncode == 2 and "absent: no such folder" in absent.stderr
    usage = run()
    assert usage.returncode == 2 and "usage: sample_lines.py FOLDER" in usage.stderr
