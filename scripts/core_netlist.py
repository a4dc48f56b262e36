#!/usr/bin/env python3
"""Type out cells/forvref_core.spice, whose mirror branches are rows of stacked unit devices."""

import argparse
import pathlib

# mirror units per branch: drain node and count
MIRROR_UNITS = {"A": ("VA", 6), "B": ("VB", 6), "O": ("VRO", 7), "E": ("IB", 2)}

# Each unit is two devices in series, so the stack acts as one device of L = 32 um,
# past the lvt model's 20 um limit.
PMOS_UNIT = "sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58"
PNP_UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def netlist():
    lines = ["* Banba bandgap core, typed out by scripts/core_netlist.py",
             ".subckt forvref_core VDD VSS VG VA VB VRO IB PC PCB VREF", "",
             "* mirror",
             "* lvt for headroom at 1.5 V. A unit is W=2 L=16 twice in series (64 um^2, 0.5 uA,",
             "* gm/ID about 4), so MP_A and MP_B hold 384 um^2 and MP_O 448 um^2 for matching."]
    for tag, (drain, count) in MIRROR_UNITS.items():
        middle = f"m{tag.lower()}"
        lines += [f"XM{tag}{index}T {middle} VG VDD VDD {PMOS_UNIT}" for index in range(1, count + 1)]
        lines += [f"XM{tag}{index}D {drain} VG {middle} VDD {PMOS_UNIT}" for index in range(1, count + 1)]

    lines += ["", "* branch A", f"XQ1 VSS VSS VA {PNP_UNIT}",
              "* R1A is 4.5 % above R1B, so that in the dead zone VA sits above VB and the",
              "* amplifier drives toward more current.",
              "XR1A VA VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=287.98"]

    lines += ["", "* branch B",
              "XR0 VB E2 VSS sky130_fd_pr__res_xhigh_po w=3 l=60.73"]
    lines += [f"XQ2_{index} VSS VSS E2 {PNP_UNIT}" for index in range(1, 9)]
    lines += ["XR1B VB VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=275.57"]

    lines += ["", "* output", "XR3 VRO VSS VSS sky130_fd_pr__res_xhigh_po w=3 l=251.79"]

    lines += ["", "* precharge copy",
              "* Wide switch, since every millivolt it drops comes off the Vgs of MP.",
              "XMSW SP PCB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58",
              "* Holds the switched source at VSS outside the window, where it would float.",
              "XMSD SP PCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42",
              "XMP VPC VG SP VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=1 as=0.84 ad=0.84 ps=6.38 pd=6.38",
              "XR3P VPC VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=27.99",
              "* equal gate overlap on both halves, so the PC and PCB edges cancel on VREF",
              "XNTG VPC PC VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42",
              "XPTG VPC PCB VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42",
              "", ".ends forvref_core"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="cells/forvref_core.spice")
    pathlib.Path(parser.parse_args().out).write_text(netlist())


if __name__ == "__main__":
    main()
