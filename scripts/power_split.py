#!/usr/bin/env python3
"""Command bench power_split: the running loop's supply power by block at zero input.

The modulator's own netlist is used with each instance's vdd on a sense source of its block,
so the split needs no copy of the modulator.
"""

import argparse
import re
import sys
from pathlib import Path

import bitstream
import model_blocks
from model_blocks import BENCHES, CIRCUITS, ModelError

SETTLE_PERIODS = 50
RECORD_PERIODS = 128
PERIOD_S = 781.25e-9

# Instance name prefix to block
BLOCKS = (
    ("xbias", "bias"),
    ("xint1", "int1"),
    ("xint2", "int2"),
    ("xcmp", "comparator"),
    ("xdac1", "dac1"),
    ("xdac2", "dac2"),
    ("xclk", "logic"),
    ("xdff", "logic"),
    ("xinv", "logic"),
    ("xout", "logic"),
)
NAMES = tuple(dict.fromkeys(name for _, name in BLOCKS))


def split_modulator():
    """The modulator subcircuit with each instance's vdd on vdd_<block>, and the sense sources."""
    lines = model_blocks.subcircuit_of(CIRCUITS / "modulator.spice", "modulator")
    split = []
    for line in lines:
        words = line.split()
        # DAC1's and DAC2's current devices have no vdd pin; their current is their switch's.
        if words and words[0].lower().startswith("x") and "vdd" in words[1:]:
            block = next((name for prefix, name in BLOCKS if words[0].lower().startswith(prefix)),
                         None)
            if block is None:
                raise ModelError(f"modulator instance {words[0]} belongs to no block of the split")
            words = [words[0]] + [f"vdd_{block}" if word == "vdd" else word for word in words[1:]]
            line = " ".join(words)
        split.append(line)
    ends = next(i for i, line in enumerate(split) if line.lower().startswith(".ends"))
    sense = [f"vsense_{name} vdd vdd_{name} 0" for name in NAMES]
    return split[:ends] + sense + split[ends:]


def power_deck(env):
    circuit = split_modulator()
    circuit += model_blocks.circuit_of(BENCHES / "loop_steps.spice")
    circuit += model_blocks.circuit_of(BENCHES / "loop_stimulus.spice")
    circuit += ["iin 0 iin_p dc 0"]
    start = SETTLE_PERIODS * PERIOD_S
    stop = (SETTLE_PERIODS + RECORD_PERIODS) * PERIOD_S
    control = ["save v(vdd) i(vsup) " + " ".join(f"i(v.xmod.vsense_{name})" for name in NAMES),
               f"tran 781.25n {stop:.9g}",
               f"meas tran vdd_v avg v(vdd) from={start:.9g} to={stop:.9g}",
               f"meas tran total_a avg i(vsup) from={start:.9g} to={stop:.9g}"]
    control += [f"meas tran {name}_a avg i(v.xmod.vsense_{name}) from={start:.9g} to={stop:.9g}"
                for name in NAMES]
    return model_blocks.deck("power_split: supply power by block", env, circuit, control,
                             kit_cells=True)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        env = model_blocks.environment()
        values = model_blocks.run_deck(Path(env["SIGNOFF_DIR"]), "power", power_deck(env))
        vdd, total = bitstream.require(values, ("vdd_v", "total_a"))
        blocks = bitstream.require(values, tuple(f"{name}_a" for name in NAMES))
    except (ModelError, OSError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        return 1

    figures = {f"{name}_uw": 1e6 * vdd * current for name, current in zip(NAMES, blocks)}
    figures["total_uw"] = -1e6 * vdd * total
    figures["unassigned_uw"] = figures["total_uw"] - sum(figures[f"{name}_uw"] for name in NAMES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
