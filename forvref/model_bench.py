"""Model bench: fit the model's terms from operating points at the corner, then sample it."""

import json
import pathlib
import re
import sys

from forvref import model
from forvref.bench import BenchError, compose, environment, run
from forvref.kit import Kit, KitError
from forvref.netlist import NetlistError, inject_noise, subcircuits

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/model.sp"
TOP = ROOT / "cells/forvref.spice"
DUT = "xbench.xdut"
TRIM = (1.8, 27.0)
CURVE_TEMPS = (-20, -5, 10, 25, 40, 55, 70, 85)
LINE_VDD = (1.5, 1.98)
UNIT_GATES = {"gate0": 0, "gate1": 1, "gate2": 2}
EA_INPUT = "INP"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
OFFSET_STEP = 0.2e-3
DC_AMPS = 1e-9
RESPONSE_MV = 5.0
# the poly body's TC moves VREF by a few mV at the ends of the range
BODY_MV = 20.0
NODE = re.compile(r"^(\S+) = (\S+)$")
SHOWMOD = re.compile(r"^\s+(\w+)\s+(\S+)\s*$")
# A power-up ramp of 10 us, 60 us long, ahead of each operating point; the start-up has
# released and VREF has settled to well under 1 uV of a 200 us one by then.
OPTRAN = "optran 0 0 0 0.1u 60u 10u"
# tight enough that a one-sigma step of the largest device is read to 0.1 %
OPTIONS = ".option reltol=1e-6 vntol=1e-10 abstol=1e-15"


class Device:
    """One kit device of the netlist, with its ngspice names and mismatch sigmas."""

    def __init__(self, block, cell, name, nodes, model_name, params, kit):
        self.block, self.cell, self.name, self.nodes = block, cell, name, nodes
        self.model = model_name.lower()
        self.path = f"{DUT}.{block}.{name}".lower()
        width, length = float(params.get("w", 0)), float(params.get("l", 0))
        self.bit = None
        if "fet_" in self.model:
            self.kind = "mos"
            self.sigma = kit.vt_sigma(model_name, width, length)
            self.handle = f"@m.{self.path}.m{self.model}[delvto]"
            gate = nodes[1]
            if cell == model.EA_BLOCK:
                self.bit = UNIT_GATES.get(gate)
            self.on_input = cell == model.EA_BLOCK and gate == EA_INPUT
        elif "res_xhigh_po" in self.model:
            self.kind = "resistor"
            self.sigma, self.head_sigma = kit.resistor_sigma(model_name, width, length)
            self.handle = f"@r.{self.path}.rend1[resistance]"
        elif "pnp_" in self.model:
            self.kind = "pnp"
            self.draws = kit.bipolar_mismatch(model_name)
            self.handle = f"q.{self.path}.q{self.model}"
        else:
            raise BenchError(f"no mismatch rule for {model_name} ({self.path})")

    @property
    def label(self):
        return f"{self.block}.{self.name}".lower()


def devices(netlist, kit):
    """Every kit device of the five blocks, skipping the MIM capacitors, which carry no DC."""
    cells = subcircuits(pathlib.Path(netlist).read_text())
    blocks = []
    for line in TOP.read_text().splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if tokens and tokens[0].lower().startswith("x"):
            blocks.append((tokens[0], tokens[-1]))
    found = []
    for block, cell in blocks:
        if cell not in cells:
            raise BenchError(f"{netlist} has no subcircuit {cell}")
        for name, nodes, model_name, params in cells[cell][1]:
            if "cap_mim" in model_name.lower():
                continue
            found.append(Device(block, cell, name, nodes, model_name, params, kit))
    units = [device for device in found if device.bit is not None]
    if sorted({device.bit for device in units}) != [0, 1, 2]:
        raise BenchError(f"the adjustment units of {model.EA_BLOCK} were not found on {sorted(UNIT_GATES)}")
    if not any(getattr(device, "on_input", False) for device in found):
        raise BenchError(f"no device of {model.EA_BLOCK} has its gate on {EA_INPUT}")
    return found


def code_lines(code):
    return [f"alter vt{bit} dc = {(code >> bit) & 1}" for bit in range(3)]


def deck(header, netlist, vdd, temp, code, control, nodesets=None):
    """The template with a control block; with nodesets, at the tolerances of the fit."""
    text = compose(TEMPLATE, ROOT, header, netlist, {"vdd": vdd, "code": code}, temp)
    body = text[:text.rstrip().rfind(".end")]
    lines = []
    if nodesets:
        lines += [OPTIONS] + [f".nodeset v({node})={value:.12g}" for node, value in nodesets.items()]
    lines += [".control", "set num_threads=1", "set numdgt=12"] + control + [".endc", ".end"]
    return body + "\n".join(lines) + "\n"


def printed(log):
    values = {}
    for line in log.splitlines():
        match = NODE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def operating_point(header, netlist, folder, tag, vdd, temp, code, parts=()):
    """Node voltages from a transient operating point, and the parameters that the fit perturbs.

    Each code gets its own, because the start-up and the trim switches leave more than one DC
    solution near the working point, and an operating point from another code's nodesets can
    land on one that reads 560 mV.
    """
    control = [OPTRAN, "op", f"print all > nodes_{tag}.txt",
               "let sheet = const.sheet", "print sheet"]
    resistors = [device for device in parts if device.kind == "resistor"]
    pnps = [device for device in parts if device.kind == "pnp"]
    for device in parts:
        if device.kind == "mos":
            control.append(f"print {device.handle}")
    for index, device in enumerate(resistors):
        control += [f"let rh_{index} = {device.handle}",
                    f"let rv_{index} = v({device.path}.t1) - v({device.path}.t2)",
                    f"let ri_{index} = @r.{device.path}.rend1[i]",
                    f"print rh_{index} rv_{index} ri_{index}"]
    for index, device in enumerate(pnps):
        control += [f"echo pnp {index}", f"showmod {device.handle}"]
    log = run(deck(header, netlist, vdd, temp, code, control), folder, f"points_{tag}")

    values = printed(log)
    nodes = node_voltages(folder, tag, f"{vdd} V, {temp} C, code {code}")
    nominal = {"vref_mv": 1000 * nodes["vref"]}
    for device in parts:
        if device.kind == "mos":
            key = device.handle
            if key not in values:
                raise BenchError(f"no {key} in points_{tag}.log")
            nominal[device.label] = values[key]
    for index, device in enumerate(resistors):
        head, volts, amps = (values.get(f"{key}_{index}") for key in ("rh", "rv", "ri"))
        if head is None or volts is None or amps is None or not head > 0:
            raise BenchError(f"cannot read {device.label}'s head and body in points_{tag}.log")
        # a resistor without DC (the precharge delay) moves nothing at the operating point
        nominal[device.label] = (head, volts / amps if abs(amps) > DC_AMPS else None)
    models = {}
    current = None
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
            raise BenchError(f"showmod did not give {sorted(wanted)} of {device.label} in points_{tag}.log")
        nominal[device.label] = models[device.label]
    if "sheet" not in values:
        raise BenchError(f"no sheet resistance in points_{tag}.log")
    nominal["sheet"] = values["sheet"]
    return nodes, nominal


def node_voltages(folder, tag, where):
    """The nodes that `print all` wrote, checked for a regulating VREF."""
    path = pathlib.Path(folder, f"nodes_{tag}.txt")
    try:
        nodes = {name: value for name, value in printed(path.read_text()).items() if "#" not in name}
    except OSError as error:
        raise BenchError(f"no operating point at {where}: {error.strerror} ({path.name})") from None
    vref = nodes.get("vref")
    if vref is None or not 0.5 < vref < 0.7:
        raise BenchError(f"the operating point at {where} is not the regulating one: VREF {vref}")
    return nodes


def perturbations(device, nominal):
    """(label, alter lines, restore lines) for each of the device's one-sigma draws."""
    value = nominal[device.label]
    if device.kind == "mos":
        return [("vt", [f"alter {device.handle} = {value + device.sigma:.12g}"],
                 [f"alter {device.handle} = {value:.12g}"])]
    if device.kind == "resistor":
        head, body = value
        if body is None:
            return [("body", [], [])]
        return [("body", [f"alter {device.handle} = {head + body * device.sigma:.12g}"],
                 [f"alter {device.handle} = {head:.12g}"])]
    found = []
    for draw, (sigma, scaled) in sorted(device.draws.items()):
        alter = [f"altermod {device.handle} {name} = {value[name] * (1 + sign * sigma):.12g}"
                 for name, sign in sorted(scaled.items())]
        restore = [f"altermod {device.handle} {name} = {value[name]:.12g}" for name in sorted(scaled)]
        found.append((draw, alter, restore))
    return found


def read(name):
    return [f"let {name} = v(vref)", f"print {name}"]


def responses(nominal, parts):
    """Control lines for VREF with each device's one-sigma draws in turn, and their names."""
    control = ["op"] + read("nominal")
    names = []
    for device in parts:
        for draw, alter, restore in perturbations(device, nominal):
            names.append((device, draw, f"term_{len(names)}"))
            control += alter + ["op"] + read(names[-1][2]) + restore
    return control, names


def fit_condition(header, netlist, folder, tag, vdd, temp, parts, noise=False):
    """Codes and the one-sigma response of every device at one condition."""
    points = {code: operating_point(header, netlist, folder, f"{tag}_code{code}", vdd, temp, code,
                                    parts if code in (4, 7) else ())
              for code in range(8)}

    # every draw at code 100
    nodes, nominal = points[4]
    control = []
    if noise:
        # first, so that its spectrum is the plot noise1
        control += ["noise v(vref) v.xbench.vsupply dec 10 10 100k", "setplot noise1",
                    f"wrdata noise_{tag}.txt onoise_spectrum"]
    more, terms = responses(nominal, parts)
    control += more

    # offset in series with INP, taken as a threshold shift of every device on it
    inputs = [device for device in parts if getattr(device, "on_input", False)]
    control += [f"alter {device.handle} = {nominal[device.label] - OFFSET_STEP:.12g}" for device in inputs]
    control += ["op"] + read("offset")
    control += [f"alter {device.handle} = {nominal[device.label]:.12g}" for device in inputs]
    for supply in LINE_VDD:
        control += [f"alter v.xbench.vsupply dc = {supply}", "op"] + read(f"line_{round(supply * 100)}")
    control += [f"alter v.xbench.vsupply dc = {vdd}", "op"] + read("nominal_end")
    values = printed(run(deck(header, netlist, vdd, temp, 4, control, nodes), folder, f"fit_{tag}"))

    # the units at code 111, where each is selected
    units = [device for device in parts if device.bit is not None]
    nodes7, nominal7 = points[7]
    control7, unit_terms = responses(nominal7, units)
    values7 = printed(run(deck(header, netlist, vdd, temp, 7, control7, nodes7), folder, f"fit_{tag}_units"))
    unit_mv = {device.label: reader(values7, f"fit_{tag}_units.log")(name) for device, _, name in unit_terms}

    mv = reader(values, f"fit_{tag}.log")
    center, full = mv("nominal"), reader(values7, f"fit_{tag}_units.log")("nominal")
    for name in ("offset", *(f"line_{round(supply * 100)}" for supply in LINE_VDD)):
        if abs(mv(name) - center) > RESPONSE_MV:
            raise BenchError(f"{name} in fit_{tag}.log is {mv(name) - center:.3f} mV from code 100's "
                             f"operating point, so it left the working one")
    if abs(mv("nominal_end") - center) > 1e-3:
        raise BenchError(f"VREF at code 100 moved by {mv('nominal_end') - center:.6f} mV over fit_{tag}")
    low, high = LINE_VDD
    result = {"vdd": vdd, "temp": temp, "vref_mv": [points[code][1]["vref_mv"] for code in range(8)],
              "g_os": (mv("offset") - center) / (1000 * OFFSET_STEP),
              "line_mv_per_v": (mv(f"line_{round(high * 100)}") - mv(f"line_{round(low * 100)}")) / (high - low),
              "terms": []}
    for device, draw, name in terms:
        response = mv(name) - center if device.bit is None else unit_mv[device.label] - full
        sigma = device.draws[draw][0] if device.kind == "pnp" else device.sigma
        if abs(response) > RESPONSE_MV:
            raise BenchError(f"{device.label} moved VREF by {response:.3f} mV for one sigma in fit_{tag}, "
                             f"so that operating point left the working one")
        term = {"device": device.label, "block": device.cell, "draw": draw, "bit": device.bit,
                "sigma": sigma, "mv": response}
        result["terms"].append(term)
        if device.kind == "resistor":
            # both heads share one draw; a series change acts as the body's does
            head, body = nominal[device.label]
            scale = 2 * head * device.head_sigma / (body * device.sigma) if body else 0.0
            result["terms"].append({**term, "draw": "head", "sigma": device.head_sigma, "mv": response * scale})

    if noise:
        try:
            numbers = [float(word) for word in pathlib.Path(folder, f"noise_{tag}.txt").read_text().split()]
        except ValueError:
            raise BenchError(f"cannot read noise_{tag}.txt") from None
        result["noise_hz"], result["noise_v_per_rthz"] = numbers[0::2], numbers[1::2]
    return result, nominal


def fit_curve(header, netlist, folder, vdd, resistors, body_tc, head_tc):
    """VREF at every code over temperature at the corner's supply, each from its own operating point.

    At code 100 VREF is read once more with the poly body's TC, which ngspice leaves out, put
    back: each body's change is added in series on one head, divided by the head's own TC, which
    ngspice applies to the whole new value.
    """
    rows, body = [], []
    for celsius in CURVE_TEMPS:
        scale = body_tc[0] * (celsius - body_tc[2]) + body_tc[1] * (celsius - body_tc[2]) ** 2
        head = 1 + head_tc[0] * (celsius - head_tc[2]) + head_tc[1] * (celsius - head_tc[2]) ** 2
        control = ["op"]
        for number, (device, _) in enumerate(resistors):
            control.append(f"let series_{number} = (v({device.path}.t1) - v({device.path}.t2))"
                           f" / @r.{device.path}.rend1[i] * {scale / head:.12g}")
        for number, (device, resistance) in enumerate(resistors):
            control += [f"let value = {resistance:.12g} + series_{number}", f"alter {device.handle} = value"]
        control += ["op"] + read("body_tc")

        # every code's own transient operating point, in one run
        tag = f"t{celsius}"
        points = [OPTRAN]
        for code in range(8):
            points += code_lines(code) + ["op", f"print all > nodes_{tag}_code{code}.txt"]
        run(deck(header, netlist, vdd, celsius, 0, points), folder, f"points_{tag}")
        row = []
        for code in range(8):
            nodes = node_voltages(folder, f"{tag}_code{code}", f"{vdd} V, {celsius} C, code {code}")
            row.append(1000 * nodes["vref"])
            if code == 4:
                values = printed(run(deck(header, netlist, vdd, celsius, 4, control, nodes), folder, f"body_{tag}"))
                shift = reader(values, f"body_{tag}.log")("body_tc") - row[-1]
                if abs(shift) > BODY_MV:
                    raise BenchError(f"the body TC moved VREF by {shift:.3f} mV in body_{tag}.log, "
                                     f"so that operating point left the working one")
                body.append(row[-1] + shift)
        rows.append(row)
    return {"vdd": vdd, "temps": list(CURVE_TEMPS), "vref_mv": rows, "body_tc_mv": body}


def reader(values, log):
    """mV of a printed VREF, which must lie near the working point."""
    def mv(name):
        if name not in values:
            raise BenchError(f"no {name} in {log}")
        if not 0.5 < values[name] < 0.7:
            raise BenchError(f"{name} in {log} is off the working point: {values[name]} V")
        return 1000 * values[name]
    return mv


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                      "SIGNOFF_CORNER")
    header, folder = env["SIGNOFF_HEADER"], pathlib.Path(env["SIGNOFF_DIR"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    kit = Kit(header)
    parts = devices(env["SIGNOFF_NETLIST"], kit)
    text, _ = inject_noise(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    netlist = folder / "cells_model.spice"
    netlist.write_text(text)

    fit = {"corner": env["SIGNOFF_CORNER"]}
    fit["trim"], nominal = fit_condition(header, netlist, folder, "trim", *TRIM, parts, noise=True)
    fit["read"] = fit["trim"]
    if (vdd, temp) != TRIM:
        fit["read"], _ = fit_condition(header, netlist, folder, "read", vdd, temp, parts)
    resistors = [(device, nominal[device.label][0]) for device in parts
                 if device.kind == "resistor" and nominal[device.label][1] is not None]
    fit["curve"] = fit_curve(header, netlist, folder, vdd, resistors, kit.body_tc(RESISTOR, nominal["sheet"]),
                             kit.head_tc(RESISTOR))
    path = folder / "model_fit.json"
    path.write_text(json.dumps(fit, indent=1))

    print(f"note: {len(fit['trim']['terms'])} one-sigma terms of {len(parts)} devices, from operating points "
          f"(the MIM capacitors carry no DC and are left out); no transistor Monte Carlo run is read")
    for line in model.report(model.load_fit(path)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KitError, NetlistError, model.ModelError, OSError) as error:
        sys.exit(f"model bench: {error}")
