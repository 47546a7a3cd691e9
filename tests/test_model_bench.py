# =============================================================================
# test_model_bench.py          offset signs of the model's SNDR bench
# =============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


def offsets(path):
    return {name: float(value) for name, value in model_bench.read_params(path)
            if name in model_bench.OFFSETS}


@pytest.mark.parametrize("int1, comp", [(1, 1), (1, -1), (-1, 1), (-1, -1)])
def test_each_offset_takes_its_sign_at_full_size(tmp_path, int1, comp):
    signed = model_bench.signed_copy(CASES / "base.txt",
                                     {"offset_int1_v": int1, "offset_comp_v": comp},
                                     tmp_path / "signed.txt")
    assert offsets(signed) == {"offset_int1_v": int1 * 0.004, "offset_comp_v": comp * 0.011}


def test_other_entries_are_kept_in_order(tmp_path):
    signed = model_bench.signed_copy(CASES / "base.txt", {"offset_comp_v": -1},
                                     tmp_path / "signed.txt")
    before = [name for name, _ in model_bench.read_params(CASES / "base.txt")]
    assert [name for name, _ in model_bench.read_params(signed)] == before
    assert offsets(signed)["offset_int1_v"] == -0.004


def test_four_distinct_sign_cases():
    cases = dict(model_bench.offset_cases())
    assert len(cases) == 4
    assert len({tuple(sorted(signs.items())) for signs in cases.values()}) == 4


@pytest.mark.parametrize("case", ["duplicate_offset.txt", "garbled.txt", "missing.txt"])
def test_garbled_duplicate_or_missing_files_fail(tmp_path, case):
    with pytest.raises((model_bench.BenchError, OSError)):
        model_bench.signed_copy(CASES / case, {"offset_int1_v": 1}, tmp_path / "signed.txt")
