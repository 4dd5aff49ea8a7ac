#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/sinc3_decimator.sv"]
BENCH = ["benches/decimator_tb.sv", "model/hip_mirror.sv"]
RESET_BENCH = ["benches/decimator_reset_tb.sv"]

RATIO = 32
ORDER = 3
SPAN = ORDER * RATIO
LATENCY = 0  # rising edges from a word's last bit to its valid
OUT_MIN = -32768
OUT_MAX = 32767
RUN_TIMEOUT_S = 1800

# name, bits after reset, plusargs
STIMULI = [
    ("tone", 4096, ["+level=0.5", "+bin=17"]),
    ("dc", 2048, ["+level=0.3"]),
    ("ones", 256, []),
    ("zeros", 256, []),
]
FORCED = {"ones", "zeros"}  # driven straight into the decimator, not from the modulator
RESET_EDGES = 648
RESET_LINE = re.compile(r"^reset check: (\d+) edges, (\d+) words, (\d+) unknown bits$", re.M)
SIM_TROUBLE = re.compile(r"\b(error|fatal|sorry)\b", re.I)


class BenchError(Exception):
    pass


# REFERENCE
def impulse_response(ratio=RATIO, order=ORDER):
    response = np.ones(1, dtype=np.int64)
    for _ in range(order):
        response = np.convolve(response, np.ones(ratio, dtype=np.int64))
    return response


def sinc3(samples, ends):
    """Weighted sum of the last SPAN samples up to each index in ends; samples before the first are zero."""
    samples = np.asarray(samples, dtype=np.int64)
    weights = np.zeros(SPAN, dtype=np.int64)
    response = impulse_response()
    weights[:response.size] = response
    padded = np.concatenate([np.zeros(SPAN, dtype=np.int64), samples])
    return np.array([padded[end + 1:end + 1 + SPAN][::-1] @ weights for end in ends], dtype=np.int64)


def word_ends(bit_count):
    """Index of the last bit of every whole block of RATIO bits."""
    return np.arange(RATIO - 1, bit_count, RATIO)


def reference_words(bits):
    bits = np.asarray(bits, dtype=np.int64)
    return np.clip(sinc3(2 * bits - 1, word_ends(bits.size)), OUT_MIN, OUT_MAX)


# LOG OF THE TESTBENCH: BIT, VALID, WORD ON EACH RISING EDGE
def read_log(path, expected_rows):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            bit, valid, word = (int(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path} line {number}: expected bit, valid, word: {line.strip()[:60]!r}") from None
        if bit not in (0, 1) or valid not in (0, 1) or not OUT_MIN <= word <= OUT_MAX:
            raise BenchError(f"{path} line {number}: out of range: {line.strip()[:60]!r}")
        rows.append((bit, valid, word))
    if len(rows) != expected_rows:
        raise BenchError(f"{path}: {len(rows)} rising edges where the stimulus has {expected_rows}")
    data = np.array(rows, dtype=np.int64)
    return data[:, 0], data[:, 1].astype(bool), data[:, 2]


def compare(bits, valids, words, latency=LATENCY):
    """Failures (wrong, missing or extra words), words seen and words expected."""
    expected = reference_words(bits)
    where = word_ends(bits.size) + latency
    keep = where < bits.size
    expected, where = expected[keep], where[keep]
    wrong = int(np.count_nonzero(valids[where] & (words[where] != expected)))
    missing = int(np.count_nonzero(~valids[where]))
    extra = int(np.count_nonzero(valids)) - (where.size - missing)
    return wrong + missing + extra, int(np.count_nonzero(valids)), int(where.size)


# SIMULATION
def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"missing tool {command[0]}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {RUN_TIMEOUT_S} s") from None
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def simulate(sources, work, name, plusargs=()):
    """Compile and run one testbench; Icarus may exit 0 after a run-time error, so its output is read too."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool {tool}")
    for source in sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source}: no such file")
    image = work / f"{name}.vvp"
    compiled = run(["iverilog", "-g2012", "-o", str(image), *sources], work / f"{name}_compile.log", ROOT)
    output = run(["vvp", "-n", str(image), *plusargs], work / f"{name}.log", ROOT)
    for tool, text, log in (("iverilog", compiled, f"{name}_compile.log"), ("vvp", output, f"{name}.log")):
        if lines := [line for line in text.splitlines() if SIM_TROUBLE.search(line)]:
            raise BenchError(f"{tool} printed: {lines[0][:120]}; see {work / log}")
    return output


def check_stimuli(work):
    total = 0
    counts_differ = []
    for name, bit_count, plusargs in STIMULI:
        log = work / f"decimator_{name}.txt"
        simulate(BENCH + RTL, work, f"decimator_{name}",
                 [f"+stimulus={name}", f"+bits={bit_count}", f"+out={log}", *plusargs])
        bits, valids, words = read_log(log, bit_count)
        if name not in FORCED and bits.min() == bits.max():
            raise BenchError(f"{name}: the modulator's bitstream never changes")
        failures, seen, expected = compare(bits, valids, words)
        print(f"{name}: {bit_count} bits, {seen} of {expected} words, {failures} failing")
        if seen != expected:
            counts_differ.append(f"{name} gave {seen} words where its {bit_count} bits make {expected}")
        total += failures
    print(f"failures = {total}")
    if counts_differ:
        raise BenchError("; ".join(counts_differ))


def read_reset_report(output, expected_edges=RESET_EDGES):
    found = RESET_LINE.findall(output)
    if len(found) != 1:
        raise BenchError("the reset testbench printed no single summary line")
    edges, words, unknown = (int(value) for value in found[0])
    if edges != expected_edges:
        raise BenchError(f"the reset testbench checked {edges} clock edges where it should check {expected_edges}")
    return words, unknown


def check_reset(work):
    words, unknown = read_reset_report(simulate(RESET_BENCH + RTL, work, "decimator_reset"))
    print(f"reset: {RESET_EDGES} clock edges checked, {words} words")
    print(f"reset_unknowns = {unknown}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", choices=["failures", "reset"])
    parser.add_argument("--work", type=Path, help="folder for the runs (default: $SIGNOFF_DIR, else build/decimator_bench)")
    options = parser.parse_args()
    work = options.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator_bench")
    try:
        work = work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        if options.only != "reset":
            check_stimuli(work)
        if options.only != "failures":
            check_reset(work)
    except (BenchError, OSError) as error:
        print(f"decimator_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
