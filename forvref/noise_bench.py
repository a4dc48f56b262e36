"""Noise bench: ngspice's .noise plus the thermal noise of every res_xhigh_po."""

import math
import pathlib
import sys

from forvref.bench import BenchError, compose, environment, figures, run
from forvref.netlist import NetlistError, inject_noise

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/noise.sp"


def split(devices_log, total_log):
    """(devices, resistors, total) in uV rms from the logs without and with the resistor sources."""
    devices = figures(devices_log, ["noise_uvrms"])["noise_uvrms"]
    total = figures(total_log, ["noise_uvrms"])["noise_uvrms"]

    # Check the signs before squaring, because the squares hide a negative reading. A total at
    # or under the devices' share leaves no resistor noise to report.
    for name, value in (("noise_devices", devices), ("noise_total", total)):
        if not value > 0:
            raise BenchError(f"{name} = {value} uVrms is not a positive noise")
    if not total > devices:
        raise BenchError(f"noise_total = {total} uVrms is not above noise_devices = {devices} uVrms "
                         f"(swapped runs, or resistor sources that added nothing)")
    return devices, math.sqrt(total ** 2 - devices ** 2), total


def noise_run(header, netlist, folder, stem):
    """The noise deck's log, its every generator's integrated noise kept as STEM_generators.txt."""
    log = run(compose(TEMPLATE, ROOT, header, netlist), folder, stem)
    generators = pathlib.Path(folder, "noise_generators.txt")
    if not generators.is_file():
        raise BenchError(f"{stem} wrote no per-generator noise")
    generators.replace(pathlib.Path(folder, f"{stem}_generators.txt"))
    return log


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], pathlib.Path(env["SIGNOFF_DIR"])

    noisy, count = inject_noise(pathlib.Path(netlist).read_text())
    if count == 0:
        raise BenchError(f"no res_xhigh_po found in {netlist}")
    noisy_netlist = folder / "cells_with_resistor_noise.spice"
    noisy_netlist.write_text(noisy)

    devices_log = noise_run(header, netlist, folder, "noise_devices")
    total_log = noise_run(header, noisy_netlist, folder, "noise_total")
    devices, resistors, total = split(devices_log, total_log)

    print(f"note: ngspice's .noise gives res_xhigh_po no thermal noise, so 4kT/R of each of the "
          f"{count} resistor instances is added as a current source across it and carried by its "
          f"own transfer function to VREF")
    print(f"noise_devices_uvrms = {devices:.3f}")
    print(f"noise_resistors_uvrms = {resistors:.3f}")
    print(f"noise_uvrms = {total:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, OSError) as error:
        sys.exit(f"noise bench: {error}")
