#!/usr/bin/env python3
"""Plot the core's loop gain and phase from copies of the loop bench's decks at one code."""

import argparse
import pathlib
import re
import shutil
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
from plot_common import save, simulate  # noqa: E402
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def prepare(folder, scratch):
    """Copy a run folder's deck with a wrdata line for the loop gain, beside the kit's .spiceinit."""
    target = scratch / folder.name
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "cells.spice", target)
    shutil.copy(folder.parent.parent.parent / "spice" / ".spiceinit", target / ".spiceinit")
    deck = (folder / "run.sp").read_text()
    if "\n.endc" not in deck:
        raise RuntimeError(f"{folder / 'run.sp'} has no .endc")
    deck = deck.replace("\n.endc", "\nset wr_singlescale\nwrdata loop.txt loop_db loop_phase\n.endc", 1)
    (target / "run.sp").write_text(deck)
    return target


def crossover(frequency, gain_db, phase):
    """The first falling 0 dB crossing, interpolated in log frequency, and the phase margin there."""
    falling = numpy.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if len(falling) == 0:
        raise RuntimeError("the loop gain never falls through 0 dB")
    i = falling[0]
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    log_f = numpy.log10(frequency[i]) + share * (numpy.log10(frequency[i + 1]) - numpy.log10(frequency[i]))
    at_crossing = phase[i] + share * (phase[i + 1] - phase[i])
    return 10 ** log_f, 180 + at_crossing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/forvref.sim.loop/spec/loop")
    parser.add_argument("--code", type=int, default=4)
    parser.add_argument("--scratch", default="scratch/loop")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot-only", action="store_true", help="plot the copies' last results again")
    parser.add_argument("--out", default="doc/loop.png")
    args = parser.parse_args()

    spec = pathlib.Path(args.spec)
    found = {corner: spec / f"{corner}_code_{args.code}" for corner in CORNERS}
    found = {corner: folder for corner, folder in found.items() if (folder / "run.sp").exists()}
    if not found:
        sys.exit(f"plot loop: no loop runs at code {args.code} under {spec}")
    scratch = pathlib.Path(args.scratch)
    copies = {corner: prepare(folder, scratch) for corner, folder in found.items()}
    if not args.plot_only:
        simulate(copies.values(), args.jobs, "loop.txt")

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(9, 5.5), sharex=True)
    for corner, folder in copies.items():
        data = numpy.loadtxt(folder / "loop.txt", skiprows=1)
        frequency, gain_db, phase = data[:, 0], data[:, 1], data[:, 2]
        ugf, margin = crossover(frequency, gain_db, phase)
        printed = {name: float(value) for name, value in FIGURE.findall((found[corner] / "run.log").read_text())}
        print(f"{corner:8s} code {args.code:03b}: crossover {ugf / 1e3:.1f} kHz, phase margin {margin:.1f} deg "
              f"from the plot; {printed['ugf_hz'] / 1e3:.1f} kHz, {printed['pm_deg']:.1f} deg printed by the bench")
        line, = gain_axis.semilogx(frequency, gain_db, linewidth=0.9,
                                   label=f"{corner}: {ugf / 1e3:.0f} kHz, PM {margin:.1f} deg")
        phase_axis.semilogx(frequency, phase, linewidth=0.9, color=line.get_color())
        gain_axis.plot(ugf, 0, "o", markersize=4, color=line.get_color())
        phase_axis.plot(ugf, margin - 180, "o", markersize=4, color=line.get_color())
        phase_axis.vlines(ugf, -180, margin - 180, color=line.get_color(), linewidth=0.8, linestyle=":")
    gain_axis.axhline(0, color="black", linewidth=0.6)
    phase_axis.axhline(-180, color="black", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)", fontsize=9)
    phase_axis.set_ylabel("phase (deg)", fontsize=9)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=9)
    phase_axis.set_ylim(-270, 30)
    phase_axis.set_yticks(range(-270, 31, 45))
    gain_axis.set_ylim(-60, 90)
    gain_axis.legend(fontsize=8, loc="lower left", title=f"code {args.code:03b}", title_fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()

    save(figure, args.out, spec)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, KeyError, ValueError) as error:
        sys.exit(f"plot loop: {error}")
