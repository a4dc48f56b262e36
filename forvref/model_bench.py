"""Model bench: the model's terms from two block benches, composed, then 10,000 dies.

The core closed by the amplifier (forvref.model_core) and the amplifier alone, biased as the
core found it (forvref.model_ea), are simulated at the trim condition, at the corner's own
condition and over temperature. forvref.model composes them. The whole circuit is simulated
once, only to compare: its noise deck (the noise bench's) beside the model's noise.
"""

import json
import pathlib
import sys

from forvref import model, model_core, model_ea
from forvref.bench import BenchError, environment, figures
from forvref.kit import Kit, KitError
from forvref.model_devices import block_devices
from forvref.netlist import NetlistError, inject_noise
from forvref.noise_bench import noise_run

TRIM = (1.8, 27.0)
CURVE_TEMPS = (-20, -5, 10, 25, 40, 55, 70, 85)
RESISTOR = "sky130_fd_pr__res_xhigh_po"
VG = "VG"
# The amplifier's offset at the core's bias must be the core's own VA - VB: both are the
# amplifier at balance at the same point. A sign swapped in either reading fails this.
BALANCE_MV = 0.005
# the two benches sweep the same frequencies
SAME_HZ = 1e-6


class Parts:
    """The devices that the benches draw, and the gates on VG whose capacitance loads the amplifier."""

    def __init__(self, netlist_text, kit):
        self.core = block_devices(netlist_text, model_core.CELL, model_core.BLOCK, model_core.INSTANCE, kit)
        self.ea = block_devices(netlist_text, model_ea.CELL, model_ea.BLOCK, model_ea.INSTANCE, kit)
        self.loads = [device for cell, instance in model_core.VG_LOADS
                      for device in block_devices(netlist_text, cell, instance, instance, kit)
                      if device.kind == "mos" and device.gate.upper() == VG]
        if sorted({device.bit for device in self.ea if device.bit is not None}) != [0, 1, 2]:
            raise BenchError(f"the adjustment units of {model_ea.CELL} were not found on their gate nets")
        if not self.loads:
            raise BenchError("no gate on VG was found in the core or the start-up")


def check_balance(core, amplifier, where):
    """The amplifier alone, at the core's bias, balances at the core's own VA - VB."""
    found, expected = amplifier["offset_mv"][model.CENTRE_CODE], core["va_minus_vb_mv"]
    if abs(found - expected) > BALANCE_MV:
        raise BenchError(f"at {where} the amplifier alone balances at {found:.4f} mV but the core holds "
                         f"VA - VB at {expected:.4f} mV")


def condition(header, netlist, folder, tag, vdd, temp, parts, noise=False):
    """Both blocks' terms at one supply and temperature, and the noise's parts when asked for."""
    core, point = model_core.fit(header, netlist, folder, tag, vdd, temp, parts.core, parts.loads, noise)
    amplifier = model_ea.fit(header, netlist, folder, tag, vdd, temp, core["bias"], parts.ea, noise)
    check_balance(core, amplifier, f"{vdd} V, {temp} C")
    table = {"vdd": vdd, "temp": temp,
             "core": {key: core[key] for key in ("vref_mv", "g_os", "line_mv_per_v", "terms")},
             "ea": {key: amplifier[key] for key in ("offset_mv", "terms")}}
    return table, point, (compose_noise(core["noise"], amplifier["noise"]) if noise else None)


def compose_noise(core, amplifier):
    """The noise's parts on one frequency grid: the core's transfer and own density, the
    amplifier's input-referred density."""
    if len(core["hz"]) != len(amplifier["hz"]) or any(
            abs(a / b - 1) > SAME_HZ for a, b in zip(core["hz"], amplifier["hz"])):
        raise BenchError("the core's and the amplifier's noise sweeps have different frequencies")
    return {"hz": core["hz"], "g_os": core["g_os"], "ea_input_v": amplifier["input_v"],
            "core_v": core["core_v"], "groups_v": core["groups_v"]}


def curve(header, netlist, folder, vdd, parts, point, kit):
    """At each temperature: the core at code 100, then the amplifier's offsets at its bias."""
    resistors = [(device, point.nominal[device.label][0]) for device in parts.core
                 if device.kind == "resistor" and point.nominal[device.label][1] is not None]
    body_tc, head_tc = kit.body_tc(RESISTOR, point.sheet), kit.head_tc(RESISTOR)
    points = []
    for celsius in CURVE_TEMPS:
        body = body_tc[0] * (celsius - body_tc[2]) + body_tc[1] * (celsius - body_tc[2]) ** 2
        head = 1 + head_tc[0] * (celsius - head_tc[2]) + head_tc[1] * (celsius - head_tc[2]) ** 2
        core = model_core.temperature_point(header, netlist, folder, vdd, celsius, parts.loads, resistors,
                                            body, head)
        amplifier, _ = model_ea.offsets(header, netlist, folder, f"t{celsius}", vdd, celsius, core["bias"])
        check_balance(core, amplifier, f"{vdd} V, {celsius} C")
        points.append({key: core[key] for key in ("temp", "vref_mv", "g_os", "body_tc_mv")}
                      | {"offset_mv": amplifier["offset_mv"]})
    return {"vdd": vdd, "points": points}


def circuit_noise(header, netlist, folder):
    """The whole circuit's noise from the noise bench's deck, with the same resistor sources."""
    log = noise_run(header, netlist, folder, "circuit_noise")
    return figures(log, ["noise_uvrms"])["noise_uvrms"]


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                      "SIGNOFF_CORNER")
    header, folder = env["SIGNOFF_HEADER"], pathlib.Path(env["SIGNOFF_DIR"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    kit = Kit(header)
    text, count = inject_noise(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    if count == 0:
        raise BenchError(f"no res_xhigh_po found in {env['SIGNOFF_NETLIST']}")
    netlist = folder / "cells_model.spice"
    netlist.write_text(text)
    parts = Parts(text, kit)

    fit = {"corner": env["SIGNOFF_CORNER"]}
    same = (vdd, temp) == TRIM
    fit["trim"], point, noise = condition(header, netlist, folder, "trim", *TRIM, parts, noise=same)
    fit["read"] = fit["trim"]
    if not same:
        fit["read"], _, noise = condition(header, netlist, folder, "read", vdd, temp, parts, noise=True)
    fit["noise"] = {"vdd": vdd, "temp": temp, **noise}
    fit["curve"] = curve(header, netlist, folder, vdd, parts, point, kit)
    path = folder / "model_fit.json"
    path.write_text(json.dumps(fit, indent=1))

    print(f"note: the core closed by the amplifier and the amplifier alone at {TRIM[0]:g} V, {TRIM[1]:g} C"
          + ("" if same else f" and at {vdd:g} V, {temp:g} C") + f", and over {len(CURVE_TEMPS)} temperatures; "
          f"{len(fit['trim']['core']['terms'])} one-sigma terms of {len(parts.core)} core devices and "
          f"{len(fit['trim']['ea']['terms'])} of {len(parts.ea)} amplifier devices (a resistor without DC has "
          f"none; the start-up's, the power-down network's and the filter's devices carry no DC into VREF's "
          f"path and are not drawn); no transistor Monte Carlo run is read")
    fitted = model.load_fit(path)
    for line in model.report(fitted):
        print(line)
    circuit = circuit_noise(header, netlist, folder)
    ratio = fitted.noise.figures()["noise_uvrms"] / circuit
    print(f"noise at {vdd:g} V, {temp:g} C: model {fitted.noise.figures()['noise_uvrms']:.2f} uVrms, whole circuit "
          f"(the noise bench's deck) {circuit:.2f} uVrms, ratio {ratio:.3f}")
    print(f"circuit_noise_uvrms = {circuit:.4f}")
    print(f"noise_ratio = {ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KitError, NetlistError, model.ModelError, OSError) as error:
        sys.exit(f"model bench: {error}")
