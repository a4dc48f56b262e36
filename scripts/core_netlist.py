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

# core resistors: resistance in ohm and drawn width in um
EPSILON = 0.045
R1B = 407.1e3
RESISTORS = {
    "R3": (167.45e3, 3.5),
    "R0": (40.67e3, 4.4),
    "R1A": (R1B * (1 + EPSILON), 1.75),
    "R1B": (R1B, 1.75),
}
# precharge copy: current ratio k to MP_O, and MP_P as stacked fingers of the unit's width
PRECHARGE_RATIO = 4.13
PRECHARGE_FINGERS = 9
PRECHARGE_UNIT = "sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58"
SHEET = 2000.0
HEAD = 188.2


def resistor(name, top, bottom, ohms=None, width=None):
    """One res_xhigh_po instance of the listed resistance, heads included."""
    ohms = ohms or RESISTORS[name][0]
    width = width or RESISTORS[name][1]
    body_width = width - 0.056
    length = (ohms - 2 * HEAD / (body_width + 1.41)) * body_width / SHEET + 0.0592
    return f"X{name} {top} {bottom} VSS sky130_fd_pr__res_xhigh_po w={width} l={length:.2f}"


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

    lines += ["", "* resistors",
              "* Each resistor is one res_xhigh_po instance, not a string of units. A string's body",
              "* mismatch is that of one instance of its total area (4.64 %um / sqrt(w l)), and the",
              "* heads, 188.2 / (w + 1.35) ohm each with 6.3 %/sqrt(w), are a tiny share. The worst",
              "* is R0, whose two 33 ohm heads are 0.16 % of it and mismatch by 0.004 % against",
              "* 0.24 % for its body. Each instance is a behavioural subcircuit, though: a 160 us",
              "* start and wake took 32 s with the first core's 174 units and 5.7 s with the same",
              "* strings as four instances.",
              "* Areas follow each resistor's share of the VREF sigma. Per unit of dR/R at tt, VREF",
              "* moves +598 mV for R3, -492 mV for R1B, -271 mV for R0 and +155 mV for R1A, so the",
              "* bodies give 0.87, 0.93, 0.64 and 0.29 mV, 1.45 mV together.",
              "* R3 and R0 centre VREF at 600 mV with a simulated slope of -25 ppm/C. The poly",
              "* body's own TC, which ngspice leaves out, adds about +50 ppm/C on silicon."]

    lines += ["", "* branch A", f"XQ1 VSS VSS VA {PNP_UNIT}",
              "* R1A is 4.5 % above R1B, so that in the dead zone VA sits above VB and the",
              "* amplifier drives toward more current. At 0.45 of the working current the dead",
              "* zone's I R1 is 0.56 V. Against it the A/B mirror (0.31 % sigma from its area at",
              "* gm/ID 4, 0.19 % in 40 samples, 0.49 % at gm/ID 6.2 when slow and cold), R1A/R1B",
              "* (0.26 %) and the amplifier's random offset (0.57 mV, 0.10 %) give 0.57 % sigma.",
              "* Six of it is 3.4 %, and the end codes' 3.5 steps of 0.35 mV add 0.2 %, so 4.5 %",
              "* leaves 0.9 % of margin.",
              resistor("R1A", "VA", "VSS")]

    lines += ["", "* branch B", resistor("R0", "VB", "E2")]
    lines += [f"XQ2_{index} VSS VSS E2 {PNP_UNIT}" for index in range(1, 9)]
    lines += [resistor("R1B", "VB", "VSS")]

    lines += ["", "* output", resistor("R3", "VRO", "VSS")]

    lines += ["", "* precharge copy",
              "* Wide switch, since every millivolt it drops comes off the Vgs of MP.",
              "XMSW SP SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58",
              "* Holds the switched source at VSS outside the window, where it would float.",
              "XMSD SP SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42",
              "* The source switch follows PCB through about 3 us, so that the gate switch below",
              "* has let go of VG before the source of MP_P falls.",
              "XRSL PCB SLOW VSS sky130_fd_pr__res_xhigh_po w=0.35 l=500",
              "XCSL SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
              "* MP_P's gate is on VG only in the window, and held at VDD outside it. Switched at",
              "* its source alone, its 1.5 pF of channel pulled VG down by 50 mV as PC ended and",
              "* moved VREF by 8 mV. The weak pull-up loses the race against the gate switch.",
              "XNGS VG PC GP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58",
              "XPGS VG PCB GP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58",
              "XPGU GP PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42",
              "* MP_P copies the unit's width and stack, since wide or single devices track the",
              "* mirror only to 15 to 20 mV over the process corners, and k is set by R3P.",
              "* With 9 fingers of W=2 L=5+5 (180 um^2) and k = 4.13, VREF lands within 4 mV of",
              "* its final value at every corner and crossing, and the landing's sigma from MP_P,",
              "* R3P, MP_O and R3 is about 2.7 mV."]
    lines += [f"XMP{index}T mp GP SP VDD {PRECHARGE_UNIT}"
              for index in range(1, PRECHARGE_FINGERS + 1)]
    lines += [f"XMP{index}D VPC GP mp VDD {PRECHARGE_UNIT}" for index in range(1, PRECHARGE_FINGERS + 1)]
    lines += [resistor("R3P", "VPC", "VSS", RESISTORS["R3"][0] / PRECHARGE_RATIO, RESISTORS["R3"][1]),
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
