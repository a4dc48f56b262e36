"""Trim bench: read every code after a wake at 1.8 V and 27 C, keep the nearest, read it at the corner."""

import pathlib
import sys

from forvref.bench import BenchError, compose, environment, figures, run
from forvref.trim import CODES, TARGET_MV, choose_code
from forvref.trim_table import table

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
WITHIN_MV = 9.0
UNTRIMMED_CODE = 0b100


def positive(name, value):
    # The nearest-code search would take a negative VREF as a far reading and still give
    # figures, so a swapped node or sign in the deck is stopped here.
    if not value > 0:
        raise BenchError(f"{name} = {value} mV is not a positive VREF")
    return value


def code_readings(log):
    """VREF in mV of every code, from the codes bench's log."""
    names = [f"vref_mv_code{code}" for code in range(CODES)]
    found = figures(log, names)
    return [positive(name, found[name]) for name in names]


def corner_reading(log):
    """VREF in mV of the kept code, from the function bench's log."""
    return positive("vref_mv", figures(log, ["vref_mv"])["vref_mv"])


def trim_figures(readings, corner):
    """The bench's figures from the eight trim readings and the kept code's reading at the corner."""
    error = corner - TARGET_MV
    return {"code": choose_code(readings), "vref_untrim_mv": readings[UNTRIMMED_CODE], "vref_trim_mv": corner,
            "err_corner_mv": error, "within_9mv": int(abs(error) <= WITHIN_MV)}


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    corner_vdd, corner_temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    # all codes at the trim condition
    deck = compose(ROOT / "benches/codes.sp", ROOT, header, netlist, {"vdd": TRIM_VDD}, TRIM_TEMP)
    readings = code_readings(run(deck, folder, "trim_codes"))
    code = choose_code(readings)

    print("\n".join(table(readings)))

    # kept code at the corner, from a supply ramp; at the trim condition the sweep's reading stands
    if corner_vdd == TRIM_VDD and corner_temp == TRIM_TEMP:
        corner = readings[code]
    else:
        deck = compose(ROOT / "benches/function.sp", ROOT, header, netlist, {"vdd": corner_vdd, "code": code},
                       corner_temp)
        corner = corner_reading(run(deck, folder, "trim_corner"))

    found = trim_figures(readings, corner)
    print(f"code = {found['code']}")
    for name in ("vref_untrim_mv", "vref_trim_mv", "err_corner_mv"):
        print(f"{name} = {found[name]:.4f}")
    print(f"within_9mv = {found['within_9mv']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"trim bench: {error}")
