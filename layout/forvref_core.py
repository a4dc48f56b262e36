"""Layout of forvref_core: matched arrays in rings, met1 drops to met2 channels, met3 spines on the left."""
import argparse
import pathlib
import re
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from drawing import (LI, MCON, MET1, MET2, MET3, MET4, NWELL, PAD, PSDM, RING_W, STUB_W, TRACK_W, URPM, VIA1, Layout,
                     add, boxes, fet_terminals, kit_device, magic, read_device, read_schematic, snap)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "forvref_core.spice"
PORTS = "VDD VSS VG VA VB VRO IB PC PCB VREF".split()

# routing pitches
TRACK_PITCH = 0.6
DROP_W = 0.5
DEVICE_GAP = 0.6
SPINE_W = 0.6
SPINE_PITCH = 1.0
RING_MARGIN = 1.5
STRIP = 1.4
GROUP_GAP = 2.0

# mirror array: each letter is one stacked unit, T on VDD and D on the output,
# and D alone is a dummy. The 7 x 3 units are point-symmetric about the centre,
# which holds MP_O's odd unit.
MIRROR = [
    "D A O B D",
    "D B E A D",
    "D O A O D",
    "D B O B D",
    "D O A O D",
    "D A E B D",
    "D B O A D",
]
MIRROR_UNITS = {"A": "XMA", "B": "XMB", "O": "XMO", "E": "XME"}
PRECHARGE = ["D P P P P P P P P P D"]
PRECHARGE_UNITS = {"P": "XMP"}

# pnps: Q1 in the centre of the eight Q2, all inside a ring of dummies
PNPS = [
    "D D D D D",
    "D 2 2 2 D",
    "D 2 1 2 D",
    "D 2 2 2 D",
    "D D D D D",
]
PNP_UNITS = {"1": "XQ1", "2": "XQ2_"}

# R1A and R1B as ABBA segments between two dummies, joined in series in metal
R1_SEGMENTS = 8
R1 = "D A B B A A B B A A B B A A B B A D"
R1_UNITS = {"A": "XR1A", "B": "XR1B"}

# the other resistors are one snake body each, with this many fingers
SNAKES = {"XR0": 2, "XR3": 6, "XR3P": 8, "XRSL": 48}

PFET_SWITCHES = ["XMSW/8", "XPGS", "XPGU", "XPTG"]
NFET_SWITCHES = ["XMSD", "XNGS", "XNTG"]

# groups from the bottom up; the MIM capacitor sits right of the last
GROUPS = [
    ("bandgap", "p", [["pnps", "r1", "XR0", "XR3"]]),
    ("mirror", "n", [["mirror", index] for index in range(len(MIRROR))]),
    ("precharge", "n", [["precharge", 0] + PFET_SWITCHES]),
    ("switches", "p", [NFET_SWITCHES + ["XR3P", "XRSL"]]),
]

# channel tracks, nearest the row first; other nets follow by name
TRACK_ORDER = ["VA", "VB", "VG", "VRO", "IB", "ma", "mb", "mo", "me", "E2", "VDD", "VSS"]
# spines from the outside in; VA and VB sit side by side at the edge facing the EA
SPINE_ORDER = ["VA", "VB", "VG", "VRO", "IB", "VREF", "PC", "PCB", "VDD", "VSS"]


def expand(devices):
    """Rows of each group as slots (kind, key, nets, names), and the capacitor."""
    used = {}

    def take(name, share=1.0):
        if name not in devices:
            sys.exit(f"forvref_core layout: no device {name} in the schematic")
        used[name] = used.get(name, 0) + share
        return devices[name]

    def units(table, prefix_map, row_index):
        counters = {}
        for row in table[:row_index]:
            for token in row.split():
                counters[token] = counters.get(token, 0) + 1
        slots = []
        for token in table[row_index].split():
            if token == "D":
                model, nets, sizes = devices[f"{next(iter(prefix_map.values()))}1T"]
                slots.append(("unit", (model, sizes["w"], sizes["l"]), ["VDD"] * 4, []))
                continue
            counters[token] = counters.get(token, 0) + 1
            prefix = f"{prefix_map[token]}{counters[token]}"
            model, top_nets, sizes = take(f"{prefix}T")
            _, bottom_nets, _ = take(f"{prefix}D")
            drain, gate, source, _ = top_nets
            if bottom_nets[2] != drain or bottom_nets[1] != gate:
                sys.exit(f"forvref_core layout: {prefix}T and {prefix}D do not form a stack")
            slots.append(("unit", (model, sizes["w"], sizes["l"]), [source, drain, bottom_nets[0], gate],
                          [f"{prefix}T", f"{prefix}D"]))
        return slots

    def pnps():
        count = 0
        cells = []
        for row in PNPS:
            line = []
            for token in row.split():
                if token == "D":
                    line.append(("VSS", None))
                    continue
                name = PNP_UNITS[token]
                if name.endswith("_"):
                    count += 1
                    name = f"{name}{count}"
                model, (collector, base, emitter), _ = take(name)
                if collector != "VSS" or base != "VSS":
                    sys.exit(f"forvref_core layout: {name} must have its collector and base on VSS")
                line.append((emitter, name))
            cells.append(line)
        return ("pnps", "pnp", cells, [n for line in cells for _, n in line if n])

    def r1():
        slots = []
        seen = {}
        for token in R1.split():
            name = R1_UNITS["A" if token == "D" else token]
            model, (plus, minus, _), sizes = devices[name]
            length = round(sizes["l"] / R1_SEGMENTS, 2)
            if token == "D":
                slots.append(("segment", (sizes["w"], length), ["VSS", "VSS"], []))
                continue
            take(name, 1 / R1_SEGMENTS)
            index = seen.get(name, 0)
            seen[name] = index + 1
            nodes = [plus] + [f"{name}_{k}" for k in range(1, R1_SEGMENTS)] + [minus]
            first, second = nodes[index], nodes[index + 1]
            # nets as (top, bottom), with even segments running up and odd ones down
            nets = [second, first] if index % 2 == 0 else [first, second]
            slots.append(("segment", (sizes["w"], length), nets, [name]))
        if any(count != R1_SEGMENTS for count in seen.values()):
            sys.exit(f"forvref_core layout: R1 table needs {R1_SEGMENTS} segments of each resistor")
        return slots

    def mos(token):
        name, _, count = token.partition("/")
        count = int(count or 1)
        slots = []
        for _ in range(count):
            model, nets, sizes = take(name, 1 / count)
            slots.append(("mos", (model, round(sizes["w"] / count, 4), sizes["l"]), nets[:3], [name]))
        return slots

    groups = []
    for group, well, rows in GROUPS:
        expanded = []
        for row in rows:
            if row and row[0] == "mirror":
                expanded.append(units(MIRROR, MIRROR_UNITS, row[1]))
                continue
            slots = []
            if row and row[0] == "precharge":
                slots = units(PRECHARGE, PRECHARGE_UNITS, row[1])
                row = row[2:]
            for token in row:
                if token == "pnps":
                    slots.append(pnps())
                elif token == "r1":
                    slots += r1()
                elif token in SNAKES:
                    model, nets, sizes = take(token)
                    slots.append(("snake", (sizes["w"], sizes["l"], SNAKES[token]), nets[:2], [token]))
                else:
                    slots += mos(token)
            expanded.append(slots)
        groups.append((group, well, expanded))

    caps = [(name, nets, sizes) for name, (model, nets, sizes) in devices.items() if "cap_mim" in model]
    for name, _, _ in caps:
        take(name)
    missing = [name for name in devices if abs(used.get(name, 0) - 1) > 1e-9]
    if missing:
        sys.exit(f"forvref_core layout: devices not drawn exactly once: {' '.join(missing)}")
    return groups, caps


def draw_lines(key, name):
    kind = key[0]
    if kind in ("unit", "mos"):
        model, width, length = key[1]
        fingers = 2 if kind == "unit" else 1
        device = model
        options = f"w {width} l {length} nf {fingers} m 1 guard 0 topc 1 botc 0 full_metal 1"
    elif kind in ("segment", "snake"):
        # The 0.35 um procedure draws xhigh_po at any w, and Magic extracts the body
        # as res_xhigh_po with its w and l (a snake's l runs along its bends).
        device = "sky130_fd_pr__res_xhigh_po_0p35"
        width, length = key[1][:2]
        options = f"w {width} l {length} guard 0 full_metal 1"
        if kind == "snake":
            options += f" nx {key[1][2]} snake 1"
    elif kind == "pnp":
        device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
        options = ""
    else:
        device = "sky130_fd_pr__cap_mim_m3_1"
        options = f"w {key[1]} l {key[2]} nx 1 ny 1"
    return kit_device(name, device, options)


def snake_lengths(keys, workdir):
    """Finger length for each snake, so that Magic extracts the schematic's l / w."""
    lines = ["drc off"]
    names = {}
    for key in keys:
        width, length, fingers = key[1]
        name = f"snake{len(names)}"
        names[key] = name
        lines += draw_lines(("snake", (width, round(length / fingers, 2), fingers)), name)
        lines += [f"gds write {workdir / name}.gds"]
    magic(lines, workdir, f"{name}.gds")
    # Extract from the written GDS, as sign-off does: the drawn cell extracts a
    # few tenths of a percent apart from it.
    lines = ["drc off"]
    for name in names.values():
        lines += [f"gds read {name}.gds", f"load {name}", "extract all", "ext2spice lvs", "ext2spice"]
    magic(lines, workdir, f"{name}.spice", stale=("*.spice", "*.ext"))
    fingers_l = {}
    for key, name in names.items():
        width, length, fingers = key[1]
        card = re.search(r"res_xhigh_po\S*\s.*", (workdir / f"{name}.spice").read_text()).group(0)
        extracted = float(re.search(r"\bl=([\d.]+)", card).group(1))
        found_w = re.search(r"\bw=([\d.]+)", card)
        extracted_w = float(found_w.group(1)) if found_w else width
        # The bends take a fixed length, so one correction lands on the target. Lengths
        # stay on a 0.01 um grid, since off-grid fingers extract far from it.
        first = round(length / fingers, 2)
        fingers_l[key] = round(first + (length * extracted_w / width - extracted) / fingers, 2)
    return fingers_l


def generate(keys, workdir):
    """Draw every distinct device once with the kit's Magic generators."""
    (workdir / "snakes").mkdir(exist_ok=True)
    snakes = snake_lengths([k for k in keys if k[0] == "snake"], workdir / "snakes")
    cells = {}
    lines = ["drc off"]
    for key in keys:
        name = f"dev{len(cells)}"
        cells[key] = name
        drawn = key
        if key[0] == "snake":
            width, _, fingers = key[1]
            drawn = ("snake", (width, snakes[key], fingers))
        lines += draw_lines(drawn, name) + [f"gds write {workdir / name}.gds"]
    magic(lines, workdir, f"{name}.gds")
    library = {}
    for key, name in cells.items():
        library[key] = read_device(workdir / f"{name}.gds", "forvref_core")
    return library, snakes


def mcon_array(cell, x0, y0, x1, y1):
    """Contacts from li up to met1 across a pad."""
    add(cell, MET1, x0, y0, x1, y1)
    columns = int((x1 - x0 - 0.3) / 0.36) + 1
    rows = int((y1 - y0 - 0.3) / 0.36) + 1
    left = (x0 + x1 - (columns - 1) * 0.36) / 2
    bottom = (y0 + y1 - (rows - 1) * 0.36) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * 0.36, bottom + j * 0.36
            add(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def terminals(kind, top):
    """Met1 terminals of a device cell as (x0, x1, edge_y, side), in the order of its nets."""
    shapes = boxes(top, MET1)
    if kind == "unit":
        strips = sorted((b for b in shapes if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
        bars = [b for b in shapes if b not in strips]
        # the generator leaves the two gate contacts apart over the shared diffusion
        add(top, MET1, min(b[0] for b in bars), bars[0][1], max(b[2] for b in bars), bars[0][3])
        middle = (strips[1][0] + strips[1][2]) / 2
        return [(b[0], b[2], b[1], "down") for b in strips] + \
               [(middle - STUB_W / 2, middle + STUB_W / 2, bars[0][3], "up")]
    if kind == "mos":
        return fet_terminals(top)
    if kind == "segment":
        top_pad, bottom_pad = sorted(shapes, key=lambda b: -b[1])
        middle = (top_pad[0] + top_pad[2]) / 2
        return [(middle - DROP_W / 2, middle + DROP_W / 2, top_pad[3], "up"),
                (middle - DROP_W / 2, middle + DROP_W / 2, bottom_pad[1], "down")]
    # snake: the generator leaves its end pads on li only
    (bx0, by0), (bx1, by1) = top.bounding_box()
    pins = []
    for x0, y0, x1, y1 in sorted(boxes(top, LI), key=lambda b: b[0]):
        mcon_array(top, x0, y0, x1, y1)
        middle = (x0 + x1) / 2
        bottom = y0 - by0 < by1 - y1
        pins.append((middle - DROP_W / 2, middle + DROP_W / 2, y0 if bottom else y1, "down" if bottom else "up"))
    return pins


def pnp_block(slot, pnp_cell):
    """The pnps abutted at the kit's array step, with emitter tracks on met2 along each row."""
    _, _, cells, _ = slot
    block = gdstk.Cell("forvref_core_pnps")
    # neighbours at the kit's step share their collector rings
    pitch = 6.44
    emitter = max(pnp_cell.get_polygons(layer=MET1[0], datatype=MET1[1]), key=lambda p: p.area())
    (ex0, ey0), (ex1, ey1) = emitter.bounding_box()
    centre = snap((ex0 + ex1) / 2)
    tracks = []
    for row, line in enumerate(cells):
        y = row * pitch
        for column, (net, name) in enumerate(line):
            x = column * pitch
            block.add(gdstk.Reference(pnp_cell, (snap(x), snap(y))))
            # li straps, base to collector in every cell and on to the emitter in dummies
            add(block, LI, x + 2.6, y + 0.4, x + 4.1, y + (1.9 if name is None else 1.1))
        nets = sorted({net for net, name in line if name}, key=lambda n: (n != "E2", n))
        if row == 0:
            nets = ["VSS"]
        for index, net in enumerate(nets):
            track_y = y + centre + (index - (len(nets) - 1) / 2) * 0.8
            columns = [c for c, (n, name) in enumerate(line) if n == net and name]
            if row == 0:
                columns = [len(line) // 2]
            for column in columns:
                x = column * pitch + centre
                add(block, VIA1, x - 0.075, track_y - 0.075, x + 0.075, track_y + 0.075)
                add(block, MET2, x - PAD / 2, track_y - PAD / 2, x + PAD / 2, track_y + PAD / 2)
            tracks.append((net, track_y, max(columns) * pitch + centre))
    return block, tracks


def build(out, workdir):
    devices = read_schematic(SCHEMATIC)
    groups, caps = expand(devices)
    keys = list(dict.fromkeys(("pnp",) if slot[0] == "pnps" else slot[:2]
                              for _, _, rows in groups for row in rows for slot in row))
    _, _, cap_sizes = caps[0]
    cap_key = ("cap", cap_sizes["w"], cap_sizes["l"])
    library, snakes = generate(keys + [cap_key], workdir)
    lay = Layout("forvref_core")
    for _, cells in library.values():
        lay.cells += cells
    pins_of = {key: terminals(key[0], library[key][0]) for key in keys if key[0] != "pnp"}

    # rows of devices, each with a tap strip and a channel of buses below it
    y = 0.0
    drops = []
    channels = []
    rings = []
    block_tracks = []
    windows = []
    for group, well, rows in groups:
        group_bottom = y
        strips = []
        y += RING_W + RING_MARGIN
        placed = []
        for row in rows:
            items = []
            for slot in row:
                kind, key, nets, names = slot
                if kind == "pnps":
                    block, tracks = pnp_block(slot, library[("pnp",)][0])
                    lay.cells.append(block)
                    (bx0, by0), (bx1, by1) = block.bounding_box()
                    items.append((kind, block, (bx0, by0, bx1, by1), [], tracks))
                    continue
                top, _ = library[(kind, key)]
                (bx0, by0), (bx1, by1) = top.bounding_box()
                items.append((kind, top, (bx0, by0, bx1, by1), list(zip(nets, pins_of[(kind, key)])), []))
            placed.append(items)
        down = [{net for item in row for net, pin in item[3] if pin[3] == "down"} for row in placed]
        up = [{net for item in row for net, pin in item[3] if pin[3] == "up"} for row in placed]

        def order(nets):
            return sorted(nets, key=lambda n: (TRACK_ORDER.index(n) if n in TRACK_ORDER else len(TRACK_ORDER), n))

        widths = [sum(item[2][2] - item[2][0] for item in items) + DEVICE_GAP * (len(items) - 1)
                  for items in placed]
        inner = max(widths)
        left = RING_W + RING_MARGIN
        for index, items in enumerate(placed + [[]]):
            strips.append(y + STRIP / 2)
            y += STRIP
            tracks = {}
            # Tracks for the row below come first, so that drops from above and below
            # never cross, and VA and VB sit nearest their rows.
            for key in [("up", n) for n in order(up[index - 1] if index else [])] + \
                       [("down", n) for n in order(down[index] if items else [])][::-1]:
                tracks[key] = y + 0.5 + len(tracks) * TRACK_PITCH
            y += 1.0 + len(tracks) * TRACK_PITCH
            channels.append(tracks)
            if not items:
                break
            # poly resistors keep their implants clear of the tap strips
            margin = 0.6 if any(item[0] in ("segment", "snake") for item in items) else 0.0
            y += margin
            height = max(item[2][3] - item[2][1] for item in items)
            x = left + (inner - widths[index]) / 2
            window = []
            for kind, top, (bx0, by0, bx1, by1), pins, tracks_inside in items:
                ox, oy = snap(x - bx0), snap(y + (height - (by1 - by0)) / 2 - by0)
                lay.place(top, ox, oy)
                if kind in ("segment", "snake"):
                    window.append((ox + bx0, oy + by0, ox + bx1, oy + by1))
                for net, (t0, t1, edge, side) in pins:
                    drops.append((net, ox + t0, ox + t1, oy + edge, side, len(channels) - 1))
                for net, track_y, reach in tracks_inside:
                    block_tracks.append((net, oy + track_y, ox + reach))
                x += bx1 - bx0 + DEVICE_GAP
            if window:
                windows.append(window)
            y += height + margin
        y += RING_MARGIN + RING_W
        right = left + inner + RING_MARGIN + RING_W
        first = len(channels) - len(placed) - 1
        rings.append((group, well, 0.0, group_bottom, right, y, first, strips))
        y += GROUP_GAP

    # drops from each terminal to its track in the channel below or above
    spans = lay.drops(drops, channels)
    rows_y = {key: channels[key[0]][(key[1], key[2])] for key in spans}
    for index, (net, track_y, reach) in enumerate(block_tracks):
        spans[("block", index, net)] = (reach, reach)
        rows_y[("block", index, net)] = track_y

    # guard rings, each tied to its rail through a bus of its first channel
    for group, well, x0, y0, x1, y1, first, strips in rings:
        if well == "n":
            # an n group right above another shares its well across the gap
            below = [r for r in rings if r[5] < y0 and r[5] > y0 - GROUP_GAP - 0.01 and r[1] == "n"]
            lay.rect(NWELL, x0 - 0.4, y0 - (GROUP_GAP if below else 0.4), x1 + 0.4, y1 + 0.4)
        lay.tap_ring(well, x0, y0, x1, y1, strips)
        rail = "VSS" if well == "p" else "VDD"
        track_y = channels[first][("down", rail)]
        _, hi = spans[(first, "down", rail)]
        spans[(first, "down", rail)] = (x0 + RING_W / 2, hi)
        lay.mcon(x0 + RING_W / 2, track_y)
        lay.via1(x0 + RING_W / 2, track_y)

    # The resistors of a row share one implant window, because the gaps between
    # their own windows are narrower than the implant spacing.
    for window in windows:
        x0, y0 = min(b[0] for b in window), min(b[1] for b in window)
        x1, y1 = max(b[2] for b in window), max(b[3] for b in window)
        lay.rect(URPM, x0, y0, x1, y1)
        lay.rect(PSDM, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)

    # spines: one met3 column a net, left of the rings, joining that net's tracks
    count = {}
    for (_, _, net) in spans:
        count[net] = count.get(net, 0) + 1
    nets = [net for net in count if count[net] > 1 or net in PORTS] + ["SLOW"]
    nets = sorted(set(nets), key=lambda n: (SPINE_ORDER.index(n) if n in SPINE_ORDER else len(SPINE_ORDER), n))
    spine_x = {net: -2.0 - (len(nets) - 1 - i) * SPINE_PITCH for i, net in enumerate(nets)}
    reach = {}
    for key, (lo, hi) in spans.items():
        net = key[2]
        track_y = rows_y[key]
        if net not in spine_x:
            lay.rect(MET2, lo - PAD / 2, track_y - TRACK_W / 2, hi + PAD / 2, track_y + TRACK_W / 2)
            continue
        lay.rect(MET2, spine_x[net] - 0.25, track_y - TRACK_W / 2, hi + PAD / 2, track_y + TRACK_W / 2)
        lay.via2(spine_x[net], track_y)
        bottom, top = reach.get(net, (track_y, track_y))
        reach[net] = (min(bottom, track_y), max(top, track_y))

    # MIM capacitor right of the switches: top plate to SLOW and the bottom
    # plate's rail to VSS, both on met4 over the rows to the spines
    cap_top, _ = library[cap_key]
    (cx0, cy0), (cx1, cy1) = cap_top.bounding_box()
    cap_x = rings[-1][4] + 3.0 - cx0
    cap_y = rings[-1][3] - cy0
    lay.place(cap_top, cap_x, cap_y)
    plates = sorted(boxes(cap_top, MET4), key=lambda b: b[0])
    plate, rail = plates[0], plates[-1]
    strap_y = cap_y + (plate[1] + plate[3]) / 2
    lay.rect(MET4, spine_x["SLOW"] - 0.3, strap_y - 0.5, cap_x + plate[0] + 0.5, strap_y + 0.5)
    lay.via3(spine_x["SLOW"], strap_y)
    rail_y = cap_y + cy1 + 1.5
    lay.rect(MET4, cap_x + rail[0], cap_y + rail[1] + 0.1, cap_x + rail[2], rail_y + 0.5)
    lay.rect(MET4, spine_x["VSS"] - 0.3, rail_y - 0.5, cap_x + rail[2], rail_y + 0.5)
    lay.via3(spine_x["VSS"], rail_y)
    for net, y_strap in (("SLOW", strap_y), ("VSS", rail_y)):
        bottom, top = reach.get(net, (y_strap, y_strap))
        reach[net] = (min(bottom, y_strap), max(top, y_strap))

    for net, (bottom, top) in reach.items():
        x = spine_x[net]
        lay.rect(MET3, x - SPINE_W / 2, bottom - 0.3, x + SPINE_W / 2, top + 0.3)
        if net in PORTS:
            lay.pin(net, x, top, SPINE_W)
    missing = [p for p in PORTS if p not in reach]
    if missing:
        sys.exit(f"forvref_core layout: ports with no wire: {' '.join(missing)}")

    width, height = lay.write(out)
    print(f"forvref_core: {width:.1f} x {height:.1f} um = {width * height:.0f} um^2, {out}")
    for key, length in snakes.items():
        print(f"  snake w={key[1][0]} l={key[1][1]}: {key[1][2]} fingers of {length} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "forvref_core.gds"))
    args = parser.parse_args()
    workdir = ROOT / "build" / "layout_core"
    workdir.mkdir(parents=True, exist_ok=True)
    build(pathlib.Path(args.out), workdir)


if __name__ == "__main__":
    main()
