#!/usr/bin/env python3
"""Plot VREF after PD falls, from copies of the wake bench's decks, one column a corner."""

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
CODES = [0, 4, 7]
WAKE_S = 100e-6
READ_S = 30e-6
BAND_MV = 0.6
SAVED = ["v(vref)", "i(v.xbench.vsupply)", "v(xbench.xdut.pc)", "v(vdd)"]
FOLDER = re.compile(r"^(?P<corner>.+)_code_(?P<code>\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def runs(spec):
    found = {}
    for deck in sorted(pathlib.Path(spec).glob("*/run.sp")):
        match = FOLDER.match(deck.parent.name)
        if match and match["corner"] in CORNERS and int(match["code"]) in CODES:
            found[match["corner"], int(match["code"])] = deck.parent
    return found


def prepare(folder, scratch):
    """Copy a run folder's deck, saving VREF, the supply current and PC, beside the kit's .spiceinit."""
    target = scratch / folder.name
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "cells.spice", target)
    init = folder.parent.parent.parent / "spice" / ".spiceinit"
    shutil.copy(init, target / ".spiceinit")
    deck = (folder / "run.sp").read_text()
    if "\nsave v(vref)\n" not in deck or "\n.endc" not in deck:
        raise RuntimeError(f"{folder / 'run.sp'} is not the wake bench")
    deck = deck.replace("\nsave v(vref)\n", f"\nsave {' '.join(SAVED)}\n", 1)
    deck = deck.replace("\n.endc", f"\nset wr_singlescale\nwrdata wake.txt {' '.join(SAVED)}\n.endc", 1)
    (target / "run.sp").write_text(deck)
    return target


def window(corner, code, time, current_ua, precharge):
    """Print how long PC stays high after the wake and the supply current then and at the end."""
    after = time >= 0
    rises = numpy.flatnonzero(after[1:] & ~precharge[:-1] & precharge[1:]) + 1
    falls = numpy.flatnonzero(after[1:] & precharge[:-1] & ~precharge[1:]) + 1
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        print(f"{corner:8s} code {code:03b}: PC rose {len(rises)} and fell {len(falls)} times after the wake")
        return
    start, end = time[rises[0]], time[falls[0]]
    inside = (time >= start) & (time < end)
    during = numpy.trapezoid(current_ua[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    edge = inside & (time < start + 0.5)
    later = inside & (time >= start + 0.5)
    awake = current_ua[time >= 240].mean()
    print(f"{corner:8s} code {code:03b}: PC high from {start:.2f} to {end:.2f} us after the wake, "
          f"supply current {during:.2f} uA on average there, a spike of {current_ua[edge].max():.1f} uA as it "
          f"opens and at most {current_ua[later].max():.1f} uA after that; {awake:.2f} uA at the end")


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/forvref.sim.wake/spec/wake")
    parser.add_argument("--scratch", default="scratch/wake")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot-only", action="store_true", help="plot the copies' last results again")
    parser.add_argument("--out", default="doc/wake.png")
    args = parser.parse_args()

    found = runs(args.spec)
    if not found:
        sys.exit(f"plot wake: no wake runs under {args.spec}")
    scratch = pathlib.Path(args.scratch)
    copies = {key: prepare(folder, scratch) for key, folder in found.items()}
    if not args.plot_only:
        simulate(copies.values(), args.jobs, "wake.txt")

    figure, axes = plt.subplots(2, len(CORNERS), figsize=(9, 5.5), sharex="row", sharey="row", squeeze=False)
    for column, corner in enumerate(CORNERS):
        top, bottom = axes[0][column], axes[1][column]
        for code in CODES:
            if (corner, code) not in copies:
                continue
            data = numpy.loadtxt(copies[corner, code] / "wake.txt", skiprows=1)
            time, vref = (data[:, 0] - WAKE_S) * 1e6, data[:, 1] * 1e3
            window(corner, code, time, -1e6 * data[:, 2], data[:, 3] > data[:, 4] / 2)
            final = vref[time >= 240].mean()
            signed = vref - final
            printed = figures((found[corner, code] / "run.log").read_text())["err_mv"]
            reading = (time >= READ_S * 1e6) & (time <= 200)
            error = numpy.abs(signed[reading]).max()
            print(f"{corner:8s} code {code:03b}: peak VREF {vref[time >= 0].max():.1f} mV, error from 30 us "
                  f"{error:.3f} mV from the plot, {printed:.3f} mV printed by the bench")
            label = f"{code:03b}"
            top.plot(time, vref, linewidth=0.9, label=label)
            bottom.plot(time, signed, linewidth=0.9, label=label)
        top.set_title(corner, fontsize=10)
        top.set_xlim(-5, 40)
        bottom.set_xlim(0, 100)
        bottom.set_ylim(-1.5, 1.5)
        bottom.axhspan(-BAND_MV, BAND_MV, color="tab:green", alpha=0.12, linewidth=0)
        for axis in (top, bottom):
            axis.axvline(READ_S * 1e6, color="black", linewidth=0.7, linestyle="--")
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=8)
        bottom.set_xlabel("time after PD falls (us)", fontsize=9)
    axes[0][0].set_ylabel("VREF (mV)", fontsize=9)
    axes[1][0].set_ylabel("VREF - final (mV)", fontsize=9)
    axes[0][0].legend(title="code", fontsize=7, title_fontsize=7, loc="lower right")
    figure.tight_layout()

    save(figure, args.out, args.spec)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, KeyError, ValueError) as error:
        sys.exit(f"plot wake: {error}")
