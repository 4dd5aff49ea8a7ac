#!/usr/bin/env python3
"""Post script of ff_steps, run in the project root with SIGNOFF_DIR set.

Counts the flip-flop's Q edges that do not follow a rising clock edge within WINDOW_S. A Q edge
anywhere else is the solver's, since the cell's slave holds between rising edges.
"""

import os
import sys
from pathlib import Path

import numpy as np

WINDOW_S = 3e-9
MIN_CLOCK_EDGES = 1000


class StepsError(Exception):
    pass


def read_pairs(path):
    """wrdata of two vectors: time, clock, time, q on every line."""
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise StepsError(f"{path} line {number}: not four numbers: {line.strip()[:60]!r}") from None
        if len(values) != 4 or not all(np.isfinite(values)) or values[0] != values[2]:
            raise StepsError(f"{path} line {number}: expected time, clock, time, q: {line.strip()[:60]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise StepsError(f"{path}: fewer than two samples")
    data = np.array(rows)
    times = data[:, 0]
    # Two time points closer than wrdata's digits print equal; a crossing between them is read
    # at that time. Time that goes back, or a record that never advances, is an error.
    if np.any(np.diff(times) < 0):
        raise StepsError(f"{path}: time goes back")
    if not times[-1] > times[0]:
        raise StepsError(f"{path}: time does not increase")
    return times, data[:, 1], data[:, 3]


def crossings(times, volts, level, rising_only=False):
    """Times where volts crosses level, interpolated between samples."""
    above = volts > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if rising_only:
        change = change[above[change + 1]]
    t0, t1 = times[change], times[change + 1]
    v0, v1 = volts[change], volts[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def late_edges(times, clock, q, window=WINDOW_S, min_clock_edges=MIN_CLOCK_EDGES):
    vdd = float(np.max(clock))
    if not vdd > 0:
        raise StepsError("the clock never rises")
    rises = crossings(times, clock, vdd / 2, rising_only=True)
    if rises.size < min_clock_edges:
        raise StepsError(f"{rises.size} rising clock edges, at least {min_clock_edges} needed")
    edges = crossings(times, q, vdd / 2)
    before = np.searchsorted(rises, edges, side="right") - 1
    late = (before < 0) | (edges - rises[np.maximum(before, 0)] > window)
    return int(edges.size), int(np.count_nonzero(late)), edges[late]


def main():
    try:
        name = os.environ.get("SIGNOFF_DIR", "")
        if not name:
            raise StepsError("SIGNOFF_DIR is not set")
        times, clock, q = read_pairs(Path(name) / "ff_steps.txt")
        count, late, where = late_edges(times, clock, q)
    except (StepsError, OSError) as error:
        print(f"ff_steps_post: {error}", file=sys.stderr)
        return 1
    for when in where[:20]:
        print(f"late Q edge at {when * 1e6:.4f} us", file=sys.stderr)
    print(f"q_edges = {count}")
    print(f"late_edges = {late}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
