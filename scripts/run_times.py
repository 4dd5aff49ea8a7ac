#!/usr/bin/env python3
"""Sums the time of each bench's runs in signoff's run folders, one core a run.

A run starts when signoff writes its command (run.log.cmd or command.log.cmd) and ends with the
last file written in its folder (its log or its post script's).
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    if start is None:
        return None
    files = [path for path in folder.iterdir() if path.is_file()]
    return max(path.stat().st_mtime for path in files) - start.stat().st_mtime


def bench_times(root):
    """Seconds and run count by bench, from every run folder under root."""
    totals = defaultdict(lambda: [0.0, 0])
    for start in sorted(root.rglob("*.log.cmd")):
        if start.name not in STARTS:
            continue
        folder = start.parent
        seconds = run_seconds(folder)
        bench = folder.parent.name
        totals[bench][0] += seconds
        totals[bench][1] += 1
    return dict(totals)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff spec or faults folders")
    arguments = parser.parse_args(argv)
    grand = 0.0
    for root in arguments.folders:
        if not root.is_dir():
            print(f"run_times: {root} is not a folder", file=sys.stderr)
            return 1
        times = bench_times(root)
        if not times:
            print(f"run_times: no run folders under {root}", file=sys.stderr)
            return 1
        print(f"{root}")
        for bench, (seconds, runs) in sorted(times.items(), key=lambda item: -item[1][0]):
            print(f"  {bench:24s} {runs:4d} runs {seconds:9.0f} s")
            grand += seconds
    print(f"total {grand:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
