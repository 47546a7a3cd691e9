# =============================================================================
# test_model.py          real-number model of the modulator
# =============================================================================
import math
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "run_model.py"
CASES  = ROOT / "tests" / "cases" / "model"

sys.path.insert(0, str(ROOT / "scripts"))
import run_model  # noqa: E402

# Ideal one-bit loop at OSR 25, -6 dBFS, 65,536-point Hann FFT, over five
# tone bins (Design review, section 1), in the widest span reproduced.
SPAN_WITHOUT_RESONATOR = (49.3, 50.5)
SPAN_WITH_RESONATOR    = (53.0, 53.7)

CYCLES = 256
DC_V   = 0.3


# -----------------------------------------------------------------------------
# Fixtures
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    run_model.compile_model(folder)
    return folder


@pytest.fixture(scope="module")
def ideal(build):
    return {g: run_model.ideal_sndr(build, g, jobs=2) for g in (0.0, 0.01)}


def params_with(folder, name, **changes):
    """The ideal file with some keys replaced."""
    source = run_model.write_ideal_params(folder / "ideal.txt", 0.01).read_text()
    lines = []
    for line in source.splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes.pop(words[0])}"
        lines.append(line)
    assert not changes, changes
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Ideal loop
# -----------------------------------------------------------------------------
# A one-bit loop's figure moves by a few tenths of a dB from one tone bin to
# the next, so the mean over the five bins is held to each span.

def test_ideal_loop_without_resonator(ideal):
    low, high = SPAN_WITHOUT_RESONATOR
    assert low <= ideal[0.0]["sndr_db"] <= high, ideal[0.0]["figures"]


def test_ideal_loop_with_resonator(ideal):
    low, high = SPAN_WITH_RESONATOR
    assert low <= ideal[0.01]["sndr_db"] <= high, ideal[0.01]["figures"]


def test_resonator_lifts_every_tone(ideal):
    for tone_bin in run_model.TONE_BINS:
        assert ideal[0.01]["figures"][tone_bin] > ideal[0.0]["figures"][tone_bin] + 2.0


def test_factor_of_two_in_a1_is_caught(build):
    low, high = SPAN_WITH_RESONATOR
    for a1 in (1.0, 0.25):
        figure = run_model.sndr(params_with(build, f"a1_{a1}.txt", a1=a1), build)["sndr_db"]
        assert not low - 1.0 <= figure <= high + 1.0, (a1, figure)


# -----------------------------------------------------------------------------
# DC input
# -----------------------------------------------------------------------------
def test_density_of_half_scale(build):
    params = run_model.write_ideal_params(build / "ideal.txt", 0.01)
    positive = run_model.density(params, build, +DC_V, CYCLES)
    negative = run_model.density(params, build, -DC_V, CYCLES)
    assert positive["density"] == pytest.approx(0.5, abs=2 / CYCLES)
    assert negative["ones"] == CYCLES - positive["ones"]


def test_reset_clears_a_running_loop(build):
    params = run_model.write_ideal_params(build / "ideal.txt", 0.01)
    cold = run_model.simulate(params, build, CYCLES, dc_v=DC_V)
    running = run_model.simulate(params, build, CYCLES, prerun=77, dc_v=DC_V)
    assert list(running) == list(cold)


def test_dac_sign_swapped_is_caught(tmp_path, monkeypatch):
    # Deliberate test bug: the DAC feeds back the wrong level.
    source = run_model.SOURCES[0].read_text()
    line = "v    = dout ? vref_v : -vref_v;"
    assert source.count(line) == 1
    patched = tmp_path / "sdm_model.sv"
    patched.write_text(source.replace(line, "v    = dout ? -vref_v : vref_v;"))
    monkeypatch.setattr(run_model, "SOURCES", (patched, run_model.SOURCES[1]))

    params = run_model.write_ideal_params(tmp_path / "ideal.txt", 0.01)
    density = run_model.density(params, tmp_path, DC_V, CYCLES)["density"]
    assert abs(density - 0.5) > 0.25


@pytest.mark.parametrize("offset_v", [+0.012, -0.012])
def test_first_integrator_offset_keeps_its_sign(build, offset_v):
    params = params_with(build, f"offset_{offset_v}.txt", g=0, offset_int1_v=offset_v)
    density = run_model.density(params, build, 0.0, 4096)["density"]
    assert density == pytest.approx(offset_v / 0.6, abs=0.002)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------
def test_first_integrator_noise_is_in_band_rms(build):
    # 2.12 mV of each adds to 3 mV in band, 37.0 dB under the tone, and the
    # ideal loop's 53.2 dB adds to that.
    each = 0.003 / math.sqrt(2)
    params = params_with(build, "noise1.txt", noise1_v=each, ktc1_v=each)
    signal = 0.6 * 10 ** (-6 / 20) / math.sqrt(2)
    expected = -10 * math.log10((0.003 / signal) ** 2 + 10 ** (-53.2 / 10))
    assert run_model.sndr(params, build)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_second_integrator_noise_is_shaped(build):
    each = 0.003 / math.sqrt(2)
    params = params_with(build, "noise2.txt", noise2_v=each, ktc2_v=each)
    assert run_model.sndr(params, build)["sndr_db"] > 37.0 + 6.0


# -----------------------------------------------------------------------------
# Difference equations
# -----------------------------------------------------------------------------
def reference(params, dc_v, samples):
    """The model's equations, written out again, for a run without noise."""
    p = run_model.read_params(params)

    def gain(k, level):
        levels = [p[f"int{k}_level_v_{i}"] for i in range(int(p[f"int{k}_points"]))]
        gains = [p[f"int{k}_gain_db_{i}"] for i in range(len(levels))]
        db = gains[-1]
        if level <= levels[0]:
            db = gains[0]
        else:
            for i in range(1, len(levels)):
                if level <= levels[i]:
                    fraction = (level - levels[i - 1]) / (levels[i] - levels[i - 1])
                    db = gains[i - 1] + (gains[i] - gains[i - 1]) * fraction
                    break
        return 10 ** (db / 20)

    def settling(k, size):
        linear, limit = p[f"int{k}_settle"], p[f"int{k}_slew_v"]
        if size <= limit:
            return linear
        return linear * limit / size * math.exp(size / limit - 1)

    def step(k, a, x, drive):
        open_loop = gain(k, abs(x))
        leak = (1 + 1 / open_loop) / (1 + (1 + a) / open_loop)
        charge = a * (1 - settling(k, abs(a * drive))) / (1 + (1 + a) / open_loop)
        return leak * x + charge * drive

    def clip(x, limit):
        return max(-limit, min(limit, x))

    x1 = x2 = 0.0
    rows = []
    for _ in range(samples):
        dout = x2 + p["offset_comp_v"] > 0
        v = p["vref_v"] if dout else -p["vref_v"]
        x1, x2 = (clip(step(1, p["a1"], x1, dc_v + p["offset_int1_v"] - v) - p["g"] * x2,
                       p["int1_limit_v"]),
                  clip(step(2, p["a2"], x2, x1 - v), p["int2_limit_v"]))
        rows.append((int(dout), x1, x2))
    return rows


def test_trace_follows_the_equations(build):
    params = CASES / "nonideal.txt"
    trace = build / "nonideal.trace"
    bits = run_model.simulate(params, build, 300, dc_v=0.45, trace=trace)
    rows = [line.split() for line in trace.read_text().splitlines()]
    model = [(int(dout), float(x1), float(x2)) for dout, x1, x2 in rows]
    expected = reference(params, 0.45, 300)

    assert [row[0] for row in model] == list(bits) == [row[0] for row in expected]
    for got, want in zip(model, expected):
        assert got[1:] == pytest.approx(want[1:], abs=1e-9)

    # the run reaches every part of both gain tables and int2's clip
    assert max(abs(row[1]) for row in model) > 0.8
    assert any(0.4 < abs(row[1]) < 0.8 for row in model)
    assert sum(abs(row[2]) == 0.5 for row in model) > 5


# -----------------------------------------------------------------------------
# Bad parameter files
# -----------------------------------------------------------------------------
BAD_FILES = [
    ("missing_key.txt", "has no offset_comp_v"),
    ("garbled_value.txt", "a2 is not followed by one number"),
    ("extra_word.txt", "int1_limit_v is not followed by one number"),
    ("descending_levels.txt", "int1_level_v_2 does not ascend"),
    ("short_table.txt", "has no int2_level_v_2"),
    ("unknown_key.txt", "unknown key int3_limit_v"),
    ("duplicate_key.txt", "g given twice"),
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_model_refuses_bad_files(build, name, message):
    with pytest.raises(run_model.ModelError, match=message):
        run_model.simulate(CASES / name, build, 16)


@pytest.mark.parametrize("name", [name for name, _ in BAD_FILES] + ["absent.txt"])
def test_cli_fails_on_bad_files(build, name):
    result = run_cli("--params", CASES / name, "--build", build, "density", "--dc", DC_V)
    assert result.returncode != 0
    assert "density" not in result.stdout


def test_cli_prints_figures(build):
    params = run_model.write_ideal_params(build / "ideal.txt", 0.01)
    result = run_cli("--params", params, "--build", build, "density", "--dc", DC_V)
    run = run_model.density(params, build, DC_V)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (f"ones = {run['ones']}\ndensity = {run['density']:.6g}\n"
                             f"density_error_pct = {run['density_error_pct']:.3f}\n")
