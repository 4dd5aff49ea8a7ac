"""Bitstream figures of the hip-mirror loop benches."""

import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import windows

BAND_HZ = 10e3

STEP_TOLERANCE = 1e-3       # of the time step
LOW_LEVEL = 0.2             # of vdd
HIGH_LEVEL = 0.8            # of vdd
RAIL_MARGIN_V = 0.1

RUNNING_MEAN_PERIODS = 96
RECOVERY_BAND = 0.01        # of full scale

MIN_FFT_POINTS = 2 ** 10
LEAKAGE_BINS = 3            # bins 0..3 hold DC and its window leakage
LOBE_BINS = 3               # half width of the Blackman main lobe
CENTRE_TOLERANCE_BINS = 0.05
FULL_SCALE_POWER = 0.5      # mean square of a full-scale sine
POWER_FLOOR = 1e-30

SPECTRUM_HEADER = "frequency_hz,power_dbfs"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LOG_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")


class BitstreamError(ValueError):
    pass


# CHECKED ARGUMENTS

def _vector(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise BitstreamError(f"{what}: expected a 1-D record, got shape {array.shape}")
    if array.size == 0:
        raise BitstreamError(f"{what}: record is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise BitstreamError(f"{what}: sample {bad[0]} is {array[bad[0]]} ({bad.size} not finite)")
    return array


def _count(value, what, minimum):
    if isinstance(value, bool):
        raise BitstreamError(f"{what} must be an integer, got {value!r}")
    try:
        count = operator.index(value)
    except TypeError:
        raise BitstreamError(f"{what} must be an integer, got {value!r}") from None
    if count < minimum:
        raise BitstreamError(f"{what} must be at least {minimum}, got {count}")
    return count


def _positive(value, what):
    number = float(value)
    if not (math.isfinite(number) and number > 0):
        raise BitstreamError(f"{what} must be a positive number, got {value!r}")
    return number


def _number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def as_count(value, what, minimum=0):
    """Integer figure printed by ngspice as a float (256 prints as 2.560000e+02)."""
    number = float(value)
    if not math.isfinite(number) or abs(number - round(number)) > 1e-6 * max(1.0, abs(number)):
        raise BitstreamError(f"{what} must be a whole number, got {value!r}")
    return _count(int(round(number)), what, minimum)


# SAMPLES

def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise BitstreamError(f"{path}: not a text file ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise BitstreamError(f"{path}: empty file")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        values = [_number(field) for field in fields]
        if len(fields) != 2 or None in values:
            raise BitstreamError(
                f"{path} line {number}: expected time and voltage as two finite numbers, "
                f"got {line.strip()[:60]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BitstreamError(f"{path}: a single sample has no time step")

    data = np.array(rows)
    times = data[:, 0].copy()
    volts = data[:, 1].copy()

    step = (times[-1] - times[0]) / (times.size - 1)
    if not step > 0:
        raise BitstreamError(f"{path}: time does not increase")
    deviation = np.abs(np.diff(times) - step)
    worst = int(np.argmax(deviation))
    if deviation[worst] > STEP_TOLERANCE * step:
        raise BitstreamError(
            f"{path}: time step not uniform, lines {worst + 1} to {worst + 2} are "
            f"{times[worst + 1] - times[worst]:.6g} s apart against a mean step of {step:.6g} s")
    return times, volts


def check_step(times, period):
    times = _vector(times, "times")
    period = _positive(period, "clock period")
    if times.size < 2:
        raise BitstreamError("times: a single sample has no time step")
    step = (times[-1] - times[0]) / (times.size - 1)
    if abs(step - period) > STEP_TOLERANCE * period:
        raise BitstreamError(
            f"sample step {step:.6g} s is not the clock period {period:.6g} s, "
            f"so the rows are not one per bit")
    return step


def to_bits(volts, vdd):
    volts = _vector(volts, "voltages")
    vdd = _positive(vdd, "vdd")

    outside = (volts < -RAIL_MARGIN_V) | (volts > vdd + RAIL_MARGIN_V)
    if outside.any():
        index = int(np.argmax(outside))
        raise BitstreamError(
            f"sample {index} at {volts[index]:.4g} V is outside "
            f"{-RAIL_MARGIN_V:.4g}..{vdd + RAIL_MARGIN_V:.4g} V ({int(outside.sum())} samples)")

    # A level between the limits is a metastable or broken bit, never rounded
    unsettled = (volts > LOW_LEVEL * vdd) & (volts < HIGH_LEVEL * vdd)
    if unsettled.any():
        index = int(np.argmax(unsettled))
        raise BitstreamError(
            f"sample {index} at {volts[index]:.4g} V is an unsettled logic level, between "
            f"{LOW_LEVEL * vdd:.4g} and {HIGH_LEVEL * vdd:.4g} V ({int(unsettled.sum())} samples)")

    return np.where(volts > 0.5 * vdd, 1.0, -1.0)


# MEAN

def _checked_record(bits, settle, length, use):
    bits = _vector(bits, "bits")
    settle = _count(settle, "settle", 0)
    length = _count(length, "length", 1)
    if bits.size < settle + length:
        raise BitstreamError(
            f"record truncated: {bits.size} samples, {settle + length} needed "
            f"({settle} settle and {length} {use})")
    return bits, settle, length


def windowed_mean(bits, settle, length):
    """Triangular-weighted mean in +-1 coding, so 100 times it is % of full scale."""
    bits, settle, length = _checked_record(bits, settle, length, "averaged")

    # triang rather than bartlett, whose zero end points would drop two samples
    weights = windows.triang(length)
    record = bits[settle:settle + length]
    return float(np.sum(weights * record) / np.sum(weights))


def last_record(bits, settle, length):
    """The last length samples, provided the record also covers the settle time."""
    bits, settle, length = _checked_record(bits, settle, length, "in the FFT")
    return bits[-length:]


def record_after(bits, skip, length):
    """The length samples that follow the first skip ones."""
    bits, skip, length = _checked_record(bits, skip, length, "after them")
    return bits[skip:skip + length]


# OVERLOAD RECOVERY

def running_mean(bits, length=RUNNING_MEAN_PERIODS):
    """Triangular-weighted mean of bits[n:n + length] for every n, in +-1 coding.

    The mean is placed at the window's first period, so a loop that has recovered by period n
    reads clean from n on. The second-order loop leaves its quantization error as
    (1 - z^-1)^2 E, and the triangle sums that to a residue falling as 1 / length^2: 96 periods
    leave at most 0.32% FS over +-0.6 FS in the ideal loop, a third of the 1% FS band, where a
    plain 96-period average leaves 3%.
    """
    bits = _vector(bits, "bits")
    length = _count(length, "length", 1)
    if bits.size < length:
        raise BitstreamError(f"record truncated: {bits.size} samples, a running mean needs {length}")
    weights = windows.triang(length)
    return np.correlate(bits, weights / np.sum(weights), mode="valid")


def recovery_periods(bits, ideal, band=RECOVERY_BAND, length=RUNNING_MEAN_PERIODS):
    """First period from which every running mean to the end of the record is within band of ideal.

    bits start at the end of the overload. The recovered stretch must hold at least one window
    length of running means, or the record can't show that the mean stays in the band.
    """
    means = running_mean(bits, length)
    ideal = float(ideal)
    if not (math.isfinite(ideal) and abs(ideal) < 1):
        raise BitstreamError(f"ideal mean {ideal!r} is not inside +-1")
    band = _positive(band, "band")

    outside = np.flatnonzero(np.abs(means - ideal) > band)
    first = int(outside[-1]) + 1 if outside.size else 0
    if means.size - first < length:
        where = f"last outside at period {first - 1}" if first else "record too short"
        raise BitstreamError(
            f"running mean not back within {100 * band:g}% FS of {100 * ideal:+.2f}% FS for "
            f"{length} periods by the end of the record ({where}, {bits.size} periods)")
    return first


# SPECTRUM

def band_edge_bin(points, fs, band_hz):
    # Margin keeps an exact edge (128 at 2^14 points) from flooring to 127 when fs comes
    # from a rounded clock period
    band_bin = math.floor(band_hz * points / fs + 1e-6)
    if band_bin > points // 2:
        raise BitstreamError(f"band edge {band_hz:.6g} Hz is above Nyquist at fs {fs:.6g} Hz")
    return band_bin


def check_tone_bin(tone_bin, points, fs, band_hz):
    """A prime bin whose third harmonic, main lobe and all, is counted in the band."""
    tone_bin = _count(tone_bin, "tone_bin", 2)
    points = _count(points, "points", 1)
    fs = _positive(fs, "fs")
    band_hz = _positive(band_hz, "band_hz")
    divisor = next((d for d in range(2, math.isqrt(tone_bin) + 1) if tone_bin % d == 0), None)
    if divisor is not None:
        raise BitstreamError(f"tone bin {tone_bin} is not prime (divisible by {divisor})")
    band_bin = band_edge_bin(points, fs, band_hz)
    if 3 * tone_bin + LOBE_BINS > band_bin:
        raise BitstreamError(
            f"tone bin {tone_bin}: its third harmonic (bins {3 * tone_bin - LOBE_BINS}.."
            f"{3 * tone_bin + LOBE_BINS}) is not inside the band edge, bin {band_bin}")
    return tone_bin


def level_dbfs(amplitude, full_scale):
    """Level of a sine against full scale, a sine whose peak is the DAC1 current."""
    amplitude = _positive(amplitude, "amplitude")
    full_scale = _positive(full_scale, "full scale")
    return 20 * math.log10(amplitude / full_scale)


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    tone_dbfs: float
    frequency_hz: np.ndarray
    power_dbfs: np.ndarray
    band_bin: int


def _record_bins(points, fs, band_hz, tone_bin):
    """Band edge bin and the bins counted as noise: in band, past DC's leakage, off the tone."""
    if points < MIN_FFT_POINTS or points & (points - 1):
        raise BitstreamError(
            f"record of {points} samples: the FFT needs a power of two of at least {MIN_FFT_POINTS}")
    fs = _positive(fs, "fs")
    band_hz = _positive(band_hz, "band_hz")
    tone_bin = _count(tone_bin, "tone_bin", 1)
    if tone_bin > points // 2:
        raise BitstreamError(f"tone bin {tone_bin} is above Nyquist ({points // 2})")
    if math.gcd(tone_bin, points) != 1:
        raise BitstreamError(
            f"tone bin {tone_bin} is not coprime with {points} points, so the record "
            f"repeats within itself; use an odd bin")

    band_bin = band_edge_bin(points, fs, band_hz)
    first = LEAKAGE_BINS + 1
    if tone_bin - LOBE_BINS < first or tone_bin + LOBE_BINS > band_bin:
        raise BitstreamError(
            f"tone bin {tone_bin}: its main lobe (bins {tone_bin - LOBE_BINS}..{tone_bin + LOBE_BINS}) "
            f"must lie within bins {first}..{band_bin}")
    counted = np.arange(first, band_bin + 1)
    return band_bin, counted[np.abs(counted - tone_bin) > LOBE_BINS]


def _power(values):
    # Scaled to mean-square power, so a sine of amplitude A sums to A^2/2 over its lobe
    # and white noise of variance s^2 gives 2 s^2 / N in every bin, whatever the window
    points = values.size
    window = windows.blackman(points, sym=False)
    power = np.abs(np.fft.rfft(values * window)) ** 2 / (points * np.sum(window ** 2))
    power[1:-1] *= 2
    return power


def band_rms(values, fs, band_hz, tone_bin):
    """RMS of a record over the bins that the SNDR counts as noise, in the record's unit."""
    values = _vector(values, "values")
    _, counted = _record_bins(values.size, fs, band_hz, tone_bin)
    return math.sqrt(float(np.sum(_power(values)[counted])))


def spectrum(bits, fs, band_hz, tone_bin):
    bits = _vector(bits, "bits")
    points = bits.size
    band_bin, counted = _record_bins(points, fs, band_hz, tone_bin)
    first = LEAKAGE_BINS + 1
    power = _power(bits)

    # Coherence
    peak = first + int(np.argmax(power[first:band_bin + 1]))
    if abs(peak - tone_bin) > 1:
        raise BitstreamError(
            f"not coherent or no tone: the largest in-band bin is {peak}, the tone bin {tone_bin}")
    lobe = np.arange(tone_bin - LOBE_BINS, tone_bin + LOBE_BINS + 1)
    signal = float(np.sum(power[lobe]))
    centre = float(np.sum((lobe - tone_bin) * power[lobe]) / signal)
    if abs(centre) > CENTRE_TOLERANCE_BINS:
        raise BitstreamError(
            f"not coherent: the tone centre is {centre:+.3f} bin off bin {tone_bin}")

    # SNDR
    noise = float(np.sum(power[counted]))
    if not noise > 0:
        raise BitstreamError("no noise in band, so the record is no bitstream")

    return Spectrum(
        sndr_db=10 * math.log10(signal / noise),
        tone_dbfs=10 * math.log10(signal / FULL_SCALE_POWER),
        frequency_hz=np.arange(power.size) * fs / points,
        power_dbfs=10 * np.log10(np.maximum(power, POWER_FLOOR) / FULL_SCALE_POWER),
        band_bin=band_bin,
    )


def write_spectrum_csv(path, result):
    rows = np.column_stack([result.frequency_hz, result.power_dbfs])
    np.savetxt(path, rows, fmt="%.9g", delimiter=",", header=SPECTRUM_HEADER, comments="")


def read_spectrum_csv(path):
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[0].strip() != SPECTRUM_HEADER:
        raise BitstreamError(f"{path}: first line must be {SPECTRUM_HEADER!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        values = [_number(field.strip()) for field in fields]
        if len(fields) != 2 or None in values:
            raise BitstreamError(
                f"{path} line {number}: expected two finite numbers, got {line.strip()[:60]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BitstreamError(f"{path}: fewer than two spectrum rows")

    data = np.array(rows)
    frequency, power = data[:, 0].copy(), data[:, 1].copy()
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise BitstreamError(f"{path}: frequencies must rise from zero or above")
    return frequency, power


# DC FIGURES

def dc_figures(mean_pos, mean_neg, iin_pos_a, ifs_pos_a, iin_neg_a, ifs_neg_a):
    ifs_pos_a = _positive(ifs_pos_a, "ifs_pos_a")
    ifs_neg_a = _positive(ifs_neg_a, "ifs_neg_a")
    return {
        "mean_pos": mean_pos,
        "mean_neg": mean_neg,
        "error_pos_pct": 100 * (mean_pos - iin_pos_a / ifs_pos_a),
        "error_neg_pct": 100 * (mean_neg - iin_neg_a / ifs_neg_a),
        "fs_ua": 1e6 * (ifs_pos_a + ifs_neg_a) / 2,
        "level_pos": iin_pos_a / ifs_pos_a,
        "level_neg": -iin_neg_a / ifs_neg_a,
    }


# OVERLOAD FIGURES

def overload_figures(after_pos, after_neg, iin_pos_a, ifs_pos_a, iin_neg_a, ifs_neg_a, mean_length):
    """Recovery and mean afterwards of each polarity; after_* start at the end of the overload."""
    figures = {}
    for name, after, iin, ifs in (("pos", after_pos, iin_pos_a, ifs_pos_a),
                                  ("neg", after_neg, iin_neg_a, ifs_neg_a)):
        ifs = _positive(ifs, f"ifs_{name}_a")
        ideal = iin / ifs
        after = _vector(after, f"bits after the {name} overload")
        mean = windowed_mean(after, max(after.size - mean_length, 0), mean_length)
        figures[f"recovery_{name}_periods"] = recovery_periods(after, ideal)
        figures[f"mean_{name}"] = mean
        figures[f"error_{name}_pct"] = 100 * (mean - ideal)
        figures[f"level_{name}"] = abs(ideal)
    figures["fs_ua"] = 1e6 * (ifs_pos_a + ifs_neg_a) / 2
    return figures


# LOG

class LogValues(dict):
    """Numbers by lower-case name; names printed with a non-numeric value go to failed."""

    def __init__(self):
        super().__init__()
        self.failed = {}


def parse_log(path):
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path}: no such file")
    values = LogValues()
    for line in path.read_text(errors="replace").splitlines():
        match = LOG_LINE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)

        # ngspice may follow a measure with "from= ... to= ..." or "at= ..."
        number = NUMBER.match(text)
        value = None
        if number and (number.end() == len(text) or text[number.end()].isspace()):
            value = _number(number.group())

        # A failure anywhere poisons the name, so a stale number never passes
        if value is None:
            values.failed[name] = text
            values.pop(name, None)
        elif name not in values.failed:
            values[name] = value
    return values


def require(values, names):
    """The named figures in order; raises naming every one that is missing."""
    failed = getattr(values, "failed", {})
    missing = []
    for name in names:
        key = name.lower()
        value = values.get(key)
        if key in failed:
            missing.append(f"{name} (printed as {failed[key]!r})")
        elif value is None:
            missing.append(f"{name} (not printed)")
        elif not math.isfinite(value):
            missing.append(f"{name} (printed as {value})")
    if missing:
        raise BitstreamError("missing figures: " + ", ".join(missing))
    return tuple(values[name.lower()] for name in names)
