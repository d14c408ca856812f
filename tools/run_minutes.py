#!/usr/bin/env python3
"""Minutes of each bench in a sign-off run"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def report(line):
    print(f"run-minutes: {line}", file=sys.stderr, flush=True)


# A run's span is from its first file (the command line that signoff writes before it
# starts the tool) to its last. Each ngspice run is one thread on one core, so on a machine
# with no more runs than cores the span is close to the run's CPU time.
def run_span(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise SystemExit(f"run-minutes: {folder} holds {len(times)} files, no span to read")
    return max(times) - min(times)


def run_folders(spec):
    """{bench: [run folders]} of a spec folder, spec/BENCH/POINT/."""
    found = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[bench.name].append(point)
    return found


def minutes(folder):
    """{name: (runs, minutes)}: each bench of the run, and each fault under faults/NAME."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"run-minutes: {spec} is missing")
    table = {}
    for bench, points in run_folders(spec).items():
        table[bench] = (len(points), sum(map(run_span, points)) / 60)
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            rerun = fault / "run" / "spec"
            points = [point for group in run_folders(rerun).values() for point in group] if rerun.is_dir() else []
            table[f"fault {fault.name}"] = (len(points), sum(map(run_span, points)) / 60)
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/ullsift")
    arguments = parser.parse_args()

    total = 0.0
    print("| Bench | Runs | Minutes |")
    print("|---|---|---|")
    for folder in arguments.folders:
        report(f"reading {folder}")
        for name, (runs, spent) in sorted(minutes(folder).items(), key=lambda item: -item[1][1]):
            print(f"| {name} | {runs} | {spent:.1f} |")
            total += spent
    print(f"| all | | {total:.1f} |")


if __name__ == "__main__":
    main()
