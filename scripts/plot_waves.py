#!/usr/bin/env python3
"""Plot the start-up and wake waveforms that the waves bench wrote, one column a corner."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

COLUMNS = ["time", "vdd", "vg", "kickb", "va", "vb", "vref", "pc", "pdb", "arm", "sn", "holdb"]
ORDER = ["tt", "ss_cold", "ff_hot", "ff_high_cold", "ss_high_hot", "ff_low_hot", "ff_passives_high",
         "ss_passives_low"]

# name, where it begins and the end of its window, for each start
EVENTS = {
    0: [("ramp start", 0.0, 60e-6), ("later wake", 100e-6, 160e-6)],
    1: [("first wake", 40e-6, 60e-6), ("later wake", 100e-6, 160e-6)],
}
TITLES = {0: "from a 1 us supply ramp", 1: "from a power-up in power-down, first wake at 40 us"}


def read(path):
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: expected {len(COLUMNS)} columns")
    return dict(zip(COLUMNS, data.T))


def corner_of(path):
    return re.sub(r"_code_.*", "", path.parent.name)


def rising(flags):
    return numpy.flatnonzero(~flags[:-1] & flags[1:]) + 1


def starts(wave, first):
    """Kicks, top-ups, KICKB rises, the last release and the settling of VREF after it, for each start.

    A kick is a stretch with ARM set and PDB high, and a top-up one in the release hold after a
    kick (ARM clear, SN and HOLDB high). VREF has settled once it stays within 1 % of its value
    at the end of the run, 60 us after the later wake."""
    final = wave["vref"][-1]
    rows = []
    for name, begin, end in EVENTS[first]:
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        time, vref = wave["time"][inside], wave["vref"][inside]
        # Each logic net is read against half the supply at that instant: during a ramp ARM sits
        # near half the final supply while it is still high against the supply of the moment.
        level = wave["vdd"][inside] / 2
        high = {net: wave[net][inside] > level for net in ("kickb", "pdb", "arm", "sn", "holdb")}
        kick = high["pdb"] & high["arm"]
        top_up = high["pdb"] & ~high["arm"] & high["sn"] & high["holdb"] & numpy.maximum.accumulate(kick)
        rises = rising(high["kickb"])
        row = {"name": name, "kicks": len(rising(kick)) + int(kick[0]), "top_ups": len(rising(top_up)),
               "rises": len(rises), "release": None, "settle": None, "left_mv": 1000 * (vref[-1] - final)}
        if len(rises):
            release = time[rises[-1]]
            outside = numpy.flatnonzero(numpy.abs(vref - final) > 0.01 * final)
            if not len(outside) or outside[-1] + 1 < len(time):
                settled = time[outside[-1] + 1] if len(outside) else time[0]
                row["settle"] = max(settled - release, 0.0)
            row["release"] = release - begin
        rows.append(row)
    return rows


def report(label, row):
    words = (f"{label:24s} {row['name']:10s}: {row['kicks']} kick(s), {row['top_ups']} top-up(s), "
             f"{row['rises']} KICKB rise(s)")
    if row["release"] is None:
        words += ", KICKB never rose"
    else:
        words += f", released at {row['release'] * 1e6:5.2f} us"
        if row["settle"] is None:
            words += ", VREF not within 1 % by the end of the window"
        else:
            words += f", VREF within 1 % {row['settle'] * 1e6:5.2f} us later"
    print(words + f", {row['left_mv']:+6.2f} mV from the final value at the window's end")


def shade(axis, time, pc, level):
    on = numpy.concatenate(([False], pc > level, [False]))
    edges = numpy.flatnonzero(on[1:] != on[:-1])
    for begin, end in zip(edges[::2], edges[1::2]):
        axis.axvspan(time[begin], time[min(end, len(time) - 1)], color="0.85", linewidth=0)


def events(runs, code, out):
    """Each start and wake on its own time scale, with VREF's error beside the 1 % band."""
    corners = [corner_of(path) for path in runs[0]]
    figure, axes = plt.subplots(3 * len(corners), 3, figsize=(12, 4.2 * len(corners)), sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": [3, 2, 2] * len(corners)})
    panels = [(0, *EVENTS[0][0]), (1, *EVENTS[1][0]), (1, *EVENTS[1][1])]
    for place, corner in enumerate(corners):
        waves = {first: read(next(path for path in runs[first] if path.parent.name.startswith(f"{corner}_code_")))
                 for first in EVENTS}
        for column, (first, name, begin, end) in enumerate(panels):
            wave = waves[first]
            inside = (wave["time"] >= begin - 2e-6) & (wave["time"] <= min(end, begin + 40e-6))
            time = (wave["time"][inside] - begin) * 1e6
            final = wave["vref"][-1]
            top, middle, bottom = (axes[3 * place + row][column] for row in range(3))
            for axis in (top, middle, bottom):
                shade(axis, time, wave["pc"][inside], wave["vdd"][-1] / 2)
                axis.grid(True, linewidth=0.3)
                axis.tick_params(labelsize=7)
            for net in ("vref", "va", "vb"):
                top.plot(time, wave[net][inside], label=net.upper(), linewidth=0.8)
            for net in ("vg", "kickb"):
                middle.plot(time, wave[net][inside], label=net.upper(), linewidth=0.8)

            # error against the run's final value, clipped to show the 1 % band
            bottom.plot(time, 1000 * (wave["vref"][inside] - final), color="C0", linewidth=0.8, label="VREF error")
            for sign in (1, -1):
                bottom.axhline(sign * 10 * final, color="C3", linewidth=0.6, linestyle="--")
            bottom.set_ylim(-25 * final, 25 * final)
            top.set_title(f"{corner}, {name}", fontsize=8)
            for axis in (top, middle, bottom):
                axis.legend(fontsize=6, loc="lower right")
        axes[3 * place][0].set_ylabel("V", fontsize=7)
        axes[3 * place + 1][0].set_ylabel("V", fontsize=7)
        axes[3 * place + 2][0].set_ylabel("mV", fontsize=7)
    for axis in axes[-1]:
        axis.set_xlim(-2, 40)
        axis.set_xlabel("time after the ramp or wake (us)", fontsize=7)
    figure.suptitle(f"code {int(code):03b}: the ramp start, the first wake and the later wake after it, "
                    "PC shaded, 1 % band dashed", fontsize=10)
    figure.tight_layout(rect=(0, 0, 1, 0.985))
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/waves.sim.waves/spec/waves")
    parser.add_argument("--code", default="0")
    parser.add_argument("--out", default="build/waves/waves.png")
    args = parser.parse_args()

    def place(path):
        corner = corner_of(path)
        return ORDER.index(corner) if corner in ORDER else len(ORDER)

    runs = {first: sorted(pathlib.Path(args.spec).glob(f"*_code_{args.code}_first_{first}/waves.txt"), key=place)
            for first in EVENTS}
    if not all(runs.values()):
        sys.exit(f"plot waves: no waves.txt at code {args.code} for both starts under {args.spec}")
    width = max(len(paths) for paths in runs.values())
    figure, axes = plt.subplots(4, width, figsize=(3.2 * width, 10), sharex=True, squeeze=False)
    for first, paths in runs.items():
        for column, path in enumerate(paths):
            wave = read(path)
            time = wave["time"] * 1e6
            label = corner_of(path)
            top, bottom = axes[2 * first][column], axes[2 * first + 1][column]

            # PC window shaded
            for axis in (top, bottom):
                shade(axis, time, wave["pc"], wave["vdd"][-1] / 2)
            for name in ("vref", "va", "vb"):
                top.plot(time, wave[name], label=name.upper(), linewidth=0.8)
            for name in ("vg", "kickb"):
                bottom.plot(time, wave[name], label=name.upper(), linewidth=0.8)
            top.set_title(f"{label}\n{TITLES[first]}", fontsize=8)
            for row in starts(wave, first):
                report(f"{label} code {int(args.code):03b}", row)
            for axis in (top, bottom):
                axis.grid(True, linewidth=0.3)
                axis.legend(fontsize=6, loc="lower right")
    for row in axes:
        row[0].set_ylabel("V")
    for axis in axes[-1]:
        axis.set_xlabel("time (us)")
    figure.suptitle(f"code {int(args.code):03b}: power-down from 60 to 100 us, wake at 100 us, PC shaded", fontsize=10)
    figure.tight_layout()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")
    events(runs, args.code, out.with_name(f"{out.stem}_events{out.suffix}"))


if __name__ == "__main__":
    main()
