# =============================================================================
# test_sequencer.py          the sequencer's benches in Icarus
# =============================================================================
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(script):
    result = subprocess.run(["sh", str(ROOT / "tests" / "seq" / script)],
                            capture_output=True, text=True)
    counts = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M))
    assert set(counts) == {"failures", "unknown_outputs"}, result.stdout + result.stderr
    assert counts == {"failures": "0", "unknown_outputs": "0"}, result.stdout
    assert result.returncode == 0, result.stdout + result.stderr


def test_sequencer_bench_passes():
    run_bench("run.sh")


def test_cosim_view_clears_on_en_level():
    run_bench("run_cosim.sh")
