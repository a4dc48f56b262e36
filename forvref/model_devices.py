"""The kit devices of one block, their one-sigma draws and how ngspice reads and alters them."""

import re

from forvref.bench import BenchError
from forvref.netlist import subcircuits

UNIT_GATES = {"gate0": 0, "gate1": 1, "gate2": 2}
NODE = re.compile(r"^(\S+) = (\S+)$")
SHOWMOD = re.compile(r"^\s+(\w+)\s+(\S+)\s*$")
# a resistor with less current than this carries no DC (the precharge delay, the nulling resistor)
DC_AMPS = 1e-9
# tight enough that a one-sigma step of the largest device is read to 0.1 %
OPTIONS = ".option reltol=1e-6 vntol=1e-10 abstol=1e-15"
# both blocks' noise on one frequency grid, so that the model composes them point by point
NOISE_SWEEP = "dec 10 10 100k"


class Device:
    """One kit device of a block: its label in forvref, its path in a bench and its mismatch sigmas."""

    def __init__(self, block, cell, name, nodes, model_name, params, kit, instance):
        self.block, self.cell, self.name, self.nodes = block, cell, name, nodes
        self.model = model_name.lower()
        self.label = f"{block}.{name}".lower()
        self.path = f"{instance}.{name}".lower()
        width, length = float(params.get("w", 0)), float(params.get("l", 0))
        self.bit = None
        if "fet_" in self.model:
            self.kind = "mos"
            self.gate = nodes[1]
            self.sigma = kit.vt_sigma(model_name, width, length)
            self.handle = f"@m.{self.path}.m{self.model}[delvto]"
            self.bit = UNIT_GATES.get(self.gate)
        elif "res_xhigh_po" in self.model:
            self.kind = "resistor"
            self.sigma, self.head_sigma = kit.resistor_sigma(model_name, width, length)
            self.handle = f"@r.{self.path}.rend1[resistance]"
        elif "pnp_" in self.model:
            self.kind = "pnp"
            self.draws = kit.bipolar_mismatch(model_name)
            self.handle = f"q.{self.path}.q{self.model}"
        else:
            raise BenchError(f"no mismatch rule for {model_name} ({self.label})")

    def gate_capacitance(self):
        """The ngspice vector of the MOS device's gate capacitance at the operating point."""
        return f"@m.{self.path}.m{self.model}[cgg]"


def block_devices(netlist_text, cell, block, instance, kit):
    """Every kit device of one cell, as `block` in forvref and `instance` in the bench.

    The MIM capacitors carry no DC and have no mismatch draw here, so they are left out.
    """
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return [Device(block, cell, name, nodes, model_name, params, kit, instance)
            for name, nodes, model_name, params in cells[cell][1] if "cap_mim" not in model_name.lower()]


def with_control(text, lines, control):
    """A composed deck whose .end gives way to these lines and a control block on one thread."""
    body = text[:text.rstrip().rfind(".end")]
    return body + "\n".join(lines + [".control", "set num_threads=1", "set numdgt=12"] + control
                            + [".endc", ".end"]) + "\n"


def printed(log):
    """{name: value} of the `name = value` lines of an ngspice log; other lines are skipped."""
    values = {}
    for line in log.splitlines():
        match = NODE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def nominal_lines(parts):
    """Control lines that print what the draws of these devices start from."""
    lines = []
    for device in parts:
        if device.kind == "mos":
            lines.append(f"print {device.handle}")
    resistors = [device for device in parts if device.kind == "resistor"]
    for index, device in enumerate(resistors):
        lines += [f"let head_{index} = {device.handle}",
                  f"let volts_{index} = v({device.path}.t1) - v({device.path}.t2)",
                  f"let amps_{index} = @r.{device.path}.rend1[i]",
                  f"print head_{index} volts_{index} amps_{index}"]
    for index, device in enumerate(device for device in parts if device.kind == "pnp"):
        lines += [f"echo pnp {index}", f"showmod {device.handle}"]
    return lines


def read_nominal(log, parts, where):
    """{label: start value} from a log of nominal_lines: a threshold shift, a resistor's
    (head, body) with body None where it carries no DC, or a pnp's model parameters."""
    values = printed(log)
    nominal = {}
    for device in parts:
        if device.kind == "mos":
            if device.handle not in values:
                raise BenchError(f"no {device.handle} in {where}")
            nominal[device.label] = values[device.handle]
    resistors = [device for device in parts if device.kind == "resistor"]
    for index, device in enumerate(resistors):
        head, volts, amps = (values.get(f"{key}_{index}") for key in ("head", "volts", "amps"))
        if head is None or volts is None or amps is None or not head > 0:
            raise BenchError(f"cannot read {device.label}'s head and body in {where}")
        nominal[device.label] = (head, volts / amps if abs(amps) > DC_AMPS else None)
    pnps = [device for device in parts if device.kind == "pnp"]
    models, current = {}, None
    for line in log.splitlines():
        if line.startswith("pnp "):
            current = pnps[int(line.split()[1])]
            models[current.label] = {}
        elif current is not None:
            match = SHOWMOD.match(line)
            if match:
                try:
                    models[current.label][match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    pass
    for device in pnps:
        wanted = {parameter for _, scaled in device.draws.values() for parameter in scaled}
        if not wanted <= set(models.get(device.label, {})):
            raise BenchError(f"showmod did not give {sorted(wanted)} of {device.label} in {where}")
        nominal[device.label] = models[device.label]
    return nominal


def perturbations(device, nominal):
    """(draw, sigma, alter lines, restore lines) for each of the device's one-sigma draws.

    A resistor without DC has no draw: it moves nothing at the operating point.
    """
    value = nominal[device.label]
    if device.kind == "mos":
        return [("vt", device.sigma, [f"alter {device.handle} = {value + device.sigma:.12g}"],
                 [f"alter {device.handle} = {value:.12g}"])]
    if device.kind == "resistor":
        head, body = value
        if body is None:
            return []
        return [("body", device.sigma, [f"alter {device.handle} = {head + body * device.sigma:.12g}"],
                 [f"alter {device.handle} = {head:.12g}"])]
    found = []
    for draw, (sigma, scaled) in sorted(device.draws.items()):
        alter = [f"altermod {device.handle} {name} = {value[name] * (1 + sign * sigma):.12g}"
                 for name, sign in sorted(scaled.items())]
        restore = [f"altermod {device.handle} {name} = {value[name]:.12g}" for name in sorted(scaled)]
        found.append((draw, sigma, alter, restore))
    return found


def head_share(device, nominal):
    """A resistor's head draw as a multiple of its body draw: both heads share one draw, and a
    series change acts as the body's does."""
    head, body = nominal[device.label]
    return 2 * head * device.head_sigma / (body * device.sigma)
