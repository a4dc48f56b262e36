"""The core closed by the error amplifier (benches/model_core.sp): the model's core terms.

At one supply and temperature it gives VREF at code 100, the gain G_os from a source in series
with the amplifier's input to VREF, the line, VREF's response to every core device's one-sigma
draw, the bias that the amplifier's own bench copies, and the core's own output noise.
"""

import math
import pathlib

from forvref import rawfile
from forvref.bench import BenchError, compose, run
from forvref.model_devices import (OPTIONS, NOISE_SWEEP, head_share, nominal_lines, perturbations, printed,
                                   read_nominal, with_control)
from forvref.noise_groups import devices as noisy_devices, powers, NoiseNameError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/model_core.sp"
CELL, BLOCK, INSTANCE = "forvref_core", "xcore", "xcore"
# the blocks whose gates sit on VG in the core's bench, as (cell, instance)
VG_LOADS = (("forvref_core", "xcore"), ("forvref_start", "xstart"))
# A power-up from 0 V, the supply ramped over 10 us by the template, kept from 59.9 to 60 us;
# the start-up has released and VREF has settled to microvolts by then. Its last point is the
# guess (nodesets) from which every operating point of the fit is solved.
START = "tran 0.1u 60u 59.9u 0.5u uic"
OFFSET_STEP = 0.2e-3
LINE_VDD = (1.5, 1.98)
# a one-sigma draw moves VREF by a few mV at most; more means the point left the working one
RESPONSE_MV = 5.0
# the poly body's TC moves VREF by a few mV at the ends of the range
BODY_MV = 20.0
# the offset's DC gain and its 10 Hz transfer agree to this share
GAIN_AGREEMENT = 0.02


class Point:
    """The operating point at one condition, solved from a power-up's end state: node voltages,
    the bias for the amplifier's bench and the nominal values that the draws start from."""

    def __init__(self, nodes, bias, nominal, sheet):
        self.nodes, self.bias, self.nominal, self.sheet = nodes, bias, nominal, sheet


def deck(header, netlist, vdd, temp, control, nodes=None):
    """The template with a control block; with nodes, as nodesets at the tolerances of the fit."""
    lines = ([OPTIONS] + [f".nodeset v({node})={value:.12g}" for node, value in nodes.items()]) if nodes else []
    return with_control(compose(TEMPLATE, ROOT, header, netlist, {"vdd": vdd}, temp), lines, control)


def read(name):
    return [f"let {name} = v(vref)", f"print {name}"]


def read_raw(path, missing):
    """The vectors of an ascii raw file; `missing` opens the error when the file is not there."""
    try:
        return rawfile.read(path.read_text(), path.name)
    except OSError as error:
        raise BenchError(f"{missing}: {error.strerror} ({path.name})") from None
    except rawfile.RawError as error:
        raise BenchError(str(error)) from None


def start(header, netlist, folder, tag, vdd, temp):
    """The node voltages at the end of a power-up: a 60 us transient from all nodes at 0 V, the
    supply ramped over 10 us. ngspice's own transient operating point (optran) left the core with
    VG at 0 V and VREF at 1.74 V at ff, 1.98 V and -5 C, where this transient settles."""
    run(deck(header, netlist, vdd, temp, [START, "set filetype=ascii", f"write start_{tag}.raw"]),
        folder, f"start_{tag}")
    path = pathlib.Path(folder, f"start_{tag}.raw")
    vectors = read_raw(path, f"no power-up at {vdd} V, {temp} C")
    nodes = {name[2:-1]: values[-1] for name, values in vectors.items()
             if name.startswith("v(") and name.endswith(")")}
    vref = nodes.get("vref")
    if vref is None or not 0.5 < vref < 0.7:
        raise BenchError(f"the core did not start at {vdd} V, {temp} C: VREF {vref} V at the end of {path.name}")
    return nodes


def operating_point(header, netlist, folder, tag, vdd, temp, parts, loads):
    """VREF's working point from the power-up's end state, with what the fit needs of it."""
    control = ["op", f"print all > nodes_{tag}.txt", "print i(vib)", "print @cwire_vg[capacitance]",
               "let sheet = const.sheet", "print sheet"]
    control += [f"print {device.gate_capacitance()}" for device in loads]
    control += nominal_lines(parts)
    where = f"points_{tag}.log"
    guess = start(header, netlist, folder, tag, vdd, temp)
    log = run(deck(header, netlist, vdd, temp, control, guess), folder, f"points_{tag}")
    nodes = node_voltages(pathlib.Path(folder, f"nodes_{tag}.txt"), f"{vdd} V, {temp} C")
    values = printed(log)
    if "sheet" not in values:
        raise BenchError(f"no sheet resistance in {where}")
    return Point(nodes, bias_of(values, nodes, loads, where), read_nominal(log, parts, where), values["sheet"])


def node_voltages(path, where):
    """The nodes that `print all` wrote, checked for a regulating VREF."""
    try:
        nodes = {name: value for name, value in printed(path.read_text()).items() if "#" not in name}
    except OSError as error:
        raise BenchError(f"no operating point at {where}: {error.strerror} ({path.name})") from None
    vref = nodes.get("vref")
    if vref is None or not 0.5 < vref < 0.7:
        raise BenchError(f"the core's operating point at {where} is not the regulating one: VREF {vref}")
    return nodes


def bias_of(values, nodes, loads, where):
    """What the amplifier's bench copies: its input and output levels, its bias current and VG's
    capacitance (every gate on VG at the operating point, and the wire)."""
    wanted = ["i(vib)", "@cwire_vg[capacitance]"] + [device.gate_capacitance() for device in loads]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in {where}")
    gates = [values[device.gate_capacitance()] for device in loads]
    if not loads or min(gates) <= 0 or values["i(vib)"] <= 0:
        raise BenchError(f"{where} gives no positive gate capacitance on VG or no bias current")
    return {"vinp": nodes["vb"], "vinn": nodes["va"], "vout": nodes["vg"], "ibias": values["i(vib)"],
            "cvg": sum(gates) + values["@cwire_vg[capacitance]"]}


def draw_lines(parts, nominal):
    """Control lines for VREF with each device's one-sigma draws in turn, and the terms they read."""
    control, terms = [], []
    for device in parts:
        for draw, sigma, alter, restore in perturbations(device, nominal):
            name = f"draw_{len(terms)}"
            terms.append((device, draw, sigma, name))
            control += alter + ["op"] + read(name) + restore
    return control, terms


def vref_at(header, netlist, folder, tag, vdd, temp):
    """VREF in mV at another supply, from its own power-up: Newton from the working point at
    1.8 V, a DC sweep in 2 mV steps and ngspice's transient operating point all fell into false
    states of the poly model near 1.5 V (VREF at 6 V, VG at 0 V)."""
    guess = start(header, netlist, folder, tag, vdd, temp)
    values = printed(run(deck(header, netlist, vdd, temp, ["op"] + read("vref_op"), guess), folder, f"line_{tag}"))
    return reader(values, f"line_{tag}.log")("vref_op")


def noise_lines(tag):
    """The noise from the offset source to VREF with every generator kept, and the 10 Hz transfer."""
    return [f"noise v(vref) vos {NOISE_SWEEP} 1", "setplot noise1", "set filetype=ascii",
            f"write noise_{tag}.raw", "ac lin 1 10 10", "let gain_10hz = real(v(vref))", "print gain_10hz"]


def fit(header, netlist, folder, tag, vdd, temp, parts, loads, noise=False):
    """The core's terms at one condition: its power-up and operating point, one run of the noise,
    the draws and the offset step, and each end of the line from its own power-up."""
    point = operating_point(header, netlist, folder, tag, vdd, temp, parts, loads)
    control = noise_lines(tag) if noise else []
    control += ["op"] + read("nominal")
    more, terms = draw_lines(parts, point.nominal)
    control += more
    control += [f"alter vos dc = {OFFSET_STEP}", "op"] + read("offset") + ["alter vos dc = 0"]
    control += ["op"] + read("nominal_end")
    log = run(deck(header, netlist, vdd, temp, control, point.nodes), folder, f"fit_{tag}")
    values = printed(log)
    for supply in LINE_VDD:
        values[f"line_{round(supply * 100)}"] = vref_at(header, netlist, folder, f"{tag}_{round(supply * 100)}",
                                                       supply, temp) / 1000
    result = core_terms(values, terms, point.nominal, f"fit_{tag}.log")
    result.update({"vdd": vdd, "temp": temp, "bias": point.bias,
                   "va_minus_vb_mv": 1000 * (point.nodes["va"] - point.nodes["vb"])})
    if noise:
        result["noise"] = core_noise(pathlib.Path(folder, f"noise_{tag}.raw"), result["g_os"], f"fit_{tag}.log")
    return result, point


def reader(values, where):
    """mV of a printed VREF, which must lie near the working point."""
    def mv(name):
        if name not in values:
            raise BenchError(f"no {name} in {where}")
        if not 0.5 < values[name] < 0.7:
            raise BenchError(f"{name} in {where} is off the working point: {values[name]} V")
        return 1000 * values[name]
    return mv


def core_terms(values, terms, nominal, where):
    """VREF at code 100, G_os, the line and each draw's response from the printed readings."""
    mv = reader(values, where)
    center = mv("nominal")
    for name in ("offset", *(f"line_{round(supply * 100)}" for supply in LINE_VDD)):
        if abs(mv(name) - center) > RESPONSE_MV:
            raise BenchError(f"{name} in {where} is {mv(name) - center:.3f} mV from the operating point, "
                             f"so it left the working one")
    if abs(mv("nominal_end") - center) > 1e-3:
        raise BenchError(f"VREF moved by {mv('nominal_end') - center:.6f} mV over {where}")
    low, high = LINE_VDD
    result = {"vref_mv": center, "g_os": (mv("offset") - center) / (1000 * OFFSET_STEP),
              "line_mv_per_v": (mv(f"line_{round(high * 100)}") - mv(f"line_{round(low * 100)}")) / (high - low),
              "terms": []}
    for device, draw, sigma, name in terms:
        response = mv(name) - center
        if abs(response) > RESPONSE_MV:
            raise BenchError(f"{device.label} moved VREF by {response:.3f} mV for one sigma in {where}, "
                             f"so that operating point left the working one")
        term = {"device": device.label, "block": device.cell, "draw": draw, "bit": None, "sigma": sigma,
                "mv": response}
        result["terms"].append(term)
        if device.kind == "resistor":
            result["terms"].append({**term, "draw": "head", "sigma": device.head_sigma,
                                    "mv": response * head_share(device, nominal)})
    if "gain_10hz" in values:
        check_gain(result["g_os"], values["gain_10hz"], where)
    return result


def check_gain(dc, at_10hz, where):
    """The offset's DC gain must agree with its 10 Hz transfer in size and sign; a sign swapped
    in the reading of either fails here."""
    if not at_10hz or abs(dc / at_10hz - 1) > GAIN_AGREEMENT:
        raise BenchError(f"G_os is {dc:.4f} from the DC step but {at_10hz:.4f} at 10 Hz in {where}")


def core_noise(path, g_os, where):
    """The offset source's transfer to VREF and the core's own noise there, over frequency.

    The amplifier's generators are left out: the model adds them from the amplifier's own bench.
    """
    vectors = read_raw(path, "no noise spectrum")
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"no {name} in {path.name}")
    hz = vectors["frequency"]
    if min(vectors["inoise_spectrum"]) <= 0:
        raise BenchError(f"{path.name} has a zero input-referred noise, so no transfer")
    gain = [out / referred for out, referred in zip(vectors["onoise_spectrum"], vectors["inoise_spectrum"])]
    if abs(gain[0] / abs(g_os) - 1) > GAIN_AGREEMENT:
        raise BenchError(f"the noise transfer at {hz[0]:g} Hz is {gain[0]:.4f} against |G_os| {abs(g_os):.4f} "
                         f"in {where}")
    try:
        groups = powers(noisy_devices(vectors))
    except NoiseNameError as error:
        raise BenchError(f"{path.name}: {error}") from None
    total = [sum(powers_) for powers_ in zip(*groups.values())]
    output = [value ** 2 for value in vectors["onoise_spectrum"]]
    if max(abs(part / whole - 1) for part, whole in zip(total, output)) > 1e-3:
        raise BenchError(f"the generators in {path.name} do not add up to its output noise")
    groups.pop("error amplifier", None)
    core = [sum(powers_) for powers_ in zip(*groups.values())]
    return {"hz": hz, "g_os": gain, "core_v": [math.sqrt(value) for value in core],
            "groups_v": {group: [math.sqrt(value) for value in power] for group, power in groups.items()}}


def temperature_point(header, netlist, folder, vdd, celsius, loads, resistors, body_scale, head_scale):
    """VREF at code 100 and G_os at one temperature, VREF once more with the poly body's TC put
    back, and the bias for the amplifier's bench at that temperature.

    The body's change is added in series on one head, divided by the head's own TC, which
    ngspice applies to the whole new value.
    """
    tag = f"t{celsius}"
    point = operating_point(header, netlist, folder, tag, vdd, celsius, (), loads)
    control = ["op"] + read("nominal")
    control += [f"alter vos dc = {OFFSET_STEP}", "op"] + read("offset") + ["alter vos dc = 0", "op"]
    for number, (device, _) in enumerate(resistors):
        control.append(f"let series_{number} = (v({device.path}.t1) - v({device.path}.t2))"
                       f" / @r.{device.path}.rend1[i] * {body_scale / head_scale:.12g}")
    for number, (device, resistance) in enumerate(resistors):
        control += [f"let value = {resistance:.12g} + series_{number}", f"alter {device.handle} = value"]
    control += ["op"] + read("body_tc")
    where = f"fit_{tag}.log"
    values = printed(run(deck(header, netlist, vdd, celsius, control, point.nodes), folder, f"fit_{tag}"))
    mv = reader(values, where)
    shift = mv("body_tc") - mv("nominal")
    if abs(shift) > BODY_MV:
        raise BenchError(f"the body TC moved VREF by {shift:.3f} mV in {where}, so that operating point "
                         f"left the working one")
    if abs(mv("offset") - mv("nominal")) > RESPONSE_MV:
        raise BenchError(f"the offset step in {where} left the working point")
    return {"temp": celsius, "vref_mv": mv("nominal"), "g_os": (mv("offset") - mv("nominal")) / (1000 * OFFSET_STEP),
            "body_tc_mv": mv("body_tc"), "bias": point.bias,
            "va_minus_vb_mv": 1000 * (point.nodes["va"] - point.nodes["vb"])}
