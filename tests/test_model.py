import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bitstream  # noqa: E402
import model_blocks  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
from model_blocks import ModelError  # noqa: E402

FREQUENCY = np.logspace(-1, 8, 181)
NOMINAL = {
    "int1_gain": 50.0, "int1_p1_hz": 1018.6, "int1_p2_hz": 1e15, "int1_z1_hz": 1e15,
    "int1_z2_hz": 1e15, "int2_gain": 16.0, "int2_p1_hz": 12732.4, "int2_p2_hz": 1e15,
    "int2_z1_hz": 1e15, "int2_z2_hz": 1e15, "dac1_p_a": 2e-6, "dac1_n_a": 2e-6,
    "dac2_p_a": 0.75e-6, "dac2_n_a": 0.75e-6, "dac_delay_ns": 0.0, "cmp_delay_ns": 0.0,
    "cmp_trip_a": 0.0,
}
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not on PATH")


# FIT

def test_fit_recovers_poles_and_zeros():
    h = model_fit.response(FREQUENCY, 33.0, 1250.0, 2.0e5, 1.6e5, -1.2e7)
    fit = model_fit.fit_integrator(FREQUENCY, h, "test")
    assert fit["gain"] == pytest.approx(33.0, rel=1e-4)
    assert fit["p1_hz"] == pytest.approx(1250.0, rel=1e-3)
    assert fit["fit_error_db"] < 0.01
    # The doublet near 200 kHz and the right-half-plane zero come back as they were
    zeros = sorted([fit["z1_hz"], fit["z2_hz"]])
    assert zeros[0] == pytest.approx(-1.2e7, rel=0.02)
    assert zeros[1] == pytest.approx(1.6e5, rel=0.02)
    assert fit["p2_hz"] == pytest.approx(2.0e5, rel=0.02)


def test_fit_gain_factor_of_two_shows():
    h = model_fit.response(FREQUENCY, 33.0, 1250.0, 1e8, 1e15, 1e15)
    assert model_fit.fit_integrator(FREQUENCY, 2 * h, "test")["gain"] == pytest.approx(66.0, rel=1e-3)


def test_fit_rejects_an_inverted_block():
    h = model_fit.response(FREQUENCY, 33.0, 1250.0, 1e8, 1e15, 1e15)
    with pytest.raises(ModelError, match="not a positive real gain"):
        model_fit.fit_integrator(FREQUENCY, -h, "test")


def test_fit_rejects_a_sweep_that_misses_the_pole():
    f = np.logspace(2, 8, 121)
    with pytest.raises(ModelError, match="above the pole's decade"):
        model_fit.fit_integrator(f, model_fit.response(f, 33.0, 1250.0, 1e8, 1e15, 1e15), "test")


def test_fit_rejects_unsorted_frequencies():
    h = model_fit.response(FREQUENCY, 33.0, 1250.0, 1e8, 1e15, 1e15)
    with pytest.raises(ModelError, match="not increasing"):
        model_fit.fit_integrator(FREQUENCY[::-1], h[::-1], "test")


# NOISE

def welch_density(sequence, fs_hz):
    frequency, psd = signal.welch(sequence, fs=fs_hz, nperseg=4096)
    return frequency, np.sqrt(psd)


def test_noise_white_level():
    f = np.array([1.0, 1e3, 1e6])
    density = np.full(3, 300e-12 / math.sqrt(1e4))          # 300 pA in 10 kHz
    sequence = model_fit.noise_sequence(f, density, 2 ** 17, 1.28e6, seed=1)
    frequency, estimate = welch_density(sequence, 1.28e6)
    band = (frequency > 1e3) & (frequency < 3e5)
    assert np.median(estimate[band]) == pytest.approx(density[0], rel=0.05)
    assert np.std(sequence) == pytest.approx(density[0] * math.sqrt(0.64e6), rel=0.05)


def test_noise_flicker_slope_is_kept():
    f = np.logspace(0, 6, 61)
    density = 1e-9 / np.sqrt(f)                             # flicker, -10 dB a decade
    sequence = model_fit.noise_sequence(f, density, 2 ** 18, 1.28e6, seed=2)
    frequency, estimate = welch_density(sequence, 1.28e6)
    low = np.median(estimate[(frequency > 1e3) & (frequency < 2e3)])
    high = np.median(estimate[(frequency > 1e5) & (frequency < 2e5)])
    assert 20 * math.log10(low / high) == pytest.approx(20.0, abs=1.5)


def test_noise_is_seeded():
    f = np.array([1.0, 1e6])
    density = np.array([1e-11, 1e-11])
    first = model_fit.noise_sequence(f, density, 1024, 1.28e6, seed=7)
    assert np.array_equal(first, model_fit.noise_sequence(f, density, 1024, 1.28e6, seed=7))
    assert not np.array_equal(first, model_fit.noise_sequence(f, density, 1024, 1.28e6, seed=8))


def test_period_average_of_white_noise_keeps_its_level():
    # The sinc^2 weights of all images sum to one, so white noise averaged over each period
    # keeps its density; truncating the images at 100 fs loses about 0.1%.
    f = np.array([1.0, 1.28e8])
    density = np.full(2, 2e-12)
    sequence = model_fit.noise_sequence(f, density, 2 ** 17, 1.28e6, seed=3, period_average=True)
    assert np.std(sequence) == pytest.approx(2e-12 * math.sqrt(0.64e6), rel=0.03)


def test_period_average_folds_noise_from_above_fs():
    # Noise only between 2.2 and 3.5 fs: held samples at fs see none of it, a period average
    # sees all of its power weighted by sinc^2, folded below fs / 2.
    f = np.array([1.0, 2.2e6, 2.8e6, 3.5e6, 1.3e7])
    density = np.array([1e-16, 1e-16, 1e-11, 1e-16, 1e-16])
    held = model_fit.noise_sequence(f, density, 2 ** 16, 1.28e6, seed=4)
    averaged = model_fit.noise_sequence(f, density, 2 ** 16, 1.28e6, seed=4, period_average=True)
    grid = np.linspace(2.2e6, 3.5e6, 20001)
    weighted = np.exp(2 * np.interp(np.log(grid), np.log(f), np.log(density)))
    expected = math.sqrt(np.trapezoid(weighted * np.sinc(grid / 1.28e6) ** 2, grid))
    assert np.std(held) < 1e-3 * expected
    assert np.std(averaged) == pytest.approx(expected, rel=0.1)


def test_period_average_needs_the_spectrum_well_past_fs():
    with pytest.raises(ModelError, match="below the 10 fs"):
        model_fit.noise_sequence(np.array([1.0, 2e6]), np.array([1e-11, 1e-11]), 1024, 1.28e6,
                                 seed=1, period_average=True)


@pytest.mark.parametrize("frequency, density, message", [
    ([1.0, 1e3], [1e-11, 1e-11], "below fs / 2"),
    ([1.0, 1e6], [1e-11, float("nan")], "not positive and finite"),
    ([1e6, 1.0], [1e-11, 1e-11], "not positive and increasing"),
])
def test_noise_rejects_a_bad_spectrum(frequency, density, message):
    with pytest.raises(ModelError, match=message):
        model_fit.noise_sequence(np.array(frequency), np.array(density), 1024, 1.28e6, seed=1)


def test_band_rms_of_white_noise():
    f = np.array([1.0, 1e6])
    density = np.array([3e-12, 3e-12])
    assert model_fit.band_rms(f, density, 1.0, 1e4) == pytest.approx(3e-12 * math.sqrt(1e4 - 1),
                                                                     rel=1e-3)


# DECKS AND FILES

def test_circuit_of_drops_includes_control_and_vdd(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text("* title\n.include ../circuits/x.spice\n.param vdd=1.8\nvsup vdd 0 {vdd}\n"
                    ".control\nop\n.endc\n\n.end\n")
    assert model_blocks.circuit_of(deck) == ["vsup vdd 0 {vdd}", ""]
    assert model_blocks.control_of(deck) == ["op"]


def test_without_sections_keeps_the_rest_and_fails_without_headings():
    lines = ["op", "* SWITCHING", "tran 1n 1u", "* TAIL", "tran 1n 2u", "* SWEEPS", "dc v 0 1 0.1",
             "* NOISE", "noise v(a) v dec 10 1 10k"]
    kept = model_blocks.without_sections(lines, "* TAIL", "* NOISE", "deck.spice")
    assert kept == ["op", "* SWITCHING", "tran 1n 1u", "* NOISE", "noise v(a) v dec 10 1 10k"]
    with pytest.raises(ModelError, match="no sections from"):
        model_blocks.without_sections(lines, "* TAIL", "* MISSING", "deck.spice")
    with pytest.raises(ModelError, match="no sections from"):
        model_blocks.without_sections(lines, "* NOISE", "* TAIL", "deck.spice")


def test_dac_bench_has_the_sections_that_the_model_leaves_out():
    control = model_blocks.control_of(model_blocks.BENCHES / "dac.spice")
    kept = model_blocks.without_sections(control, "* OFF-PATH TAIL OF DAC1",
                                         "* NOISE OF DAC1'S CURRENT", "dac.spice")
    # the holding voltage's own sweep stays; the node-range sweeps and the tail's loop go
    assert [line.strip() for line in kept if line.strip().startswith("dc ")] == [
        "dc vhold 0.85 1.0 0.01"]
    assert not any(line.strip().startswith("foreach") for line in kept)
    assert any(line.strip().startswith("noise ") for line in kept)
    assert any(line.strip().startswith("tran ") for line in kept)


def test_read_bits_rejects_short_and_garbled(tmp_path):
    path = tmp_path / "run.bits"
    path.write_text("1\n0\n1\n")
    assert list(model_run.read_bits(path, 3)) == [1.0, -1.0, 1.0]
    with pytest.raises(ModelError, match="3 bits, 4 expected"):
        model_run.read_bits(path, 4)
    path.write_text("1\nx\n1\n")
    with pytest.raises(ModelError, match="neither 0 nor 1"):
        model_run.read_bits(path, 3)
    with pytest.raises(ModelError, match="no such file"):
        model_run.read_bits(tmp_path / "missing.bits", 3)


def test_parameters_must_all_be_there(tmp_path):
    partial = dict(NOMINAL)
    del partial["cmp_trip_a"]
    with pytest.raises(ModelError, match="cmp_trip_a"):
        model_run.write_parameters(tmp_path, partial)


# THE MODEL IN ICARUS

@needs_icarus
def test_model_dc_transfer_carries_the_finite_gain(tmp_path):
    # With A1 = 50 and DAC2 at 0.375 of DAC1 the loop reads u / (1 + 0.375 / A1)
    model_run.write_parameters(tmp_path, NOMINAL)
    bits = model_run.run_model(tmp_path, "dc", 2048, level_a=0.5e-6)
    mean = float(np.mean(bits[512:]))
    assert mean == pytest.approx(0.25 / (1 + 0.375 / 50), abs=2e-3)
    negative = model_run.run_model(tmp_path, "dc_negative", 2048, level_a=-0.5e-6)
    assert float(np.mean(negative[512:])) == pytest.approx(-mean, abs=2e-3)


@needs_icarus
def test_model_tone_is_shaped(tmp_path):
    model_run.write_parameters(tmp_path, NOMINAL)
    points, tone_bin = 4096, 7
    bits = model_run.run_model(tmp_path, "tone", 300 + points, tone_a=1e-6,
                               tone_hz=tone_bin / (points * model_run.PERIOD_S))
    result = bitstream.spectrum(bits[-points:], model_run.FS_HZ, 10e3, tone_bin)
    assert result.sndr_db > 60
    assert result.tone_dbfs == pytest.approx(-6.0, abs=0.2)


@needs_icarus
def test_model_fails_on_an_unknown_parameter(tmp_path):
    model_run.write_parameters(tmp_path, NOMINAL)
    with open(tmp_path / "model.params", "a") as stream:
        stream.write("int3_gain 5\n")
    with pytest.raises(ModelError, match="the model run failed"):
        model_run.run_model(tmp_path, "dc", 16)


@needs_icarus
def test_model_dac_noise_adds_to_full_scale(tmp_path):
    # A constant +0.5 uA on DAC1's level makes full scale 2.5 uA, with DAC2 at 0.3 of it
    name = model_run.write_noise(tmp_path, np.full(2048, 0.5e-6), "dac_noise.txt")
    model_run.write_parameters(tmp_path, NOMINAL, dac_noise_file=name, dac_noise_seed=1)
    bits = model_run.run_model(tmp_path, "dc", 2048, level_a=0.5e-6)
    assert float(np.mean(bits[512:])) == pytest.approx(0.2 / (1 + 0.3 / 50), abs=2e-3)


@needs_icarus
def test_model_fails_when_dac_noise_runs_out(tmp_path):
    name = model_run.write_noise(tmp_path, np.zeros(8), "dac_noise.txt")
    model_run.write_parameters(tmp_path, NOMINAL, dac_noise_file=name, dac_noise_seed=1)
    with pytest.raises(ModelError, match="the model run failed"):
        model_run.run_model(tmp_path, "dc", 64)


@needs_icarus
def test_model_fails_when_noise_runs_out(tmp_path):
    name = model_run.write_noise(tmp_path, np.zeros(8))
    model_run.write_parameters(tmp_path, NOMINAL, name, 1)
    with pytest.raises(ModelError, match="the model run failed"):
        model_run.run_model(tmp_path, "dc", 64)
