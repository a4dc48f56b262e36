"""The output noise by block and device group, from a run's noise and model benches.

For each corner it reads the noise bench's per-generator integrated noise of the whole circuit
(noise/CORNER/noise_total_generators.txt, ngspice's `print all` of the plot noise2, with every
poly resistor's 4kT/R source) and the model bench's fit (model/CORNER/model_fit.json, whose noise
is composed from the core's and the amplifier's own benches), and prints a Markdown table of
uVrms from 10 Hz to 100 kHz: the circuit's figure and the model's beside it for each group. A
second table splits the circuit's amplifier term by the role of each device, read from its gate
and channel nets in the netlist that the noise bench ran (noise/CORNER/cells.spice), into flicker
noise and the rest.

    python3 scripts/noise_breakdown.py build/signoff/forvref/spec --corners tt,ss_cold,ff_hot
"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from forvref import model  # noqa: E402
from forvref.model_devices import printed  # noqa: E402
from forvref.netlist import NetlistError, subcircuits  # noqa: E402
from forvref.noise_groups import GROUPS, NoiseNameError, devices, powers  # noqa: E402

AMPLIFIER = "forvref_ea"
INPUT_GATES = {"INP", "INN", "gate0", "gate1", "gate2"}
ROLES = ("input pair and CAT units", "load mirror", "tail", "bias diode", "second-stage sink",
         "second-stage drive", "nulling resistor", "switches")


class BreakdownError(RuntimeError):
    """A run folder without the files, or with files that do not read."""


def circuit_groups(path):
    """{group: uVrms} and the total of the whole circuit, from the noise bench's generator file."""
    try:
        values = printed(path.read_text())
    except OSError as error:
        raise BreakdownError(f"cannot read {path}: {error.strerror}") from None
    if "onoise_total" not in values:
        raise BreakdownError(f"{path} has no onoise_total")
    try:
        groups = powers(devices(values, prefix="onoise_total"))
    except NoiseNameError as error:
        raise BreakdownError(f"{path}: {error}") from None
    total = 1e6 * values["onoise_total"]
    found = {group: 1e6 * math.sqrt(power[0]) for group, power in groups.items()}
    summed = math.sqrt(sum(value ** 2 for value in found.values()))
    if abs(summed / total - 1) > 1e-3:
        raise BreakdownError(f"the groups of {path} add to {summed:.2f} uVrms, not its total {total:.2f}")
    return found, total


def role(nodes, model_name):
    """The amplifier device's role, from its gate and channel nets."""
    if "res_xhigh_po" in model_name.lower():
        return "nulling resistor"
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    if gate in INPUT_GATES:
        return "input pair and CAT units"
    if gate == "load":
        return "load mirror"
    if gate == "IB":
        if "tail" in (drain, source):
            return "tail"
        return "bias diode" if "IB" in (drain, source) else "second-stage sink"
    if gate == "stage1":
        return "second-stage drive"
    return "switches"


def amplifier_roles(folder):
    """{(role, flicker or other): uVrms} of the amplifier in the whole circuit."""
    try:
        cells = subcircuits((folder / "cells.spice").read_text())
        values = printed((folder / "noise_total_generators.txt").read_text())
    except OSError as error:
        raise BreakdownError(f"cannot read {error.filename}: {error.strerror}") from None
    except NetlistError as error:
        raise BreakdownError(f"{folder / 'cells.spice'}: {error}") from None
    if AMPLIFIER not in cells:
        raise BreakdownError(f"{folder / 'cells.spice'} has no {AMPLIFIER}")
    parts = {name.lower(): (nodes, model_name) for name, nodes, model_name, _ in cells[AMPLIFIER][1]}
    powers_ = {}
    for device in devices(values, prefix="onoise_total").values():
        if device.block != "xea":
            continue
        name = device.instance
        if name.startswith("rnoise_"):
            found = "nulling resistor"
        elif name in parts:
            found = role(*parts[name])
        else:
            raise BreakdownError(f"the amplifier's noisy device {name} is not in {folder / 'cells.spice'}")
        for generator, value in (device.generators or {"": device.total}).items():
            key = (found, "flicker" if generator == "1overf" else "other")
            powers_[key] = powers_.get(key, 0.0) + value ** 2
    return {key: 1e6 * math.sqrt(power) for key, power in powers_.items()}


def amplifier_table(spec, corners):
    columns = [amplifier_roles(spec / "noise" / corner) for corner in corners]
    lines = ["| amplifier device | " + " | ".join(f"{corner} flicker | {corner} other" for corner in corners) + " |",
             "|---|" + "---:|" * (2 * len(corners))]
    for name in ROLES:
        lines.append(f"| {name} | " + " | ".join(f"{column.get((name, 'flicker'), 0.0):.1f} | "
                                                   f"{column.get((name, 'other'), 0.0):.1f}" for column in columns) + " |")
    cells = []
    for column in columns:
        for kind in ("flicker", "other"):
            cells.append(f"**{math.sqrt(sum(value ** 2 for (_, part), value in column.items() if part == kind)):.1f}**")
    lines.append("| **amplifier** | " + " | ".join(cells) + " |")
    return lines


def model_groups(path):
    try:
        fit = model.load_fit(path)
    except model.ModelError as error:
        raise BreakdownError(str(error)) from None
    return fit.noise.group_uvrms(), fit.noise.figures()["noise_uvrms"]


def table(spec, corners):
    lines = ["| group | " + " | ".join(f"{corner} circuit | {corner} model" for corner in corners) + " |",
             "|---|" + "---:|" * (2 * len(corners))]
    columns = []
    for corner in corners:
        circuit, circuit_total = circuit_groups(spec / "noise" / corner / "noise_total_generators.txt")
        fitted, model_total = model_groups(spec / "model" / corner / "model_fit.json")
        columns.append((circuit, circuit_total, fitted, model_total))
    unknown = {group for circuit, _, fitted, _ in columns for group in (*circuit, *fitted)} - set(GROUPS)
    if unknown:
        raise BreakdownError(f"groups outside the table: {sorted(unknown)}")
    for group in GROUPS:
        cells = []
        for circuit, _, fitted, _ in columns:
            cells += [f"{circuit.get(group, 0.0):.1f}", f"{fitted.get(group, 0.0):.1f}"]
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    lines.append("| **total** | " + " | ".join(f"**{circuit_total:.1f}** | **{model_total:.1f}**"
                                               for _, circuit_total, _, model_total in columns) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=pathlib.Path, help="a run's spec folder, such as build/signoff/forvref/spec")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        lines = table(args.spec, corners) + [""] + amplifier_table(args.spec, corners)
    except BreakdownError as error:
        sys.exit(f"noise breakdown: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
