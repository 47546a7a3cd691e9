# =============================================================================
# test_agreement.py          figures of the model's agreement bench
# =============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "agreement"
sys.path.insert(0, str(ROOT / "scripts"))

import agreement  # noqa: E402

NAMES = ["ones", "skip", "valid_us"]


def test_reads_the_transistor_figures():
    figures = agreement.read_figures((CASES / "transistors_ok.log").read_text(), NAMES)
    assert figures == {"ones": 190, "skip": 4, "valid_us": 3.25096}


@pytest.mark.parametrize("case", ["transistors_garbled.log", "transistors_no_skip.log",
                                  "transistors_error.log"])
def test_garbled_missing_or_failed_logs_fail(case):
    with pytest.raises(agreement.BenchError):
        agreement.read_figures((CASES / case).read_text(), NAMES)


def test_difference_in_percent_of_full_scale():
    # one count of 256 moves the density by 2/256, 0.78 %FS, either way
    assert agreement.density_diff_pct(191, 190) == pytest.approx(0.78125)
    assert agreement.density_diff_pct(190, 191) == pytest.approx(0.78125)
    assert agreement.density_diff_pct(190, 194) == pytest.approx(3.125)
    assert agreement.density_diff_pct(64, 64) == 0


@pytest.mark.parametrize("ones", [-1, 257, 12.5])
def test_impossible_counts_fail(ones):
    with pytest.raises(agreement.BenchError):
        agreement.density_diff_pct(ones, 128)


def test_includes_are_read_in_with_the_root():
    lines = agreement.inlined(CASES / "nested_top.sp")
    assert lines[0] == "* nested include test deck"
    assert f'sim_args=["{ROOT}/build/x.vvp"]' in lines[2]
    assert not any(".include" in line for line in lines)


def test_deck_carries_header_and_cells_first():
    deck = agreement.transistor_deck("/h/header.spice", "/n/cells.spice").splitlines()
    assert deck[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert deck[-1].lower() == ".end"
    assert "$ROOT" not in "\n".join(deck)
