# =============================================================================
# test_compare_density.py          density runs of two sequencer views compared
# =============================================================================
import pathlib
import re
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "compare_density.py"
CASES  = ROOT / "tests" / "cases" / "density_compare"
KIT    = CASES / "kit.log"
LAST   = re.compile(r"(\d+) of (\d+) runs agree, largest edge difference"
                    r" ([+-]\d+\.\d\d) ns \((clock enable|reset), (.+)\)")

sys.path.insert(0, str(ROOT / "scripts"))
import compare_density  # noqa: E402

ORDER = [(corner, mode, vin) for corner in ("tt", "ss_cold", "ss_hot", "ff_hot")
         for mode in ("0", "1") for vin in ("+0.5", "-0.5")]

# clock enable, reset and data valid of cosim_agree.log less kit.log, in ns
AGREE = [("+0.25", "-0.30", "+1.0"), ("+0.18", "-0.20", "+0.4"),
         ("+0.31", "-0.40", "+1.2"), ("+0.22", "-0.30", "+0.6"),
         ("+0.42", "+0.60", "+2.1"), ("+0.39", "+1.00", "+1.8"),
         ("+0.47", "+0.70", "+2.4"), ("+0.44", "+0.50", "+2.0"),
         ("-0.12", "-0.50", "-0.8"), ("-0.09", "-0.60", "-0.5"),
         ("-0.15", "-0.70", "-1.1"), ("-0.11", "-0.80", "-0.9"),
         ("-0.35", "+0.20", "-2.6"), ("-0.41", "+0.10", "-3.0"),
         ("-0.38", "+0.30", "-2.9"), ("-0.46", "+0.00", "-3.2")]


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def run(reference, candidate):
    return subprocess.run([sys.executable, str(SCRIPT), str(reference), str(candidate)],
                          capture_output=True, text=True)


def table(stdout):
    rows = {}
    for line in stdout.splitlines():
        if line.startswith("| ") and not line.startswith("| Corner"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            assert len(cells) == len(compare_density.HEADER), line
            rows[tuple(cells[:3])] = dict(zip(compare_density.HEADER[3:], cells[3:]))
    return rows


def summary(stdout):
    match = LAST.fullmatch(stdout.rstrip("\n").splitlines()[-1])
    assert match, stdout
    agreed, total, value, edge, where = match.groups()
    return int(agreed), int(total), value, edge, where


def only_row_fails(rows, key, misses):
    for other, row in rows.items():
        assert row["Agrees"] == (misses if other == key else "yes"), (other, row)


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------
def test_agreeing_views_give_known_differences():
    result = run(KIT, CASES / "cosim_agree.log")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stderr == ""

    rows = table(result.stdout)
    assert list(rows) == ORDER
    for key, (clock, reset, valid) in zip(ORDER, AGREE):
        row = rows[key]
        assert (row["Clock enable (ns)"], row["Reset (ns)"], row["Data valid (ns)"]) == (clock, reset, valid), key
        assert row["Agrees"] == "yes", key

    assert rows[("ss_hot", "1", "+0.5")]["Reference ones"] == "193"
    assert rows[("ss_hot", "1", "+0.5")]["Candidate ones"] == "193"
    assert rows[("ss_cold", "1", "-0.5")]["Reference error (%FS)"] == "1.5625"
    assert summary(result.stdout) == (16, 16, "+1.00", "reset", "ss_cold mode 0 vin -0.5")


def test_edge_exactly_on_the_limit_agrees():
    reference = {"clk_en_ns": 255.04, "rst_ns": 2651.1, "valid_us": 3.251, "ones": 192,
                 "period_error_ns": 0.002, "density_error_pct": 0}
    key = ("tt", 0.0, 0.5, 0)
    on_limit = compare_density.compare_run(key, reference, dict(reference, clk_en_ns=256.04))
    past_limit = compare_density.compare_run(key, reference, dict(reference, clk_en_ns=256.05))
    assert (on_limit.clk_en_ns, on_limit.misses) == (1.0, [])
    assert (past_limit.clk_en_ns, past_limit.misses) == (1.01, ["clock enable"])


# -----------------------------------------------------------------------------
# Disagreements
# -----------------------------------------------------------------------------
def test_lost_phase_fails():
    # One ph2 pulse lost at 2.5 MS/s, as trtol = 3 gave at ff_hot
    result = run(KIT, CASES / "cosim_lost_phase.log")
    assert result.returncode == 1, result.stdout + result.stderr

    rows = table(result.stdout)
    assert rows[("ff_hot", "1", "+0.5")]["Period (ns)"] == "+0.780"
    only_row_fails(rows, ("ff_hot", "1", "+0.5"), "no: period")


@pytest.mark.parametrize("period, misses", [(0.1, []), (-0.1, []), (0.101, ["period"]),
                                            (-0.101, ["period"])])
def test_period_on_either_side_of_the_limit(period, misses):
    reference = {"clk_en_ns": 250.7, "rst_ns": 2651.1, "valid_us": 3.251, "ones": 192,
                 "period_error_ns": 0.0, "density_error_pct": 0}
    pair = compare_density.compare_run(("ff_hot", 1.0, 0.5, 0), reference,
                                       dict(reference, period_error_ns=period))
    assert (pair.period_ns, pair.misses) == (period, misses)
    swapped = compare_density.compare_run(("ff_hot", 1.0, 0.5, 0),
                                          dict(reference, period_error_ns=period), reference)
    assert (swapped.period_ns, swapped.misses) == (-period, misses)


def test_edge_2_ns_off_fails():
    result = run(KIT, CASES / "cosim_edge_2ns.log")
    assert result.returncode == 1, result.stdout + result.stderr

    rows = table(result.stdout)
    assert rows[("ss_hot", "1", "+0.5")]["Clock enable (ns)"] == "+2.00"
    only_row_fails(rows, ("ss_hot", "1", "+0.5"), "no: clock enable")
    assert summary(result.stdout) == (15, 16, "+2.00", "clock enable", "ss_hot mode 1 vin +0.5")


@pytest.mark.parametrize("case, ones, status, agrees", [
    ("cosim_ones_2.log", "65", 1, "no: ones"),
    ("cosim_ones_1.log", "64", 0, "yes"),
])
def test_ones_within_one(case, ones, status, agrees):
    result = run(KIT, CASES / case)
    assert result.returncode == status, result.stdout + result.stderr

    rows = table(result.stdout)
    row = rows[("ff_hot", "0", "-0.5")]
    assert (row["Reference ones"], row["Candidate ones"]) == ("63", ones)
    only_row_fails(rows, ("ff_hot", "0", "-0.5"), agrees)
    assert summary(result.stdout)[:2] == (16 - status, 16)


@pytest.mark.parametrize("case, valid, status, agrees", [
    ("cosim_valid_clock.log", "+200.0", 1, "no: data valid"),
    ("cosim_valid_150ns.log", "+150.0", 1, "no: data valid"),
    ("cosim_valid_90ns.log",  "+90.0",  0, "yes"),
])
def test_dvalid_within_half_a_clock(case, valid, status, agrees):
    result = run(KIT, CASES / case)
    assert result.returncode == status, result.stdout + result.stderr

    rows = table(result.stdout)
    assert rows[("tt", "1", "-0.5")]["Data valid (ns)"] == valid
    only_row_fails(rows, ("tt", "1", "-0.5"), agrees)
    assert summary(result.stdout)[:2] == (16 - status, 16)


def test_verdict_that_differs_is_flagged():
    result = run(KIT, CASES / "cosim_verdict.log")
    assert result.returncode == 1, result.stdout + result.stderr

    rows = table(result.stdout)
    row = rows[("ss_cold", "1", "-0.5")]
    assert (row["Reference ones"], row["Candidate ones"]) == ("62", "61")
    assert (row["Reference error (%FS)"], row["Candidate error (%FS)"]) == ("1.5625", "2.3438")
    only_row_fails(rows, ("ss_cold", "1", "-0.5"), "no: verdict")

    flags = [line for line in result.stdout.splitlines() if "verdict differs" in line]
    assert flags == ["ss_cold mode 1 vin -0.5: the density verdict differs (1.5625 against 2.3438 %FS,"
                     " limit 2). Judge this run with every cell on transistors."]
    assert summary(result.stdout)[:2] == (15, 16)


# -----------------------------------------------------------------------------
# Largest edge difference
# -----------------------------------------------------------------------------
# Each worst case moves the clock enable of tt mode 0 vin +0.5 and the reset
# of ss_hot mode 1 vin -0.5, with the larger move on one or the other.
@pytest.mark.parametrize("case, swapped, clock, reset, worst", [
    ("cosim_worst_clock.log", False, "+0.70", "-0.40", ("+0.70", "clock enable", "tt mode 0 vin +0.5")),
    ("cosim_worst_reset.log", False, "+0.40", "-0.70", ("-0.70", "reset", "ss_hot mode 1 vin -0.5")),
    ("cosim_worst_clock.log", True,  "-0.70", "+0.40", ("-0.70", "clock enable", "tt mode 0 vin +0.5")),
    ("cosim_worst_reset.log", True,  "-0.40", "+0.70", ("+0.70", "reset", "ss_hot mode 1 vin -0.5")),
])
def test_largest_edge_difference(case, swapped, clock, reset, worst):
    files = (CASES / case, KIT) if swapped else (KIT, CASES / case)
    result = run(*files)
    assert result.returncode == 0, result.stdout + result.stderr

    rows = table(result.stdout)
    assert rows[("tt", "0", "+0.5")]["Clock enable (ns)"] == clock
    assert rows[("tt", "0", "+0.5")]["Reset (ns)"] == "+0.00"
    assert rows[("ss_hot", "1", "-0.5")]["Clock enable (ns)"] == "+0.00"
    assert rows[("ss_hot", "1", "-0.5")]["Reset (ns)"] == reset
    assert summary(result.stdout) == (16, 16, *worst)


# -----------------------------------------------------------------------------
# Inputs that cannot be compared
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("reference, candidate, message", [
    ("kit.log", "cosim_missing.log",
     r"ff_hot mode 1 vin -0\.5 is in \S*kit\.log but not in \S*cosim_missing\.log$"),
    ("cosim_missing.log", "kit.log",
     r"ff_hot mode 1 vin -0\.5 is in \S*kit\.log but not in \S*cosim_missing\.log$"),
    ("cosim_missing.log", "cosim_missing.log", r"ff_hot mode 1 vin -0\.5 is in neither log$"),
    ("kit.log", "cosim_duplicate.log",
     r"cosim_duplicate\.log:18: tt mode 0 vin \+0\.5 appears twice, first on line 2$"),
    ("kit.log", "cosim_failed_run.log",
     r"cosim_failed_run\.log:10: ss_hot mode 0 vin \+0\.5: the run has no figures: ngspice: Error"),
    ("kit.log", "cosim_garbled.log",
     r"cosim_garbled\.log:6: ss_cold mode 0 vin \+0\.5: figure rst_ns=26S2\.5 is not a number$"),
    ("kit.log", "cosim_no_value.log",
     r"cosim_no_value\.log:16: ff_hot mode 1 vin \+0\.5: figure valid_us=none is not a number$"),
    ("kit.log", "cosim_no_ones.log", r"cosim_no_ones\.log:4: tt mode 1 vin \+0\.5: no figure ones$"),
    ("kit.log", "empty.log", r"empty\.log: the log is empty$"),
    ("empty.log", "cosim_agree.log", r"empty\.log: the log is empty$"),
    ("kit.log", "cosim_no_runs.log", r"cosim_no_runs\.log: no density run lines$"),
    ("kit.log", "absent.log", r"absent\.log: cannot be read \(No such file or directory\)$"),
    ("kit_sample5.log", "cosim_agree.log",
     r"^compare_density: tt mode 0 vin -0\.5 sample 5 is in \S*kit_sample5\.log but not in"
     r" \S*cosim_agree\.log; tt mode 0 vin \+0\.5 sample 5 is in"),
])
def test_unusable_input_fails(reference, candidate, message):
    result = run(CASES / reference, CASES / candidate)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("compare_density: "), result.stderr
    assert re.search(message, lines[0]), lines[0]


# -----------------------------------------------------------------------------
# Mismatch samples
# -----------------------------------------------------------------------------
def test_samples_are_paired_after_the_grid():
    result = run(CASES / "kit_sample5.log", CASES / "cosim_sample5_agree.log")
    assert result.returncode == 0, result.stdout + result.stderr

    rows = table(result.stdout)
    assert list(rows) == ORDER + [("tt sample 5", "0", "-0.5"), ("tt sample 5", "0", "+0.5")]
    assert rows[("tt sample 5", "0", "+0.5")]["Reference ones"] == "191"
    assert rows[("tt sample 5", "0", "+0.5")]["Candidate ones"] == "192"
    assert rows[("tt sample 5", "0", "-0.5")]["Clock enable (ns)"] == "+0.24"
    assert summary(result.stdout)[:2] == (18, 18)


def test_sample_two_ones_apart_fails():
    result = run(CASES / "kit_sample5.log", CASES / "cosim_sample5_ones_2.log")
    assert result.returncode == 1, result.stdout + result.stderr

    rows = table(result.stdout)
    only_row_fails(rows, ("tt sample 5", "0", "+0.5"), "no: ones")
    assert summary(result.stdout)[:2] == (17, 18)


def test_usage_without_two_logs_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), str(KIT)], capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "usage: compare_density.py REFERENCE.log CANDIDATE.log" in result.stderr
