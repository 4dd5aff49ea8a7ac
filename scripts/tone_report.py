#!/usr/bin/env python3
"""Spectrum plot and verdict of a loop_tone run by signoff sim, for make tone."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import bitstream
from bitstream import BitstreamError
import plot_spectrum

CORNER = "tt"
FIGURES = ("sndr_db", "tone_dbfs", "tone_level_dbfs")
SETTINGS = ("tone_bin", "tone_hz", "record_periods")
SNDR_ROW = "tone_sndr"


class RunFailed(Exception):
    pass


# ROWS OF THE CONFIGURATION

def load_rows(config):
    """Every [[spec]] row by name, through the include chain."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise RunFailed(f"{path}: no such configuration")
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        for row in data.get("spec", []):
            rows[row["name"]] = row
        included = data.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return rows


def drawn_cells(config):
    """Names of the [[cell]] entries with a layout, whose extracted netlists the benches use."""
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    return sorted(cell["name"] for cell in data.get("cell", []) if "layout" in cell)


def source_text(config):
    drawn = drawn_cells(config)
    if not drawn:
        return "schematic"
    return " and ".join(drawn) + " extracted, other blocks schematic"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def meets(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def judged_values(spec_folder):
    """Figures that signoff itself took, by row, from values.csv at the corner."""
    path = spec_folder / "values.csv"
    if not path.is_file():
        raise RunFailed(f"{path}: no such file, so signoff judged nothing")
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record.get("where") == CORNER:
                try:
                    values[record["row"]] = float(record["value"])
                except (TypeError, ValueError):
                    raise RunFailed(f"{path}: row {record.get('row')} has no number") from None
    return values


# RUN FOLDER

def read_run(out, bench):
    folder = out / "spec" / bench / CORNER
    values = bitstream.parse_log(folder / "run.log")
    posted = bitstream.parse_log(folder / "post.log")
    values.update(posted)
    values.failed.update(posted.failed)
    figures = dict(zip(FIGURES + SETTINGS, bitstream.require(values, FIGURES + SETTINGS)))
    spectrum = folder / "spectrum.csv"
    if not spectrum.is_file():
        raise BitstreamError(f"{spectrum}: no such file")
    return folder, figures, spectrum


def report(out, bench, config, png, status):
    spec_folder = out / "spec"
    try:
        folder, figures, spectrum = read_run(out, bench)
    except BitstreamError as error:
        raise RunFailed(f"no figures from {bench}: {error}") from None

    rows = load_rows(config)
    if SNDR_ROW not in rows:
        raise RunFailed(f"{config} has no row {SNDR_ROW}")
    judged = judged_values(spec_folder)
    own = {name: row for name, row in rows.items() if row["figure"].startswith(bench + ".")}
    missing = sorted(name for name in own if name not in judged)
    if missing:
        raise RunFailed(f"signoff gave no figure at {CORNER} for {', '.join(missing)}")

    # signoff sim exits 1 when a row misses, and on a failed run too
    missed = [name for name, row in own.items() if not meets(row, judged[name])]
    if status not in (0, 1) or (status == 1 and not missed):
        raise RunFailed(f"signoff sim exited with {status}, and no missed row of {bench} explains it")

    points = bitstream.as_count(figures["record_periods"], "record_periods", 1)
    source = source_text(config)
    # two lines, so that the list of extracted blocks fits the figure's width
    title = (f"{bench}, {CORNER}, {source.split(',')[0]}\n2^{points.bit_length() - 1} points, "
             f"SNDR {figures['sndr_db']:.1f} dB")
    frequency, power = bitstream.read_spectrum_csv(spectrum)
    plot_spectrum.plot(frequency, power, png, title)

    sndr_row = rows[SNDR_ROW]
    sndr_met = meets(sndr_row, figures["sndr_db"])
    lines = [
        f"{bench} at {CORNER}, {source}, {points} recorded periods, "
        f"tone in bin {figures['tone_bin']:.0f} ({figures['tone_hz']:.6g} Hz)",
        f"  SNDR in 10 kHz      {figures['sndr_db']:8.2f} dB",
        f"  applied tone level  {figures['tone_level_dbfs']:8.2f} dBFS of the record's full scale",
        f"  tone in bitstream   {figures['tone_dbfs']:8.2f} dBFS",
        f"  spectrum            {png}",
        f"  run folder          {folder}",
    ]
    for name, row in sorted(own.items()):
        verdict = "met" if meets(row, judged[name]) else "NOT MET"
        lines.append(f"  row {name}: {judged[name]:.4g} against {limit_text(row)}: {verdict}")

    verdict = "met" if sndr_met else "NOT MET"
    if SNDR_ROW in own:
        lines.append(f"{SNDR_ROW} {verdict}: {figures['sndr_db']:.2f} dB against "
                     f"{limit_text(sndr_row)} at {CORNER}")
    else:
        lines.append(f"{SNDR_ROW} is judged on the loop_tone bench; this record would leave it "
                     f"{verdict}: {figures['sndr_db']:.2f} dB against {limit_text(sndr_row)}")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a loop_tone run and say whether tone_sndr is met.")
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("bench")
    parser.add_argument("png", type=Path)
    parser.add_argument("--config", type=Path, default=Path("signoff/hip_mirror.toml"))
    parser.add_argument("--status", type=int, default=0, help="exit status of signoff sim")
    arguments = parser.parse_args(argv)

    try:
        return report(arguments.out, arguments.bench, arguments.config, arguments.png, arguments.status)
    except (RunFailed, BitstreamError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"tone_report: the run failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
