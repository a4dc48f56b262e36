#!/usr/bin/env python3
"""Split the untrimmed VREF sigma at tt, code 100, into its mismatch terms."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import statistics

from forvref.bench import run

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ["forvref_core", "forvref_ea", "forvref_start", "forvref_pd", "forvref_filt"]
LVT_PMOS = "sky130_fd_pr__pfet_01v8_lvt"
READ_US = (5.0, 10.0)
# working point at tt, code 100, for the nodesets
NODESET = {"xdut.vg": 0.76, "xdut.va": 0.69, "xdut.vb": 0.69, "xdut.vro": 0.6, "vref": 0.6}
OFFSET_STEP = 1e-3
RESISTOR_STEP = 0.01
# 0.3 % of the nominal branch current, near one sigma of the mirror
CURRENT_STEP = 0.003 * 3.07e-6
CORE_RESISTORS = ("XR3", "XR0", "XR1A", "XR1B")
BODY_MISMATCH = 0.0464

# device groups, by the mismatch coefficients left on
COEFFICIENTS = {
    "pmos_lvt": ["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"],
    "nmos_lvt": ["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"],
    "standard_mos": ["sw_mm_vth0_sky130_fd_pr__pfet_01v8", "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
                     "sw_mm_tox_lv"],
    "resistors": ["sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_sky130_fd_pr__res_generic_po_head"],
    "pnp": ["sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf", "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"],
}
KIT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
FIGURES = ("vref", "vro", "vba", "ia", "ib", "io")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def all_coefficients():
    text = (KIT / "continuous/models_global.spice").read_text()
    return sorted(set(re.findall(r"^\+\s*(sw_mm_\w+)\s*=", text, re.MULTILINE)))


def core_units():
    text = (ROOT / "cells/forvref_core.spice").read_text()
    units = {}
    for branch in "ABO":
        units[branch] = re.findall(rf"^(XM{branch}\d+D) ", text, re.MULTILINE)
    return units


def deck(seed, kept=None, offset=0.0, resistor=None, extra=0.0, temp=27):
    """One die at code 100: VREF and the core's currents, read 5 to 10 us after the operating point.

    kept is None for the nominal die, else the coefficients left on. offset is added to the
    amplifier's inverting input. resistor scales the length of one core resistor. extra is a
    current added to branch B beside its mirror device.
    """
    lines = ["forvref mismatch term",
             f".param MC_MM_SWITCH={0 if kept is None else 1}",
             ".param MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in KIT_FILES]

    # Placed after the kit, these override models_global.spice, which the none group checks.
    if kept is not None:
        lines += [f".param {name}=0" for name in all_coefficients() if name not in kept]
    lines += [f".option seed={seed} method=gear reltol=1e-4", f".temp {temp}", ".param vdd=1.8"]

    for cell in CELLS:
        text = (ROOT / f"cells/{cell}.spice").read_text()
        if cell == "forvref_core" and resistor:
            name, scale = resistor
            text = re.sub(rf"^({name} .* l=)([\d.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * scale:.4f}",
                          text, count=1, flags=re.MULTILINE)
        lines.append(text)
    top = (ROOT / "cells/forvref.spice").read_text()
    top = top.replace("xea VDD VSS VB VA ", "xea VDD VSS VB VA_EA ")
    top = top.replace(".ends", f"voffset VA_EA VA dc {offset}\n.ends")
    lines.append(top)

    # The start-up still needs about 70 us after a supply ramp, so each die starts from an
    # operating point with nodesets near the working point, and the check below rejects
    # one that lands in the dead zone or in a false state of the poly model.
    lines += ["vsupply supply 0 dc {vdd}", "rsupply supply vdd 10",
              "vpd pd 0 0", "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 vdd 0",
              "cload vref 0 5p", "xdut vdd 0 pd t0 t1 t2 vref forvref",
              f"iextra vdd xdut.vb dc {extra}"]

    currents = {branch: [f"@m.xdut.xcore.{unit.lower()}.m{LVT_PMOS}[id]" for unit in names]
                for branch, names in core_units().items()}
    saves = ["v(vref)", "v(xdut.va)", "v(xdut.vb)", "v(xdut.vro)"] + currents["A"] + currents["B"] + currents["O"]
    start, stop = (f"{t}u" for t in READ_US)
    lines.append(".nodeset " + " ".join(f"v({node})={value}" for node, value in NODESET.items()))
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"tran 0.1u {READ_US[1]}u 0 0.2u"]
    for branch, vectors in currents.items():
        lines.append(f"let i_{branch.lower()} = " + " + ".join(vectors))
    lines.append("let v_ba = v(xdut.vb) - v(xdut.va)")
    lines += [f"meas tran vref avg v(vref) from={start} to={stop}",
              f"meas tran vro avg v(xdut.vro) from={start} to={stop}",
              f"meas tran vba avg v_ba from={start} to={stop}",
              f"meas tran ia avg i_a from={start} to={stop}",
              f"meas tran ib avg i_b from={start} to={stop}",
              f"meas tran io avg i_o from={start} to={stop}"]
    lines += [f'echo "{name} = $&{name}"' for name in FIGURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(job):
    stem, text, folder = job
    log = run(text, folder, stem)
    found = {name: float(value) for name, value in FIGURE.findall(log) if name in FIGURES}
    path = folder / f"{stem}.sp"
    if len(found) != len(FIGURES):
        raise RuntimeError(f"{path} printed {sorted(found)}, not {sorted(FIGURES)}")
    if not 0.5 < found["vref"] < 0.7 or abs(found["vba"]) > 0.05:
        raise RuntimeError(f"{path} is not at the working point: {found}")
    return stem, found


def sigma(values):
    return statistics.pstdev(values) if len(values) > 1 else float("nan")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/mismatch")
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")

    # nominal runs, sensitivities and the override check
    jobs = [("nominal", deck(1), folder),
            ("offset", deck(1, offset=OFFSET_STEP), folder),
            ("none", deck(1, kept=[]), folder)]
    jobs.append(("extra", deck(1, extra=CURRENT_STEP), folder))
    for name in CORE_RESISTORS:
        jobs.append((f"scale_{name}", deck(1, resistor=(name, 1 + RESISTOR_STEP)), folder))
    groups = {"all": all_coefficients(), **COEFFICIENTS}
    for group, kept in groups.items():
        for seed in range(1, args.samples + 1):
            jobs.append((f"{group}_{seed}", deck(seed, kept=kept), folder))

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(simulate, jobs))

    nominal = results["nominal"]
    vref0 = nominal["vref"]
    gain = (results["offset"]["vref"] - vref0) / OFFSET_STEP
    ratio0 = nominal["io"] / nominal["ia"]
    pair0 = nominal["ib"] / nominal["ia"]
    extra = results["extra"]
    branch_b = (extra["vref"] - vref0) / ((extra["ib"] + CURRENT_STEP) / extra["ia"] / pair0 - 1)
    r3_0 = nominal["vro"] / nominal["io"]
    print(f"nominal VREF {1e3 * vref0:.3f} mV, VB-VA {1e3 * nominal['vba']:.3f} mV, "
          f"IA {1e6 * nominal['ia']:.3f} uA, IO {1e6 * nominal['io']:.3f} uA")
    print(f"all coefficients zero with mismatch on: VREF {1e3 * results['none']['vref']:.3f} mV")
    print(f"offset gain G_os = {gain:.3f}, VREF per unit of I_B/I_A {1e3 * branch_b:.1f} mV")

    # split of each sample's error
    split = {}
    for group in groups:
        rows = [results[f"{group}_{seed}"] for seed in range(1, args.samples + 1)]
        total = [row["vref"] - vref0 for row in rows]
        output_copy = [vref0 * (row["io"] / row["ia"] / ratio0 - 1) for row in rows]
        amplifier = [gain * (row["vba"] - nominal["vba"]) for row in rows]
        pair = [branch_b * (row["ib"] / row["ia"] / pair0 - 1) for row in rows]
        r3 = [vref0 * (row["vro"] / row["io"] / r3_0 - 1) for row in rows]
        rest = [t - o - p - a - r for t, o, p, a, r in zip(total, output_copy, pair, amplifier, r3)]
        split[group] = {"total": total, "output copy": output_copy, "pair": pair, "amplifier": amplifier,
                        "R3": r3, "rest": rest}

    print(f"\nsigma at VREF in mV, {args.samples} samples, tt, code 100")
    print(f"{'group':<14}{'total':>8}{'MP_O/MP_A':>11}{'MP_A/MP_B':>11}{'amplifier':>11}{'R3':>8}{'rest':>8}")
    for group, parts in split.items():
        cells = [sigma(parts[key]) * 1e3 for key in ("total", "output copy", "pair", "amplifier", "R3", "rest")]
        print(f"{group:<14}" + "".join(f"{value:>{width}.3f}" for value, width in
                                        zip(cells, (8, 11, 11, 11, 8, 8))))
    rows = [results[f"pmos_lvt_{seed}"] for seed in range(1, args.samples + 1)]
    print(f"sigma of I_B/I_A with the lvt PMOS alone {100 * sigma([row['ib'] / row['ia'] / pair0 for row in rows]):.3f} %, "
          f"of I_O/I_A {100 * sigma([row['io'] / row['ia'] / ratio0 for row in rows]):.3f} %")
    parts_sum = [sum(split[group]["total"][index] for group in COEFFICIENTS)
                 for index in range(args.samples)]
    print(f"sigma of the groups' sum {1e3 * sigma(parts_sum):.3f} mV, "
          f"rms of (all - sum) {1e3 * math.sqrt(statistics.fmean((a - b) ** 2 for a, b in zip(split['all']['total'], parts_sum))):.3f} mV")

    # body terms from sensitivity times the kit's sigma for each instance
    print("\nresistor body terms (sensitivity x kit sigma)")
    text = (ROOT / "cells/forvref_core.spice").read_text()
    for name in CORE_RESISTORS:
        width, length = map(float, re.search(rf"^{name} .* w=([\d.]+) l=([\d.]+)", text, re.MULTILINE).groups())
        body = BODY_MISMATCH / math.sqrt(width * length)
        sensitivity = (results[f"scale_{name}"]["vref"] - vref0) / RESISTOR_STEP
        print(f"{name:<6} {width * length:7.1f} um^2  sigma {100 * body:.3f} %  "
              f"dVREF/(dR/R) {1e3 * sensitivity:8.1f} mV  term {1e3 * abs(sensitivity) * body:.3f} mV")


if __name__ == "__main__":
    main()
