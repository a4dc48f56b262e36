#!/usr/bin/env python3
"""Plot VREF against temperature from the tc bench's logs, one panel a corner."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
from plot_common import save  # noqa: E402
sys.path.insert(0, str(ROOT))
from forvref.bench import BenchError  # noqa: E402
from forvref.tc import box_tc_ppm  # noqa: E402
from forvref.tc_bench import points  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CODES = [0, 4, 7]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/forvref.sim.tc/spec/tc")
    parser.add_argument("--out", default="doc/vref_temperature.png")
    args = parser.parse_args()

    spec = pathlib.Path(args.spec)
    corners = [corner for corner in CORNERS if any((spec / f"{corner}_code_{code}/tc.log").exists() for code in CODES)]
    if not corners:
        sys.exit(f"plot tc: no tc logs under {spec}")
    figure, axes = plt.subplots(1, len(corners), figsize=(9, 4.2), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for code in CODES:
            folder = spec / f"{corner}_code_{code}"
            if not (folder / "tc.log").exists():
                print(f"{corner:8s} code {code:03b}: no tc.log, left out")
                continue
            plain, corrected = points((folder / "tc.log").read_text())
            printed = {name: float(value) for name, value in FIGURE.findall((folder / "command.log").read_text())}
            print(f"{corner:8s} code {code:03b}: box TC {box_tc_ppm(plain):.1f} ppm/C "
                  f"({printed['tc_ppm']:.1f} printed), {box_tc_ppm(corrected):.1f} ppm/C with the poly TC "
                  f"({printed['tc_res_ppm']:.1f} printed)")
            celsius = sorted(plain)
            line, = axis.plot(celsius, [plain[t] for t in celsius], marker="o", markersize=3, linewidth=0.9,
                              label=f"{code:03b}")
            axis.plot(celsius, [corrected[t] for t in celsius], linestyle="--", linewidth=0.8,
                      color=line.get_color())
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("temperature (C)", fontsize=9)
        axis.set_xticks(range(-20, 86, 15))
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0][0].set_ylabel("VREF (mV)", fontsize=9)
    axes[0][0].legend(title="code", fontsize=7, title_fontsize=7, loc="lower left")
    styles = [Line2D([], [], color="grey", linewidth=0.9, label="as ngspice sees it"),
              Line2D([], [], color="grey", linewidth=0.8, linestyle="--", label="poly body TC added")]
    axes[0][-1].legend(handles=styles, fontsize=7, loc="lower left")
    figure.tight_layout()

    save(figure, args.out, spec)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plot tc: {error}")
