"""Ideal second-order 1-bit modulator, NTF (1 - z^-1)^2, and wrdata files of its output."""

import numpy as np

PERIOD_S = 7.8125e-07
FS_HZ = 1 / PERIOD_S
VDD_V = 1.8


def modulate(inputs):
    """Bits (+-1) for inputs in full-scale units; Y = z^-2 U + (1 - z^-1)^2 E."""
    first = second = 0.0
    bits = np.empty(len(inputs))
    for index, value in enumerate(inputs):
        bit = 1.0 if second >= 0 else -1.0
        first, second = first + value - bit, second + first - 2 * bit
        bits[index] = bit
    return bits


def tone(points, tone_bin, amplitude, settle=0):
    index = np.arange(settle + points)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / points)


def write_wrdata(path, bits, period=PERIOD_S, vdd=VDD_V):
    times = np.arange(len(bits)) * period
    volts = np.where(np.asarray(bits) > 0, vdd, 0.0)
    with open(path, "w") as stream:
        for time, volt in zip(times, volts):
            stream.write(f"{time: .8e} {volt: .8e} \n")
