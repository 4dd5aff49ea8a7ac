import sys
from math import comb
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import decimator_bench as bench  # noqa: E402
from decimator_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_log(path, bits, words_at):
    """One line a rising edge; words_at maps an edge to the word that appears after it."""
    with open(path, "w") as out:
        for edge, bit in enumerate(bits):
            word = words_at.get(edge)
            out.write(f"{bit} {int(word is not None)} {0 if word is None else word}\n")
    return path


def aligned(bits):
    """The reference words at the edges where the decimator gives them."""
    return dict(zip((int(end) for end in bench.word_ends(len(bits))), (int(word) for word in bench.reference_words(bits))))


# REFERENCE
def test_impulse_response():
    response = bench.impulse_response()
    assert response.size == 94
    assert response.sum() == 32768
    assert list(response[:4]) == [1, 3, 6, 10]
    assert np.array_equal(response, response[::-1])


def test_constant_ones():
    # Partial sums of the response: C(34, 3), then 32768 less C(32, 3), then the whole gain, saturated
    assert list(bench.reference_words(np.ones(160, dtype=int))) == [5984, 27808, 32767, 32767, 32767]


def test_constant_zeros():
    assert list(bench.reference_words(np.zeros(160, dtype=int))) == [-5984, -27808, -32768, -32768, -32768]


def test_ramp():
    # The response is symmetric about 46.5, so a full window of n gives 32768 (n - 46.5)
    ends = [31, 95, 127, 159]
    expected = [comb(34, 4), 32768 * 48.5, 32768 * 80.5, 32768 * 112.5]
    assert list(bench.sinc3(np.arange(200), ends)) == expected


def test_half_rate_pattern_is_nulled():
    words = bench.reference_words(np.tile([1, 0], 256))
    assert list(words[:2]) == [272, 240]
    assert not np.any(words[2:])


def test_word_ends():
    assert list(bench.word_ends(130)) == [31, 63, 95, 127]


# COMPARISON
def test_matching_log_has_no_failures():
    bits = np.random.default_rng(3).integers(0, 2, 512)
    words_at = aligned(bits)
    valids = np.zeros(bits.size, dtype=bool)
    words = np.zeros(bits.size, dtype=np.int64)
    for edge, word in words_at.items():
        valids[edge], words[edge] = True, word
    assert bench.compare(bits, valids, words) == (0, 16, 16)


def test_wrong_missing_and_extra_words(tmp_path):
    bits = np.ones(256, dtype=int)
    words_at = aligned(bits)
    words_at[63] = -32768  # wrapped instead of saturated
    del words_at[127]
    words_at[128] = 32767
    failures, seen, expected = bench.compare(*bench.read_log(write_log(tmp_path / "log.txt", bits, words_at), 256))
    assert (failures, seen, expected) == (3, 8, 8)


# Every word is missing where it was due and extra where it came; one edge late, the last falls
# past the record.
@pytest.mark.parametrize("shift, extra", [(-1, 8), (1, 7)])
def test_word_one_edge_off_fails(tmp_path, shift, extra):
    bits = np.random.default_rng(5).integers(0, 2, 256)
    words_at = {edge + shift: word for edge, word in aligned(bits).items()}
    failures, seen, expected = bench.compare(*bench.read_log(write_log(tmp_path / "log.txt", bits, words_at), 256))
    assert (failures, seen, expected) == (8 + extra, extra, 8)


def test_bits_one_edge_off_fail(tmp_path):
    bits = np.random.default_rng(7).integers(0, 2, 257)
    words_at = {edge: word for edge, word in aligned(bits[1:]).items()}
    assert bench.compare(*bench.read_log(write_log(tmp_path / "log.txt", bits[:256], words_at), 256)) == (8, 8, 8)


# LOG FILES
def test_missing_log(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        bench.read_log(tmp_path / "absent.txt", 256)


@pytest.mark.parametrize("name, message", [
    ("decimator_unknown_word.txt", "expected bit, valid, word"),
    ("decimator_two_fields.txt", "expected bit, valid, word"),
    ("decimator_bit_two.txt", "out of range"),
    ("decimator_word_over.txt", "out of range"),
    ("decimator_short.txt", "3 rising edges where the stimulus has 4"),
    ("decimator_empty.txt", "0 rising edges where the stimulus has 4"),
])
def test_garbled_log(name, message):
    with pytest.raises(BenchError, match=message):
        bench.read_log(CASES / name, 4)


# RESET REPORT
def test_reset_report():
    text = "reset check: 648 edges, 10 words, 3 unknown bits\nbench.sv:65: $finish called at 1 (1ps)\n"
    assert bench.read_reset_report(text) == (10, 3)


@pytest.mark.parametrize("text, message", [
    ("", "no single summary line"),
    ("reset check: 648 edges, 10 words, x unknown bits\n", "no single summary line"),
    ("reset check: 600 edges, 10 words, 0 unknown bits\n", "checked 600 clock edges"),
])
def test_bad_reset_report(text, message):
    with pytest.raises(BenchError, match=message):
        bench.read_reset_report(text)


# TOOLS
def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError, match="missing tool iverilog"):
        bench.simulate(bench.RESET_BENCH + bench.RTL, tmp_path, "decimator_reset")


def test_whole_bench_fails_without_simulator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["decimator_bench.py", "--work", str(tmp_path)])
    assert bench.main() == 1
    assert "missing tool iverilog" in capsys.readouterr().err
