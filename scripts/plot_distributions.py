#!/usr/bin/env python3
"""Plot the untrimmed and trimmed VREF of the model's dies beside the trim bench's."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
from plot_common import commit  # noqa: E402
sys.path.insert(0, str(ROOT))
from forvref import model  # noqa: E402

FIGURE = re.compile(r"^(vref_untrim_mv|vref_trim_mv) = (\S+)$", re.MULTILINE)


def transistor_dies(folder):
    """(untrimmed, trimmed) in mV of every sample folder of a trim bench run at tt."""
    untrimmed, trimmed = [], []
    samples = sorted(pathlib.Path(folder).glob("tt_sample_*/command.log"))
    if not samples:
        sys.exit(f"plot_distributions: no tt_sample_*/command.log under {folder}")
    for log in samples:
        found = dict(FIGURE.findall(log.read_text()))
        if len(found) != 2:
            sys.exit(f"plot_distributions: {log} does not hold both readings")
        untrimmed.append(float(found["vref_untrim_mv"]))
        trimmed.append(float(found["vref_trim_mv"]))
    return untrimmed, trimmed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit", help="model_fit.json of a model bench run at tt")
    parser.add_argument("trim", help="the trim bench's run folder, holding tt_sample_*/")
    parser.add_argument("--out", default="doc/distributions.png")
    args = parser.parse_args()

    fit = model.load_fit(args.fit)
    result, dies = model.figures(fit)
    untrimmed, trimmed = transistor_dies(args.trim)

    figure, axes = plt.subplots(1, 2, figsize=(9, 4.2), dpi=100)
    panels = [(axes[0], [die[0] for die in dies], untrimmed, "untrimmed (code 100)", 0.5),
              (axes[1], [die[2] for die in dies], trimmed, "trimmed", 0.2)]
    for axis, population, sample, title, width in panels:
        low = min(min(population), min(sample))
        high = max(max(population), max(sample))
        bins = [low + width * index for index in range(int((high - low) / width) + 2)]
        axis.hist(population, bins=bins, density=True, color="0.75", label=f"model, {len(population)} dies")
        axis.hist(sample, bins=bins, density=True, histtype="step", color="tab:red", linewidth=1.5,
                  label=f"transistors, {len(sample)} dies")
        axis.set_title(title)
        axis.set_xlabel("VREF at 1.8 V, 27 C (mV)")
        axis.axvline(600.0, color="k", linewidth=0.5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("density (1/mV)")
    axes[0].legend(fontsize=8, loc="upper left")
    axes[1].text(0.02, 0.97, f"model sigma {result['trim_sigma_mv']:.3f} mV\n"
                 f"40-die band {result['band_low_mv']:.3f} to {result['band_high_mv']:.3f} mV",
                 transform=axes[1].transAxes, va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"{args.out}: model fit {args.fit}, trim run {args.trim}, commit {commit()}")


if __name__ == "__main__":
    main()
