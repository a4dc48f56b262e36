#!/usr/bin/env python3
"""CPU-minutes (user plus system) of each bench of a signoff configuration, run one bench at a time."""

import argparse
import pathlib
import resource
import subprocess
import sys
import tomllib


class CpuError(RuntimeError):
    """A bench that could not be run or timed."""


def benches(config):
    """The bench names of a configuration, in its order."""
    try:
        names = [bench["name"] for bench in tomllib.loads(pathlib.Path(config).read_text()).get("bench", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CpuError(f"cannot read the benches of {config}: {error}") from None
    if not names:
        raise CpuError(f"{config} lists no bench")
    return names


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command, log):
    """User plus system seconds of a command and every process that it waited for."""
    before = children_seconds()
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    seconds = children_seconds() - before
    if result.returncode != 0:
        raise CpuError(f"{' '.join(command)} exited with {result.returncode}; see {log}")
    return seconds


def runs(folder):
    """The run folders that one `signoff sim` of a bench left."""
    spec = pathlib.Path(folder)
    return sum(1 for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else 0


def table(config, names, out):
    """Rows (bench, runs, CPU-minutes) of each bench, from `signoff sim CONFIG BENCH`."""
    name = pathlib.Path(config).stem
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for bench in names:
        seconds = timed(["signoff", "sim", str(config), bench], out / f"{bench}.log")
        count = runs(pathlib.Path("build/signoff", f"{name}.sim.{bench}", "spec", bench))
        if count == 0:
            raise CpuError(f"signoff sim of {bench} left no run folder")
        rows.append((bench, count, seconds / 60))
        print(f"{bench}: {count} runs, {seconds / 60:.1f} CPU-minutes", file=sys.stderr)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/forvref.toml")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--out", default="build/cpu_minutes", help="folder for each bench's log")
    args = parser.parse_args()
    rows = table(args.config, args.bench or benches(args.config), pathlib.Path(args.out))
    total = sum(row[2] for row in rows)
    print("| bench | runs | CPU-minutes | share |")
    print("|---|---|---|---|")
    for bench, count, minutes in rows:
        print(f"| {bench} | {count} | {minutes:.1f} | {100 * minutes / total:.0f} % |")
    print(f"| all | {sum(row[1] for row in rows)} | {total:.1f} | |")


if __name__ == "__main__":
    try:
        main()
    except (CpuError, OSError) as error:
        sys.exit(f"cpu minutes: {error}")
