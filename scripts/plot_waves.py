#!/usr/bin/env python3
"""Plot the start-up and wake waveforms that the waves bench wrote, one column a corner."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

COLUMNS = ["time", "vdd", "vg", "kickb", "va", "vb", "vref"]
ORDER = ["tt", "ss_cold", "ff_hot", "ff_high_cold", "ss_high_hot", "ff_low_hot", "ff_passives_high",
         "ss_passives_low"]


def read(path):
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: expected {len(COLUMNS)} columns")
    return dict(zip(COLUMNS, data.T))


def starts(wave):
    """For the ramp (0 to 60 us) and the wake (100 to 160 us): KICKB's rising edges, the last
    release time and the time after it at which VREF enters 1 % of its final value for good."""
    rows = []
    for name, first, last in (("ramp", 0.0, 60e-6), ("wake", 100e-6, 160e-6)):
        inside = (wave["time"] >= first) & (wave["time"] <= last)
        time, kickb, vref = wave["time"][inside], wave["kickb"][inside], wave["vref"][inside]
        high = kickb > wave["vdd"][inside] / 2
        rises = numpy.flatnonzero(~high[:-1] & high[1:]) + 1
        if len(rises) == 0:
            rows.append((name, 0, None, None))
            continue
        release = time[rises[-1]]
        final = vref[-1]
        outside = numpy.flatnonzero(numpy.abs(vref - final) > 0.01 * final)
        settled = time[outside[-1] + 1] if len(outside) else time[0]
        rows.append((name, len(rises), release - first, max(settled - release, 0.0)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/waves.sim.waves/spec/waves")
    parser.add_argument("--code", default="0")
    parser.add_argument("--out", default="build/waves/waves.png")
    args = parser.parse_args()

    def place(path):
        corner = path.parent.name.split("_code_")[0]
        return ORDER.index(corner) if corner in ORDER else len(ORDER)

    runs = sorted(pathlib.Path(args.spec).glob(f"*_code_{args.code}/waves.txt"), key=place)
    if not runs:
        sys.exit(f"plot waves: no waves.txt at code {args.code} under {args.spec}")
    figure, axes = plt.subplots(2, len(runs), figsize=(3.2 * len(runs), 5.5), sharex=True, squeeze=False)
    for column, path in enumerate(runs):
        wave = read(path)
        time = wave["time"] * 1e6
        top, bottom = axes[0][column], axes[1][column]
        for name in ("vref", "va", "vb"):
            top.plot(time, wave[name], label=name.upper(), linewidth=0.8)
        for name in ("vg", "kickb"):
            bottom.plot(time, wave[name], label=name.upper(), linewidth=0.8)
        top.set_title(path.parent.name.replace(f"_code_{args.code}", ""), fontsize=9)
        for name, edges, release, settle in starts(wave):
            if release is None:
                print(f"{path.parent.name:28s} {name}: KICKB never rose")
            else:
                print(f"{path.parent.name:28s} {name}: {edges} KICKB edge(s), released at {release * 1e6:5.2f} us, "
                      f"VREF within 1 % {settle * 1e6:5.2f} us later")
        bottom.set_xlabel("time (us)")
        for axis in (top, bottom):
            axis.grid(True, linewidth=0.3)
            axis.legend(fontsize=6, loc="lower right")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("V")
    figure.suptitle(f"code {int(args.code):03b}: supply ramp of 1 us, power-down from 60 to 100 us, wake at 100 us",
                    fontsize=10)
    figure.tight_layout()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
