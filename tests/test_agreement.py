# =============================================================================
# test_agreement.py          model against the density run's transistors
# =============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "agreement"
sys.path.insert(0, str(ROOT / "scripts"))

import agreement  # noqa: E402

NAMES = ["ones", "skip"]
OTA1 = ".subckt sdm_ota1 inp inn outp outn\n.ends\n"


# -----------------------------------------------------------------------------
# Density run
# -----------------------------------------------------------------------------

def test_reads_the_transistor_figures():
    figures = agreement.read_figures((CASES / "run_ok.log").read_text(), NAMES)
    assert figures == {"ones": 190, "skip": 4}


@pytest.mark.parametrize("case", ["run_garbled.log", "run_no_skip.log", "run_error.log"])
def test_garbled_missing_or_failed_logs_fail(case):
    with pytest.raises(agreement.BenchError):
        agreement.read_figures((CASES / case).read_text(), NAMES)


def test_header_is_the_run_s_model_lines_without_its_conditions():
    header = agreement.run_header((CASES / "run_deck.sp").read_text()).splitlines()
    assert header[0] == ".param MC_MM_SWITCH=0"
    assert ".temp -40" in header
    assert ".param vdd=1.62" in header and ".param vrefn=0.6" in header
    assert not any(line.startswith((".param mode", ".param vin")) for line in header)
    assert header[-1] == ".param vrefn=0.6"


@pytest.mark.parametrize("case", ["run_deck_no_cells.sp", "run_deck_no_temp.sp"])
def test_deck_without_cells_or_temperature_fails(case):
    with pytest.raises(agreement.BenchError):
        agreement.run_header((CASES / case).read_text())


def test_missing_block_is_added_once(tmp_path):
    schematic = tmp_path / "sdm_ota1.spice"
    schematic.write_text(OTA1)
    cells = ".subckt sdm_ota2 inp inn outp outn\n.ends\n"
    netlist = agreement.model_netlist(cells, {"sdm_ota1": schematic})
    assert netlist.startswith(cells) and netlist.count(".subckt sdm_ota1 ") == 1
    again = agreement.model_netlist(".SUBCKT SDM_OTA1 a b\n.ends\n", {"sdm_ota1": schematic})
    assert ".subckt sdm_ota1 " not in again


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(agreement.BenchError):
        agreement.model_netlist("", {"sdm_ota1": tmp_path / "absent.spice"})


# -----------------------------------------------------------------------------
# Difference
# -----------------------------------------------------------------------------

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
