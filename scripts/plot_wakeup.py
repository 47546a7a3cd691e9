#!/usr/bin/env python3
# =============================================================================
# plot_wakeup.py          wake-up waveform of the whole modulator
# =============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["time", "v(en)", "v(xdut.rst)", "v(dvalid)", "v(dout)", "v(xdut.vcm)",
           "x1", "x2", "cm1", "cm2", "itotal"]


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with one scale and names."""
    with open(path) as handle:
        names = handle.readline().split()
        if names != COLUMNS:
            raise ValueError(f"{path}: columns {names}, expected {COLUMNS}")
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[0] < 100:
        raise ValueError(f"{path}: {data.shape[0] if data.ndim else 0} rows, too short")
    return dict(zip(names, data.T))


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up plot for the datasheet")
    parser.add_argument("data", help="wakeup.txt from the wakeup deck")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    wave = read_wrdata(args.data)
    vdd = np.max(wave["v(en)"])
    t_en = wave["time"][np.argmax(wave["v(en)"] > vdd / 2)]
    time_us = (wave["time"] - t_en) * 1e6

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)

    # logic
    for offset, name, label in ((0, "v(en)", "en"), (1.2, "v(xdut.rst)", "rst"),
                                (2.4, "v(dvalid)", "dvalid"), (3.6, "v(dout)", "dout")):
        axes[0].plot(time_us, wave[name] / vdd + offset, linewidth=0.8)
        axes[0].text(time_us[0], offset + 0.3, label, fontsize=8)
    axes[0].set_yticks([])
    axes[0].set_ylabel("logic")

    # integrator outputs
    axes[1].plot(time_us, wave["x1"], linewidth=0.8, label="x1")
    axes[1].plot(time_us, wave["x2"], linewidth=0.8, label="x2")
    axes[1].set_ylabel("differential (V)")
    axes[1].legend(fontsize=8, loc="upper left")

    # common modes and vcm
    axes[2].plot(time_us, wave["v(xdut.vcm)"], linewidth=0.8, label="vcm")
    axes[2].plot(time_us, wave["cm1"], linewidth=0.8, label="x1 common mode")
    axes[2].plot(time_us, wave["cm2"], linewidth=0.8, label="x2 common mode")
    axes[2].set_ylabel("level (V)")
    axes[2].set_xlabel("time after en rises (us)")
    axes[2].legend(fontsize=8, loc="lower right")

    if args.title:
        axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
