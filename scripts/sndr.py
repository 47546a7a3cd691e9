#!/usr/bin/env python3
# =============================================================================
# sndr.py          in-band SNDR of a record by Hann-windowed FFT
# =============================================================================
import argparse
import math
import numbers
import sys

import numpy as np

# -----------------------------------------------------------------------------
# Spectrum layout
# -----------------------------------------------------------------------------
POINTS          = 65536
SIGNAL_SPREAD   = 2      # bins either side of the tone counted as signal
FIRST_NOISE_BIN = 3      # bins 0 to 2 hold DC and its window spread


def band_edge_bin(points, osr):
    return int(points // (2 * osr))


def check_points(points):
    if not isinstance(points, (int, np.integer)) or points < 16 or points & (points - 1):
        raise ValueError(f"record length {points} is not a power of two of at least 16")


def check_tone_bin(tone_bin, points, osr):
    """The tone must be coherent, clear of DC, and low enough that its third
    harmonic falls in the band."""
    check_points(points)
    if osr <= 0 or not math.isfinite(osr):
        raise ValueError(f"oversampling ratio {osr} is not positive")
    if not isinstance(tone_bin, (int, np.integer)):
        raise ValueError(f"tone bin {tone_bin!r} is not an integer")
    if math.gcd(int(tone_bin), int(points)) != 1:
        raise ValueError(f"tone bin {tone_bin} is not coprime with {points} points")
    if tone_bin - SIGNAL_SPREAD < FIRST_NOISE_BIN:
        raise ValueError(f"tone bin {tone_bin} is too close to DC")
    edge = band_edge_bin(points, osr)
    if 3 * tone_bin > edge:
        raise ValueError(f"tone bin {tone_bin} is above a third of the band"
                         f" (band edge bin {edge})")


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
def as_samples(record, points):
    """Integer or boolean records are decisions (0 or 1) and map to -1 and +1;
    floating-point records are taken as they are."""
    data = np.asarray(record)
    if data.ndim != 1:
        raise ValueError("record is not one-dimensional")
    if data.size == 0:
        raise ValueError("record is empty")
    if data.size != points:
        raise ValueError(f"record has {data.size} samples, expected {points}")
    if data.dtype.kind in "biu":
        if np.any((data != 0) & (data != 1)):
            raise ValueError("decision record holds values other than 0 and 1")
        return 2.0 * data.astype(float) - 1.0
    if data.dtype.kind != "f":
        raise ValueError(f"record of type {data.dtype} is not numeric")
    if not np.all(np.isfinite(data)):
        raise ValueError("record holds a value that is not finite")
    return data.astype(float)


def read_bits(path):
    bits = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if text not in ("0", "1"):
                raise ValueError(f"{path} line {number}: {text!r} is not a decision")
            bits.append(int(text))
    return np.array(bits, dtype=np.int8)


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def spectrum(samples):
    """Power per bin of the periodic-Hann-windowed record, so that a coherent
    tone falls in exactly three bins."""
    count = samples.size
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(samples * window)) ** 2


def sndr_db(record, tone_bin, osr, points=POINTS):
    """Signal is the tone's bin and its neighbours; noise and distortion are
    every other bin from FIRST_NOISE_BIN to the band edge, both taken from the
    same windowed spectrum."""
    check_tone_bin(tone_bin, points, osr)
    power = spectrum(as_samples(record, points))

    signal_bins = slice(tone_bin - SIGNAL_SPREAD, tone_bin + SIGNAL_SPREAD + 1)
    band = np.zeros(power.size, dtype=bool)
    band[FIRST_NOISE_BIN:band_edge_bin(points, osr) + 1] = True
    band[signal_bins] = False

    signal = power[signal_bins].sum()
    noise = power[band].sum()
    if signal <= 0.0:
        raise ValueError(f"no signal at tone bin {tone_bin}")
    if noise <= 0.0:
        raise ValueError("no noise in the band, so the figure is unbounded")
    return 10.0 * math.log10(signal / noise)


def worst(figures):
    """Lowest of several figures, as (label, value). Takes a mapping or pairs
    of label and value; the first of equal figures is kept."""
    pairs = list(figures.items() if hasattr(figures, "items") else figures)
    if not pairs:
        raise ValueError("no figures to pick from")
    for label, value in pairs:
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"figure {label} = {value!r} is not a finite number")
    return min(pairs, key=lambda pair: pair[1])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="in-band SNDR of a decision file")
    parser.add_argument("bits", help="file of one decision (0 or 1) a line")
    parser.add_argument("--bin", type=int, required=True, help="tone bin")
    parser.add_argument("--osr", type=float, required=True, help="oversampling ratio")
    parser.add_argument("--points", type=int, default=POINTS, help="expected record length")
    args = parser.parse_args(argv)

    try:
        figure = sndr_db(read_bits(args.bits), args.bin, args.osr, args.points)
    except (OSError, ValueError) as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
