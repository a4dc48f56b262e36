"""The eight-code trim table, from the codes bench's log."""

import argparse
import pathlib
import sys

from forvref.bench import BenchError, figures
from forvref.trim import CODES, TARGET_MV, choose_code


def table(vref_mv):
    """Lines of the trim table for eight readings indexed by code, with the code that the search keeps."""
    kept = choose_code(vref_mv)
    values = [float(value) for value in vref_mv]
    lines = ["code  T2 T1 T0  vref_mv  error_mv  step_mv"]
    for code, value in enumerate(values):
        bits = "  ".join(str((code >> bit) & 1) for bit in (2, 1, 0))
        step = f"{values[code + 1] - value:+7.2f}" if code + 1 < CODES else "       "
        mark = "  kept" if code == kept else ""
        lines.append(f"{code:03b}   {bits}  {value:7.2f}  {value - TARGET_MV:+8.2f}  {step}{mark}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice log of the codes bench")
    path = pathlib.Path(parser.parse_args().log)
    found = figures(path.read_text(), [f"vref_mv_code{code}" for code in range(CODES)])
    print("\n".join(table([found[f"vref_mv_code{code}"] for code in range(CODES)])))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"trim table: {error}")
