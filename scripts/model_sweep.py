#!/usr/bin/env python3
"""Command bench model_sweep: the model's SNDR against input level and its DC transfer at one corner.

Too long for CI, so it runs from make model-sweep; its tables land in the run folder.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

import bitstream
import model_bench
import model_blocks
import model_run
from model_blocks import ModelError

LEVELS_DBFS = np.arange(-80, 1, 5)
DC_INPUTS_UA = np.round(np.arange(-1.0, 1.0001, 0.1), 3)
DC_SETTLE = 512
DC_RECORD = 4096


def sndr_against_level(folder, parameters, noises):
    points = model_bench.TONE_POINTS
    periods = model_bench.SETTLE_PERIODS + points
    model_bench.write_noises(folder, parameters, noises, periods)
    full_scale = (parameters["dac1_p_a"] + parameters["dac1_n_a"]) / 2
    tone_hz = model_bench.TONE_BIN / (points * model_run.PERIOD_S)
    rows = []
    for level in LEVELS_DBFS:
        amplitude = full_scale * 10 ** (level / 20)
        bits = model_run.run_model(folder, f"level_{level:+d}", periods, tone_a=amplitude,
                                   tone_hz=tone_hz)
        try:
            result = bitstream.spectrum(bits[-points:], model_run.FS_HZ, bitstream.BAND_HZ,
                                        model_bench.TONE_BIN)
            rows.append((int(level), result.sndr_db, result.tone_dbfs))
        except bitstream.BitstreamError as error:
            # Below the floor the tone is no longer the largest in-band bin; an overloaded
            # loop can leave it too. Such a level is recorded as unmeasured.
            rows.append((int(level), float("nan"), float("nan")))
            print(f"level {level} dBFS: {error}", file=sys.stderr)
    return rows


def dc_transfer(folder, parameters, noises):
    periods = DC_SETTLE + DC_RECORD
    model_bench.write_noises(folder, parameters, noises, periods)
    full_scale = (parameters["dac1_p_a"] + parameters["dac1_n_a"]) / 2
    rows = []
    for current in DC_INPUTS_UA:
        bits = model_run.run_model(folder, f"dc_{current:+.1f}", periods, level_a=current * 1e-6)
        mean = bitstream.windowed_mean(bits, DC_SETTLE, DC_RECORD)
        ideal = current * 1e-6 / full_scale
        rows.append((float(current), mean, 100 * (mean - ideal)))
    return rows


def write_table(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        env = model_blocks.environment()
        folder = Path(env["SIGNOFF_DIR"])
        parameters, figures, noises = model_bench.characterise(env)
        levels = sndr_against_level(folder, parameters, noises)
        transfer = dc_transfer(folder, parameters, noises)
    except (ModelError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    write_table(folder / "sndr_against_level.csv", ("level_dbfs", "sndr_db", "tone_dbfs"), levels)
    write_table(folder / "dc_transfer.csv", ("input_ua", "mean", "error_pct"), transfer)
    measured = [row for row in levels if np.isfinite(row[1])]
    figures["peak_sndr_db"] = max(row[1] for row in measured)
    figures["peak_level_dbfs"] = max(measured, key=lambda row: row[1])[0]
    figures["dc_error_max_pct"] = max(abs(row[2]) for row in transfer)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
