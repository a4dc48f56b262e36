"""TC bench: the box TC as ngspice sees it and with the res_xhigh_po body TC put back."""

import argparse
import pathlib
import re
import sys

from forvref.bench import BenchError, compose, environment, run
from forvref.netlist import NetlistError, write_scaled
from forvref.tc import TcInputError, box_tc_ppm, slope_ppm

ROOT = pathlib.Path(__file__).resolve().parent.parent
POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+)$")
SPAN = (-20, 85)
TEMPERATURES = list(range(SPAN[0], SPAN[1] + 1, 15))
# VREF must move by less than this between the 50 us and 60 us readings.
SETTLED_MV = 0.05


def points(log, temperatures=TEMPERATURES):
    """Readings at 60 us, in mV, by temperature: (plain, corrected)."""
    plain, corrected = {}, {}
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            celsius, *volts = (float(x) for x in match.groups())
        except ValueError:
            raise BenchError(f"cannot read {line.strip()!r}") from None
        plain_early, plain_late, corr_early, corr_late = (1000 * v for v in volts)
        for name, early, late in (("plain", plain_early, plain_late), ("corrected", corr_early, corr_late)):
            if not abs(late - early) < SETTLED_MV:
                raise BenchError(f"{name} run at {celsius:g} C has not settled: "
                                 f"{early:.3f} mV at 50 us, {late:.3f} mV at 60 us")
        plain[celsius], corrected[celsius] = plain_late, corr_late
    missing = [t for t in temperatures if t not in plain]
    if missing:
        raise BenchError(f"no reading at {missing} C")
    return plain, corrected


def sweep(template, temperatures):
    """The deck template with its temperature loop set to the given points."""
    lines = pathlib.Path(template).read_text().splitlines()
    loops = [index for index, line in enumerate(lines) if line.startswith("foreach celsius ")]
    if len(loops) != 1:
        raise BenchError(f"{template} must hold one 'foreach celsius' line, found {len(loops)}")
    lines[loops[0]] = "foreach celsius " + " ".join(str(t) for t in temperatures)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=int, default=15, help="temperature step in C (105 must be a multiple)")
    step = parser.parse_args().step
    if step <= 0 or (SPAN[1] - SPAN[0]) % step:
        raise BenchError(f"a step of {step} C does not divide the span {SPAN[0]} to {SPAN[1]} C")
    temperatures = list(range(SPAN[0], SPAN[1] + 1, step))

    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CODE")
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    netlist = folder / "cells_with_body_scale.spice"
    count = write_scaled(env["SIGNOFF_NETLIST"], netlist)

    template = folder / "tc_template.sp"
    template.write_text(sweep(ROOT / "benches/tc.sp", temperatures))
    deck = compose(template, ROOT, env["SIGNOFF_HEADER"], netlist, {"code": int(env["SIGNOFF_CODE"])})
    plain, corrected = points(run(deck, folder, "tc"), temperatures)
    figures = {"slope_ppm": slope_ppm(plain), "slope_res_ppm": slope_ppm(corrected),
               "tc_ppm": box_tc_ppm(plain), "tc_res_ppm": box_tc_ppm(corrected)}

    print("celsius  vref_mv  with_poly_tc_mv")
    for celsius in temperatures:
        print(f"{celsius:7.0f}  {plain[celsius]:7.3f}  {corrected[celsius]:7.3f}")
    print(f"note: tc_res_ppm scales the body of each of the {count} res_xhigh_po instances by the kit's "
          f"tc1 and tc2, which ngspice leaves out")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, TcInputError, OSError, ValueError) as error:
        sys.exit(f"tc bench: {error}")
