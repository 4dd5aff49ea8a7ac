#!/usr/bin/env python3
"""Datasheet curves of hip-mirror, and the post script of bench loop_transfer."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import bitstream  # noqa: E402
import bitstream_post  # noqa: E402
import decimator_bench  # noqa: E402
from bitstream import BitstreamError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
WIDTH_IN = 8.0
HEIGHT_IN = 5.0
DPI = 100

SWEEP_BENCH = "model_sweep"
SWEEP_HEADER = ("level_dbfs", "sndr_db", "tone_dbfs")
MODEL_DC_HEADER = ("input_ua", "mean", "error_pct")
TRANSFER_BENCH = "loop_transfer"
TRANSFER_HEADER = ("input_ua", "fs_ua", "mean", "error_pct")
TRANSFER_FILE = "transfer.csv"
TRANSFER_BITS = "bits_transfer.txt"
TRANSFER_SETTINGS = ("level_periods", "level_count")

SENSOR_RANGE_UA = 1.0
DC_LIMIT_PCT = 2.0          # rows sensor_positive and sensor_negative

# Levels at or below this should see a noise floor that does not follow the input, and are
# extrapolated only where their SNDR does rise 1 dB per dB
LINE_TOP_DBFS = -30
LINE_MIN_POINTS = 3
SLOPE_TOLERANCE = 0.1       # dB per dB

FS_HZ = 1.28e6
RATIO = 32
ORDER = 3
RESPONSE_TOP_HZ = 40e3
RESPONSE_POINTS = 801
RESPONSE_FLOOR_DB = -80
IMPULSE_TOLERANCE_DB = 1e-6


# TABLES

def _field(text, name, unmeasured):
    if name in unmeasured and text.lower() == "nan":
        return math.nan
    if not bitstream.NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_table(path, header, unmeasured=()):
    """Columns of a CSV by name; only the columns in unmeasured may hold nan."""
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != header:
        raise BitstreamError(f"{path}: first line must be {','.join(header)!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = [field.strip() for field in line.split(",")]
        values = [_field(field, name, unmeasured) for field, name in zip(fields, header)]
        if len(fields) != len(header) or None in values:
            raise BitstreamError(
                f"{path} line {number}: expected {len(header)} numbers ({','.join(header)}), "
                f"got {line.strip()[:60]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BitstreamError(f"{path}: fewer than two rows")

    data = np.array(rows, dtype=float)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BitstreamError(f"{path}: {header[0]} must rise from row to row")
    return {name: data[:, index] for index, name in enumerate(header)}


def write_table(path, header, rows):
    lines = [",".join(header)]
    lines += [",".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def corner_files(out, bench, name):
    """The file in each corner's run of a signoff sim --out folder; every one must exist."""
    files = {corner: Path(out) / "spec" / bench / corner / name for corner in CORNERS}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise BitstreamError("no such file: " + ", ".join(missing))
    return files


# MODEL: SNDR AGAINST LEVEL, DC TRANSFER

def sweep_figures(level, sndr):
    """Peak SNDR, the lowest level of the run down from the peak with SNDR above 0 dB, and the
    slope-one line through the low levels where their slope allows one."""
    level = np.asarray(level, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if level.shape != sndr.shape or np.any(np.diff(level) <= 0):
        raise BitstreamError("levels must rise, one SNDR to each")
    measured = np.isfinite(sndr)
    if not measured.any():
        raise BitstreamError("no level has a measured SNDR")
    peak = int(np.flatnonzero(measured)[np.argmax(sndr[measured])])

    # An unmeasured level counts as below 0 dB: its tone could not be told from the noise
    lowest = peak
    while lowest > 0 and measured[lowest - 1] and sndr[lowest - 1] > 0:
        lowest -= 1

    line = measured & (level <= LINE_TOP_DBFS) & (sndr > 0)
    if line.sum() < LINE_MIN_POINTS:
        raise BitstreamError(
            f"{int(line.sum())} levels at or below {LINE_TOP_DBFS} dBFS with SNDR above 0 dB, "
            f"{LINE_MIN_POINTS} needed for the low-level line")
    slope = float(np.polyfit(level[line], sndr[line], 1)[0])

    figures = {
        "peak_sndr_db": float(sndr[peak]),
        "peak_level_dbfs": float(level[peak]),
        "lowest_positive_dbfs": float(level[lowest]),
        "dynamic_range_db": -float(level[lowest]),
        "line_slope": slope,
        "line_points": int(line.sum()),
    }
    # Only a noise floor that does not move with the level gives a line to extrapolate
    if abs(slope - 1) <= SLOPE_TOLERANCE:
        figures["line_zero_dbfs"] = float(np.mean(level[line] - sndr[line]))
    return figures


def dc_error_figures(input_ua, error_pct):
    """Largest error over the sensor's range, which the inputs must span."""
    input_ua = np.asarray(input_ua, dtype=float)
    error_pct = np.asarray(error_pct, dtype=float)
    tolerance = 1e-6
    low, high = input_ua.min(), input_ua.max()
    if low > -SENSOR_RANGE_UA + tolerance or high < SENSOR_RANGE_UA - tolerance:
        raise BitstreamError(
            f"inputs span {low:+.3g} to {high:+.3g} uA, short of "
            f"+-{SENSOR_RANGE_UA:g} uA")
    inside = np.abs(input_ua) <= SENSOR_RANGE_UA + tolerance
    worst = int(np.flatnonzero(inside)[np.argmax(np.abs(error_pct[inside]))])
    return {"error_max_pct": float(abs(error_pct[worst])),
            "error_worst_pct": float(error_pct[worst]),
            "error_worst_ua": float(input_ua[worst])}


def model_sweep(out, png):
    sweeps = {corner: read_table(path, SWEEP_HEADER, unmeasured=("sndr_db", "tone_dbfs"))
              for corner, path in corner_files(out, SWEEP_BENCH, "sndr_against_level.csv").items()}
    transfers = {corner: read_table(path, MODEL_DC_HEADER)
                 for corner, path in corner_files(out, SWEEP_BENCH, "dc_transfer.csv").items()}
    results = {}
    for corner in CORNERS:
        figures = sweep_figures(sweeps[corner]["level_dbfs"], sweeps[corner]["sndr_db"])
        figures.update(dc_error_figures(transfers[corner]["input_ua"],
                                        transfers[corner]["error_pct"]))
        results[corner] = figures

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for corner in CORNERS:
        table = sweeps[corner]
        peak = results[corner]
        axes.plot(table["level_dbfs"], table["sndr_db"], marker="o", markersize=3,
                  linewidth=1.0, color=COLOURS[corner],
                  label=f"{corner}, peak {peak['peak_sndr_db']:.1f} dB at "
                        f"{peak['peak_level_dbfs']:g} dBFS")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.set_title("SNDR against input level, 2^14 points, model fitted at each corner "
                   "(model_sweep)")
    axes.grid(True, linewidth=0.3, alpha=0.6)
    axes.legend(loc="upper left", fontsize="small")
    save(figure, png)
    return results


# TRANSISTORS: DC TRANSFER

def transfer_rows(bits, settle, record, level_periods, inputs_a, full_scales_a):
    """Input, full scale, mean and error of each level, the levels back to back in bits."""
    if level_periods < settle + record:
        raise BitstreamError(
            f"level_periods {level_periods} is shorter than {settle} settling and {record} "
            f"averaged periods")
    if len(inputs_a) != len(full_scales_a):
        raise BitstreamError(f"{len(inputs_a)} inputs against {len(full_scales_a)} full scales")
    rows = []
    for index, (iin, ifs) in enumerate(zip(inputs_a, full_scales_a)):
        if not (math.isfinite(ifs) and ifs > 0):
            raise BitstreamError(f"level {index}: full scale {ifs!r} A is not positive")
        mean = bitstream.windowed_mean(bits, index * level_periods + settle, record)
        rows.append((1e6 * iin, 1e6 * ifs, mean, 100 * (mean - iin / ifs)))
    return rows


def transfer_post():
    folder = bitstream_post.run_folder()
    values = bitstream.parse_log(folder / "run.log")
    period, vdd, ifs_run = bitstream.require(values, bitstream_post.COMMON + ("ifs_run_a",))
    settle, record = bitstream_post.record_counts(values)
    level_periods, count = (bitstream.as_count(value, name, 1) for value, name in
                            zip(bitstream.require(values, TRANSFER_SETTINGS), TRANSFER_SETTINGS))
    inputs = bitstream.require(values, [f"iin_a_{index}" for index in range(count)])
    full_scales = bitstream.require(values, [f"ifs_a_{index}" for index in range(count)])

    bits = bitstream_post.load_bits(folder / TRANSFER_BITS, period, vdd)
    rows = transfer_rows(bits, settle, record, level_periods, inputs, full_scales)
    write_table(folder / TRANSFER_FILE, TRANSFER_HEADER, rows)

    figures = {"fs_run_ua": 1e6 * ifs_run}
    figures.update({f"error_{index}_pct": row[3] for index, row in enumerate(rows)})
    figures["error_max_pct"] = max(abs(row[3]) for row in rows)
    return figures


def dc_transfer(out, png):
    tables = {corner: read_table(path, TRANSFER_HEADER)
              for corner, path in corner_files(out, TRANSFER_BENCH, TRANSFER_FILE).items()}
    results = {}
    for corner, table in tables.items():
        if np.any(table["fs_ua"] <= 0):
            raise BitstreamError(f"{corner}: a full scale in {TRANSFER_FILE} is not positive")
        results[corner] = dc_error_figures(table["input_ua"], table["error_pct"])
        results[corner]["fs_min_ua"] = float(table["fs_ua"].min())
        results[corner]["fs_max_ua"] = float(table["fs_ua"].max())

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for corner, table in tables.items():
        axes.plot(table["input_ua"], table["error_pct"], marker="o", markersize=4, linewidth=1.0,
                  color=COLOURS[corner],
                  label=f"{corner}, FS {np.mean(table['fs_ua']):.2f} uA")
    for limit in (-DC_LIMIT_PCT, DC_LIMIT_PCT):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8,
                     label=f"±{DC_LIMIT_PCT:g}% FS limit at ±1 uA" if limit > 0 else None)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Sensor current (uA)")
    axes.set_ylabel("Bitstream mean less input over FS (% FS)")
    axes.set_title("DC transfer error, INT1 extracted, other blocks schematic (loop_transfer)")
    largest = max(figures["error_max_pct"] for figures in results.values())
    axes.set_ylim(-1.25 * max(DC_LIMIT_PCT, largest), 1.25 * max(DC_LIMIT_PCT, largest))
    axes.grid(True, linewidth=0.3, alpha=0.6)
    axes.legend(loc="lower left", fontsize="small")
    save(figure, png)
    return results


# DECIMATOR

def sinc_response(frequency_hz, fs_hz=FS_HZ, ratio=RATIO, order=ORDER):
    """|H(f)| of a sinc^order decimator by ratio, 1 at DC."""
    x = np.pi * np.asarray(frequency_hz, dtype=float) / fs_hz
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio_of_sines = np.sin(ratio * x) / (ratio * np.sin(x))
    return np.abs(np.where(np.abs(np.sin(x)) < 1e-15, 1.0, ratio_of_sines)) ** order


def impulse_magnitude(response, frequency_hz, fs_hz=FS_HZ):
    """|H(f)| of an impulse response at fs, scaled to 1 at DC."""
    response = np.asarray(response, dtype=float)
    taps = np.arange(response.size)
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(frequency_hz, dtype=float) / fs_hz, taps))
    return np.abs(phase @ response) / np.sum(response)


def decimator(png):
    frequency = np.linspace(0, RESPONSE_TOP_HZ, RESPONSE_POINTS)
    analytic = sinc_response(frequency)

    # The decimator bench checks every RTL word against this impulse response in Icarus
    implied = impulse_magnitude(decimator_bench.impulse_response(RATIO, ORDER), frequency)
    floor = 10 ** (RESPONSE_FLOOR_DB / 20)
    shown = analytic > floor
    deviation = float(np.max(np.abs(20 * np.log10(implied[shown] / analytic[shown]))))
    if deviation > IMPULSE_TOLERANCE_DB:
        raise BitstreamError(
            f"the RTL's impulse response misses the sinc^{ORDER} formula by {deviation:.3g} dB")

    droop_db = float(20 * np.log10(sinc_response(bitstream.BAND_HZ)))
    # Nulls go far below the axis rather than onto its floor
    decibels = 20 * np.log10(np.maximum(analytic, 1e-12))

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.plot(frequency / 1e3, decibels, color="tab:blue", linewidth=1.2,
              label=f"sinc{ORDER}, decimation by {RATIO} at fs {FS_HZ / 1e6:g} MHz")
    axes.axvline(bitstream.BAND_HZ / 1e3, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"band edge {bitstream.BAND_HZ / 1e3:g} kHz, droop {droop_db:.2f} dB")
    output_rate_hz = FS_HZ / RATIO
    axes.axvspan((output_rate_hz - bitstream.BAND_HZ) / 1e3, RESPONSE_TOP_HZ / 1e3,
                 color="tab:orange", alpha=0.15, label="folds into the band at 40 kS/s")
    axes.plot([bitstream.BAND_HZ / 1e3], [droop_db], marker="o", color="tab:red")
    axes.set_xlim(0, RESPONSE_TOP_HZ / 1e3)
    axes.set_ylim(RESPONSE_FLOOR_DB, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("|H| (dB)")
    axes.set_title("Decimator magnitude response (rtl/sinc3_decimator.sv)")
    axes.grid(True, linewidth=0.3, alpha=0.6)
    axes.legend(loc="lower left", fontsize="small")
    save(figure, png)
    return {"droop_db": droop_db, "impulse_deviation_db": deviation}


# OUTPUT

def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        text = f"{value}" if isinstance(value, int) else f"{value:.6g}"
        print(f"{prefix}{name} = {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from runs in build/.")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("model-sweep", help="SNDR against level of a make model-sweep run")
    sweep.add_argument("out", type=Path, help="the --out folder of signoff sim")
    sweep.add_argument("png", type=Path)
    transfer = commands.add_parser("dc-transfer",
                                   help="DC transfer error of a make dc-transfer run")
    transfer.add_argument("out", type=Path, help="the --out folder of signoff sim")
    transfer.add_argument("png", type=Path)
    response = commands.add_parser("decimator", help="magnitude response of the sinc3 decimator")
    response.add_argument("png", type=Path)
    commands.add_parser("transfer-post", help="post script of bench loop_transfer, in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "transfer-post":
            print_figures(transfer_post())
        elif arguments.command == "decimator":
            print_figures(decimator(arguments.png))
        else:
            plot = model_sweep if arguments.command == "model-sweep" else dc_transfer
            for corner, figures in plot(arguments.out, arguments.png).items():
                print_figures(figures, prefix=f"{corner}.")
    except (BitstreamError, OSError) as error:
        print(f"plot_datasheet {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
