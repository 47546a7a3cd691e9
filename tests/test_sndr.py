# =============================================================================
# test_sndr.py          FFT measurement of in-band SNDR
# =============================================================================
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sndr.py"

sys.path.insert(0, str(ROOT / "scripts"))
import sndr  # noqa: E402

POINTS    = 65536
OSR       = 25
TONE      = 261
AMPLITUDE = 0.5
TOLERANCE = 0.5
EDGE      = POINTS // (2 * OSR)                  # 1310
NOISE_BINS = [m for m in range(3, EDGE + 1) if abs(m - TONE) > 2]


# -----------------------------------------------------------------------------
# Synthetic records
# -----------------------------------------------------------------------------
def tone(amplitude=AMPLITUDE, tone_bin=TONE, points=POINTS):
    return amplitude * np.sin(2.0 * np.pi * tone_bin * np.arange(points) / points + 0.3)


def white(sigma, seed=11, points=POINTS):
    return sigma * np.random.default_rng(seed).standard_normal(points)


def sigma_for(snr_db):
    """White noise whose share in the measured bins gives SNR_DB."""
    in_band = len(NOISE_BINS) / (POINTS / 2)
    return math.sqrt(AMPLITUDE ** 2 / 2 / 10 ** (snr_db / 10) / in_band)


def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("snr_db", [40.0, 55.0, 70.0])
def test_tone_in_white_noise(snr_db):
    record = tone() + white(sigma_for(snr_db))
    assert sndr.sndr_db(record, TONE, OSR) == pytest.approx(snr_db, abs=TOLERANCE)


def test_factor_of_two_in_amplitude_is_caught():
    noise = white(sigma_for(55.0))
    single = sndr.sndr_db(tone() + noise, TONE, OSR)
    double = sndr.sndr_db(2 * tone() + noise, TONE, OSR)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)
    assert abs(double - 55.0) > TOLERANCE


def test_shaped_noise_counts_only_the_band():
    # Circular first difference of white noise, whose in-band power follows
    # 4 sin^2(pi m / N) bin by bin. The sum instead of the difference keeps
    # the noise in the band and must read far lower.
    noise = white(1e-3, seed=5)
    shaped = noise - np.roll(noise, 1)
    in_band = sum(4 * math.sin(math.pi * m / POINTS) ** 2 for m in NOISE_BINS) / (POINTS / 2)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (1e-6 * in_band))

    assert sndr.sndr_db(tone() + shaped, TONE, OSR) == pytest.approx(expected, abs=TOLERANCE)
    swapped = sndr.sndr_db(tone() + noise + np.roll(noise, 1), TONE, OSR)
    assert expected - swapped > 20


def test_third_harmonic_is_in_the_band():
    record = tone() + 0.01 * AMPLITUDE * np.sin(2 * np.pi * 3 * TONE * np.arange(POINTS) / POINTS)
    assert sndr.sndr_db(record, TONE, OSR) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("spur_bin, counted", [(4, True), (EDGE - 1, True), (EDGE + 2, False)])
def test_band_edges(spur_bin, counted):
    # A coherent spur spreads over its own bin and one either side.
    spur = 0.01 * AMPLITUDE * np.cos(2 * np.pi * spur_bin * np.arange(POINTS) / POINTS)
    figure = sndr.sndr_db(tone() + spur + white(1e-9), TONE, OSR)
    if counted:
        assert figure == pytest.approx(40.0, abs=0.01)
    else:
        assert figure > 100


def test_tone_off_the_grid_above_the_band_stays_out():
    # Without the window its leakage would fill the band to about 31 dB.
    above = AMPLITUDE * np.cos(2 * np.pi * (EDGE + 90.5) * np.arange(POINTS) / POINTS)
    record = tone() + above + white(sigma_for(60.0))
    assert sndr.sndr_db(record, TONE, OSR) == pytest.approx(60.0, abs=TOLERANCE)


def test_dc_is_left_out():
    assert sndr.sndr_db(tone() + 0.2 + white(1e-9), TONE, OSR) > 100


def test_decisions_map_to_plus_and_minus_one():
    bits = (tone() + white(0.2) > 0).astype(np.int8)
    levels = 2.0 * bits - 1.0
    assert sndr.sndr_db(bits, TONE, OSR) == sndr.sndr_db(levels, TONE, OSR)
    assert sndr.sndr_db(bits.astype(bool), TONE, OSR) == sndr.sndr_db(levels, TONE, OSR)


# -----------------------------------------------------------------------------
# Rejected records and tones
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("record, message", [
    (np.array([]), "empty"),
    (tone()[:-1], "65535 samples"),
    (tone()[:POINTS // 2], "32768 samples"),
    (np.where(np.arange(POINTS) == 7, np.nan, tone()), "not finite"),
    (np.where(np.arange(POINTS) == 7, np.inf, tone()), "not finite"),
    (np.zeros((2, POINTS // 2)), "one-dimensional"),
    (np.full(POINTS, 2, dtype=int), "other than 0 and 1"),
    (np.array(["1"] * POINTS), "not numeric"),
])
def test_bad_records(record, message):
    with pytest.raises(ValueError, match=message):
        sndr.sndr_db(record, TONE, OSR)


@pytest.mark.parametrize("tone_bin, points, message", [
    (262, POINTS, "coprime"),
    (437, POINTS, "third of the band"),
    (3, POINTS, "close to DC"),
    (261, 60000, "power of two"),
    (261.0, POINTS, "not an integer"),
])
def test_bad_tones(tone_bin, points, message):
    with pytest.raises(ValueError, match=message):
        sndr.sndr_db(tone(points=points), tone_bin, OSR, points)


def test_highest_tone_is_taken():
    record = tone(tone_bin=435) + white(sigma_for(60.0))
    assert sndr.sndr_db(record, 435, OSR) == pytest.approx(60.0, abs=TOLERANCE)


def test_missing_tone_is_refused():
    with pytest.raises(ValueError, match="no signal"):
        sndr.sndr_db(np.zeros(POINTS), TONE, OSR)


# -----------------------------------------------------------------------------
# Worst figure
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("figures", [
    {"tt": 52.4, "ss_cold": 50.9, "ff_hot": 53.1},
    {"ff_hot": 53.1, "ss_cold": 50.9, "tt": 52.4},
    [("ss_cold", 50.9), ("tt", 52.4)],
    [("tt", 52.4), ("ss_cold", 50.9)],
])
def test_worst_in_either_order(figures):
    assert sndr.worst(figures) == ("ss_cold", 50.9)


@pytest.mark.parametrize("figures", [{}, {"tt": math.nan}, [("tt", 52.0), ("ss", "51")]])
def test_worst_refuses_bad_figures(figures):
    with pytest.raises(ValueError):
        sndr.worst(figures)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def test_cli_prints_the_figure(tmp_path):
    bits = (tone() + white(0.2) > 0).astype(int)
    path = write(tmp_path / "tone.bits", bits)
    result = run_cli(path, "--bin", TONE, "--osr", OSR)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"sndr_db = {sndr.sndr_db(bits, TONE, OSR):.2f}\n"


@pytest.mark.parametrize("lines, message", [
    ([], "empty"),
    (["1", "0"] * (POINTS // 2 - 1), "65534 samples"),
    (["1", "0", "2"] + ["1"] * (POINTS - 3), "line 3"),
    (["1", "", "0"] + ["1"] * (POINTS - 3), "line 2"),
    (["1 0"] + ["1"] * (POINTS - 1), "line 1"),
])
def test_cli_fails_on_bad_files(tmp_path, lines, message):
    path = write(tmp_path / "bad.bits", lines)
    result = run_cli(path, "--bin", TONE, "--osr", OSR)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_fails_on_a_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.bits", "--bin", TONE, "--osr", OSR)
    assert result.returncode != 0
    assert result.stdout == ""
