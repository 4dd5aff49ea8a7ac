#!/usr/bin/env python3
"""Command bench model: characterises the blocks at signoff's corner and runs the model's tone."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import bitstream
import model_blocks
import model_fit
import model_run
import tone_noise
from model_blocks import ModelError

TONE_POINTS = 2 ** 14
TONE_BIN = 29               # prime, with its third harmonic (87) inside the 128-bin band
SETTLE_PERIODS = 512
TONE_LEVEL = 0.5            # of full scale, -6 dBFS
NOISE_SEED = 20261224       # fixed, so every corner and run draws the same sequence
DAC_NOISE_SEED = 20261225
SHARE_DRAWS = 8             # draws of DAC1's noise whose mean power gives the DAC's share
# loop_tone's own record, for the model beside the transistors
LOOP_TONE_POINTS = 2 ** 12
LOOP_TONE_BIN = 7
LOOP_TONE_SETTLE = 100
FIT_LIMIT_DB = 1.0          # largest magnitude error of a fit up to FIT_CHECK_HZ
FIT_LIMIT_DEG = 10.0


class Noises(NamedTuple):
    """Noise spectra (Hz, A/rtHz) from .noise: INT1's input-referred and DAC1's current."""
    input: tuple
    dac: tuple


def characterise(env):
    """Model parameters at the corner, figures that describe how they were found, and Noises."""
    frequency, h1, noise_frequency, noise_density, inoise_pa = model_blocks.integrator1(env)
    frequency2, h2 = model_blocks.integrator2(env)
    levels, dac_noise = model_blocks.dac(env)
    quantizer = model_blocks.comparator(env)
    clock_to_q_ns = model_blocks.flip_flop(env)

    fits = {"int1": model_fit.fit_integrator(frequency, h1, "INT1"),
            "int2": model_fit.fit_integrator(frequency2, h2, "INT2")}
    parameters = {}
    figures = {}
    for block, fit in fits.items():
        for name in ("gain", "p1_hz", "p2_hz", "z1_hz", "z2_hz"):
            parameters[f"{block}_{name}"] = fit[name]
        figures[f"{block}_gain_db"] = 20 * math.log10(fit["gain"])
        figures[f"{block}_p1_hz"] = fit["p1_hz"]
        figures[f"{block}_p2_hz"] = fit["p2_hz"]
        figures[f"{block}_fit_error_db"] = fit["fit_error_db"]
        figures[f"{block}_fit_error_deg"] = fit["fit_error_deg"]
        if fit["fit_error_db"] > FIT_LIMIT_DB or fit["fit_error_deg"] > FIT_LIMIT_DEG:
            raise ModelError(
                f"{block}: two poles and two zeros miss its .ac by {fit['fit_error_db']:.2f} dB "
                f"and {fit['fit_error_deg']:.1f} deg up to {model_fit.FIT_CHECK_HZ:.3g} Hz")

    parameters.update(levels)
    parameters["dac_delay_ns"] = clock_to_q_ns + levels["dac_delay_ns"]
    parameters.update(quantizer)
    figures.update({
        "fs_ua": 1e6 * (levels["dac1_p_a"] + levels["dac1_n_a"]) / 2,
        "clock_to_q_ns": clock_to_q_ns,
        "loop_delay_ns": parameters["dac_delay_ns"],
        "cmp_delay_ns": quantizer["cmp_delay_ns"],
        "cmp_trip_na": 1e9 * quantizer["cmp_trip_a"],
        "noise_pa": 1e12 * model_fit.band_rms(noise_frequency, noise_density, 1.0,
                                              bitstream.BAND_HZ),
        "int1_inoise_pa": inoise_pa,
        "dac1_noise_pa": 1e12 * model_fit.band_rms(*dac_noise, 1.0, bitstream.BAND_HZ),
        "dac1_noise_half_fs_pa": 1e12 * model_fit.band_rms(*dac_noise, 1.0, model_run.FS_HZ / 2),
    })
    return parameters, figures, Noises((noise_frequency, noise_density), dac_noise)


def dac_sequence(noises, periods, seed=DAC_NOISE_SEED):
    """DAC1's current less its level, averaged over each period as the loop integrates it."""
    return model_fit.noise_sequence(*noises.dac, periods, model_run.FS_HZ, seed,
                                    period_average=True)


def write_noises(folder, parameters, noises, periods):
    """The parameter file with INT1's input noise and DAC1's level noise for a run."""
    sequence = model_fit.noise_sequence(*noises.input, periods, model_run.FS_HZ, NOISE_SEED)
    noise_file = model_run.write_noise(folder, sequence)
    dac_file = model_run.write_noise(folder, dac_sequence(noises, periods), "dac_noise.txt")
    model_run.write_parameters(folder, parameters, noise_file, NOISE_SEED, dac_file,
                               DAC_NOISE_SEED)


def dac_share(bits, noises, tone_bin):
    """DAC1's noise referred to the input at a record's level: its level noise times the bits,
    as the SNDR counts noise, with the mean power of SHARE_DRAWS seeded draws."""
    powers = [bitstream.band_rms(dac_sequence(noises, bits.size, seed) * bits, model_run.FS_HZ,
                                 bitstream.BAND_HZ, tone_bin) ** 2
              for seed in range(DAC_NOISE_SEED, DAC_NOISE_SEED + SHARE_DRAWS)]
    return math.sqrt(sum(powers) / len(powers))


def tone(folder, parameters, noises, input_noise_pa):
    periods = SETTLE_PERIODS + TONE_POINTS
    write_noises(folder, parameters, noises, periods)
    full_scale = (parameters["dac1_p_a"] + parameters["dac1_n_a"]) / 2
    tone_hz = TONE_BIN / (TONE_POINTS * model_run.PERIOD_S)
    bits = model_run.run_model(folder, "tone", periods, tone_a=TONE_LEVEL * full_scale,
                               tone_hz=tone_hz)
    bitstream.check_tone_bin(TONE_BIN, TONE_POINTS, model_run.FS_HZ, bitstream.BAND_HZ)
    result = bitstream.spectrum(bits[-TONE_POINTS:], model_run.FS_HZ, bitstream.BAND_HZ, TONE_BIN)
    bitstream.write_spectrum_csv(Path(folder) / "spectrum.csv", result)
    share_pa = 1e12 * dac_share(bits[-TONE_POINTS:], noises, TONE_BIN)
    return {"sndr_db": result.sndr_db, "tone_dbfs": result.tone_dbfs, "tone_bin": TONE_BIN,
            "noise_seed": NOISE_SEED, "dac_noise_seed": DAC_NOISE_SEED,
            "dac_share_pa": share_pa, "dac_share_ratio": share_pa / input_noise_pa,
            "noise_total_pa": math.hypot(input_noise_pa, share_pa)}


def loop_tone_record(folder, parameters):
    """The model on loop_tone's record, with loop_tone's seeded input noise and no DAC noise,
    as the transistors run it; and the same record without noise."""
    periods = LOOP_TONE_SETTLE + LOOP_TONE_POINTS
    drawn = tone_noise.sequence(periods + 1)
    # loop_tone's source is linear between period starts, so a period holds the mean of two
    name = model_run.write_noise(folder, (drawn[:-1] + drawn[1:]) / 2, "tone_record_noise.txt")
    full_scale = (parameters["dac1_p_a"] + parameters["dac1_n_a"]) / 2
    tone_hz = LOOP_TONE_BIN / (LOOP_TONE_POINTS * model_run.PERIOD_S)
    figures = {}
    for label, noise_file in (("tone_record", name), ("tone_record_quiet", None)):
        model_run.write_parameters(folder, parameters, noise_file, tone_noise.SEED)
        bits = model_run.run_model(folder, label, periods, tone_a=TONE_LEVEL * full_scale,
                                   tone_hz=tone_hz)
        result = bitstream.spectrum(bits[-LOOP_TONE_POINTS:], model_run.FS_HZ, bitstream.BAND_HZ,
                                    LOOP_TONE_BIN)
        figures[f"{label}_sndr_db"] = result.sndr_db
    return figures


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        env = model_blocks.environment()
        folder = Path(env["SIGNOFF_DIR"])
        parameters, figures, noises = characterise(env)
        # ngspice's integral reads 8 to 10% above the spectrum integrated point by point, and
        # the budget is held to the larger (doc/datasheet.md, Noise).
        figures.update(tone(folder, parameters, noises,
                            max(figures["noise_pa"], figures["int1_inoise_pa"])))
        figures.update(loop_tone_record(folder, parameters))
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
