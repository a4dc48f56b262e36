"""Drawing primitives shared by the block layout scripts."""
import os
import pathlib
import re
import subprocess
import sys

import gdstk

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
URPM = (79, 20)
NSDM = (93, 44)
PSDM = (94, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)

# widths
TRACK_W = 0.32
STUB_W = 0.23
PAD = 0.32
RING_W = 0.6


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


# kit devices through Magic

def kit_device(name, device, options):
    """Tcl lines that draw one kit device into a new Magic cell."""
    return [f"load {name} -silent", "box 0 0 0 0",
            f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{options}}}]"]


def magic(lines, workdir, expect, stale=("*.gds", "*.spice", "*.ext")):
    """Run Tcl lines in Magic with the kit's setup. `expect` is the file that the last step writes."""
    # Magic can end a batch run with status 0 after a Tcl error, so the last
    # run's files are cleared and a missing `expect` shows that it stopped.
    for pattern in stale:
        for path in workdir.glob(pattern):
            path.unlink()
    script = workdir / "devices.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt"]) + "\n")
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout: PDK_ROOT is not set")
    rc = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            cwd=workdir, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not (workdir / expect).exists():
        sys.exit(f"layout: Magic failed in {workdir}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


def read_device(path, prefix):
    """The top cell of a generated GDS and all its cells, renamed with the block's prefix."""
    source = gdstk.read_gds(str(path))
    top = [cell for cell in source.cells if cell.name == path.stem][0]
    for cell in source.cells:
        cell.name = f"{prefix}_{cell.name}"
    return top, source.cells


# shapes

def boxes(cell, layer):
    return [tuple(v for corner in p.bounding_box() for v in corner)
            for p in cell.polygons if (p.layer, p.datatype) == layer]


def add(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def fet_terminals(top):
    """Met1 terminals of a one-finger kit FET as (x0, x1, edge_y, side), for drain, gate and source."""
    shapes = boxes(top, MET1)
    gate = max(shapes, key=lambda b: b[3])
    strips = sorted((b for b in shapes if b is not gate), key=lambda b: b[0])
    middle = (gate[0] + gate[2]) / 2
    return [(strips[0][0], strips[0][2], strips[0][1], "down"),
            (middle - STUB_W / 2, middle + STUB_W / 2, gate[3], "up"),
            (strips[-1][0], strips[-1][2], strips[-1][1], "down")]


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.cells = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        add(self.cell, layer, x0, y0, x1, y1)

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

    def drops(self, drops, channels):
        """Join each terminal (net, x0, x1, edge, side, channel below) to its track.

        A terminal on the lower edge drops to the channel below its row and a gate rises to
        the one above. Returns the span of every track as {(channel, side, net): (lo, hi)}.
        """
        spans = {}
        for net, x0, x1, edge, side, below in drops:
            channel = below if side == "down" else below + 1
            track_y = channels[channel][(side, net)]
            if side == "down":
                self.rect(MET1, x0, edge + 0.1, x1, track_y - PAD / 2)
            else:
                self.rect(MET1, x0, edge - 0.1, x1, track_y + PAD / 2)
            xc = (x0 + x1) / 2
            self.via1(xc, track_y)
            lo, hi = spans.get((channel, side, net), (xc, xc))
            spans[(channel, side, net)] = (min(lo, xc), max(hi, xc))
        return spans

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def tap_ring(self, well, x0, y0, x1, y1, strips):
        """Tap ring with a strip across it at each height in `strips`.

        The n-well is drawn by the caller, because a block may share one well between groups.
        """
        implant = PSDM if well == "p" else NSDM
        bars = [(x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1)]
        bars += [(x0, v - RING_W / 2, x1, v + RING_W / 2) for v in strips]
        for a, b, c, d in bars + [(x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)]:
            self.rect(TAP, a, b, c, d)
            self.rect(LI, a, b, c, d)
            self.rect(implant, a - 0.13, b - 0.13, c + 0.13, d + 0.13)
        for a, b, c, d in bars:
            for i in range(int((c - a - 2.0) / 0.5)):
                u = a + 1.0 + i * 0.5
                self.rect(LICON, u, b + 0.215, u + 0.17, b + 0.385)
        for a in (x0, x1 - RING_W):
            for i in range(int((y1 - y0 - 2.0) / 0.5)):
                v = y0 + 1.0 + i * 0.5
                self.rect(LICON, a + 0.215, v, a + 0.385, v + 0.17)

    def pin(self, net, x, y, width):
        self.rect(MET3_PIN, x - width / 2, y - 0.3, x + width / 2, y + 0.3)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    def write(self, out):
        """Write the block and its device cells to `out`, and give the block's width and height."""
        library = gdstk.Library(self.cell.name)
        library.add(self.cell, *self.cells)
        out.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(out))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x1 - x0, y1 - y0
