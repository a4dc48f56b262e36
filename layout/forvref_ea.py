"""Layout of forvref_ea: kit devices in rows, met1 drops to met2 buses, met3 spines."""
import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from drawing import (MET1, MET2, MET3, MET4, NWELL, PAD, RING_W, TRACK_W, Layout, boxes, fet_terminals, kit_device,
                     magic, read_device, read_schematic)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "forvref_ea.spice"
PORTS = "VDD VSS INP INN OUT IB T0 T1 T2 PD PDB KICKB".split()

# routing pitches
TRACK_PITCH = 0.6
DEVICE_GAP = 0.6
SPINE_W = 0.6
SPINE_PITCH = 1.4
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
        lines += kit_device(name, device, options) + [f"gds write {workdir / name}.gds"]
    _, cap_w, cap_l = caps[0]
    columns = 4
    rows = len(caps) // columns
    if rows * columns != len(caps) or any(c[1:] != (cap_w, cap_l) for c in caps):
        sys.exit("forvref_ea layout: the Miller capacitor must be 4 equal columns of units")
    lines += kit_device("capacitor", "sky130_fd_pr__cap_mim_m3_1", f"w {cap_w} l {cap_l} nx {columns} ny {rows}")
    lines += [f"gds write {workdir / 'capacitor'}.gds"]
    magic(lines, workdir, "capacitor.gds")
    library = {}
    for key, name in list(cells.items()) + [("capacitor", "capacitor")]:
        library[key] = read_device(workdir / f"{name}.gds", "forvref_ea")
    return library


def terminals(top, rotated):
    """Met1 terminals of a device cell as (x0, x1, edge_y, side), in the order of its nets."""
    if not rotated:
        return fet_terminals(top)
    shapes = boxes(top, MET1)
    pads = sorted((-y1, x0, -y0, x1) for x0, y0, x1, y1 in shapes)
    (x0, y0, x1, y1), (u0, v0, u1, v1) = pads
    return [(x0 + 0.5, x0 + 1.0, y0, "down"), (u1 - 1.0, u1 - 0.5, v0, "down")]


def build(out, workdir):
    devices = read_schematic(SCHEMATIC)
    groups, caps = expand(devices)
    every_slot = [slot for rows in groups.values() for row in rows for slot in row]
    library = generate(every_slot, caps, workdir)
    lay = Layout("forvref_ea")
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

        extents = []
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
                    drops.append((net, ox + t0, ox + t1, oy + edge, side, len(channels) - 1))
                x += bx1 - bx0 + DEVICE_GAP
            height = max(b[3] - b[1] for _, _, _, b, _ in items)
            extents.append((-width / 2, y, width / 2, y + height))
            y += height
        y += RING_MARGIN + RING_W
        half = max(b[2] for b in extents) + RING_MARGIN + RING_W
        first = len(channels) - len(placed) - 1
        rings.append((GROUPS[group]["well"], -half, group_bottom, half, y, first, strips))
        y += 2.0

    # drops from each terminal to its track in the channel below or above
    spans = lay.drops(drops, channels)

    # guard rings, each tied to its rail through a bus of its first channel
    for well, x0, y0, x1, y1, first, strips in rings:
        if well == "n":
            lay.rect(NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
        lay.tap_ring(well, x0, y0, x1, y1, strips)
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
    links = boxes(cap_top, MET4)
    column_rails = [b for b in links if b[3] - b[1] > cy1 - cy0 - 1]
    top_links = [b for b in links if b[3] >= cy1 - 1e-6 and b[3] - b[1] < 2 and b[1] > cy1 - 2]
    ox, oy = cap_origin
    strap_y = oy + cy1 + 1.5
    for a, b, c, d in top_links:
        lay.rect(MET4, ox + a, oy + d - 0.1, ox + c, strap_y)
    lay.rect(MET4, ox + cx0, strap_y - 0.5, spine_x["comp"] + 0.3, strap_y + 0.5)
    lay.via3(spine_x["comp"], strap_y)
    reach["comp"] = (strap_y, reach["comp"][1])
    low_y = oy + cy0 - 1.5
    for a, b, c, d in column_rails:
        lay.rect(MET4, ox + a, low_y, ox + c, oy + b + 0.1)
    lay.rect(MET4, ox + cx0, low_y - 0.5, ox + cx1, low_y + 0.5)
    reach["OUT"] = (oy + cy1 - 5.0, reach["OUT"][1])

    for net, (bottom, top) in reach.items():
        x = spine_x[net]
        lay.rect(MET3, x - SPINE_W / 2, bottom - 0.3, x + SPINE_W / 2, top + 0.3)
        if net in PORTS:
            lay.pin(net, x, top, SPINE_W)
    missing = [p for p in PORTS if p not in reach]
    if missing:
        sys.exit(f"forvref_ea layout: ports with no wire: {' '.join(missing)}")

    width, height = lay.write(out)
    print(f"forvref_ea: {width:.1f} x {height:.1f} um, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "forvref_ea.gds"))
    args = parser.parse_args()
    workdir = ROOT / "build" / "layout"
    workdir.mkdir(parents=True, exist_ok=True)
    build(pathlib.Path(args.out), workdir)


if __name__ == "__main__":
    main()
