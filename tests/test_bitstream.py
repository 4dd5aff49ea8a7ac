import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import bitstream  # noqa: E402
from bitstream import BitstreamError  # noqa: E402
import reference_modulator as modulator  # noqa: E402

POINTS = 2 ** 14
TONE_BIN = 31


def sine(amplitude, cycles, points=POINTS):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + 0.3)


# READ SAMPLES

def test_read_samples_round_trip(tmp_path):
    bits = modulator.modulate(np.full(64, 0.25))
    path = tmp_path / "bits.txt"
    modulator.write_wrdata(path, bits)

    times, volts = bitstream.read_samples(path)
    assert times.size == volts.size == 64
    assert bitstream.check_step(times, modulator.PERIOD_S) == pytest.approx(modulator.PERIOD_S)
    np.testing.assert_array_equal(bitstream.to_bits(volts, modulator.VDD_V), bits)


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty file"),
    ("wrdata_text_row.txt", "line 5: expected time and voltage"),
    ("wrdata_three_columns.txt", "line 6: expected time and voltage"),
    ("wrdata_nan.txt", "line 4: expected time and voltage"),
    ("wrdata_uneven_step.txt", "time step not uniform"),
])
def test_read_samples_rejects(name, message):
    with pytest.raises(BitstreamError, match=message):
        bitstream.read_samples(CASES / name)


def test_read_samples_missing_file(tmp_path):
    with pytest.raises(BitstreamError, match="no such file"):
        bitstream.read_samples(tmp_path / "bits_pos.txt")


def test_read_samples_single_row(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text(" 0.00000000e+00  1.80000000e+00 \n")
    with pytest.raises(BitstreamError, match="single sample"):
        bitstream.read_samples(path)


def test_read_samples_overflow_is_garbled(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text(" 0.0 1.8\n 1e-6 1e999\n 2e-6 0.0\n")
    with pytest.raises(BitstreamError, match="line 2"):
        bitstream.read_samples(path)


def test_check_step_against_clock_period():
    times = np.arange(100) * modulator.PERIOD_S / 2
    with pytest.raises(BitstreamError, match="not the clock period"):
        bitstream.check_step(times, modulator.PERIOD_S)


# TO BITS

def test_to_bits_direction():
    volts = [0.0, 1.8, 0.1, 1.7, -0.05, 1.85, 0.35, 1.45]
    np.testing.assert_array_equal(bitstream.to_bits(volts, 1.8), [-1, 1, -1, 1, -1, 1, -1, 1])


@pytest.mark.parametrize("level", [0.9, 0.37, 1.43])
def test_to_bits_unsettled(level):
    with pytest.raises(BitstreamError, match="sample 2 at .* unsettled logic level"):
        bitstream.to_bits([0.0, 1.8, level, 1.8], 1.8)


@pytest.mark.parametrize("level", [-0.2, 2.0])
def test_to_bits_outside_rails(level):
    with pytest.raises(BitstreamError, match="outside"):
        bitstream.to_bits([0.0, level, 1.8], 1.8)


def test_to_bits_not_finite():
    with pytest.raises(BitstreamError, match="not finite"):
        bitstream.to_bits([0.0, float("nan"), 1.8], 1.8)


# WINDOWED MEAN

@pytest.mark.parametrize("level", [1.0, -1.0])
def test_windowed_mean_constant(level):
    assert bitstream.windowed_mean(np.full(5000, level), 100, 4096) == level


def test_windowed_mean_pattern_and_sign():
    bits = np.tile([1.0, 1.0, 1.0, -1.0], 1100)
    assert bitstream.windowed_mean(bits, 256, 4096) == pytest.approx(0.5, abs=1e-3)
    assert bitstream.windowed_mean(-bits, 256, 4096) == pytest.approx(-0.5, abs=1e-3)


def test_windowed_mean_is_triangular():
    # triang(3) weighs 0.5, 1, 0.5 where a plain mean would give 1/3
    assert bitstream.windowed_mean([1.0, -1.0, 1.0], 0, 3) == pytest.approx(0.0, abs=1e-12)


def test_windowed_mean_drops_settle():
    bits = np.concatenate([np.ones(300), -np.ones(4096)])
    assert bitstream.windowed_mean(bits, 300, 4096) == -1.0


@pytest.mark.parametrize("level", [0.5, -0.5, 0.1])
def test_windowed_mean_of_modulator(level):
    bits = modulator.modulate(np.full(256 + 4096, level))
    assert bitstream.windowed_mean(bits, 256, 4096) == pytest.approx(level, abs=1e-3)
    assert bitstream.windowed_mean(-bits, 256, 4096) == pytest.approx(-level, abs=1e-3)


def test_windowed_mean_truncated():
    with pytest.raises(BitstreamError, match="record truncated: 4351 samples, 4352 needed"):
        bitstream.windowed_mean(np.ones(4351), 256, 4096)


def test_windowed_mean_truncated_file():
    times, volts = bitstream.read_samples(CASES / "wrdata_short.txt")
    bits = bitstream.to_bits(volts, 1.8)
    with pytest.raises(BitstreamError, match="record truncated"):
        bitstream.windowed_mean(bits, 4, 8)


def test_last_record():
    bits = np.arange(300 + 1024, dtype=float)
    np.testing.assert_array_equal(bitstream.last_record(bits, 300, 1024), bits[300:])
    with pytest.raises(BitstreamError, match="record truncated: 1323 samples, 1324 needed"):
        bitstream.last_record(bits[1:], 300, 1024)


# SPECTRUM

def counted_bins(band_bin, tone_bin):
    bins = np.arange(4, band_bin + 1)
    return bins[np.abs(bins - tone_bin) > 3]


def direct_noise_power(noise, band_bin, tone_bin):
    # Rectangular FFT of the noise alone, one-sided mean-square power
    transform = np.fft.rfft(noise)
    power = 2 * np.abs(transform) ** 2 / noise.size ** 2
    return float(np.sum(power[counted_bins(band_bin, tone_bin)]))


class TestBandRms:
    FS = 1.28e6
    BAND = 320e3

    def test_white_noise_against_direct_fft(self):
        noise = np.random.default_rng(11).normal(0.0, 2e-9, POINTS)
        band_bin = bitstream.band_edge_bin(POINTS, self.FS, self.BAND)
        counted = counted_bins(band_bin, TONE_BIN).size
        rms = bitstream.band_rms(noise, self.FS, self.BAND, TONE_BIN)
        assert rms == pytest.approx(2e-9 * math.sqrt(2 * counted / POINTS), rel=0.03)
        assert rms == pytest.approx(math.sqrt(direct_noise_power(noise, band_bin, TONE_BIN)),
                                    rel=0.03)

    def test_in_band_sine_counts_and_the_tone_does_not(self):
        assert bitstream.band_rms(sine(3e-9, 1031), self.FS, self.BAND, TONE_BIN) == \
            pytest.approx(3e-9 / math.sqrt(2), rel=1e-3)
        assert bitstream.band_rms(sine(3e-9, TONE_BIN), self.FS, self.BAND, TONE_BIN) < 1e-14
        assert bitstream.band_rms(sine(3e-9, 6001), self.FS, self.BAND, TONE_BIN) < 1e-14

    def test_rejects_a_garbled_record(self):
        values = sine(1e-9, 1031)
        values[5] = np.nan
        with pytest.raises(BitstreamError, match="not finite"):
            bitstream.band_rms(values, self.FS, self.BAND, TONE_BIN)
        with pytest.raises(BitstreamError, match="power of two"):
            bitstream.band_rms(sine(1e-9, 1031)[:1000], self.FS, self.BAND, TONE_BIN)


class TestSyntheticTone:
    FS = 1.28e6
    BAND = 320e3           # a wide band averages the noise estimate down to about 0.1 dB
    TONE = 1031
    AMPLITUDE = 0.5
    SIGMA = 1e-3

    def measure(self, amplitude, sigma):
        noise = np.random.default_rng(7).normal(0.0, sigma, POINTS)
        result = bitstream.spectrum(sine(amplitude, self.TONE) + noise, self.FS, self.BAND, self.TONE)
        return result, noise

    def expected_db(self, band_bin):
        counted = counted_bins(band_bin, self.TONE).size
        noise = 2 * self.SIGMA ** 2 * counted / POINTS
        return 10 * math.log10((self.AMPLITUDE ** 2 / 2) / noise)

    def test_sndr_analytic_and_direct(self):
        result, noise = self.measure(self.AMPLITUDE, self.SIGMA)
        assert result.band_bin == 4096
        assert result.sndr_db == pytest.approx(self.expected_db(result.band_bin), abs=0.5)

        direct = 10 * math.log10(
            (self.AMPLITUDE ** 2 / 2) / direct_noise_power(noise, result.band_bin, self.TONE))
        assert result.sndr_db == pytest.approx(direct, abs=0.5)

    @pytest.mark.parametrize("amplitude_scale, sigma_scale", [(0.5, 1.0), (1.0, 2.0), (1.0, math.sqrt(2))])
    def test_tolerance_catches_errors(self, amplitude_scale, sigma_scale):
        result, _ = self.measure(self.AMPLITUDE * amplitude_scale, self.SIGMA * sigma_scale)
        assert abs(result.sndr_db - self.expected_db(result.band_bin)) > 1.5

    @pytest.mark.parametrize("amplitude, dbfs", [(1.0, 0.0), (0.5, -6.02)])
    def test_tone_dbfs(self, amplitude, dbfs):
        result, _ = self.measure(amplitude, 1e-6)
        assert result.tone_dbfs == pytest.approx(dbfs, abs=0.1)

    def test_axes(self):
        result, _ = self.measure(self.AMPLITUDE, self.SIGMA)
        assert result.frequency_hz.size == result.power_dbfs.size == POINTS // 2 + 1
        assert result.frequency_hz[self.TONE] == pytest.approx(self.TONE * self.FS / POINTS)
        assert result.frequency_hz[-1] == pytest.approx(self.FS / 2)
        assert np.argmax(result.power_dbfs) in (self.TONE - 1, self.TONE, self.TONE + 1)


@pytest.fixture(scope="module")
def tone_bits():
    inputs = modulator.tone(POINTS, TONE_BIN, 0.5, settle=256)
    return modulator.modulate(inputs)[-POINTS:]


class TestModulatorStream:

    @pytest.mark.parametrize("fs", [1 / 7.8125e-07, 1.28e6 * (1 + 1e-12)])
    def test_band_edge_after_period_rounding(self, tone_bits, fs):
        assert bitstream.spectrum(tone_bits, fs, bitstream.BAND_HZ, TONE_BIN).band_bin == 128

    def test_sndr(self, tone_bits):
        # Linear model of the ideal loop gives 73.2 dB at -6 dBFS in OSR 64; the sign
        # quantizer's gain loses a few dB, a band twice too wide loses about 15
        result = bitstream.spectrum(tone_bits, modulator.FS_HZ, bitstream.BAND_HZ, TONE_BIN)
        assert 65 < result.sndr_db < 80
        assert result.tone_dbfs == pytest.approx(-6.0, abs=0.3)

    def test_inverted_bits(self, tone_bits):
        straight = bitstream.spectrum(tone_bits, modulator.FS_HZ, bitstream.BAND_HZ, TONE_BIN)
        inverted = bitstream.spectrum(-tone_bits, modulator.FS_HZ, bitstream.BAND_HZ, TONE_BIN)
        assert inverted.sndr_db == pytest.approx(straight.sndr_db, abs=1e-9)
        assert inverted.tone_dbfs == pytest.approx(straight.tone_dbfs, abs=1e-9)


class TestSpectrumRejects:
    FS = 1.28e6

    def noisy(self, amplitude, cycles, points=POINTS):
        noise = np.random.default_rng(3).normal(0.0, 1e-4, points)
        return sine(amplitude, cycles, points) + noise

    @pytest.mark.parametrize("cycles", [31.5, 31.2, 30.9])
    def test_non_integer_tone(self, cycles):
        with pytest.raises(BitstreamError, match="not coherent"):
            bitstream.spectrum(self.noisy(0.5, cycles), self.FS, 10e3, TONE_BIN)

    def test_tone_in_another_bin(self):
        with pytest.raises(BitstreamError, match="not coherent or no tone: the largest in-band bin is 37"):
            bitstream.spectrum(self.noisy(0.5, 37), self.FS, 10e3, TONE_BIN)

    def test_no_tone(self):
        with pytest.raises(BitstreamError, match="not coherent or no tone"):
            bitstream.spectrum(self.noisy(0.0, TONE_BIN), self.FS, 10e3, TONE_BIN)

    @pytest.mark.parametrize("tone_bin", [32, 64, 30])
    def test_tone_bin_not_coprime(self, tone_bin):
        with pytest.raises(BitstreamError, match="not coprime"):
            bitstream.spectrum(self.noisy(0.5, tone_bin), self.FS, 10e3, tone_bin)

    @pytest.mark.parametrize("tone_bin", [31.0, "31", True])
    def test_tone_bin_not_integer(self, tone_bin):
        with pytest.raises(BitstreamError, match="must be an integer"):
            bitstream.spectrum(self.noisy(0.5, 31), self.FS, 10e3, tone_bin)

    @pytest.mark.parametrize("tone_bin", [5, 127, 8193])
    def test_tone_bin_out_of_range(self, tone_bin):
        with pytest.raises(BitstreamError, match="main lobe|above Nyquist"):
            bitstream.spectrum(self.noisy(0.5, TONE_BIN), self.FS, 10e3, tone_bin)

    @pytest.mark.parametrize("points", [10000, 12288, 512])
    def test_length_not_power_of_two(self, points):
        with pytest.raises(BitstreamError, match="power of two of at least 1024"):
            bitstream.spectrum(self.noisy(0.5, 11, points), self.FS, 10e3, 11)

    def test_not_finite(self):
        samples = self.noisy(0.5, TONE_BIN)
        samples[100] = np.nan
        with pytest.raises(BitstreamError, match="sample 100 is nan"):
            bitstream.spectrum(samples, self.FS, 10e3, TONE_BIN)


# TONE BIN AND LEVEL

@pytest.mark.parametrize("points, tone_bin", [(4096, 7), (16384, 29), (16384, 31), (16384, 37), (16384, 41)])
def test_tone_bin_accepted(points, tone_bin):
    assert bitstream.check_tone_bin(tone_bin, points, 1.28e6, bitstream.BAND_HZ) == tone_bin


@pytest.mark.parametrize("points, tone_bin, message", [
    (4096, 13, "third harmonic"),
    (4096, 9, "not prime"),
    (16384, 43, "third harmonic"),
    (16384, 53, "third harmonic"),
    (16384, 39, "not prime"),
    (16384, 1, "at least 2"),
    (16384, 31.0, "must be an integer"),
    (16384, "31", "must be an integer"),
])
def test_tone_bin_rejected(points, tone_bin, message):
    with pytest.raises(BitstreamError, match=message):
        bitstream.check_tone_bin(tone_bin, points, 1.28e6, bitstream.BAND_HZ)


@pytest.mark.parametrize("amplitude, full_scale, dbfs", [
    (1e-6, 2e-6, -6.0206),
    (2e-6, 1e-6, 6.0206),
    (1e-6, 4e-6, -12.0412),
    (0.995e-6, 1.99e-6, -6.0206),
])
def test_level_dbfs(amplitude, full_scale, dbfs):
    assert bitstream.level_dbfs(amplitude, full_scale) == pytest.approx(dbfs, abs=1e-4)


@pytest.mark.parametrize("amplitude, full_scale", [(0, 2e-6), (-1e-6, 2e-6), (1e-6, 0), (1e-6, float("nan"))])
def test_level_dbfs_rejects(amplitude, full_scale):
    with pytest.raises(BitstreamError, match="must be a positive number"):
        bitstream.level_dbfs(amplitude, full_scale)


# LOG

def test_parse_log_forms(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "No. of Data Rows : 41877\n"
        "IFS_POS_A           =  2.020000e-06 from=  2.000000e-04 to=  3.400000e-03\n"
        "   iin_pos_a = 1.01e-06\n"
        "tone_bin = 3.100000e+01\n"
        "bad_one = failed\n"
        "glued = 1.0e-6abc\n"
        "pair = 1.0,2.0\n"
        "not_a_number = nan\n")
    values = bitstream.parse_log(path)
    assert values == {"ifs_pos_a": 2.02e-06, "iin_pos_a": 1.01e-06, "tone_bin": 31.0}
    assert set(values.failed) == {"bad_one", "glued", "pair", "not_a_number"}


def test_parse_log_failure_poisons_name(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ifs_pos_a = 2.0e-06\nifs_pos_a = failed\nifs_pos_a = 2.0e-06\n")
    values = bitstream.parse_log(path)
    assert "ifs_pos_a" not in values
    with pytest.raises(BitstreamError, match="ifs_pos_a \\(printed as 'failed'\\)"):
        bitstream.require(values, ["ifs_pos_a"])


def test_require_names_every_missing_figure():
    values = bitstream.parse_log(CASES / "run_dc_failed.log")
    with pytest.raises(BitstreamError) as caught:
        bitstream.require(values, ["vdd_v", "ifs_pos_a", "tone_bin", "iin_neg_a"])
    message = str(caught.value)
    assert "ifs_pos_a (printed as 'failed')" in message
    assert "tone_bin (not printed)" in message
    assert "vdd_v" not in message and "iin_neg_a" not in message


def test_require_returns_in_order():
    values = bitstream.parse_log(CASES / "run_dc.log")
    assert bitstream.require(values, ["vdd_v", "record_periods", "iin_neg_a"]) == (1.8, 4096.0, -9.9e-07)


def test_parse_log_missing_file(tmp_path):
    with pytest.raises(BitstreamError, match="no such file"):
        bitstream.parse_log(tmp_path / "run.log")


@pytest.mark.parametrize("value", [256.5, float("nan"), -1.0])
def test_as_count_rejects(value):
    with pytest.raises(BitstreamError, match="settle_periods"):
        bitstream.as_count(value, "settle_periods", 0)


# DC FIGURES

def test_dc_figures():
    figures = bitstream.dc_figures(0.51, -0.49, 1.01e-6, 2.02e-6, -0.99e-6, 1.98e-6)
    assert figures["error_pos_pct"] == pytest.approx(1.0)
    assert figures["error_neg_pct"] == pytest.approx(1.0)
    assert figures["fs_ua"] == pytest.approx(2.0)


@pytest.mark.parametrize("ifs", [0.0, -2e-6, float("nan")])
def test_dc_figures_need_positive_full_scale(ifs):
    with pytest.raises(BitstreamError, match="ifs_pos_a must be a positive number"):
        bitstream.dc_figures(0.5, -0.5, 1e-6, ifs, -1e-6, 2e-6)
