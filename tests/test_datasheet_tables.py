# =============================================================================
# test_datasheet_tables.py          result tables of the datasheet
# =============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables as tables  # noqa: E402

GAIN = {"name": "ota1_gain", "figure": "ota1.gain_db", "min": 45, "unit": "dB"}
SETTLE = {"name": "settling", "figure": "settling.error_pct", "max": 0.1}
WINDOW = {"name": "valid", "figure": "density.valid_us", "min": 3.15, "max": 3.35}


@pytest.mark.parametrize("values, expected", [
    ([55.0, 57.5], 55.0), ([57.5, 55.0], 55.0)])
def test_worst_of_a_lower_bound_in_both_orders(values, expected):
    assert tables.worst(values, GAIN) == expected


@pytest.mark.parametrize("values", [[0.004, 0.02], [0.02, 0.004]])
def test_worst_of_an_upper_bound_in_both_orders(values):
    assert tables.worst(values, SETTLE) == 0.02


@pytest.mark.parametrize("values", [[3.16, 3.30], [3.30, 3.16]])
def test_worst_of_a_window_is_nearest_its_edge(values):
    assert tables.worst(values, WINDOW) == 3.16


def test_a_miss_has_negative_margin():
    assert tables.margin(44.0, GAIN) < 0 < tables.margin(46.0, GAIN)
    assert tables.margin(0.2, SETTLE) < 0 < tables.margin(0.05, SETTLE)


def test_values_by_row_and_corner():
    values = tables.read_values(CASES / "values_ok.csv")
    assert values["ota1_gain"]["corners"] == {"tt": [55.0, 57.5], "ss_cold": [53.1]}
    assert values["settling"]["netlist"] == "extracted"


@pytest.mark.parametrize("case", ["values_garbled.csv", "values_wrong_header.csv",
                                  "values_empty.csv", "values_missing.csv"])
def test_garbled_or_missing_values_fail(case):
    with pytest.raises((ValueError, OSError)):
        tables.read_values(CASES / case)


def test_table_names_each_corner_and_source():
    values = tables.read_values(CASES / "values_ok.csv")
    rows = {"ota1_gain": GAIN, "sndr_5m": {"name": "sndr_5m", "figure": "model.sndr_5m_db",
                                           "min": 50, "unit": "dB"},
            "absent": {"name": "absent", "figure": "x.y", "max": 1}}
    lines = tables.results_table(rows, values).splitlines()
    assert lines[2] == "| ota1_gain | at least 45 dB | 55 | 53.1 |  |  | schematic |"
    assert lines[3].startswith("| sndr_5m | at least 50 dB | 52.1 |")
    assert lines[3].endswith("| model (extracted int1) |")
    assert lines[4].endswith("| not run |")


def test_density_rows_name_the_extracted_integrator_or_the_model():
    error = {"name": "density", "figure": "density.density_error_pct", "max": 2}
    agreement = {"name": "model_agreement", "figure": "density.model_diff_pct", "max": 2}
    assert tables.source(error, "schematic") == "extracted int1"
    assert tables.source(agreement, "schematic") == "model and extracted int1"


def test_agreement_table_needs_every_corner():
    with pytest.raises((ValueError, OSError)):
        tables.agreement_table(CASES / "spec")


def test_marked_table_is_replaced_once():
    text = "head\n<!-- results begin -->\nold\n<!-- results end -->\ntail\n"
    assert tables.replace_marked(text, "results", "new") == (
        "head\n<!-- results begin -->\nnew\n<!-- results end -->\ntail\n")


@pytest.mark.parametrize("text", ["no markers", "<!-- results end --> <!-- results begin -->",
                                  "<!-- results begin --><!-- results begin --><!-- results end -->"])
def test_missing_or_misplaced_markers_fail(text):
    with pytest.raises(ValueError):
        tables.replace_marked(text, "results", "new")


def test_log_figure_takes_the_named_value():
    log = CASES / "spec" / "model" / "tt" / "command.log"
    assert tables.log_figure(log, "sndr_5m_db") == 52.63
    assert tables.log_figure(log, "sndr_2m5_db") == 52.57
    with pytest.raises(ValueError):
        tables.log_figure(log, "sndr_db")


def test_model_table_needs_every_corner():
    with pytest.raises((ValueError, OSError)):
        tables.model_table(CASES / "spec")
