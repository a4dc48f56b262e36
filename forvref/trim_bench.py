"""Trim bench: read every code after a wake at 1.8 V and 27 C, keep the nearest, read it at the corner."""

import pathlib
import sys

from forvref.bench import BenchError, compose, environment, simulate
from forvref.trim import CODES, TARGET_MV, choose_code
from forvref.trim_table import table

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
WITHIN_MV = 9.0


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    corner_vdd, corner_temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    # all codes at the trim condition
    names = [f"vref_mv_code{code}" for code in range(CODES)]
    deck = compose(ROOT / "benches/codes.sp", ROOT, header, netlist, {"vdd": TRIM_VDD}, TRIM_TEMP)
    sweep = simulate(deck, folder, "trim_codes", names)
    readings = [sweep[name] for name in names]
    code = choose_code(readings)

    print("\n".join(table(readings)))

    # kept code at the corner, from a supply ramp; at the trim condition the sweep's reading stands
    if corner_vdd == TRIM_VDD and corner_temp == TRIM_TEMP:
        corner = readings[code]
    else:
        deck = compose(ROOT / "benches/function.sp", ROOT, header, netlist, {"vdd": corner_vdd, "code": code},
                       corner_temp)
        corner = simulate(deck, folder, "trim_corner", ["vref_mv"])["vref_mv"]

    print(f"code = {code}")
    print(f"vref_untrim_mv = {readings[4]:.4f}")
    print(f"vref_trim_mv = {corner:.4f}")
    print(f"err_corner_mv = {corner - TARGET_MV:.4f}")
    print(f"within_9mv = {int(abs(corner - TARGET_MV) <= WITHIN_MV)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"trim bench: {error}")
