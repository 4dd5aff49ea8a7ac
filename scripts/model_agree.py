#!/usr/bin/env python3
"""Command bench model_agree: the transistor loop and the model at -0.5, 0 and +0.5 FS."""

import argparse
import sys
from pathlib import Path

import bitstream
import model_bench
import model_blocks
import model_run
from model_blocks import BENCHES, CIRCUITS, ModelError

# Zero input as loop_zero: 32 settling and 96 averaged periods. Each DC level settles for 50
# periods and averages 256. The noiseless transistor loop at -0.5 FS once held an excursion of
# about 3.5% FS for some 50 periods, which a 128-period window read as 1.1% FS, while the model
# runs with its input noise (doc/failures.rst); the loop settles from a level step in about 20
# periods.
ZERO_SETTLE_PERIODS = 32
ZERO_RECORD_PERIODS = 96
SETTLE_PERIODS = 50
RECORD_PERIODS = 256
LEVEL = 0.5
ZERO_SEGMENT = ZERO_SETTLE_PERIODS + ZERO_RECORD_PERIODS
SEGMENT = SETTLE_PERIODS + RECORD_PERIODS
PERIOD_S = model_run.PERIOD_S

LOOP_FIGURES = ("ifs_zero_a", "ifs_pos_a", "ifs_neg_a", "vdd_v", "clock_period_s")


def loop_deck(env):
    """The loop benches' modulator, stimulus and time steps, with the levels of this bench."""
    circuit = model_blocks.subcircuit_of(CIRCUITS / "modulator.spice", "modulator")
    circuit += model_blocks.circuit_of(BENCHES / "loop_steps.spice")
    circuit += model_blocks.circuit_of(BENCHES / "loop_stimulus.spice")
    circuit += ["iin 0 iin_p pwl(0 0 100u 0 100.001u 0)"]
    zero_stop = ZERO_SEGMENT * PERIOD_S
    zero_from = ZERO_SETTLE_PERIODS * PERIOD_S
    record_from = SETTLE_PERIODS * PERIOD_S
    neg_start = SEGMENT * PERIOD_S
    neg_record = (SEGMENT + SETTLE_PERIODS) * PERIOD_S
    stop = 2 * SEGMENT * PERIOD_S
    control = [
        "save v(dout) v(vdd) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n)",
        "let clock_period_s = 781.25n",
        "print clock_period_s",
        "",
        "* ZERO INPUT; FULL SCALE OVER ITS RECORD",
        f"tran 781.25n {zero_stop:.9g}",
        "let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)",
        f"meas tran ifs_zero_a avg idac1 from={zero_from:.9g} to={zero_stop:.9g}",
        f"meas tran vdd_v avg v(vdd) from={zero_from:.9g} to={zero_stop:.9g}",
        "",
        "* +0.5 FS, THEN -0.5 FS",
        "* Set before linearize, which makes a new plot without these vectors.",
        f"let iin_pos_a = {LEVEL} * ifs_zero_a",
        f"let iin_neg_a = -{LEVEL} * ifs_zero_a",
        "print iin_pos_a iin_neg_a",
        f"alter @iin[pwl] = [ 0 $&iin_pos_a {neg_start:.9g} $&iin_pos_a {neg_start + 1e-9:.9g}"
        " $&iin_neg_a ]",
        "linearize v(dout)",
        "wrdata loop_zero.txt v(dout)",
        f"tran 781.25n {stop:.9g}",
        "let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)",
        f"meas tran ifs_pos_a avg idac1 from={record_from:.9g} to={neg_start:.9g}",
        f"meas tran ifs_neg_a avg idac1 from={neg_record:.9g} to={stop:.9g}",
        "linearize v(dout)",
        "wrdata loop_dc.txt v(dout)",
    ]
    return model_blocks.deck("model_agree: the loop on transistors", env, circuit, control,
                             kit_cells=True)


def transistor_means(env):
    folder = Path(env["SIGNOFF_DIR"])
    values = model_blocks.run_deck(folder, "loop", loop_deck(env), minutes=90)
    ifs_zero, ifs_pos, ifs_neg, vdd, period = bitstream.require(values, LOOP_FIGURES)
    iin_pos, iin_neg = bitstream.require(values, ("iin_pos_a", "iin_neg_a"))

    def bits(name):
        times, volts = bitstream.read_samples(folder / name)
        bitstream.check_step(times, period)
        return bitstream.to_bits(volts, vdd)

    zero = bitstream.windowed_mean(bits("loop_zero.txt"), ZERO_SETTLE_PERIODS, ZERO_RECORD_PERIODS)
    dc = bits("loop_dc.txt")
    positive = bitstream.windowed_mean(dc, SETTLE_PERIODS, RECORD_PERIODS)
    negative = bitstream.windowed_mean(dc, SEGMENT + SETTLE_PERIODS, RECORD_PERIODS)
    return {"zero": zero, "pos": positive, "neg": negative,
            "iin_pos_a": iin_pos, "iin_neg_a": iin_neg,
            "fs_zero_ua": 1e6 * ifs_zero, "fs_pos_ua": 1e6 * ifs_pos, "fs_neg_ua": 1e6 * ifs_neg}


def model_means(folder, parameters, noises, iin_pos, iin_neg):
    model_bench.write_noises(folder, parameters, noises, 2 * SEGMENT)
    zero = model_run.run_model(folder, "agree_zero", ZERO_SEGMENT)
    dc = model_run.run_model(folder, "agree_dc", 2 * SEGMENT, level_a=iin_pos, step_a=iin_neg,
                             step_period=SEGMENT)
    return {"zero": bitstream.windowed_mean(zero, ZERO_SETTLE_PERIODS, ZERO_RECORD_PERIODS),
            "pos": bitstream.windowed_mean(dc, SETTLE_PERIODS, RECORD_PERIODS),
            "neg": bitstream.windowed_mean(dc, SEGMENT + SETTLE_PERIODS, RECORD_PERIODS)}


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        env = model_blocks.environment()
        folder = Path(env["SIGNOFF_DIR"])
        parameters, _, noises = model_bench.characterise(env)
        transistors = transistor_means(env)
        model = model_means(folder, parameters, noises, transistors["iin_pos_a"],
                            transistors["iin_neg_a"])
    except (ModelError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1

    figures = {}
    for level in ("neg", "zero", "pos"):
        figures[f"transistor_{level}_pct"] = 100 * transistors[level]
        figures[f"model_{level}_pct"] = 100 * model[level]
        figures[f"diff_{level}_pct"] = 100 * (model[level] - transistors[level])
    for name in ("fs_zero_ua", "fs_pos_ua", "fs_neg_ua"):
        figures[name] = transistors[name]
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
