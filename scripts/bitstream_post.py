#!/usr/bin/env python3
"""Post script of the loop benches, run in the project root with SIGNOFF_DIR set."""

import argparse
import os
import sys
from pathlib import Path

import bitstream
from bitstream import BitstreamError

COMMON = ("clock_period_s", "vdd_v")
RECORD = ("settle_periods", "record_periods")
DC_CURRENTS = ("ifs_pos_a", "iin_pos_a", "ifs_neg_a", "iin_neg_a")
SEGMENT_STARTS = ("pos_from_periods", "neg_from_periods")
TONE_FIGURES = ("tone_bin", "amplitude_a", "ifs_a")
OVERLOAD_PERIODS = ("overload_periods", "after_periods", "mean_periods")


def run_folder():
    name = os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise BitstreamError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise BitstreamError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def load_bits(path, period, vdd):
    times, volts = bitstream.read_samples(path)
    bitstream.check_step(times, period)
    return bitstream.to_bits(volts, vdd)


def record_counts(values):
    settle, record = bitstream.require(values, RECORD)
    return (bitstream.as_count(settle, "settle_periods", 0),
            bitstream.as_count(record, "record_periods", 1))


def dc(folder, values, period, vdd):
    settle, record = record_counts(values)
    ifs_pos, iin_pos, ifs_neg, iin_neg = bitstream.require(values, DC_CURRENTS)
    mean_pos = bitstream.windowed_mean(load_bits(folder / "bits_pos.txt", period, vdd), settle, record)
    mean_neg = bitstream.windowed_mean(load_bits(folder / "bits_neg.txt", period, vdd), settle, record)
    return bitstream.dc_figures(mean_pos, mean_neg, iin_pos, ifs_pos, iin_neg, ifs_neg)


def dc_run(folder, values, period, vdd):
    """Both levels from one transient, each segment starting at its own period."""
    settle, record = record_counts(values)
    starts = bitstream.require(values, SEGMENT_STARTS)
    pos_from, neg_from = (bitstream.as_count(value, name, 0)
                          for value, name in zip(starts, SEGMENT_STARTS))
    if neg_from < pos_from + settle + record:
        raise BitstreamError(
            f"neg_from_periods {neg_from} starts inside the positive segment, which ends at "
            f"period {pos_from + settle + record}")
    ifs_pos, iin_pos, ifs_neg, iin_neg = bitstream.require(values, DC_CURRENTS)
    bits = load_bits(folder / "bits_dc.txt", period, vdd)
    mean_pos = bitstream.windowed_mean(bits, pos_from + settle, record)
    mean_neg = bitstream.windowed_mean(bits, neg_from + settle, record)
    return bitstream.dc_figures(mean_pos, mean_neg, iin_pos, ifs_pos, iin_neg, ifs_neg)


def zero(folder, values, period, vdd):
    settle, record = record_counts(values)
    mean = bitstream.windowed_mean(load_bits(folder / "bits_zero.txt", period, vdd), settle, record)
    return {"mean_pct": 100 * mean}


def tone(folder, values, period, vdd):
    settle, record = record_counts(values)
    tone_bin, amplitude, ifs = bitstream.require(values, TONE_FIGURES)
    tone_bin = bitstream.as_count(tone_bin, "tone_bin", 1)
    bitstream.check_tone_bin(tone_bin, record, 1 / period, bitstream.BAND_HZ)
    level = bitstream.level_dbfs(amplitude, ifs)
    bits = load_bits(folder / "bits_tone.txt", period, vdd)
    samples = bitstream.last_record(bits, settle, record)

    result = bitstream.spectrum(samples, 1 / period, bitstream.BAND_HZ, tone_bin)
    bitstream.write_spectrum_csv(folder / "spectrum.csv", result)
    return {"sndr_db": result.sndr_db, "tone_dbfs": result.tone_dbfs, "tone_level_dbfs": level}


def overload(folder, values, period, vdd):
    counts = bitstream.require(values, OVERLOAD_PERIODS)
    overload_length, after_length, mean_length = (
        bitstream.as_count(value, name, 1) for value, name in zip(counts, OVERLOAD_PERIODS))
    ifs_pos, iin_pos, ifs_neg, iin_neg = bitstream.require(values, DC_CURRENTS)

    after = []
    for name in ("bits_pos.txt", "bits_neg.txt"):
        bits = load_bits(folder / name, period, vdd)
        after.append(bitstream.record_after(bits, overload_length, after_length))
    return bitstream.overload_figures(after[0], after[1], iin_pos, ifs_pos, iin_neg, ifs_neg,
                                      mean_length)


MODES = {"dc": dc, "dc_run": dc_run, "zero": zero, "tone": tone, "overload": overload}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bitstream figures of a loop bench run.")
    parser.add_argument("mode", choices=sorted(MODES))
    arguments = parser.parse_args(argv)

    try:
        folder = run_folder()
        values = bitstream.parse_log(folder / "run.log")
        period, vdd = bitstream.require(values, COMMON)
        figures = MODES[arguments.mode](folder, values, period, vdd)
    except (BitstreamError, OSError) as error:
        print(f"bitstream_post {arguments.mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
