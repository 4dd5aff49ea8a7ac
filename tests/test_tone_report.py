import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bitstream  # noqa: E402
import tone_report  # noqa: E402
import reference_modulator as modulator  # noqa: E402

from test_bitstream_post import png_size  # noqa: E402

RECORD = 4096
TONE_BIN = 7

LIMITS = """
[[spec]]
name = "tone_sndr"
figure = "loop_tone.sndr_db"
min = 56
unit = "dB"
"""

OWN = """
include = "{limits}"

[[spec]]
name = "tone_level"
figure = "loop_tone.tone_level_dbfs"
min = -6.2
max = -5.8
unit = "dBFS"

[[spec]]
name = "full_scale"
figure = "loop_dc.fs_ua"
min = 1.25
"""


@pytest.fixture(scope="module")
def spectrum_rows():
    inputs = modulator.tone(RECORD, TONE_BIN, 0.5)
    return bitstream.spectrum(modulator.modulate(inputs), modulator.FS_HZ, bitstream.BAND_HZ, TONE_BIN)


def make_run(tmp_path, spectrum_rows, bench="loop_tone", sndr=57.5, level=-6.03, judged=None,
             post_extra=""):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(OWN.format(limits=limits))

    out = tmp_path / "out"
    folder = out / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        f"tone_bin = 7.000000e+00\ntone_hz = 2.187500e+03\nrecord_periods = 4.096000e+03\n")
    (folder / "post.log").write_text(
        f"sndr_db = {sndr}\ntone_dbfs = -6.1\ntone_level_dbfs = {level}\n{post_extra}")
    bitstream.write_spectrum_csv(folder / "spectrum.csv", spectrum_rows)

    if judged is None:
        judged = {"tone_sndr": sndr, "tone_level": level} if bench == "loop_tone" else {}
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},tt,{value},x,schematic" for name, value in judged.items()]
    (out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return out, config


def report(tmp_path, out, config, capsys, bench="loop_tone", status=0):
    png = tmp_path / "spectrum.png"
    code = tone_report.main([str(out), bench, str(png), "--config", str(config), "--status", str(status)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err, png


def test_met(tmp_path, spectrum_rows, capsys):
    out, config = make_run(tmp_path, spectrum_rows)
    code, stdout, _, png = report(tmp_path, out, config, capsys)
    assert code == 0
    assert stdout.splitlines()[-1] == "tone_sndr met: 57.50 dB against at least 56 dB at tt"
    assert "row tone_level: -6.03 against at least -6.2, at most -5.8 dBFS: met" in stdout
    assert png_size(png) == (640, 400)


def test_missed_row_still_plots(tmp_path, spectrum_rows, capsys):
    out, config = make_run(tmp_path, spectrum_rows, sndr=55.06)
    code, stdout, _, png = report(tmp_path, out, config, capsys, status=1)
    assert code == 0
    assert stdout.splitlines()[-1] == "tone_sndr NOT MET: 55.06 dB against at least 56 dB at tt"
    assert png.is_file()


def test_missed_level_alone(tmp_path, spectrum_rows, capsys):
    out, config = make_run(tmp_path, spectrum_rows, level=-6.76)
    code, stdout, _, _ = report(tmp_path, out, config, capsys, status=1)
    assert code == 0
    assert "row tone_level: -6.76 against at least -6.2, at most -5.8 dBFS: NOT MET" in stdout
    assert stdout.splitlines()[-1].startswith("tone_sndr met")


@pytest.mark.parametrize("sndr, status", [(57.5, 1), (55.06, 2), (57.5, -9)])
def test_status_no_row_explains(tmp_path, spectrum_rows, capsys, sndr, status):
    out, config = make_run(tmp_path, spectrum_rows, sndr=sndr)
    code, stdout, stderr, png = report(tmp_path, out, config, capsys, status=status)
    assert code == 1
    assert f"exited with {status}" in stderr
    assert not png.exists()


def test_missing_spectrum(tmp_path, spectrum_rows, capsys):
    out, config = make_run(tmp_path, spectrum_rows)
    (out / "spec" / "loop_tone" / "tt" / "spectrum.csv").unlink()
    code, _, stderr, png = report(tmp_path, out, config, capsys)
    assert code == 1
    assert "spectrum.csv: no such file" in stderr
    assert not png.exists()


def test_failed_figure(tmp_path, spectrum_rows, capsys):
    out, config = make_run(tmp_path, spectrum_rows, post_extra="sndr_db = failed\n")
    code, _, stderr, _ = report(tmp_path, out, config, capsys, status=1)
    assert code == 1
    assert "sndr_db (printed as 'failed')" in stderr


def test_row_not_judged(tmp_path, spectrum_rows, capsys):
    out, config = make_run(tmp_path, spectrum_rows, judged={"tone_sndr": 57.5})
    code, _, stderr, _ = report(tmp_path, out, config, capsys)
    assert code == 1
    assert "no figure at tt for tone_level" in stderr


def test_garbled_values(tmp_path, spectrum_rows, capsys):
    out, config = make_run(tmp_path, spectrum_rows, judged={"tone_sndr": "n/a", "tone_level": -6.03})
    code, _, stderr, _ = report(tmp_path, out, config, capsys)
    assert code == 1
    assert "row tone_sndr has no number" in stderr


def test_no_run_folder(tmp_path, spectrum_rows, capsys):
    _, config = make_run(tmp_path, spectrum_rows)
    code, _, stderr, _ = report(tmp_path, tmp_path / "absent", config, capsys, status=1)
    assert code == 1
    assert "run.log: no such file" in stderr


@pytest.mark.parametrize("sndr, verdict", [(57.5, "met"), (55.06, "NOT MET")])
def test_long_record_has_no_row(tmp_path, spectrum_rows, capsys, sndr, verdict):
    out, config = make_run(tmp_path, spectrum_rows, bench="loop_tone_long", sndr=sndr)
    code, stdout, _, _ = report(tmp_path, out, config, capsys, bench="loop_tone_long")
    assert code == 0
    assert stdout.splitlines()[-1] == (
        f"tone_sndr is judged on the loop_tone bench; this record would leave it {verdict}: "
        f"{sndr:.2f} dB against at least 56 dB")
