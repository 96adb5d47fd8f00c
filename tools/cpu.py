#!/usr/bin/env python3
"""Minutes of each bench"""

import sys
from collections import defaultdict
from pathlib import Path

# The time from a run's command file to the end of its log is its wall time. A run of one single-threaded
# simulation spends about that in CPU; the loop bench runs two simulations at once, so it spends more.


def runs(spec):
    for command in sorted(spec.glob("*/**/*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise SystemExit(f"{command}: the run has no log")
        bench = command.relative_to(spec).parts[0]
        yield bench, log.stat().st_mtime - command.stat().st_mtime


def main(folders):
    for folder in map(Path, folders):
        totals = defaultdict(float)
        counts = defaultdict(int)
        for bench, seconds in runs(folder / "spec"):
            totals[bench] += seconds
            counts[bench] += 1
        if not totals:
            raise SystemExit(f"no bench runs under {folder}")
        print(f"wall minutes by bench run, summed, {folder.name}:")
        for bench in sorted(totals):
            print(f"  {bench:10s} {totals[bench] / 60:7.1f} in {counts[bench]} runs")
        print(f"  {'all':10s} {sum(totals.values()) / 60:7.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
