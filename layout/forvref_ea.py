"""Layout of forvref_ea: kit devices in rows, met1 drops to met2 buses, met3 spines."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "forvref_ea.spice"
PORTS = "VDD VSS INP INN OUT IB T0 T1 T2 PD PDB KICKB".split()

# layers (GDS layer, datatype)
NWELL = (64, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)

# routing pitches
TRACK_W = 0.32
TRACK_PITCH = 0.6
STUB_W = 0.23
PAD = 0.32
DEVICE_GAP = 0.6
SPINE_W = 0.6
SPINE_PITCH = 1.4
RING_W = 0.6
RING_MARGIN = 1.5
STRIP = 1.4

# CAT pair: main fingers A (INN) and B (INP) in ABBA rows, mirrored between the
# two rows, with the trim units in the middle row. The 1, 2 and 4 units sit
# symmetric about the centre slot, which holds the 1 unit. The fixed INP units
# and the half unit fill the other slots in mirrored pairs. The third fixed unit
# has no partner, so it is drawn as two fingers of half its width.
MAIN_FINGERS = 12
A = f"xinn/{MAIN_FINGERS}"
B = f"xinp/{MAIN_FINGERS}"
GROUPS = {
    "mirror": {
        "well": "p",
        "rows": [
            ["D:xtail1", "xtail1", "xsink1", "xtail2", "xsink4", "xbias", "xsink5", "xsink2",
             "xtail3", "xsink3", "xtail4", "D:xtail1"],
            ["xinv0n", "xpass0n", "xpark0", "xinv1n", "xpass1n", "xpark1", "xinv2n", "xpass2n",
             "xpark2", "xkickn", "xoff_bias", "xhold_sink", "xtie_n", "xcomp_hold_n", "xnull_mos", "xnull_poly"],
        ],
    },
    "cat": {
        "well": "p",
        "rows": [
            [f"D:{A}"] + [B, A, A, B] * 3 + [f"D:{A}"],
            ["D:xunit0", "xinp_half1", "xunit2a", "xinp_unit3/2", "xunit1a", "xunit2b", "xinp_unit1",
             "xunit0", "xinp_unit2", "xunit2c", "xunit1b", "xinp_unit3/2", "xunit2d", "xinp_half2",
             "D:xunit0"],
            [f"D:{A}"] + [A, B, B, A] * 3 + [f"D:{A}"],
        ],
    },
    "load": {
        "well": "n",
        "rows": [
            ["D:xload1t/2", "xload1t/2", "xload2t/2", "xload1d/2", "xload2d/2", "D:xload1t/2"],
            ["D:xload1t/2", "xload2d/2", "xload1d/2", "xload2t/2", "xload1t/2", "D:xload1t/2"],
            ["xinv0p", "xpass0p", "xinv1p", "xpass1p", "xinv2p", "xpass2p", "xkickp", "xhold",
             "xtie_p", "xcomp_hold_p", "xcomp_pd", "xnull_pmos", "xoff_stage1", "xdrive"],
        ],
    },
}


def snap(value):
    return round(value / 0.005) * 0.005


def read_schematic(path):
    """Instances of the subcircuit as {name: (model, nets, params)}."""
    text = path.read_text()
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for key, expr in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                params[key] = evaluate(expr, params)
    devices = {}
    for line in text.splitlines():
        if not line.lower().startswith("x"):
            continue
        fields = line.split()
        sizes = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line))
        nets = [f for f in fields[1:] if "=" not in f]
        model = nets.pop()
        devices[fields[0]] = (model, nets, {k: evaluate(v, params) for k, v in sizes.items()})
    return devices


def evaluate(expr, params):
    expr = expr.strip("{}")
    try:
        return float(expr)
    except ValueError:
        return float(eval(expr, {}, dict(params)))


def expand(devices):
    """Each slot as (instance or None, model, nets, width, length)."""
    groups = {}
    used = {}
    caps = []
    for name, (model, nets, sizes) in devices.items():
        if "cap_mim" in model:
            caps.append((nets, sizes["w"], sizes["l"]))
    for group, spec in GROUPS.items():
        rows = []
        for row in spec["rows"]:
            slots = []
            for token in row:
                dummy = token.startswith("D:")
                name, _, count = token.removeprefix("D:").partition("/")
                count = int(count or 1)
                model, nets, sizes = devices[name]
                width = sizes["w"] / count
                if dummy:
                    rail = "VDD" if "pfet" in model else "VSS"
                    nets = [rail] * len(nets)
                    slots.append((None, model, nets, width, sizes["l"]))
                    continue
                used[name] = used.get(name, 0) + 1 / count
                slots.append((name, model, nets, width, sizes["l"]))
            rows.append(slots)
        groups[group] = rows
    missing = [n for n, (m, _, _) in devices.items() if "cap_mim" not in m and abs(used.get(n, 0) - 1) > 1e-9]
    if missing:
        sys.exit(f"forvref_ea layout: devices not drawn exactly once: {' '.join(missing)}")
    return groups, caps


def generate(slots, caps, workdir):
    """Draw every distinct device once with the kit's Magic generators."""
    cells = {}
    lines = ["drc off"]
    for _, model, _, width, length in slots:
        key = (model, round(width, 4), length)
        if key in cells:
            continue
        name = f"dev{len(cells)}"
        cells[key] = name
        device = model
        options = f"w {width:.4f} l {length} nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1"
        # The kit generates xhigh_po only at fixed widths, but the 0.35 um procedure
        # draws any w, and Magic extracts the body as res_xhigh_po with its w and l.
        if "res_xhigh_po" in model:
            device = "sky130_fd_pr__res_xhigh_po_0p35"
            options = f"w {width:.4f} l {length} guard 0 full_metal 1"
        lines += [f"load {name} -silent", "box 0 0 0 0",
                  f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{options}}}]",
                  f"gds write {workdir / name}.gds"]
    _, cap_w, cap_l = caps[0]
    columns = 4
    rows = len(caps) // columns
    if rows * columns != len(caps) or any(c[1:] != (cap_w, cap_l) for c in caps):
        sys.exit("forvref_ea layout: the Miller capacitor must be 4 equal columns of units")
    lines += ["load capacitor -silent", "box 0 0 0 0",
              "sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]"
              f" {{w {cap_w} l {cap_l} nx {columns} ny {rows}}}]",
              f"gds write {workdir / 'capacitor'}.gds", "quit -noprompt"]
    # Magic can end a batch run with status 0 after a Tcl error, so clear the
    # last run's cells and let a missing file show that it stopped.
    for stale in workdir.glob("*.gds"):
        stale.unlink()
    script = workdir / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    if "PDK_ROOT" not in os.environ:
        sys.exit("forvref_ea layout: PDK_ROOT is not set")
    rc = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            cwd=workdir, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not (workdir / "capacitor.gds").exists():
        sys.exit(f"forvref_ea layout: Magic failed\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    library = {}
    for key, name in list(cells.items()) + [("capacitor", "capacitor")]:
        source = gdstk.read_gds(str(workdir / f"{name}.gds"))
        top = source.top_level()[0]
        for cell in source.cells:
            cell.name = f"forvref_ea_{cell.name}"
        library[key] = (top, source.cells)
    return library


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("forvref_ea")
        self.cells = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        self.rect(MET1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def via2(self, x, y):
        self.rect(MET2, x - 0.25, y - TRACK_W / 2, x + 0.25, y + TRACK_W / 2)
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def via3(self, x, y):
        self.rect(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def mcon(self, x, y):
        self.rect(LI, x - 0.17, y - 0.17, x + 0.17, y + 0.17)
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))


def terminals(top, rotated):
    """Met1 terminals of a device cell: (x0, x1, y_edge, side) for drain, source, gate."""
    shapes = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == MET1]
    if rotated:
        pads = sorted(((-b[1][1], b[0][0], -b[0][1], b[1][0]) for b in shapes))
        (x0, y0, x1, y1), (u0, v0, u1, v1) = pads
        return [(x0 + 0.5, x0 + 1.0, y0, "down"), (u1 - 1.0, u1 - 0.5, v0, "down")]
    gate = max(shapes, key=lambda b: b[1][1])
    strips = sorted((b for b in shapes if b is not gate), key=lambda b: b[0][0])
    left, right = strips[0], strips[-1]
    middle = (gate[0][0] + gate[1][0]) / 2
    return [(left[0][0], left[1][0], left[0][1], "down"),
            (middle - STUB_W / 2, middle + STUB_W / 2, gate[1][1], "up"),
            (right[0][0], right[1][0], right[0][1], "down")]


def build(out, workdir):
    devices = read_schematic(SCHEMATIC)
    groups, caps = expand(devices)
    every_slot = [slot for rows in groups.values() for row in rows for slot in row]
    library = generate(every_slot, caps, workdir)
    lay = Layout()
    for _, cells in library.values():
        lay.cells += cells

    # rows of devices, each with a tap strip and a channel of buses below it
    y = 0.0
    drops = []
    channels = []
    rings = []
    for group, rows in groups.items():
        group_bottom = y
        strips = []
        y += RING_W + RING_MARGIN
        placed = []
        for row in rows:
            items = []
            for name, model, nets, width, length in row:
                top, _ = library[(model, round(width, 4), length)]
                rotated = "res_xhigh_po" in model
                (bx0, by0), (bx1, by1) = top.bounding_box()
                if rotated:
                    bx0, by0, bx1, by1 = -by1, bx0, -by0, bx1
                pins = list(zip(nets, terminals(top, rotated)))
                items.append((name, top, rotated, (bx0, by0, bx1, by1), pins))
            placed.append(items)
        down = [sorted({net for item in row for net, pin in item[4] if pin[3] == "down"}) for row in placed]
        up = [sorted({net for item in row for net, pin in item[4] if pin[3] == "up"}) for row in placed]

        boxes = []
        for index, items in enumerate(placed + [[]]):
            strips.append(y + STRIP / 2)
            y += STRIP
            tracks = {}
            for key in [("up", net) for net in (up[index - 1] if index else [])] + \
                       [("down", net) for net in (down[index] if items else [])]:
                tracks[key] = y + 0.5 + len(tracks) * TRACK_PITCH
            y += 1.0 + len(tracks) * TRACK_PITCH
            channels.append(tracks)
            if not items:
                break
            width = sum(b[2] - b[0] for _, _, _, b, _ in items) + DEVICE_GAP * (len(items) - 1)
            x = -width / 2
            for name, top, rotated, (bx0, by0, bx1, by1), pins in items:
                ox, oy = x - bx0, y - by0
                lay.place(top, ox, oy, rotation=(math.pi / 2 if rotated else 0))
                for net, (t0, t1, edge, side) in pins:
                    drops.append((name, net, ox + t0, ox + t1, oy + edge, side, len(channels) - 1))
                x += bx1 - bx0 + DEVICE_GAP
            height = max(b[3] - b[1] for _, _, _, b, _ in items)
            boxes.append((-width / 2, y, width / 2, y + height))
            y += height
        y += RING_MARGIN + RING_W
        half = max(b[2] for b in boxes) + RING_MARGIN + RING_W
        first = len(channels) - len(placed) - 1
        rings.append((GROUPS[group]["well"], -half, group_bottom, half, y, first, strips))
        y += 2.0

    # drops from each terminal to its track in the channel below or above
    spans = {}
    for name, net, x0, x1, edge, side, below in drops:
        channel = below if side == "down" else below + 1
        track_y = channels[channel][(side, net)]
        if side == "down":
            lay.rect(MET1, x0, edge + 0.1, x1, track_y - PAD / 2)
        else:
            lay.rect(MET1, x0, edge - 0.1, x1, track_y + PAD / 2)
        xc = (x0 + x1) / 2
        lay.via1(xc, track_y)
        lo, hi = spans.get((channel, side, net), (xc, xc))
        spans[(channel, side, net)] = (min(lo, xc), max(hi, xc))

    # guard rings, each tied to its rail through a bus of its first channel
    for well, x0, y0, x1, y1, first, strips in rings:
        implant = PSDM if well == "p" else NSDM
        if well == "n":
            lay.rect(NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
        bars = [(x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1)]
        bars += [(x0, v - RING_W / 2, x1, v + RING_W / 2) for v in strips]
        for a, b, c, d in bars + [(x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)]:
            lay.rect(TAP, a, b, c, d)
            lay.rect(LI, a, b, c, d)
            lay.rect(implant, a - 0.13, b - 0.13, c + 0.13, d + 0.13)
        for a, b, c, d in bars:
            for i in range(int((c - a - 2.0) / 0.5)):
                u = a + 1.0 + i * 0.5
                lay.rect(LICON, u, b + 0.215, u + 0.17, b + 0.385)
        for a in (x0, x1 - RING_W):
            for i in range(int((y1 - y0 - 2.0) / 0.5)):
                v = y0 + 1.0 + i * 0.5
                lay.rect(LICON, a + 0.215, v, a + 0.385, v + 0.17)
        rail = "VSS" if well == "p" else "VDD"
        track_y = channels[first][("down", rail)]
        _, hi = spans[(first, "down", rail)]
        spans[(first, "down", rail)] = (x0 + RING_W / 2, hi)
        lay.mcon(x0 + RING_W / 2, track_y)
        lay.via1(x0 + RING_W / 2, track_y)

    # spines: one met3 column a net, right of the rows, joining that net's buses
    right = max(r[3] for r in rings) + 2.0
    nets = sorted({net for (_, _, net) in spans})
    nets.sort(key=lambda n: (n not in PORTS, n))
    spine_x = {net: right + 1.0 + i * SPINE_PITCH for i, net in enumerate(nets)}
    reach = {}
    for (channel, side, net), (lo, hi) in spans.items():
        track_y = channels[channel][(side, net)]
        lay.rect(MET2, lo - PAD / 2, track_y - TRACK_W / 2, spine_x[net] + 0.25, track_y + TRACK_W / 2)
        lay.via2(spine_x[net], track_y)
        bottom, top = reach.get(net, (track_y, track_y))
        reach[net] = (min(bottom, track_y), max(top, track_y))

    # Miller capacitor below the rows: the column rails (bottom plates) are
    # joined along the lower edge and the top-plate links along the upper edge.
    cap_top, _ = library["capacitor"]
    (cx0, cy0), (cx1, cy1) = cap_top.bounding_box()
    cap_origin = (spine_x["OUT"] - cx1 + 0.3, -10.0 - cy1)
    lay.place(cap_top, *cap_origin)
    links = [p.bounding_box() for p in cap_top.polygons if (p.layer, p.datatype) == MET4]
    column_rails = [b for b in links if b[1][1] - b[0][1] > cy1 - cy0 - 1]
    top_links = [b for b in links if b[1][1] >= cy1 - 1e-6 and b[1][1] - b[0][1] < 2 and b[0][1] > cy1 - 2]
    ox, oy = cap_origin
    strap_y = oy + cy1 + 1.5
    for (a, b), (c, d) in top_links:
        lay.rect(MET4, ox + a, oy + d - 0.1, ox + c, strap_y)
    lay.rect(MET4, ox + cx0, strap_y - 0.5, spine_x["comp"] + 0.3, strap_y + 0.5)
    lay.via3(spine_x["comp"], strap_y)
    reach["comp"] = (strap_y, reach["comp"][1])
    low_y = oy + cy0 - 1.5
    for (a, b), (c, d) in column_rails:
        lay.rect(MET4, ox + a, low_y, ox + c, oy + b + 0.1)
    lay.rect(MET4, ox + cx0, low_y - 0.5, ox + cx1, low_y + 0.5)
    reach["OUT"] = (oy + cy1 - 5.0, reach["OUT"][1])

    for net, (bottom, top) in reach.items():
        x = spine_x[net]
        lay.rect(MET3, x - SPINE_W / 2, bottom - 0.3, x + SPINE_W / 2, top + 0.3)
        if net in PORTS:
            lay.rect(MET3_PIN, x - SPINE_W / 2, top - 0.3, x + SPINE_W / 2, top + 0.3)
            lay.cell.add(gdstk.Label(net, (snap(x), snap(top)), layer=MET3_LABEL[0],
                                     texttype=MET3_LABEL[1]))
    missing = [p for p in PORTS if p not in reach]
    if missing:
        sys.exit(f"forvref_ea layout: ports with no wire: {' '.join(missing)}")

    library_out = gdstk.Library("forvref_ea")
    library_out.add(lay.cell, *lay.cells)
    out.parent.mkdir(parents=True, exist_ok=True)
    library_out.write_gds(str(out))
    (bx0, by0), (bx1, by1) = lay.cell.bounding_box()
    print(f"forvref_ea: {bx1 - bx0:.1f} x {by1 - by0:.1f} um, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "forvref_ea.gds"))
    args = parser.parse_args()
    workdir = ROOT / "build" / "layout"
    workdir.mkdir(parents=True, exist_ok=True)
    build(pathlib.Path(args.out), workdir)


if __name__ == "__main__":
    main()
