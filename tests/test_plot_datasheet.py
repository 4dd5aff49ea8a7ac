import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet as datasheet  # noqa: E402
import reference_modulator as modulator  # noqa: E402
from bitstream import BitstreamError  # noqa: E402

LEVELS_DBFS = np.arange(-80, 1, 5)
FLOOR_DB = 85.0
SETTLE = 100
RECORD = 128
LEVEL_PERIODS = SETTLE + RECORD
INPUTS_UA = np.round(np.arange(-1.0, 1.0001, 0.25), 3)


def run(arguments, capsys, monkeypatch, folder=None):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.chdir(ROOT)
    code = datasheet.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}


# Noise-limited below -10 dBFS, overloaded at 0 dBFS, tone lost at -80 dBFS
def sweep_sndr():
    sndr = LEVELS_DBFS + FLOOR_DB
    sndr = sndr.astype(float)
    sndr[LEVELS_DBFS == 0] = 60.0
    sndr[LEVELS_DBFS == -80] = math.nan
    return sndr


def write_sweep(folder, corner, offset_db=0.0, dc_worst_pct=0.3):
    run_folder = folder / "spec" / "model_sweep" / corner
    run_folder.mkdir(parents=True)
    sndr = sweep_sndr() + offset_db
    lines = ["level_dbfs,sndr_db,tone_dbfs"]
    lines += [f"{level},{value},{level}" for level, value in zip(LEVELS_DBFS, sndr)]
    (run_folder / "sndr_against_level.csv").write_text("\n".join(lines) + "\n")
    inputs = np.round(np.arange(-1.0, 1.0001, 0.1), 3)
    errors = np.full(inputs.size, 0.1)
    errors[3] = -dc_worst_pct
    lines = ["input_ua,mean,error_pct"]
    lines += [f"{current},{current / 2},{error}" for current, error in zip(inputs, errors)]
    (run_folder / "dc_transfer.csv").write_text("\n".join(lines) + "\n")
    return run_folder


def write_transfer(folder, corner, slope_pct=0.5):
    run_folder = folder / "spec" / "loop_transfer" / corner
    run_folder.mkdir(parents=True)
    errors = slope_pct * INPUTS_UA + 0.1
    rows = [(current, 2.0, current / 2 + error / 100, error)
            for current, error in zip(INPUTS_UA, errors)]
    datasheet.write_table(run_folder / "transfer.csv", datasheet.TRANSFER_HEADER, rows)
    return run_folder


# TABLES

def test_read_table_columns(tmp_path):
    path = write_sweep(tmp_path, "tt") / "sndr_against_level.csv"
    table = datasheet.read_table(path, datasheet.SWEEP_HEADER, unmeasured=("sndr_db",))
    assert table["level_dbfs"][0] == -80
    assert math.isnan(table["sndr_db"][0])
    assert table["sndr_db"][1] == pytest.approx(10.0)


@pytest.mark.parametrize("text, message", [
    ("level_dbfs,sndr_db,tone_dbfs\n-10,75\n0,60,0\n", "line 2"),
    ("level_dbfs,sndr_db,tone_dbfs\n-10,75,x\n0,60,0\n", "line 2"),
    ("level_dbfs,sndr_db,tone_dbfs\n-10,75,-10\nnan,60,0\n", "line 3"),
    ("level_dbfs,sndr_db,tone_dbfs\n-10,inf,-10\n0,60,0\n", "line 2"),
    ("level,sndr,tone\n-10,75,-10\n0,60,0\n", "first line"),
    ("level_dbfs,sndr_db,tone_dbfs\n0,60,0\n-10,75,-10\n", "must rise"),
    ("", "first line"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(BitstreamError, match=message):
        datasheet.read_table(path, datasheet.SWEEP_HEADER, unmeasured=("sndr_db",))


def test_read_table_missing(tmp_path):
    with pytest.raises(BitstreamError, match="no such file"):
        datasheet.read_table(tmp_path / "none.csv", datasheet.SWEEP_HEADER)


# MODEL FIGURES

def test_sweep_figures():
    result = datasheet.sweep_figures(LEVELS_DBFS, sweep_sndr())
    assert result["peak_sndr_db"] == pytest.approx(80.0)
    assert result["peak_level_dbfs"] == -5
    assert result["lowest_positive_dbfs"] == -75
    assert result["dynamic_range_db"] == pytest.approx(75)
    assert result["line_zero_dbfs"] == pytest.approx(-FLOOR_DB)
    assert result["line_slope"] == pytest.approx(1.0)


def test_sweep_figures_gap_ends_run():
    # A positive SNDR below an unmeasured or negative level is not counted
    sndr = sweep_sndr()
    sndr[LEVELS_DBFS == -60] = math.nan
    sndr[LEVELS_DBFS == -70] = -3.0
    result = datasheet.sweep_figures(LEVELS_DBFS, sndr)
    assert result["lowest_positive_dbfs"] == -55
    assert result["dynamic_range_db"] == pytest.approx(55)


def test_sweep_figures_level_dependent_floor():
    result = datasheet.sweep_figures(LEVELS_DBFS, 1.25 * LEVELS_DBFS + 100.0)
    assert result["line_slope"] == pytest.approx(1.25)
    assert "line_zero_dbfs" not in result
    assert result["lowest_positive_dbfs"] == -75


def test_sweep_figures_too_few_low_levels():
    sndr = sweep_sndr()
    sndr[LEVELS_DBFS <= -40] = math.nan
    with pytest.raises(BitstreamError, match="low-level line"):
        datasheet.sweep_figures(LEVELS_DBFS, sndr)


def test_dc_error_figures_signed_worst():
    result = datasheet.dc_error_figures(INPUTS_UA, 0.4 * INPUTS_UA - 0.1)
    assert result["error_max_pct"] == pytest.approx(0.5)
    assert result["error_worst_pct"] == pytest.approx(-0.5)
    assert result["error_worst_ua"] == pytest.approx(-1.0)


def test_dc_error_figures_short_range():
    with pytest.raises(BitstreamError, match="short of"):
        datasheet.dc_error_figures(INPUTS_UA[1:], INPUTS_UA[1:])


# TRANSISTOR DC TRANSFER

def test_transfer_rows_known_means():
    # Settling opposite to the record, so an offset into the wrong periods moves the mean
    level_one = np.concatenate([-np.ones(SETTLE), np.ones(RECORD)])
    level_two = np.concatenate([np.ones(SETTLE), -np.ones(RECORD)])
    bits = np.concatenate([level_one, level_two])
    rows = datasheet.transfer_rows(bits, SETTLE, RECORD, LEVEL_PERIODS,
                                   [0.5e-6, -1.0e-6], [2.0e-6, 1.0e-6])
    assert rows[0] == pytest.approx((0.5, 2.0, 1.0, 75.0))
    assert rows[1] == pytest.approx((-1.0, 1.0, -1.0, 0.0))


def test_transfer_rows_modulator():
    full_scales = 2e-6 * (1 + 0.01 * np.arange(INPUTS_UA.size))
    levels = np.repeat(1e-6 * INPUTS_UA / full_scales, LEVEL_PERIODS)
    bits = modulator.modulate(levels)
    rows = datasheet.transfer_rows(bits, SETTLE, RECORD, LEVEL_PERIODS, 1e-6 * INPUTS_UA,
                                   full_scales)
    errors = np.array([row[3] for row in rows])
    assert np.max(np.abs(errors)) < 0.5
    assert [row[0] for row in rows] == pytest.approx(INPUTS_UA)


def test_transfer_rows_truncated():
    bits = np.ones(2 * LEVEL_PERIODS - 1)
    with pytest.raises(BitstreamError, match="record truncated"):
        datasheet.transfer_rows(bits, SETTLE, RECORD, LEVEL_PERIODS, [0, 0], [2e-6, 2e-6])


def transfer_run(folder, drop=None):
    full_scales = 2e-6 * (1 + 0.01 * np.arange(INPUTS_UA.size))
    lines = [
        f"clock_period_s = {modulator.PERIOD_S:e}",
        f"settle_periods = {float(SETTLE):e}",
        f"record_periods = {float(RECORD):e}",
        f"level_periods = {float(LEVEL_PERIODS):e}",
        f"level_count = {float(INPUTS_UA.size):e}",
        "ifs_run_a           =  2.000000e-06 from=  5.000000e-05 to=  1.000000e-04",
    ]
    for index, (current, full_scale) in enumerate(zip(INPUTS_UA, full_scales)):
        lines.append(f"ifs_a_{index}             =  {full_scale:e} from=  0 to=  1")
        lines.append(f"iin_a_{index} = {current * 1e-6:g}")
    lines.append(f"vdd_v = {modulator.VDD_V:e}")
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    levels = np.repeat(1e-6 * INPUTS_UA / full_scales, LEVEL_PERIODS)
    modulator.write_wrdata(folder / "bits_transfer.txt", modulator.modulate(levels))


def test_transfer_post(tmp_path, capsys, monkeypatch):
    transfer_run(tmp_path)
    code, output, error = run(["transfer-post"], capsys, monkeypatch, folder=tmp_path)
    assert code == 0, error
    result = figures(output)
    assert result["fs_run_ua"] == pytest.approx(2.0)
    assert result["error_max_pct"] < 0.5
    assert len([name for name in result if name.startswith("error_") and name[6].isdigit()]) == 9
    table = datasheet.read_table(tmp_path / "transfer.csv", datasheet.TRANSFER_HEADER)
    assert table["input_ua"] == pytest.approx(INPUTS_UA)
    assert table["fs_ua"][-1] == pytest.approx(2.16)


@pytest.mark.parametrize("drop, message", [
    ("ifs_a_3", "ifs_a_3 (not printed)"),
    ("level_count", "level_count (not printed)"),
])
def test_transfer_post_missing_figure(tmp_path, capsys, monkeypatch, drop, message):
    transfer_run(tmp_path, drop=drop)
    code, output, error = run(["transfer-post"], capsys, monkeypatch, folder=tmp_path)
    assert code != 0
    assert message in error
    assert output == ""


def test_transfer_post_missing_bits(tmp_path, capsys, monkeypatch):
    transfer_run(tmp_path)
    (tmp_path / "bits_transfer.txt").unlink()
    code, output, error = run(["transfer-post"], capsys, monkeypatch, folder=tmp_path)
    assert code != 0
    assert "bits_transfer.txt: no such file" in error


def test_transfer_post_garbled_bits(tmp_path, capsys, monkeypatch):
    transfer_run(tmp_path)
    path = tmp_path / "bits_transfer.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    code, output, error = run(["transfer-post"], capsys, monkeypatch, folder=tmp_path)
    assert code != 0
    assert "line 11" in error


# PLOTS FROM RUN FOLDERS

def test_model_sweep_plot(tmp_path, capsys, monkeypatch):
    for offset, corner in enumerate(datasheet.CORNERS):
        write_sweep(tmp_path, corner, offset_db=-offset, dc_worst_pct=0.1 * (offset + 2))
    png = tmp_path / "sweep.png"
    code, output, error = run(["model-sweep", str(tmp_path), str(png)], capsys, monkeypatch)
    assert code == 0, error
    result = figures(output)
    assert result["ss_cold.line_zero_dbfs"] == pytest.approx(1 - FLOOR_DB)
    assert result["ss_cold.dynamic_range_db"] == pytest.approx(75)
    assert result["ff_hot.error_worst_pct"] == pytest.approx(-0.4)
    assert 0 < png.stat().st_size < 100_000


def test_model_sweep_missing_corner(tmp_path, capsys, monkeypatch):
    write_sweep(tmp_path, "tt")
    write_sweep(tmp_path, "ff_hot")
    png = tmp_path / "sweep.png"
    code, output, error = run(["model-sweep", str(tmp_path), str(png)], capsys, monkeypatch)
    assert code != 0
    assert "ss_cold" in error and "no such file" in error
    assert not png.exists()


def test_dc_transfer_plot(tmp_path, capsys, monkeypatch):
    for offset, corner in enumerate(datasheet.CORNERS):
        write_transfer(tmp_path, corner, slope_pct=0.5 * (offset + 1))
    png = tmp_path / "transfer.png"
    code, output, error = run(["dc-transfer", str(tmp_path), str(png)], capsys, monkeypatch)
    assert code == 0, error
    result = figures(output)
    assert result["ff_hot.error_max_pct"] == pytest.approx(1.6)
    assert result["tt.error_worst_ua"] == pytest.approx(1.0)
    assert 0 < png.stat().st_size < 100_000


def test_dc_transfer_garbled(tmp_path, capsys, monkeypatch):
    for corner in datasheet.CORNERS:
        folder = write_transfer(tmp_path, corner)
    path = folder / "transfer.csv"
    path.write_text(path.read_text().replace("2,", "2;", 1))
    code, output, error = run(["dc-transfer", str(tmp_path), str(tmp_path / "t.png")], capsys,
                              monkeypatch)
    assert code != 0
    assert "transfer.csv line" in error


# DECIMATOR

def test_sinc_response_band_edge():
    # 10 kHz is fs / 128: (sin(pi / 4) / (32 sin(pi / 128)))^3
    expected = 3 * 20 * math.log10(math.sin(math.pi / 4) / (32 * math.sin(math.pi / 128)))
    assert 20 * math.log10(datasheet.sinc_response(10e3)) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-2.7337, abs=1e-4)
    assert datasheet.sinc_response(0.0) == pytest.approx(1.0)
    assert datasheet.sinc_response(40e3) < 1e-12


def test_impulse_magnitude_matches_formula():
    frequency = np.linspace(0, 40e3, 41)
    box = np.ones(32)
    response = np.convolve(np.convolve(box, box), box)
    assert datasheet.impulse_magnitude(response, frequency) == pytest.approx(
        datasheet.sinc_response(frequency), abs=1e-12)
    # One stage fewer is not the same filter
    second = np.convolve(box, box)
    assert datasheet.impulse_magnitude(second, [10e3])[0] > datasheet.sinc_response(10e3) + 0.05


def test_decimator_plot(tmp_path, capsys, monkeypatch):
    png = tmp_path / "response.png"
    code, output, error = run(["decimator", str(png)], capsys, monkeypatch)
    assert code == 0, error
    result = figures(output)
    assert result["droop_db"] == pytest.approx(-2.7337, abs=1e-4)
    assert result["impulse_deviation_db"] < 1e-6
    assert 0 < png.stat().st_size < 100_000
