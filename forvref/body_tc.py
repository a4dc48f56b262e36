"""Run a bench deck with every res_xhigh_po body scaled by its TC at the corner's temperature."""

import argparse
import os
import pathlib
import sys

from forvref.bench import BenchError, compose, environment, figures, run
from forvref.netlist import NetlistError, write_scaled

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the body's TC as the kit's card gives it, about its tnom of 25 C
TC1 = "(-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)"
TC2 = 2.7e-6
TNOM = 25.0


def scale_param(celsius):
    """The .param line of the body scale at a temperature, read against the corner's sheet resistance."""
    delta = float(celsius) - TNOM
    return f".param restc={{1 + {TC1}*({delta:g}) + {TC2:g}*({delta:g})*({delta:g})}}"


def deck_params(names):
    """Each named deck parameter from signoff's SIGNOFF_<NAME>; a name that signoff did not set fails."""
    params = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if not value:
            raise BenchError(f"SIGNOFF_{name.upper()} is not set for the deck parameter {name}")
        params[name] = value
    return params


def printed(log, names):
    """Those of the named figures that the log prints, each read as figures() reads it."""
    present = [name for name in names if any(line.split("=")[0].strip() == name for line in log.splitlines())]
    return figures(log, present) if present else {}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the bench deck, from the project's root")
    parser.add_argument("--param", action="append", default=[], help="a deck parameter that signoff sets")
    parser.add_argument("--figure", action="append", required=True, help="a figure that the deck prints")
    parser.add_argument("--optional", action="append", default=[],
                        help="a figure that the deck prints for some of its parameters only")
    args = parser.parse_args()

    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    netlist = folder / "cells_with_body_tc.spice"
    count = write_scaled(env["SIGNOFF_NETLIST"], netlist, scale_param(env["SIGNOFF_TEMP"]) + "\n")

    deck = compose(ROOT / args.deck, ROOT, env["SIGNOFF_HEADER"], netlist, deck_params(args.param))
    log = run(deck, folder, "body_tc")
    found = figures(log, args.figure)
    found.update(printed(log, args.optional))

    print(f"note: every one of the {count} res_xhigh_po bodies is scaled by the kit's tc1 and tc2 at "
          f"{float(env['SIGNOFF_TEMP']):g} C, which ngspice leaves out")
    for name in args.figure + [name for name in args.optional if name in found]:
        print(f"{name} = {found[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, OSError, ValueError) as error:
        sys.exit(f"body TC bench: {error}")
