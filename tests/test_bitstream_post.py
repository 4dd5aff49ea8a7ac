import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
POST = ROOT / "scripts" / "bitstream_post.py"
PLOT = ROOT / "scripts" / "plot_spectrum.py"
sys.path.insert(0, str(ROOT / "scripts"))

import bitstream  # noqa: E402
import bitstream_post  # noqa: E402
import plot_spectrum  # noqa: E402
import reference_modulator as modulator  # noqa: E402

SETTLE = 256
RECORD = 4096
TONE_RECORD = 2 ** 14
TONE_BIN = 31
TONE_CURRENTS = {"amplitude_a": 0.995e-6, "ifs_a": 1.99e-6}


def run(script, *arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(script), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def run_here(module, arguments, capsys, monkeypatch, folder=None):
    # In process, so the failure cases skip the scipy import of a fresh interpreter
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.chdir(ROOT)
    code = module.main(arguments)
    captured = capsys.readouterr()
    return subprocess.CompletedProcess(arguments, code, captured.out, captured.err)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    values = {}
    for line in completed.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write_log(folder, settle=SETTLE, record=RECORD, **extra):
    lines = [
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        f"clock_period_s = {modulator.PERIOD_S:e}",
        f"settle_periods = {float(settle):e}",
        f"record_periods = {float(record):e}",
        f"vdd_v = {modulator.VDD_V:e}",
    ]
    lines += [f"{name} = {float(value):e}" for name, value in extra.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def dc_bits(level, count=SETTLE + RECORD):
    return modulator.modulate(np.full(count, level))


@pytest.fixture(scope="module")
def dc_streams():
    return dc_bits(0.5), dc_bits(-0.5)


def dc_folder(folder, log, positive, negative):
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / log, folder / "run.log")
    modulator.write_wrdata(folder / "bits_pos.txt", positive)
    modulator.write_wrdata(folder / "bits_neg.txt", negative)
    return folder


# DC

def test_dc(tmp_path, dc_streams):
    folder = dc_folder(tmp_path, "run_dc.log", *dc_streams)
    result = figures(run(POST, "dc", folder=folder))
    assert set(result) == {"mean_pos", "mean_neg", "error_pos_pct", "error_neg_pct", "fs_ua",
                           "level_pos", "level_neg"}
    assert abs(result["error_pos_pct"]) < 0.5
    assert abs(result["error_neg_pct"]) < 0.5
    assert result["mean_pos"] == pytest.approx(0.5, abs=5e-3)
    assert result["mean_neg"] == pytest.approx(-0.5, abs=5e-3)
    assert result["fs_ua"] == pytest.approx(2.0)


def test_dc_swapped_files(tmp_path, dc_streams):
    positive, negative = dc_streams
    folder = dc_folder(tmp_path, "run_dc.log", negative, positive)
    result = figures(run(POST, "dc", folder=folder))
    assert result["error_pos_pct"] == pytest.approx(-100, abs=1)
    assert result["error_neg_pct"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("log, message", [
    ("run_dc_failed.log", "ifs_pos_a (printed as 'failed')"),
    ("run_dc_missing.log", "ifs_pos_a (not printed)"),
])
def test_dc_bad_log(tmp_path, dc_streams, log, message):
    completed = run(POST, "dc", folder=dc_folder(tmp_path, log, *dc_streams))
    assert completed.returncode != 0
    assert message in completed.stderr
    assert completed.stdout == ""


def test_dc_truncated_record(tmp_path, dc_streams, capsys, monkeypatch):
    positive, negative = dc_streams
    folder = dc_folder(tmp_path, "run_dc.log", positive, negative[:SETTLE + RECORD - 1])
    completed = run_here(bitstream_post, ["dc"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "record truncated" in completed.stderr


def test_dc_garbled_file(tmp_path, dc_streams, capsys, monkeypatch):
    folder = dc_folder(tmp_path, "run_dc.log", *dc_streams)
    shutil.copy(CASES / "wrdata_nan.txt", folder / "bits_neg.txt")
    completed = run_here(bitstream_post, ["dc"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "bits_neg.txt line 4" in completed.stderr


def test_dc_missing_file(tmp_path, dc_streams, capsys, monkeypatch):
    folder = dc_folder(tmp_path, "run_dc.log", *dc_streams)
    (folder / "bits_pos.txt").unlink()
    completed = run_here(bitstream_post, ["dc"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "bits_pos.txt: no such file" in completed.stderr


def test_dc_step_not_clock_period(tmp_path, dc_streams, capsys, monkeypatch):
    folder = dc_folder(tmp_path, "run_dc.log", *dc_streams)
    modulator.write_wrdata(folder / "bits_pos.txt", dc_streams[0], period=modulator.PERIOD_S / 2)
    completed = run_here(bitstream_post, ["dc"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "not the clock period" in completed.stderr


# DC, BOTH LEVELS IN ONE RECORD

RUN_SETTLE = 100
RUN_RECORD = 256
RUN_SEGMENT = RUN_SETTLE + RUN_RECORD
# Unequal currents, so a level taken from the wrong full scale or sign shows.
RUN_CURRENTS = {"ifs_pos_a": 2.02e-6, "iin_pos_a": 0.995e-6,
                "ifs_neg_a": 1.98e-6, "iin_neg_a": -1.0e-6}


def dc_run_folder(folder, first, second, **starts):
    starts = {"pos_from_periods": 0, "neg_from_periods": RUN_SEGMENT, **starts}
    write_log(folder, settle=RUN_SETTLE, record=RUN_RECORD, **RUN_CURRENTS, **starts)
    levels = np.concatenate([np.full(RUN_SEGMENT, first), np.full(RUN_SEGMENT, second)])
    modulator.write_wrdata(folder / "bits_dc.txt", modulator.modulate(levels))
    return folder


def test_dc_run(tmp_path, capsys, monkeypatch):
    folder = dc_run_folder(tmp_path, 0.995 / 2.02, -1.0 / 1.98)
    result = figures(run_here(bitstream_post, ["dc_run"], capsys, monkeypatch, folder=folder))
    assert abs(result["error_pos_pct"]) < 0.5
    assert abs(result["error_neg_pct"]) < 0.5
    assert result["level_pos"] == pytest.approx(0.995 / 2.02)
    assert result["level_neg"] == pytest.approx(1.0 / 1.98)
    assert result["fs_ua"] == pytest.approx(2.0)


def test_dc_run_segments_swapped(tmp_path, capsys, monkeypatch):
    folder = dc_run_folder(tmp_path, -0.5, 0.5)
    result = figures(run_here(bitstream_post, ["dc_run"], capsys, monkeypatch, folder=folder))
    assert result["error_pos_pct"] == pytest.approx(-99, abs=1.5)
    assert result["error_neg_pct"] == pytest.approx(100, abs=1.5)


def test_dc_run_later_start(tmp_path, capsys, monkeypatch):
    # A zero-input lead-in of 128 periods, as a deck that holds its full-scale segment in the record
    write_log(tmp_path, settle=RUN_SETTLE, record=RUN_RECORD, **RUN_CURRENTS,
              pos_from_periods=128, neg_from_periods=128 + RUN_SEGMENT)
    levels = np.concatenate([np.zeros(128), np.full(RUN_SEGMENT, 0.5), np.full(RUN_SEGMENT, -0.5)])
    modulator.write_wrdata(tmp_path / "bits_dc.txt", modulator.modulate(levels))
    result = figures(run_here(bitstream_post, ["dc_run"], capsys, monkeypatch, folder=tmp_path))
    assert result["mean_pos"] == pytest.approx(0.5, abs=5e-3)
    assert result["mean_neg"] == pytest.approx(-0.5, abs=5e-3)


def test_dc_run_overlapping_segments(tmp_path, capsys, monkeypatch):
    folder = dc_run_folder(tmp_path, 0.5, -0.5, neg_from_periods=RUN_SEGMENT - 1)
    completed = run_here(bitstream_post, ["dc_run"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "starts inside the positive segment" in completed.stderr


def test_dc_run_truncated_record(tmp_path, capsys, monkeypatch):
    folder = dc_run_folder(tmp_path, 0.5, -0.5)
    bits = modulator.modulate(np.full(2 * RUN_SEGMENT - 1, 0.5))
    modulator.write_wrdata(folder / "bits_dc.txt", bits)
    completed = run_here(bitstream_post, ["dc_run"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "record truncated" in completed.stderr


def test_dc_run_start_missing(tmp_path, capsys, monkeypatch):
    write_log(tmp_path, settle=RUN_SETTLE, record=RUN_RECORD, **RUN_CURRENTS, pos_from_periods=0)
    modulator.write_wrdata(tmp_path / "bits_dc.txt", modulator.modulate(np.zeros(2 * RUN_SEGMENT)))
    completed = run_here(bitstream_post, ["dc_run"], capsys, monkeypatch, folder=tmp_path)
    assert completed.returncode != 0
    assert "neg_from_periods (not printed)" in completed.stderr


# ZERO

def test_zero(tmp_path, capsys, monkeypatch):
    write_log(tmp_path)
    modulator.write_wrdata(tmp_path / "bits_zero.txt", dc_bits(0.0))
    result = figures(run_here(bitstream_post, ["zero"], capsys, monkeypatch, folder=tmp_path))
    assert set(result) == {"mean_pct"}
    assert abs(result["mean_pct"]) < 0.1


def test_zero_offset_sign(tmp_path, capsys, monkeypatch):
    write_log(tmp_path)
    modulator.write_wrdata(tmp_path / "bits_zero.txt", -dc_bits(0.03))
    result = figures(run_here(bitstream_post, ["zero"], capsys, monkeypatch, folder=tmp_path))
    assert result["mean_pct"] == pytest.approx(-3, abs=0.1)


# TONE

@pytest.fixture(scope="module")
def tone_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_tone")
    write_log(folder, record=TONE_RECORD, tone_bin=TONE_BIN, **TONE_CURRENTS)
    inputs = modulator.tone(TONE_RECORD, TONE_BIN, 0.5, settle=SETTLE)
    modulator.write_wrdata(folder / "bits_tone.txt", modulator.modulate(inputs))
    return folder


def test_tone(tone_folder):
    result = figures(run(POST, "tone", folder=tone_folder))
    assert set(result) == {"sndr_db", "tone_dbfs", "tone_level_dbfs"}
    assert 65 < result["sndr_db"] < 80
    assert result["tone_dbfs"] == pytest.approx(-6.0, abs=0.3)
    assert result["tone_level_dbfs"] == pytest.approx(20 * np.log10(0.995 / 1.99), abs=1e-4)

    frequency, power = bitstream.read_spectrum_csv(tone_folder / "spectrum.csv")
    assert frequency.size == TONE_RECORD // 2 + 1
    assert np.argmax(power) == TONE_BIN


def test_tone_record_not_power_of_two(tmp_path, capsys, monkeypatch):
    write_log(tmp_path, record=12288, tone_bin=TONE_BIN, **TONE_CURRENTS)
    inputs = modulator.tone(12288, TONE_BIN, 0.5, settle=SETTLE)
    modulator.write_wrdata(tmp_path / "bits_tone.txt", modulator.modulate(inputs))
    completed = run_here(bitstream_post, ["tone"], capsys, monkeypatch, folder=tmp_path)
    assert completed.returncode != 0
    assert "power of two" in completed.stderr
    assert not (tmp_path / "spectrum.csv").exists()


def test_tone_truncated_record(tmp_path, capsys, monkeypatch):
    write_log(tmp_path, record=TONE_RECORD, tone_bin=TONE_BIN, **TONE_CURRENTS)
    inputs = modulator.tone(TONE_RECORD, TONE_BIN, 0.5)
    modulator.write_wrdata(tmp_path / "bits_tone.txt", modulator.modulate(inputs))
    completed = run_here(bitstream_post, ["tone"], capsys, monkeypatch, folder=tmp_path)
    assert completed.returncode != 0
    assert "record truncated" in completed.stderr


def test_tone_bin_missing(tmp_path, capsys, monkeypatch):
    write_log(tmp_path, record=TONE_RECORD)
    completed = run_here(bitstream_post, ["tone"], capsys, monkeypatch, folder=tmp_path)
    assert completed.returncode != 0
    assert "tone_bin (not printed)" in completed.stderr


def test_tone_full_scale_failed(tmp_path, capsys, monkeypatch):
    write_log(tmp_path, record=TONE_RECORD, tone_bin=TONE_BIN, amplitude_a=0.995e-6)
    with open(tmp_path / "run.log", "a") as log:
        log.write("ifs_a = failed\n")
    completed = run_here(bitstream_post, ["tone"], capsys, monkeypatch, folder=tmp_path)
    assert completed.returncode != 0
    assert "ifs_a (printed as 'failed')" in completed.stderr
    assert completed.stdout == ""


def test_tone_third_harmonic_out_of_band(tmp_path, capsys, monkeypatch):
    write_log(tmp_path, record=4096, tone_bin=13, **TONE_CURRENTS)
    inputs = modulator.tone(4096, 13, 0.5, settle=SETTLE)
    modulator.write_wrdata(tmp_path / "bits_tone.txt", modulator.modulate(inputs))
    completed = run_here(bitstream_post, ["tone"], capsys, monkeypatch, folder=tmp_path)
    assert completed.returncode != 0
    assert "third harmonic" in completed.stderr
    assert not (tmp_path / "spectrum.csv").exists()


# RUN FOLDER

def test_signoff_dir_unset():
    completed = run(POST, "zero")
    assert completed.returncode != 0
    assert "SIGNOFF_DIR is not set" in completed.stderr


def test_signoff_dir_missing(tmp_path, capsys, monkeypatch):
    completed = run_here(bitstream_post, ["zero"], capsys, monkeypatch, folder=tmp_path / "absent")
    assert completed.returncode != 0
    assert "is not a folder" in completed.stderr


def test_unknown_mode(tmp_path, capsys, monkeypatch):
    with pytest.raises(SystemExit) as caught:
        run_here(bitstream_post, ["ramp"], capsys, monkeypatch, folder=tmp_path)
    assert caught.value.code != 0


# PLOT

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot(tmp_path):
    inputs = modulator.tone(TONE_RECORD, TONE_BIN, 0.5)
    result = bitstream.spectrum(modulator.modulate(inputs), modulator.FS_HZ, bitstream.BAND_HZ, TONE_BIN)
    csv, png = tmp_path / "spectrum.csv", tmp_path / "spectrum.png"
    bitstream.write_spectrum_csv(csv, result)
    completed = run(PLOT, str(csv), str(png), "--title", "loop_tone tt")
    assert completed.returncode == 0, completed.stderr
    assert png_size(png) == (640, 400)


def test_plot_missing_csv(tmp_path, capsys, monkeypatch):
    arguments = [str(tmp_path / "spectrum.csv"), str(tmp_path / "spectrum.png")]
    completed = run_here(plot_spectrum, arguments, capsys, monkeypatch)
    assert completed.returncode != 0
    assert "no such file" in completed.stderr
    assert not (tmp_path / "spectrum.png").exists()


@pytest.mark.parametrize("text, message", [
    ("frequency_hz,power_dbfs\n0,-120\n78.125,abc\n", "line 3"),
    ("frequency_hz,power_dbfs\n0,-120\n78.125,-110,3\n", "line 3"),
    ("0,-120\n78.125,-110\n", "first line"),
    ("frequency_hz,power_dbfs\n", "fewer than two"),
])
def test_plot_garbled_csv(tmp_path, text, message, capsys, monkeypatch):
    csv = tmp_path / "spectrum.csv"
    csv.write_text(text)
    completed = run_here(plot_spectrum, [str(csv), str(tmp_path / "spectrum.png")], capsys, monkeypatch)
    assert completed.returncode != 0
    assert message in completed.stderr
