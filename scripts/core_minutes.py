#!/usr/bin/env python3
"""Core-minutes per bench of a signoff run, from the ngspice logs that it left.

Every ngspice run uses one thread and writes its log as it goes, so the time from the log's
creation to its last change is that run's time on one core.
"""

import argparse
import pathlib
import subprocess
import sys


class LogError(RuntimeError):
    """The run folder cannot be timed."""


def spans(paths):
    """(created, last changed) of each file, in seconds, from stat's birth and modification times."""
    if not paths:
        return []
    result = subprocess.run(["stat", "-c", "%W %Y", *map(str, paths)], capture_output=True, text=True)
    if result.returncode != 0:
        raise LogError(result.stderr.strip())
    times = []
    for path, line in zip(paths, result.stdout.splitlines()):
        born, changed = (int(x) for x in line.split())
        if born == 0:
            raise LogError(f"the file system gives no creation time for {path}")
        times.append((born, changed))
    return times


def table(spec):
    """Rows (bench, runs, core-minutes, longest run in s) for every bench folder under spec/."""
    rows = []
    for bench in sorted(p for p in pathlib.Path(spec).iterdir() if p.is_dir()):
        # ngspice logs only: each beside the deck of the same name
        logs = sorted(log for log in bench.rglob("*.log") if log.with_suffix(".sp").exists())
        if not logs:
            raise LogError(f"no ngspice log under {bench}")
        seconds = [changed - born for born, changed in spans(logs)]
        rows.append((bench.name, len(logs), sum(seconds) / 60, max(seconds)))
    if not rows:
        raise LogError(f"no bench folder under {spec}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/forvref/spec",
                        help="the spec folder of a signoff run")
    rows = table(parser.parse_args().spec)
    print("| bench | ngspice runs | core-minutes | longest run (s) |")
    print("|---|---|---|---|")
    for bench, runs, minutes, longest in rows:
        print(f"| {bench} | {runs} | {minutes:.1f} | {longest} |")
    runs, minutes, longest = (sum(row[1] for row in rows), sum(row[2] for row in rows), max(row[3] for row in rows))
    print(f"| all | {runs} | {minutes:.1f} | {longest} |")


if __name__ == "__main__":
    try:
        main()
    except (LogError, OSError, ValueError) as error:
        sys.exit(f"core minutes: {error}")
