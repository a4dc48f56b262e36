#!/usr/bin/env python3
"""Compare the trim bench's operating-point readings with every code read after its own wake, die by die."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from forvref.bench import BenchError, figures  # noqa: E402
from forvref.trim import CODES, choose_code  # noqa: E402
from forvref.trim_bench import code_readings  # noqa: E402

SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def dies(spec):
    """{(corner, sample): eight readings in mV} of every sample folder of one trim bench run."""
    found = {}
    for folder in sorted(pathlib.Path(spec).iterdir()):
        match = SAMPLE.match(folder.name)
        if not match or not folder.is_dir():
            continue
        log = folder / "trim_codes.log"
        try:
            readings = code_readings(log.read_text())
        except OSError:
            raise BenchError(f"no codes log in {folder}") from None
        kept = figures((folder / "command.log").read_text(), ["code"])["code"]
        if kept != choose_code(readings):
            raise BenchError(f"{folder} kept code {kept:g}, where its readings give {choose_code(readings)}")
        found[(match["corner"], int(match["sample"]))] = readings
    if not found:
        raise BenchError(f"no sample folder under {spec}")
    return found


def compare(operating, woken):
    """Rows (corner, dies, largest and mean difference in mV, dies with the same code, the others)."""
    if sorted(operating) != sorted(woken):
        raise BenchError("the two runs hold different dies")
    rows = []
    for corner in sorted({corner for corner, _ in operating}):
        keys = sorted(key for key in operating if key[0] == corner)
        differences = [operating[key][code] - woken[key][code] for key in keys for code in range(CODES)]
        moved = [(key[1], choose_code(woken[key]), choose_code(operating[key])) for key in keys
                 if choose_code(operating[key]) != choose_code(woken[key])]
        rows.append((corner, len(keys), max(abs(d) for d in differences), sum(differences) / len(differences),
                     len(keys) - len(moved), moved))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("operating", help="the spec folder of the trim bench's run")
    parser.add_argument("woken", help="the spec folder of the trim bench's run with --woken")
    args = parser.parse_args()
    rows = compare(dies(args.operating), dies(args.woken))
    print("| corner | dies | largest difference (mV) | mean difference (mV) | same code | code moved (die: woken, operating) |")
    print("|---|---|---|---|---|---|")
    for corner, count, largest, mean, same, moved in rows:
        others = ", ".join(f"{sample}: {a:03b}, {b:03b}" for sample, a, b in moved) or "none"
        print(f"| {corner} | {count} | {largest:.4f} | {mean:+.4f} | {same} | {others} |")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"trim check: {error}")
