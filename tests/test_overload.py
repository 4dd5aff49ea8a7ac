import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bitstream  # noqa: E402
from bitstream import BitstreamError  # noqa: E402
import bitstream_post  # noqa: E402
import reference_modulator as modulator  # noqa: E402

from test_bitstream_post import figures, run_here  # noqa: E402

OVERLOAD = 128
AFTER = 320
MEAN = 128
LENGTH = bitstream.RUNNING_MEAN_PERIODS
EARLY = 14      # stuck periods at the triangle's light leading edge that stay within 1% FS


def stuck_then_running(stuck, level, bit, count=AFTER):
    """stuck periods of one bit value, then the ideal loop at level."""
    return np.concatenate([np.full(stuck, bit), modulator.modulate(np.full(count - stuck, level))])


# RUNNING MEAN

def test_running_mean_constant():
    means = bitstream.running_mean(np.ones(200))
    assert means.size == 200 - LENGTH + 1
    np.testing.assert_allclose(means, 1.0)


def test_running_mean_is_triangular_and_leading():
    # A lone +1 in a -1 record: the window starting at n weighs it by its place in the triangle
    bits = -np.ones(11)
    bits[4] = 1.0
    means = bitstream.running_mean(bits, length=5)
    weights = np.array([1, 2, 3, 2, 1]) / 9
    expected = [-1 + 2 * weights[4 - start] if 0 <= 4 - start < 5 else -1 for start in range(7)]
    np.testing.assert_allclose(means, expected)


def test_running_mean_resolves_one_percent():
    # The ideal loop's ripple through the window, the margin that the 1% FS band relies on
    for level in np.linspace(-0.6, 0.6, 49):
        means = bitstream.running_mean(modulator.modulate(np.full(2000, level))[200:])
        assert np.max(np.abs(means - level)) < 0.0032


def test_running_mean_rejects():
    with pytest.raises(BitstreamError, match="record truncated: 95 samples"):
        bitstream.running_mean(np.ones(LENGTH - 1))
    bits = np.ones(200)
    bits[150] = np.inf
    with pytest.raises(BitstreamError, match="sample 150 is inf"):
        bitstream.running_mean(bits)


# RECOVERY

@pytest.mark.parametrize("stuck, level, bit", [(30, 0.5, 1.0), (60, 0.5, 1.0), (30, -0.5, -1.0), (45, -0.5, -1.0)])
def test_recovery_counts_stuck_periods(stuck, level, bit):
    # The triangle's first periods weigh little, so a few stuck ones may pass unseen
    recovery = bitstream.recovery_periods(stuck_then_running(stuck, level, bit), level)
    assert stuck - EARLY <= recovery <= stuck


def test_recovery_of_running_loop_is_zero():
    assert bitstream.recovery_periods(modulator.modulate(np.full(AFTER, 0.5)), 0.5) == 0


@pytest.mark.parametrize("ideal", [-0.5, 0.52, 0.48])
def test_recovery_wrong_ideal_never_recovers(ideal):
    with pytest.raises(BitstreamError, match="not back within 1% FS"):
        bitstream.recovery_periods(modulator.modulate(np.full(AFTER, 0.5)), ideal)


def test_recovery_must_hold_a_window():
    # Recovered with fewer than a window length of running means left, so not shown to stay
    bits = stuck_then_running(AFTER - LENGTH - 40, 0.5, 1.0)
    with pytest.raises(BitstreamError, match="not back within 1% FS"):
        bitstream.recovery_periods(bits, 0.5)


def test_recovery_excursion_after_settling():
    # Back in the band early, out again later: the last excursion counts
    bits = modulator.modulate(np.full(AFTER, 0.5))
    bits[100:120] = 1.0
    recovery = bitstream.recovery_periods(bits, 0.5)
    assert 120 - EARLY <= recovery <= 120


@pytest.mark.parametrize("ideal", [1.0, -1.2, float("nan")])
def test_recovery_rejects_ideal(ideal):
    with pytest.raises(BitstreamError, match="ideal mean"):
        bitstream.recovery_periods(np.ones(AFTER), ideal)


# FIGURES OF BOTH POLARITIES

@pytest.mark.parametrize("stuck_pos, stuck_neg", [(20, 50), (50, 20)])
def test_overload_figures_keep_polarities(stuck_pos, stuck_neg):
    after_pos = stuck_then_running(stuck_pos, 0.5, 1.0)
    after_neg = stuck_then_running(stuck_neg, -0.5, -1.0)
    result = bitstream.overload_figures(after_pos, after_neg, 1e-6, 2e-6, -1e-6, 2e-6, MEAN)
    assert stuck_pos - EARLY <= result["recovery_pos_periods"] <= stuck_pos
    assert stuck_neg - EARLY <= result["recovery_neg_periods"] <= stuck_neg
    assert abs(result["error_pos_pct"]) < 0.1
    assert abs(result["error_neg_pct"]) < 0.1
    assert result["fs_ua"] == pytest.approx(2.0)


@pytest.mark.parametrize("offset_pos, offset_neg", [(0.006, -0.004), (-0.004, 0.006)])
def test_overload_figures_mean_error_sign(offset_pos, offset_neg):
    # Ideal from the measured full scale: 0.99 uA of 1.98 uA is exactly 0.5
    after_pos = modulator.modulate(np.full(AFTER, 0.5 + offset_pos))
    after_neg = modulator.modulate(np.full(AFTER, -0.5 + offset_neg))
    result = bitstream.overload_figures(after_pos, after_neg, 0.99e-6, 1.98e-6, -0.99e-6, 1.98e-6, MEAN)
    assert result["error_pos_pct"] == pytest.approx(100 * offset_pos, abs=0.1)
    assert result["error_neg_pct"] == pytest.approx(100 * offset_neg, abs=0.1)
    assert result["mean_pos"] == pytest.approx(0.5 + offset_pos, abs=1e-3)


def test_overload_figures_use_each_full_scale():
    # The same stream read against a full scale 1% lower is 0.5% FS low
    after = modulator.modulate(np.full(AFTER, 0.5))
    result = bitstream.overload_figures(after, -after, 1e-6, 1.98e-6, -1e-6, 2e-6, MEAN)
    assert result["error_pos_pct"] == pytest.approx(100 * (0.5 - 1 / 1.98), abs=0.1)
    assert abs(result["error_neg_pct"]) < 0.1


def test_overload_figures_mean_window_truncated():
    after = modulator.modulate(np.full(AFTER, 0.5))
    with pytest.raises(BitstreamError, match="record truncated"):
        bitstream.overload_figures(after, -after, 1e-6, 2e-6, -1e-6, 2e-6, AFTER + 1)


# POST SCRIPT

def overload_folder(folder, positive, negative, **changes):
    values = {
        "clock_period_s": modulator.PERIOD_S, "vdd_v": modulator.VDD_V,
        "overload_periods": OVERLOAD, "after_periods": AFTER, "mean_periods": MEAN,
        "ifs_pos_a": 2e-6, "iin_pos_a": 1e-6, "ifs_neg_a": 2e-6, "iin_neg_a": -1e-6,
    }
    values.update(changes)
    lines = [f"{name} = {value:e}" if isinstance(value, float | int) else f"{name} = {value}"
             for name, value in values.items() if value is not None]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    modulator.write_wrdata(folder / "bits_pos.txt", positive)
    modulator.write_wrdata(folder / "bits_neg.txt", negative)
    return folder


@pytest.fixture(scope="module")
def streams():
    positive = np.concatenate([np.ones(OVERLOAD), stuck_then_running(25, 0.5, 1.0)])
    negative = np.concatenate([-np.ones(OVERLOAD), stuck_then_running(40, -0.5, -1.0)])
    # wrdata writes the sample at the stop time too
    return np.append(positive, 1.0), np.append(negative, -1.0)


def test_post_overload(tmp_path, streams, capsys, monkeypatch):
    folder = overload_folder(tmp_path, *streams)
    result = figures(run_here(bitstream_post, ["overload"], capsys, monkeypatch, folder=folder))
    assert set(result) == {"recovery_pos_periods", "recovery_neg_periods", "mean_pos", "mean_neg",
                           "error_pos_pct", "error_neg_pct", "fs_ua", "level_pos", "level_neg"}
    assert 25 - EARLY <= result["recovery_pos_periods"] <= 25
    assert 40 - EARLY <= result["recovery_neg_periods"] <= 40
    assert abs(result["error_pos_pct"]) < 0.1
    assert abs(result["error_neg_pct"]) < 0.1


def test_post_overload_swapped_files(tmp_path, streams, capsys, monkeypatch):
    folder = overload_folder(tmp_path, streams[1], streams[0])
    completed = run_here(bitstream_post, ["overload"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "not back within 1% FS" in completed.stderr
    assert completed.stdout == ""


@pytest.mark.parametrize("changes, message", [
    ({"ifs_neg_a": "failed"}, "ifs_neg_a (printed as 'failed')"),
    ({"after_periods": None}, "after_periods (not printed)"),
    ({"overload_periods": 127.5}, "overload_periods must be a whole number"),
    ({"after_periods": AFTER + 2}, "record truncated"),
])
def test_post_overload_bad_log(tmp_path, streams, changes, message, capsys, monkeypatch):
    folder = overload_folder(tmp_path, *streams, **changes)
    completed = run_here(bitstream_post, ["overload"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert completed.stdout == ""


def test_post_overload_missing_file(tmp_path, streams, capsys, monkeypatch):
    folder = overload_folder(tmp_path, *streams)
    (folder / "bits_neg.txt").unlink()
    completed = run_here(bitstream_post, ["overload"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "bits_neg.txt: no such file" in completed.stderr


def test_post_overload_garbled_file(tmp_path, streams, capsys, monkeypatch):
    folder = overload_folder(tmp_path, *streams)
    text = (folder / "bits_pos.txt").read_text().splitlines()
    text[200] = text[200].replace("e+00", "e+0x")
    (folder / "bits_pos.txt").write_text("\n".join(text) + "\n")
    completed = run_here(bitstream_post, ["overload"], capsys, monkeypatch, folder=folder)
    assert completed.returncode != 0
    assert "bits_pos.txt line 201" in completed.stderr


def test_post_overload_levels(tmp_path, streams, capsys, monkeypatch):
    # Unequal currents, so a level taken from the wrong side or sign shows
    folder = overload_folder(tmp_path, *streams, ifs_pos_a=2.004e-6, iin_neg_a=-0.996e-6)
    result = figures(run_here(bitstream_post, ["overload"], capsys, monkeypatch, folder=folder))
    assert result["level_pos"] == pytest.approx(1 / 2.004, rel=1e-4)
    assert result["level_neg"] == pytest.approx(0.498, rel=1e-4)
