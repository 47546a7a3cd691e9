# =============================================================================
# test_model_params.py          block figures for the modulator's model
# =============================================================================
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_params.py"
CASES  = ROOT / "tests" / "cases" / "model_params"

sys.path.insert(0, str(ROOT / "scripts"))
import model_params  # noqa: E402
from model_params import ModelError  # noqa: E402

# test kit: 2.5 fF/um2 and 0.2 um of edge bias
AREA_F  = 2.5e-15
EDGE_UM = 0.2


def case(name):
    return (CASES / name).read_text()


def capacitors(name, top, resonator):
    cells = model_params.read_subcircuits([case(name)])
    return model_params.integrator_capacitors(*model_params.flatten(cells, top),
                                              AREA_F, EDGE_UM, resonator)


def unit(width, length):
    return AREA_F * (width + EDGE_UM) * (length + EDGE_UM)


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
def test_kit_capacitance_takes_the_corner_shift():
    area, edge = model_params.kit_capacitance(case("header.spice"), CASES)
    assert area == pytest.approx(2.5e-15)
    assert edge == pytest.approx(0.2)


@pytest.mark.parametrize("header", ["header_process_mc.spice", "header_no_cap.spice"])
def test_kit_capacitance_needs_its_parameters_without_process_variation(header):
    with pytest.raises(ModelError):
        model_params.kit_capacitance(case(header), CASES)


def test_flat_integrator_finds_each_capacitor_in_either_orientation():
    found = capacitors("int1_flat.spice", "sdm_int1", True)
    for node in ("sump", "sumn"):
        assert found[node]["cs"] == pytest.approx(unit(10, 10))
        assert found[node]["ci"] == pytest.approx(2 * unit(14.14, 10))
        assert found[node]["cg"] == pytest.approx(unit(2, 2))


def test_ratios_use_the_edge_bias():
    first = capacitors("int1_flat.spice", "sdm_int1", True)
    second = capacitors("int2_hierarchy.spice", "sdm_int2", False)
    ratios = model_params.ratios(first, second)
    assert ratios["a1"] == pytest.approx(10.2 * 10.2 / (2 * 14.34 * 10.2), rel=1e-6)
    assert ratios["g"] == pytest.approx(2.2 * 2.2 / (2 * 14.34 * 10.2), rel=1e-6)
    assert ratios["a2"] == pytest.approx(10.2 * 10.2 / (30.2 * 10.2), rel=1e-6)
    assert ratios["cs1"] == pytest.approx(unit(10, 10))
    # plain area ratios would give 0.3536 and 0.01414
    assert abs(ratios["g"] - 0.01414) > 0.002


def test_hierarchy_is_expanded_through_switch_subcircuits():
    found = capacitors("int2_hierarchy.spice", "sdm_int2", False)
    assert found["sumn"]["cs"] == pytest.approx(unit(10, 10))
    assert found["sumn"]["ci"] == pytest.approx(unit(30, 10))
    assert found["sump"]["cg"] == 0


def test_quoted_parameters_stay_one_word():
    words = model_params.tokens("XM1 a on b vss nfet ad='int((nf+1)/2) * W/nf' w = 6")
    assert words == ["XM1", "a", "on", "b", "vss", "nfet", "ad='int((nf+1)/2) * W/nf'", "w=6"]


@pytest.mark.parametrize("name, resonator", [("int1_no_input.spice", True),
                                             ("int2_hierarchy.spice", True)])
def test_a_missing_capacitor_fails(name, resonator):
    top = "sdm_int1" if name.startswith("int1") else "sdm_int2"
    with pytest.raises(ModelError):
        capacitors(name, top, resonator)


@pytest.mark.parametrize("name", ["int1_no_ends.spice", "int1_unknown_cell.spice",
                                  "int1_no_width.spice"])
def test_a_garbled_netlist_fails(name):
    with pytest.raises(ModelError):
        capacitors(name, "sdm_int1", True)


def test_an_absent_subcircuit_fails():
    with pytest.raises(ModelError):
        capacitors("int2_hierarchy.spice", "sdm_int1", True)


# -----------------------------------------------------------------------------
# Gain across the swing
# -----------------------------------------------------------------------------
def sweep(limit_positive, limit_negative, rest_db=55.0, count=2001, span=1.8):
    """Points whose gain falls from rest_db to 20 dB at each side's limit as
    the fourth power of the level."""
    points = []
    for index in range(count):
        out = -span + 2 * span * index / (count - 1)
        limit = limit_positive if out >= 0 else limit_negative
        points.append((out, rest_db - (rest_db - 20) * (abs(out) / limit) ** 4))
    return points


def known_gain(level, limit):
    return 55.0 - 35.0 * (level / limit) ** 4


def test_gain_table_holds_the_worse_side_in_both_orders():
    for positive, negative in ((1.5, 1.3), (1.3, 1.5)):
        limit, rows = model_params.gain_table(sweep(positive, negative))
        assert limit == pytest.approx(1.3, abs=2e-3)
        levels = [level for level, _ in rows]
        assert levels[:9] == [0.0, 0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.1, 1.2]
        assert levels[-1] == pytest.approx(limit)
        assert levels == sorted(levels)
        for level, gain in rows:
            assert gain == pytest.approx(known_gain(level, 1.3), abs=0.05)


def test_gain_table_scales_with_the_rest_gain():
    _, rows = model_params.gain_table(sweep(1.5, 1.5, rest_db=40.0))
    assert rows[0][1] == pytest.approx(40.0, abs=0.01)
    assert model_params.rest_gain(sweep(1.5, 1.5, rest_db=40.0)) == pytest.approx(40.0, abs=0.01)


def test_a_sweep_that_stops_above_the_limit_fails():
    with pytest.raises(ModelError, match="above 20 dB"):
        model_params.gain_table(sweep(1.5, 1.5, span=1.2))


def test_a_sweep_with_one_side_fails():
    points = [point for point in sweep(1.5, 1.5) if point[0] > -0.01]
    with pytest.raises(ModelError):
        model_params.gain_table(points)


def test_a_sweep_that_starts_below_the_limit_fails():
    with pytest.raises(ModelError):
        model_params.gain_table(sweep(1.5, 1.5, rest_db=15.0))


def test_garbled_sweep_line_fails():
    with pytest.raises(ModelError, match="unparsable"):
        model_params.sweep_points("gain", case("ota_gain_garbled.log"))


# -----------------------------------------------------------------------------
# Offsets, noise, settling and clock edges
# -----------------------------------------------------------------------------
def test_offset_figure_is_magnitude_of_mean_plus_three_sigma():
    values = [1e-3, 2e-3, 3e-3, 4e-3]
    for signed in (values, [-value for value in values]):
        mean, sigma, applied = model_params.offset_figure(signed)
        assert abs(mean) == pytest.approx(2.5e-3)
        assert sigma == pytest.approx(1.2909944e-3)
        assert applied == pytest.approx(2.5e-3 + 3 * 1.2909944e-3)


def test_comparator_offset_needs_a_settled_dither():
    assert model_params.comparator_offset("c", 0.002, 0.00025) == 0.002
    with pytest.raises(ModelError, match="never settled"):
        model_params.comparator_offset("c", 0.010, 0.002)


def test_comparator_copies_are_read_in_order():
    values = model_params.copy_values("comp", case("offset_comp.log"), 3, 2)
    assert values == [[0.0005, 0.00025], [-0.0015, 0.0005], [0.0025, 0.00025]]


@pytest.mark.parametrize("name", ["offset_comp_missing.log", "offset_comp_garbled.log"])
def test_missing_or_garbled_copy_fails(name):
    with pytest.raises(ModelError):
        model_params.copy_values("comp", case(name), 3, 2)


def test_ktc_noise_of_one_picofarad_at_27_c():
    # 4kT/C over 25 at 300.15 K is (25.75 uV)^2
    assert model_params.ktc_noise(27.0, 1e-12) == pytest.approx(25.75e-6, rel=1e-3)
    assert model_params.ktc_noise(27.0, 0.5e-12) == pytest.approx(25.75e-6 * math.sqrt(2),
                                                                  rel=1e-3)


def test_settling_error_and_its_step():
    found = model_params.figures("settle", case("settle.log"),
                                 ("x_after_a_v", "x_start_v", "x_end_v", "x_held_v", "settle"))
    assert model_params.settling("settle", found, (0.3, -0.6), 0.5) == 6.64073e-7


def test_settling_with_a_swapped_dac_level_fails():
    found = {"x_after_a_v": 0.45, "x_start_v": 0.45, "x_end_v": 0.30, "x_held_v": 0.30,
             "settle": 0.0}
    with pytest.raises(ModelError, match="step"):
        model_params.settling("settle", found, (0.3, -0.6), 0.5)


def test_settling_from_a_short_first_cycle_is_measured():
    found = {"x_after_a_v": 0.09, "x_start_v": 0.09, "x_end_v": 0.30, "x_held_v": 0.54,
             "settle": 0.533}
    assert model_params.settling("settle", found, (0.3, -0.6), 0.5) == 0.533


def test_settling_with_half_the_step_fails():
    found = {"x_after_a_v": -0.15, "x_start_v": -0.15, "x_end_v": 0.075, "x_held_v": 0.075,
             "settle": 0.0}
    with pytest.raises(ModelError, match="step"):
        model_params.settling("settle", found, (0.3, -0.6), 0.5)


@pytest.mark.parametrize("limit", [0.1, 0.2, 0.3])
def test_slewing_fit_recovers_its_own_curve(limit):
    linear, steps = 0.002, (0.26, 0.52)
    errors = [model_params.slewing_error(linear, limit, step) for step in steps]
    fitted = model_params.slewing_fit("int2", *zip(steps, errors))
    assert fitted == pytest.approx((linear, limit), rel=1e-6)


def test_slewing_fit_without_slewing_keeps_the_larger_error():
    assert model_params.slewing_fit("int2", (0.26, 0.003), (0.52, 0.002)) == (0.003, 0.52)


def test_slewing_fit_needs_ascending_steps_and_errors():
    with pytest.raises(ModelError, match="ascend"):
        model_params.slewing_fit("int2", (0.52, 0.002), (0.26, 0.003))
    with pytest.raises(ModelError, match="zero"):
        model_params.slewing_fit("int2", (0.26, 0.0), (0.52, 0.002))


def clock(name):
    return model_params.figures(name, case(name), ("period",) + model_params.EDGES
                                + model_params.DAC_EDGES)


def test_clock_edges_in_order_pass():
    edges = model_params.clock_edges("clkgen", clock("clkgen.log"))
    assert (edges["edge_ph2_fall"] - edges["edge_ph2_rise"]) * 1e9 == pytest.approx(94.009)


def test_overlapping_phases_fail():
    with pytest.raises(ModelError, match="out of order"):
        model_params.clock_edges("clkgen", clock("clkgen_overlap.log"))


@pytest.mark.parametrize("name", ["clkgen_missing.log", "clkgen_nan.log"])
def test_missing_or_unreadable_edge_fails(name):
    with pytest.raises(ModelError):
        clock(name)


# -----------------------------------------------------------------------------
# Logs, headers and the command
# -----------------------------------------------------------------------------
def test_a_clean_log_with_warnings_passes():
    model_params.check_log("clkgen", case("clkgen.log"))


@pytest.mark.parametrize("name", ["settle_failed_meas.log", "clkgen_error.log"])
def test_a_failed_measure_or_error_fails(name):
    with pytest.raises(ModelError):
        model_params.check_log(name, case(name))


def test_mismatch_header_switches_mismatch_on_with_its_seed():
    text = model_params.mismatch_header(case("header.spice"), 7)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text and ".option seed=1" not in text


def test_mismatch_header_needs_the_switch():
    with pytest.raises(ModelError):
        model_params.mismatch_header(".param vdd=1.8\n", 7)


def test_params_file_holds_one_name_and_value_a_line():
    text = model_params.params_text(model_params.Corner("tt", None, None, 27, 1.2, 0.6), 0,
                                    {"osr": 25, "a1": 0.5, "noise1_v": 8.94916e-05}, False)
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert rows == [["osr", "25"], ["a1", "0.5"], ["noise1_v", "8.94916e-05"]]


def run(environ, folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(folder)], env=environ,
                          capture_output=True, text=True, cwd=CASES)


def test_command_without_the_corner_fails(tmp_path):
    environ = {key: value for key, value in os.environ.items()
               if not key.startswith("SIGNOFF_")}
    result = run(environ, tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_command_with_a_missing_netlist_fails(tmp_path):
    environ = dict(os.environ, SIGNOFF_HEADER=str(CASES / "header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27",
                   SIGNOFF_VREFP="1.2", SIGNOFF_VREFN="0.6")
    result = run(environ, tmp_path)
    assert result.returncode != 0
    assert "does not exist" in result.stderr


# -----------------------------------------------------------------------------
# Offsets from each device's threshold sigma
# -----------------------------------------------------------------------------
def kit():
    header = model_params.mismatch_header(case("header_kit.spice"))
    return model_params.read_kit(header, CASES, ["test_nfet"])


def comp_devices():
    cells = model_params.read_subcircuits([case("comp_cell.spice")])
    return cells, model_params.cell_devices(cells, "test_comp", kit())


def test_threshold_sigma_follows_the_kit_expression():
    # 5 mV um over sqrt(w*l), times the kit's length factor 0.04/l + 0.99
    _, devices = comp_devices()
    sigmas = {device["name"]: device["sigma"] for device in devices}
    assert sigmas["xinp"] == pytest.approx(0.005 / 2 * 1.03)
    assert sigmas["xtail"] == pytest.approx(0.005 / 1 * 1.07)
    assert sigmas["xbuf"] == pytest.approx(0.005 / 0.5 * 1.15)


def test_threshold_sigma_is_zero_with_mismatch_off():
    header = case("header_kit.spice")
    found = model_params.read_kit(header, CASES, ["test_nfet"])
    assert model_params.threshold_sigma(found, "test_nfet", {"w": "4", "l": "1"}) == 0


def test_cell_models_are_the_instances_outside_the_cells():
    cells = model_params.read_subcircuits([case("comp_cell.spice")])
    assert model_params.cell_models(cells, ["test_comp"]) == ["test_nfet"]


def test_a_model_missing_from_the_kit_fails():
    with pytest.raises(ModelError, match="no subcircuit nokit_nfet"):
        model_params.read_kit(model_params.mismatch_header(case("header_kit.spice")),
                              CASES, ["nokit_nfet"])


@pytest.mark.parametrize("text", ["1.5u*2", "sqrt(", "cosh(1)", "1 $ 2"])
def test_kit_expressions_that_cannot_be_read_fail(text):
    with pytest.raises(ModelError):
        model_params.kit_value(text, lambda name: 1.0, 0.0, [])


def test_kit_expression_with_agauss_counts_its_draw():
    draws = []
    value = model_params.kit_value("{2*(1+agauss(0,3,3))/sqrt(4)}", lambda name: 1.0, 1.0, draws)
    assert value == pytest.approx(2.0) and draws == ["agauss"]


def test_shifted_copy_drives_one_gate_through_its_sigma():
    cells, devices = comp_devices()
    text = model_params.shifted_cells(cells, "test_comp", devices[1:2], 4.0)
    lines = text.splitlines()
    assert ".subckt test_comp_shift1 inp inn clk outp outn vdd vss" in lines
    assert "xinp xn shifted_gate tail vss test_nfet w=4 l=1" in lines
    assert any(line.startswith("vshift shifted_gate inp 1.03") for line in lines)
    assert "xinn xp inn tail vss test_nfet w=4 l=1" in lines


def test_offset_sigma_is_the_root_sum_of_the_shares():
    _, devices = comp_devices()
    figure, shares = model_params.offset_sensitivity(
        1e-4, [1e-4 + 4 * 0.3e-3, 1e-4 - 4 * 0.4e-3, 1e-4, 1e-4], devices, 4.0)
    assert shares == pytest.approx([0.3e-3, -0.4e-3, 0.0, 0.0])
    assert figure == pytest.approx((1e-4, 0.5e-3, 1e-4 + 1.5e-3))


def test_input_transistors_must_read_back_their_shift():
    _, devices = comp_devices()
    sigma = devices[1]["sigma"]
    model_params.check_readback("c", devices, [0.0, sigma, -sigma * 1.04, 0.0])
    with pytest.raises(ModelError, match="reads back"):
        model_params.check_readback("c", devices, [0.0, sigma, -sigma * 1.1, 0.0])


def test_copy_lines_write_each_copy():
    run = model_params.Run("r", "d", None, {}, ["cell", "cell_shift1"])
    body = "$COPY x{k} a{k} {cell}\n.save v(a0)\nforeach copy $COPIES\n"
    assert model_params.copy_lines(run, body).splitlines() == [
        "x0 a0 cell", "x1 a1 cell_shift1", ".save v(a0)", "foreach copy 0 1"]


@pytest.mark.parametrize("copies, body", [([], "$COPY x{k} {cell}\n"), (["cell"], "x1 a b\n")])
def test_copies_must_match_the_deck(copies, body):
    with pytest.raises(ModelError, match="copies for a deck"):
        model_params.copy_lines(model_params.Run("r", "d", None, {}, copies), body)
