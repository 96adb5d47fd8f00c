#!/usr/bin/env python3
"""Wall and CPU minutes of each bench"""

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

# A run's wall time runs from its command file to the end of its log. Its CPU time is the bench's own
# bench_cpu_s figure (the bench process and every simulation it waited for), or, for a deck that signoff
# runs itself, the last analysis time that ngspice's rusage printed, which leaves out reading the deck. Single ngspice runs come from the runs.csv
# that nitka.spice writes beside each command bench.
LONG_RUN = 15 * 60
BENCH_CPU = re.compile(r"^bench_cpu_s\s*=\s*(\S+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.M)


class CostError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CostError(f"{what}: {text!r} is not a number") from None
    if not value >= 0:
        raise CostError(f"{what}: {text} is negative or not a number")
    return value


def log_cpu(log, deck):
    """CPU seconds of one bench run from its log, or None where the log holds none."""
    if deck:
        found = ANALYSIS.findall(log)
        return number(found[-1], "analysis time") if found else None
    found = BENCH_CPU.findall(log)
    return number(found[-1], "bench_cpu_s") if found else None


def ngspice_runs(path):
    """(run, CPU seconds) of each row of a runs.csv."""
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if rows and not {"run", "cpu_s"} <= set(rows[0]):
        raise CostError(f"{path}: no run and cpu_s columns")
    return [(row["run"], number(row["cpu_s"], f"{path} {row['run']}")) for row in rows]


def bench_runs(folder):
    """(bench, corner, wall s, CPU s or None, longest ngspice run) of each bench run under folder/spec, and
    of each fault's runs under folder/faults/NAME/run/spec, whose bench is named 'FAULT:BENCH'.

    The corner is the run folder's name less a mismatch sample's suffix, so that a corner's samples add up.
    """
    folder = Path(folder)
    specs = [("", folder / "spec")] + [(f"{fault.name}:", fault / "run" / "spec")
                                       for fault in sorted((folder / "faults").glob("*"))]
    found = []
    for prefix, spec in specs:
        for command in sorted(spec.glob("*/*/*.log.cmd")):
            log = command.with_suffix("")
            if not log.is_file():
                raise CostError(f"{command}: the run has no log")
            bench, run = command.relative_to(spec).parts[:2]
            corner = re.sub(r"_sample_\d+$", "", run)
            text = log.read_text(errors="replace")
            cpu = log_cpu(text, deck=command.name != "command.log.cmd")
            table = command.parent / "runs.csv"
            runs = ngspice_runs(table) if table.is_file() else []
            longest = max(runs, key=lambda row: row[1]) if runs else None
            found.append((prefix + bench, corner, log.stat().st_mtime - command.stat().st_mtime, cpu, longest))
    if not found:
        raise CostError(f"no bench runs under {folder / 'spec'}")
    return found


def table(found):
    """Rows of (bench, corner, runs, wall s, CPU s or None) summed over samples, and the long runs."""
    totals = defaultdict(lambda: [0, 0.0, 0.0, True])
    long_runs = []
    for bench, corner, wall, cpu, longest in found:
        entry = totals[(bench, corner)]
        entry[0] += 1
        entry[1] += wall
        if cpu is None:
            entry[3] = False
        else:
            entry[2] += cpu
        if longest is not None and longest[1] > LONG_RUN:
            long_runs.append((bench, corner, *longest))
    rows = [(bench, corner, count, wall, cpu if known else None)
            for (bench, corner), (count, wall, cpu, known) in sorted(totals.items())]
    return rows, long_runs


def main(folders):
    for folder in map(Path, folders):
        rows, long_runs = table(bench_runs(folder))
        print(f"wall and CPU minutes by bench and corner, {folder.name} (runs of a corner summed):")
        print(f"  {'bench':30s} {'corner':16s} {'runs':>4s} {'wall':>7s} {'CPU':>7s}")
        for bench, corner, count, wall, cpu in rows:
            shown = f"{cpu / 60:7.1f}" if cpu is not None else "      -"
            print(f"  {bench:30s} {corner:16s} {count:4d} {wall / 60:7.1f} {shown}")
        known = [cpu for *_, cpu in rows if cpu is not None]
        print(f"  {'all':30s} {'':16s} {sum(row[2] for row in rows):4d} {sum(row[3] for row in rows) / 60:7.1f} "
              f"{sum(known) / 60:7.1f}" + ("" if len(known) == len(rows) else " (runs marked - print no CPU)"))
        for bench, corner, run, cpu in long_runs:
            print(f"  single ngspice run over {LONG_RUN / 60:.0f} CPU-minutes: {bench} {corner} {run} "
                  f"{cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CostError, OSError) as error:
        raise SystemExit(f"cpu: {error}")
