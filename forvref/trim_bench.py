"""Trim bench: wake at 1.8 V and 27 C, read every code, keep the nearest, read it at the corner."""

import argparse
import pathlib
import re
import sys

from forvref import rawfile
from forvref.bench import BenchError, compose, environment, figures, run
from forvref.trim import CODES, TARGET_MV, choose_code
from forvref.trim_table import table

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
WITHIN_MV = 9.0
UNTRIMMED_CODE = 0b100
# The operating point at code 000 must agree with the reading 30 us after the first wake
# within the wake row's 0.6 mV, or it is not the state that the part wakes to.
WOKEN_MV = 0.6
# In regulation the amplifier's inputs sit within a few CAT steps (0.3 mV each) of each other,
# and every code within the trim range of code 000.
SPLIT_MV = 5.0
RANGE_MV = 20.0
# the trim pins and the nets of their switches, which a code changes
TRIM_NETS = re.compile(r"^(t[0-2](ctl|drive|b)?|gate[0-2])$", re.IGNORECASE)


def positive(name, value):
    # The nearest-code search would take a negative VREF as a far reading and still give
    # figures, so a swapped node or sign in the deck is stopped here.
    if not value > 0:
        raise BenchError(f"{name} = {value} mV is not a positive VREF")
    return value


def code_readings(log):
    """VREF in mV of every code, from a log that prints vref_mv_code0 to vref_mv_code7."""
    names = [f"vref_mv_code{code}" for code in range(CODES)]
    found = figures(log, names)
    return [positive(name, found[name]) for name in names]


def check_running(log, woken_mv, supply):
    """Fail unless every code's operating point is the running state that the first wake reached.

    Running means the supply at its value, the start-up released (ARM low, KICKB high), the
    amplifier's inputs balanced, every code within RANGE_MV of the woken reading, and code 000
    within WOKEN_MV of it.
    """
    readings = code_readings(log)
    for code in range(CODES):
        names = [f"{what}_code{code}" for what in ("split_mv", "kickb_v", "arm_v", "vdd_v")]
        found = figures(log, names)
        split, kickb, arm, vdd = (found[name] for name in names)
        where = f"code {code:03b}'s operating point"
        if not abs(vdd - supply) <= 0.01 * supply:
            raise BenchError(f"{where} has VDD at {vdd:.4f} V, not {supply} V (not converged)")
        if not (kickb > 0.9 * vdd and arm < 0.1 * vdd):
            raise BenchError(f"{where} has the start-up kicking (KICKB {kickb:.3f} V, ARM {arm:.3f} V)")
        if not (abs(split) <= SPLIT_MV and abs(readings[code] - woken_mv) <= RANGE_MV):
            raise BenchError(f"{where} is out of regulation: VA - VB = {split:.3f} mV, "
                             f"VREF {readings[code]:.3f} mV against {woken_mv:.3f} mV woken")
    if not abs(readings[0] - woken_mv) <= WOKEN_MV:
        raise BenchError(f"code 000's operating point reads {readings[0]:.3f} mV, "
                         f"{readings[0] - woken_mv:+.3f} mV from the first wake's {woken_mv:.3f} mV")
    return readings


def running_state(path):
    """Node voltages at the last point of the first wake's raw file, as nodesets."""
    try:
        vectors = rawfile.read(pathlib.Path(path).read_text(), pathlib.Path(path).name)
    except OSError as error:
        raise BenchError(f"no end state of the first wake: {error.strerror} ({path})") from None
    except rawfile.RawError as error:
        raise BenchError(str(error)) from None
    nodes = {name[2:-1]: values[-1] for name, values in vectors.items()
             if name.startswith("v(") and name.endswith(")") and "#" not in name
             and not TRIM_NETS.match(name[2:-1].split(".")[-1])}
    if "vref" not in nodes:
        raise BenchError(f"{path} holds no v(vref)")
    return [f".nodeset v({node})={value:.12g}" for node, value in nodes.items()]


def corner_reading(log):
    """VREF in mV of the kept code, from the function bench's log."""
    return positive("vref_mv", figures(log, ["vref_mv"])["vref_mv"])


def trim_figures(readings, corner):
    """The bench's figures from the eight trim readings and the kept code's reading at the corner."""
    error = corner - TARGET_MV
    return {"code": choose_code(readings), "vref_untrim_mv": readings[UNTRIMMED_CODE], "vref_trim_mv": corner,
            "err_corner_mv": error, "within_9mv": int(abs(error) <= WITHIN_MV)}


def operating_readings(header, netlist, folder):
    """Every code at its operating point, solved from the end state of a first wake at code 000."""
    deck = compose(ROOT / "benches/trim_wake.sp", ROOT, header, netlist, {"vdd": TRIM_VDD}, TRIM_TEMP)
    woken = positive("woken_mv", figures(run(deck, folder, "trim_wake"), ["woken_mv"])["woken_mv"])
    guess = running_state(pathlib.Path(folder, "trim_wake.raw"))
    deck = compose(ROOT / "benches/trim_codes.sp", ROOT, header, netlist, {"vdd": TRIM_VDD}, TRIM_TEMP, guess)
    readings = check_running(run(deck, folder, "trim_codes"), woken, TRIM_VDD)
    print(f"note: code 000 read {woken:.3f} mV 30 us after the first wake and {readings[0]:.3f} mV at its "
          f"operating point; every code is read at its operating point")
    return readings


def woken_readings(header, netlist, folder):
    """Every code read 30 us after its own wake, in the codes bench's nine-wake deck."""
    deck = compose(ROOT / "benches/codes.sp", ROOT, header, netlist, {"vdd": TRIM_VDD}, TRIM_TEMP)
    print("note: every code is read 30 us after its own wake")
    return code_readings(run(deck, folder, "trim_codes"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--woken", action="store_true",
                        help="read every code after its own wake instead of at its operating point")
    woken = parser.parse_args().woken
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    corner_vdd, corner_temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    # all codes at the trim condition
    readings = (woken_readings if woken else operating_readings)(header, netlist, folder)
    code = choose_code(readings)
    print("\n".join(table(readings)))

    # kept code at the corner, from a supply ramp; at the trim condition the codes' reading stands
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
