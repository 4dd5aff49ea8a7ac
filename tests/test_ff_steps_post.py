import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ff_steps_post as post  # noqa: E402
from ff_steps_post import StepsError  # noqa: E402

PERIOD = 781.25e-9
VDD = 1.8


def clock_and_q(periods, q_edges):
    """A clock with rising edges at (k + 0.25) T, and Q stepping at the given times."""
    k = np.arange(periods)
    around = np.array([-1e-10, 1e-10])
    times = np.sort(np.concatenate([
        np.arange(periods * 40) * PERIOD / 40,
        (((k + 0.25) * PERIOD)[:, None] + around).ravel(),
        (((k + 0.75) * PERIOD)[:, None] + around).ravel(),
        (np.asarray(q_edges, dtype=float)[:, None] + around).ravel(),
    ]))
    phase = (times / PERIOD) % 1.0
    clock = np.where((phase > 0.25) & (phase < 0.75), VDD, 0.0)
    level = np.zeros_like(times)
    for when in q_edges:
        level = np.where(times > when, VDD - level, level)
    return times, clock, level


def write(path, times, clock, q):
    with open(path, "w") as out:
        for t, c, v in zip(times, clock, q):
            out.write(f" {t:.12e} {c:.6e} {t:.12e} {v:.6e}\n")
    return path


def test_edges_after_rising_clock_are_not_late():
    edges = [(k + 0.25) * PERIOD + 1.2e-9 for k in (3, 10, 11, 500)]
    times, clock, q = clock_and_q(1100, edges)
    assert post.late_edges(times, clock, q)[:2] == (4, 0)


@pytest.mark.parametrize("offset", [3.5e-9, 100e-9, 0.5 * PERIOD, PERIOD - 2e-9])
def test_edge_between_clock_edges_is_late(offset):
    edges = [(5 + 0.25) * PERIOD + 1.2e-9, (40 + 0.25) * PERIOD + offset]
    times, clock, q = clock_and_q(1100, edges)
    count, late, where = post.late_edges(times, clock, q)
    assert (count, late) == (2, 1)
    assert where[0] == pytest.approx(edges[1], abs=1e-10)


def test_edge_before_first_clock_edge_is_late():
    times, clock, q = clock_and_q(1100, [0.1 * PERIOD])
    assert post.late_edges(times, clock, q)[1] == 1


def test_too_few_clock_edges():
    times, clock, q = clock_and_q(20, [])
    with pytest.raises(StepsError, match="20 rising clock edges, at least 1000 needed"):
        post.late_edges(times, clock, q)


def test_read_pairs_round_trip(tmp_path):
    times, clock, q = clock_and_q(30, [(2 + 0.25) * PERIOD + 1e-9])
    t, c, v = post.read_pairs(write(tmp_path / "ff_steps.txt", times, clock, q))
    np.testing.assert_allclose(t, times, rtol=1e-9)
    np.testing.assert_allclose(v, q, atol=1e-6)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two samples"),
    (" 0 0 0 0\n 1e-9 1.8 1e-9 abc\n", "not four numbers"),
    (" 0 0 0 0\n 1e-9 1.8 2e-9 0\n", "expected time, clock, time, q"),
    (" 0 0 0 0\n 1e-9 1.8 1e-9\n", "expected time, clock, time, q"),
    (" 0 0 0 0\n 0 1.8 0 0\n", "time does not increase"),
    (" 0 0 0 0\n 2e-9 1.8 2e-9 0\n 1e-9 1.8 1e-9 0\n", "time goes back"),
])
def test_read_pairs_rejects(tmp_path, text, message):
    path = tmp_path / "ff_steps.txt"
    path.write_text(text)
    with pytest.raises(StepsError, match=message):
        post.read_pairs(path)


def test_equal_printed_time_points_are_read(tmp_path):
    # Time points closer than wrdata's digits print equal; a Q edge between two of them is read
    # at their common time, and one after a rising clock edge stays in time.
    times, clock, q = clock_and_q(1100, [(7 + 0.25) * PERIOD + 1.2e-9])
    times = np.round(times, 15)
    j = int(np.flatnonzero(np.diff(q) != 0)[0])
    times[j + 1] = times[j]
    t, c, v = post.read_pairs(write(tmp_path / "ff_steps.txt", times, clock, q))
    count, late, where = post.late_edges(t, c, v)
    assert (count, late) == (1, 0)


def test_main_prints_figures_and_fails_without_file(tmp_path):
    edges = [(k + 0.25) * PERIOD + 1e-9 for k in (4, 9)] + [(600 + 0.25) * PERIOD + 50e-9]
    write(tmp_path / "ff_steps.txt", *clock_and_q(1100, edges))
    script = str(ROOT / "scripts" / "ff_steps_post.py")
    done = subprocess.run([sys.executable, script], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["q_edges = 3", "late_edges = 1"]
    (tmp_path / "ff_steps.txt").unlink()
    done = subprocess.run([sys.executable, script], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert done.returncode == 1
    assert "no such file" in done.stderr
