"""ngspice's per-generator noise, gathered by block and device group.

With a points-per-summary argument, .noise keeps every device's contribution to the output:
densities in the plot noise1 (`onoise.m.PATH`, `onoise_q.PATH`, `onoise_r.PATH`) and integrated
values in noise2 (`onoise_total.m.PATH`, `onoise_total_q.PATH`, ...). A device's own generators
follow its name after a dot (MOS) or an underscore (pnp, resistor): `.1overf`, `.id`, `_ic`,
`_thermal` and so on. The device totals add up in power to the whole output.
"""

import re

MOSFET_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
OTHER_GENERATORS = {"1overf", "ib", "ic", "rb", "rc", "re", "thermal"}
PREFIX = re.compile(r"^(onoise_total|onoise)[._]([mqr])\.(.+)$")
BENCH_PATH = ("xbench", "xdut")

# groups in the order that tables print them
GROUPS = ("pnps, flicker", "pnps, shot", "pnps, base and emitter resistance", "error amplifier",
          "R0", "R1A and R1B", "R3", "mirror MP_A and MP_B", "mirror MP_O", "mirror MP_E",
          "precharge copy and switches", "output filter", "start-up and power-down", "bench's pin and supply resistors")
PNP_GENERATORS = {"1overf": "pnps, flicker", "ic": "pnps, shot", "ib": "pnps, shot"}
CORE_RESISTORS = {"xr0": "R0", "xr1a": "R1A and R1B", "xr1b": "R1A and R1B", "xr3": "R3"}
MIRROR = {"xma": "mirror MP_A and MP_B", "xmb": "mirror MP_A and MP_B", "xmo": "mirror MP_O",
          "xme": "mirror MP_E"}


class NoiseNameError(ValueError):
    """A noise vector whose name does not read as a device or one of its generators."""


class Device:
    """One noisy device: its kind (m, q or r), its instance path and its generators' values."""

    def __init__(self, kind, path):
        self.kind, self.path = kind, path
        self.total = None
        self.generators = {}

    def _inside_bench(self):
        """The path's parts below the bench's own instances."""
        parts = self.path.split(".")
        while parts[:1] and parts[0] in BENCH_PATH:
            parts = parts[1:]
        return parts

    @property
    def block(self):
        parts = self._inside_bench()
        return parts[0] if len(parts) > 1 else ""

    @property
    def instance(self):
        parts = self._inside_bench()
        return parts[1] if len(parts) > 1 else parts[0]


def devices(values, prefix="onoise"):
    """{path: Device} from {vector name: value} of one plot; `prefix` is onoise or onoise_total.

    The value may be a number or a list (a density over frequency). Names that are neither a
    device nor a generator of one raise NoiseNameError.
    """
    split = {}
    for name, value in values.items():
        match = PREFIX.match(name)
        if not match or match.group(1) != prefix:
            continue
        split[(match.group(2), match.group(3))] = value
    found = {}
    for (kind, rest), value in split.items():
        generator = _generator_of(kind, rest, split)
        if generator is None:
            found.setdefault((kind, rest), Device(kind, rest)).total = value
    for (kind, rest), value in split.items():
        generator = _generator_of(kind, rest, split)
        if generator is not None:
            head = rest[:-len(generator) - 1]
            found[(kind, head)].generators[generator] = value
    for device in found.values():
        if device.total is None:
            raise NoiseNameError(f"no total for the noisy device {device.kind}.{device.path}")
    return {device.path: device for device in found.values()}


def _generator_of(kind, rest, split):
    known = MOSFET_GENERATORS if kind == "m" else OTHER_GENERATORS
    separator = "." if kind == "m" else "_"
    head, found, tail = rest.rpartition(separator)
    if found and tail in known and (kind, head) in split:
        return tail
    return None


def group_of(device, generator=None):
    """The table's group of a device, or of one of a pnp's generators."""
    parts = device.path.split(".")
    if parts[0] == BENCH_PATH[0] and parts[1:2] != [BENCH_PATH[1]]:
        return "bench's pin and supply resistors"
    block, instance = device.block, device.instance
    if block == "xea":
        return "error amplifier"
    if block == "xcore":
        if device.kind == "q":
            return PNP_GENERATORS.get(generator, "pnps, base and emitter resistance")
        if device.kind == "r":
            name = instance[len("rnoise_"):] if instance.startswith("rnoise_") else instance
            return CORE_RESISTORS.get(name, "precharge copy and switches")
        return MIRROR.get(instance[:3], "precharge copy and switches")
    if block == "xfilt":
        return "output filter"
    if block in ("xstart", "xpd"):
        return "start-up and power-down"
    raise NoiseNameError(f"the noisy device {device.kind}.{device.path} is in no block of forvref")


def powers(found):
    """{group: [power per point]} over the devices, pnps split by generator.

    Each value is a density over frequency (a list) or an integrated value (a number, taken
    as a list of one), in V/rtHz or V; the powers are their squares, summed by group.
    """
    groups = {}
    for device in found.values():
        if device.kind == "q" and device.block == "xcore":
            parts = [(group_of(device, generator), value) for generator, value in device.generators.items()]
            if not parts:
                raise NoiseNameError(f"the pnp {device.path} has no generators to split")
        else:
            parts = [(group_of(device), device.total)]
        for group, value in parts:
            value = value if isinstance(value, list) else [value]
            total = groups.setdefault(group, [0.0] * len(value))
            if len(total) != len(value):
                raise NoiseNameError(f"{device.path} has {len(value)} points where others have {len(total)}")
            groups[group] = [sum_ + part * part for sum_, part in zip(total, value)]
    return groups
