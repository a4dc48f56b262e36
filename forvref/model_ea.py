"""The error amplifier alone (benches/model_ea.sp): the model's amplifier terms.

Biased as the core's bench found it at the same condition, it gives the offset at every code
(so the CAT's input step per bit), the offset's response to every device's one-sigma draw, the
adjustment units' draws at code 111 where each is selected, and the input-referred noise.
Offsets are v(inn) - v(inp) at balance, in mV: a source in series with INP.
"""

import pathlib

from forvref.bench import BenchError, compose, run
from forvref.model_devices import (OPTIONS, NOISE_SWEEP, nominal_lines, perturbations, printed, read_nominal,
                                   with_control)

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/model_ea.sp"
CELL, BLOCK, INSTANCE = "forvref_ea", "xea", "xdut"
CODES = 8
ALL_UNITS = 7
# the servo holds OUT within this of VG's working voltage, or the amplifier left its working point
OUT_V = 0.05
# an offset beyond this is not a working amplifier
OFFSET_MV = 20.0


def deck(header, netlist, vdd, temp, bias, control):
    params = {"vdd": vdd, **{name: f"{value:.12g}" for name, value in bias.items()}}
    return with_control(compose(TEMPLATE, ROOT, header, netlist, params, temp), [OPTIONS], control)


def code_lines(code, vdd):
    return [f"alter vt{bit} dc = {vdd * ((code >> bit) & 1):.12g}" for bit in range(3)]


def read(name):
    return [f"let {name} = v(inn) - v(inp)", f"let out_{name} = v(out)", f"print {name} out_{name}"]


def offsets(header, netlist, folder, tag, vdd, temp, bias, parts=(), noise=False):
    """The offset at every code, in mV, with the noise at code 100 first when asked for, and the
    nominal values that the parts' draws start from."""
    control = []
    if noise:
        control += [f"noise v(out) vinp {NOISE_SWEEP}", "setplot noise1",
                    f"wrdata ea_noise_{tag}.txt inoise_spectrum"]
    for code in range(CODES):
        control += code_lines(code, vdd) + ["op"] + read(f"code_{code}")
    control += code_lines(4, vdd) + ["op"] + nominal_lines(parts)
    where = f"ea_codes_{tag}.log"
    log = run(deck(header, netlist, vdd, temp, bias, control), folder, f"ea_codes_{tag}")
    offset = reader(printed(log), bias["vout"], where)
    result = {"offset_mv": [offset(f"code_{code}") for code in range(CODES)]}
    if noise:
        result["noise"] = ea_noise(pathlib.Path(folder, f"ea_noise_{tag}.txt"))
    return result, read_nominal(log, parts, where)


def draws(header, netlist, folder, tag, vdd, temp, bias, parts, nominal):
    """Each device's one-sigma shift of the offset: the units at code 111, where each is
    selected, and the other devices at code 100."""
    units = [device for device in parts if device.bit is not None]
    others = [device for device in parts if device.bit is None]
    control, terms = [], []
    for code, group in ((4, others), (ALL_UNITS, units)):
        control += code_lines(code, vdd) + ["op"] + read(f"base_{code}")
        for device in group:
            for draw, sigma, alter, restore in perturbations(device, nominal):
                name = f"draw_{len(terms)}"
                terms.append((device, draw, sigma, name, code))
                control += alter + ["op"] + read(name) + restore
    where = f"ea_draws_{tag}.log"
    values = printed(run(deck(header, netlist, vdd, temp, bias, control), folder, f"ea_draws_{tag}"))
    return ea_terms(values, terms, bias["vout"], where)


def fit(header, netlist, folder, tag, vdd, temp, bias, parts, noise=False):
    """The amplifier's terms at one condition: the codes (and noise), then the draws."""
    result, nominal = offsets(header, netlist, folder, tag, vdd, temp, bias, parts, noise)
    result["terms"] = draws(header, netlist, folder, tag, vdd, temp, bias, parts, nominal)
    return result


def reader(values, vout, where):
    """mV of a printed offset, whose output must have stayed at VG's working voltage."""
    def mv(name):
        if name not in values or f"out_{name}" not in values:
            raise BenchError(f"no {name} in {where}")
        if abs(values[f"out_{name}"] - vout) > OUT_V:
            raise BenchError(f"OUT at {name} in {where} is {values[f'out_{name}']:.4f} V, not held near "
                             f"{vout:.4f} V")
        if abs(1000 * values[name]) > OFFSET_MV:
            raise BenchError(f"{name} in {where} is {1000 * values[name]:.3f} mV, off the working point")
        return 1000 * values[name]
    return mv


def ea_terms(values, terms, vout, where):
    """Each draw's change of the offset against its code's own base, in mV at the input."""
    mv = reader(values, vout, where)
    found = []
    for device, draw, sigma, name, code in terms:
        found.append({"device": device.label, "block": device.cell, "draw": draw, "bit": device.bit,
                      "sigma": sigma, "input_mv": mv(name) - mv(f"base_{code}")})
    return found


def ea_noise(path):
    """Frequency and the input-referred density in V/rtHz from wrdata's two columns."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        numbers = [(float(row[0]), float(row[1])) for row in rows if len(row) == 2]
    except OSError as error:
        raise BenchError(f"no amplifier noise {path.name}: {error.strerror}") from None
    except ValueError:
        raise BenchError(f"cannot read the amplifier noise {path.name}") from None
    if len(numbers) != len(rows) or len(numbers) < 2:
        raise BenchError(f"the amplifier noise {path.name} is cut or garbled")
    return {"hz": [hz for hz, _ in numbers], "input_v": [density for _, density in numbers]}
