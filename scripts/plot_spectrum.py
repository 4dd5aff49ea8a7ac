#!/usr/bin/env python3
"""Datasheet plot of a loop_tone spectrum.csv."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import bitstream  # noqa: E402
from bitstream import BitstreamError  # noqa: E402

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
BOTTOM_DBFS = -180


def plot(frequency, power, png, title=None):
    # DC has no place on a log axis
    keep = frequency > 0
    if keep.sum() < 2:
        raise BitstreamError("spectrum has fewer than two bins above DC")
    frequency, power = frequency[keep], power[keep]

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.semilogx(frequency, power, linewidth=0.6, color="tab:blue")
    axes.axvline(bitstream.BAND_HZ, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"band edge {bitstream.BAND_HZ / 1e3:g} kHz")

    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(BOTTOM_DBFS, float(power.min()) - 5), 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS)")
    axes.grid(True, which="both", linewidth=0.3, alpha=0.6)
    axes.legend(loc="lower right", fontsize="small")
    if title:
        axes.set_title(title, fontsize="medium")

    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a bitstream spectrum in dBFS.")
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title")
    arguments = parser.parse_args(argv)

    try:
        frequency, power = bitstream.read_spectrum_csv(arguments.csv)
        plot(frequency, power, arguments.png, arguments.title)
    except (BitstreamError, OSError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
