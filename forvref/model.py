"""Statistical model of VREF, composed from the terms that the model bench fits on two blocks.

    VREF(code, T, VDD) = VREF0(T) + G_os (V_os + V_cat(code, T)) + e_core + line (VDD - VDD_fit)
    S_VREF(f) = |G_os(f)|^2 S_EA(f) + S_core(f)

The core closed by the amplifier gives VREF at code 100, G_os (the gain from a source in series
with the amplifier's input to VREF), the line, e_core (each core device's one-sigma response at
VREF), the temperature curve at code 100 and S_core, the core's own noise at VREF through the
filter. The amplifier alone gives V_os (each of its devices' one-sigma shift of the offset, at
the input), V_cat (the offset at every code, so the CAT's step per bit, and its units' draws)
and S_EA, its input-referred noise. VREF0 is VREF at code 000 with every draw at zero.
"""

import argparse
import copy
import json
import math
import pathlib
import random
import statistics
import sys

from forvref.tc import SPAN_C, box_tc_ppm
from forvref.trim import CODES, TARGET_MV, choose_code

SAMPLES = 10_000
SEED = 1
DIES = 40
YIELD_MV = 6.0
WITHIN_MV = 9.0
BITS = 3
TC_CODES = (0, 3, 4, 7)
CENTRE_CODE = 4
NOISE_BAND_HZ = (10.0, 100e3)


class ModelError(ValueError):
    """A fit that is missing, garbled or cannot be sampled."""


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{where} must be positive: {value!r}")
    return float(value)


def _numbers(values, where, length=None):
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise ModelError(f"{where} must be a list of {length or 'some'} numbers: {values!r}")
    return [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"{where} has no {key}")
    return table[key]


def _g_os(value, where):
    g_os = _number(value, where)
    if abs(g_os) < 1e-3:
        raise ModelError(f"{where} is too small to carry the amplifier's input to VREF: {g_os!r}")
    return g_os


def _terms(table, key, where, size):
    terms = _field(table, key, where)
    if not isinstance(terms, list):
        raise ModelError(f"{where}.{key} must be a list")
    found = []
    for index, term in enumerate(terms):
        name = f"{where}.{key}[{index}]"
        bit = _field(term, "bit", name)
        if bit is not None and (isinstance(bit, bool) or bit not in range(BITS)):
            raise ModelError(f"{name}.bit must be null or 0 to {BITS - 1}: {bit!r}")
        found.append({"device": str(_field(term, "device", name)), "draw": str(_field(term, "draw", name)),
                      "block": str(_field(term, "block", name)), "bit": bit,
                      "sigma": _number(_field(term, "sigma", name), f"{name}.sigma", positive=True),
                      size: _number(_field(term, size, name), f"{name}.{size}")})
    return found


class Condition:
    """The terms of both blocks at one supply and temperature."""

    def __init__(self, table, where):
        self.vdd = _number(_field(table, "vdd", where), f"{where}.vdd", positive=True)
        self.temp = _number(_field(table, "temp", where), f"{where}.temp")
        core, amplifier = _field(table, "core", where), _field(table, "ea", where)
        self.vref_centre = _number(_field(core, "vref_mv", f"{where}.core"), f"{where}.core.vref_mv")
        self.g_os = _g_os(_field(core, "g_os", f"{where}.core"), f"{where}.core.g_os")
        self.line = _number(_field(core, "line_mv_per_v", f"{where}.core"), f"{where}.core.line_mv_per_v")
        self.core_terms = _terms(core, "terms", f"{where}.core", "mv")
        if any(term["bit"] is not None for term in self.core_terms):
            raise ModelError(f"{where}.core.terms hold an adjustment unit, which belongs to the amplifier")
        self.offset_mv = _numbers(_field(amplifier, "offset_mv", f"{where}.ea"), f"{where}.ea.offset_mv", CODES)
        self.ea_terms = _terms(amplifier, "terms", f"{where}.ea", "input_mv")
        if not self.core_terms and not self.ea_terms:
            raise ModelError(f"{where} holds no random term in either block")

        # V_cat at each code against code 000, the step of each bit, and VREF0
        self.cat = [offset - self.offset_mv[0] for offset in self.offset_mv]
        self.steps = [self.cat[1 << bit] for bit in range(BITS)]
        self.vref0 = self.vref_centre - self.g_os * self.cat[CENTRE_CODE]

    @property
    def terms(self):
        """Every random term, one draw each: the core's, then the amplifier's."""
        return self.core_terms + self.ea_terms

    def vref(self, code, draws):
        """VREF in mV at a code for one die, given its draws (one per term, in the order of terms)."""
        if len(draws) != len(self.terms):
            raise ModelError(f"{len(draws)} draws for {len(self.terms)} terms")
        selected = [(code >> bit) & 1 for bit in range(BITS)]
        core_draws, ea_draws = draws[:len(self.core_terms)], draws[len(self.core_terms):]
        e_core = sum(term["mv"] * draw for term, draw in zip(self.core_terms, core_draws))
        v_os = sum(term["input_mv"] * draw for term, draw in zip(self.ea_terms, ea_draws) if term["bit"] is None)
        v_cat = sum(selected[bit] * self.steps[bit] for bit in range(BITS))
        v_cat += sum(selected[term["bit"]] * term["input_mv"] * draw
                     for term, draw in zip(self.ea_terms, ea_draws) if term["bit"] is not None)
        return self.vref0 + self.g_os * (v_os + v_cat) + e_core

    @property
    def vref_mv(self):
        """VREF at each code with every draw at zero, from the amplifier's simulated offsets."""
        return [self.vref0 + self.g_os * cat for cat in self.cat]

    def superposition_mv(self):
        """Largest difference at VREF between the simulated codes and the sum of their bits' steps."""
        return max(abs(self.g_os) * abs(self.cat[code] - sum(((code >> bit) & 1) * self.steps[bit]
                                                              for bit in range(BITS)))
                   for code in range(CODES))

    def budget(self):
        """Sigma in mV at VREF by group, at code 100."""
        groups = {}
        for term in self.core_terms:
            group = f"{term['block']} {term['draw']}"
            groups[group] = groups.get(group, 0.0) + term["mv"] ** 2
        for term in self.ea_terms:
            if term["bit"] is None:
                group = "amplifier offset"
            elif term["bit"] == 2:
                group = "CAT units"
            else:
                continue
            groups[group] = groups.get(group, 0.0) + (self.g_os * term["input_mv"]) ** 2
        return {group: math.sqrt(total) for group, total in groups.items()}

    def untrimmed_sum_mv(self):
        """Root sum of squares of every term at code 100."""
        return math.sqrt(sum(value ** 2 for value in self.budget().values()))


class Curve:
    """VREF at every code over temperature at the corner's supply, and the poly body's TC.

    Each temperature holds the core's VREF and G_os at code 100, the amplifier's offset at
    every code and VREF with the body TC put back; the codes compose as the equation says.
    """

    def __init__(self, table, where):
        self.vdd = _number(_field(table, "vdd", where), f"{where}.vdd", positive=True)
        points = _field(table, "points", where)
        if not isinstance(points, list):
            raise ModelError(f"{where}.points must be a list")
        self.temps, self.vref_mv, self.body_mv = [], [], []
        for index, point in enumerate(points):
            name = f"{where}.points[{index}]"
            self.temps.append(_number(_field(point, "temp", name), f"{name}.temp"))
            centre = _number(_field(point, "vref_mv", name), f"{name}.vref_mv")
            g_os = _g_os(_field(point, "g_os", name), f"{name}.g_os")
            offsets = _numbers(_field(point, "offset_mv", name), f"{name}.offset_mv", CODES)
            self.vref_mv.append([centre + g_os * (offset - offsets[CENTRE_CODE]) for offset in offsets])
            self.body_mv.append(_number(_field(point, "body_tc_mv", name), f"{name}.body_tc_mv"))
        if len(self.temps) < 5 or min(self.temps) > SPAN_C[0] or max(self.temps) < SPAN_C[1]:
            raise ModelError(f"{where}.points must hold at least five temperatures over {SPAN_C[0]} to {SPAN_C[1]} C")

        # cubic VREF0(T) and body shift, quadratic step of each bit
        self.vref0 = polyfit(self.temps, [row[0] for row in self.vref_mv], 3)
        self.steps = [polyfit(self.temps, [row[1 << bit] - row[0] for row in self.vref_mv], 2)
                      for bit in range(BITS)]
        self.body = polyfit(self.temps, [body - row[CENTRE_CODE] for body, row in zip(self.body_mv, self.vref_mv)], 3)

    def vref(self, code, celsius, body_tc=False):
        value = polyval(self.vref0, celsius)
        value += sum(((code >> bit) & 1) * polyval(self.steps[bit], celsius) for bit in range(BITS))
        return value + (polyval(self.body, celsius) if body_tc else 0.0)

    def residual_mv(self):
        """Largest distance of a composed point from the fitted curve."""
        return max(abs(self.vref(code, celsius) - row[code])
                   for celsius, row in zip(self.temps, self.vref_mv) for code in range(CODES))

    def tc_ppm(self, code, body_tc=False):
        grid = [SPAN_C[0] + step for step in range(int(SPAN_C[1] - SPAN_C[0]) + 1)]
        return box_tc_ppm({celsius: self.vref(code, celsius, body_tc) for celsius in grid})


class Noise:
    """S_VREF(f) = |G_os(f)|^2 S_EA(f) + S_core(f) at the corner's own condition, code 100."""

    def __init__(self, table, where):
        self.hz = _numbers(_field(table, "hz", where), f"{where}.hz")
        size = len(self.hz)
        self.g_os = _numbers(_field(table, "g_os", where), f"{where}.g_os", size)
        self.ea_input = _numbers(_field(table, "ea_input_v", where), f"{where}.ea_input_v", size)
        self.core = _numbers(_field(table, "core_v", where), f"{where}.core_v", size)
        groups = _field(table, "groups_v", where)
        if not isinstance(groups, dict):
            raise ModelError(f"{where}.groups_v must map groups to densities")
        self.groups = {str(group): _numbers(values, f"{where}.groups_v.{group}", size)
                       for group, values in groups.items()}
        if size < 2 or self.hz[0] > NOISE_BAND_HZ[0] or self.hz[-1] < NOISE_BAND_HZ[1]:
            raise ModelError(f"{where}.hz must span {NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz")
        if any(high <= low for low, high in zip(self.hz, self.hz[1:])):
            raise ModelError(f"{where}.hz must rise")
        if any(value < 0 for values in (self.g_os, self.ea_input, self.core) for value in values):
            raise ModelError(f"{where} holds a negative gain or density")

    def ea_power(self):
        """|G_os(f)|^2 S_EA(f), the amplifier's share at VREF, in V^2/Hz."""
        return [(gain * density) ** 2 for gain, density in zip(self.g_os, self.ea_input)]

    def uvrms(self, power):
        return 1e6 * math.sqrt(integrate(self.hz, power))

    def figures(self):
        amplifier = self.ea_power()
        core = [density ** 2 for density in self.core]
        return {"noise_ea_uvrms": self.uvrms(amplifier), "noise_core_uvrms": self.uvrms(core),
                "noise_uvrms": self.uvrms([a + b for a, b in zip(amplifier, core)])}

    def group_uvrms(self):
        found = {"error amplifier": self.uvrms(self.ea_power())}
        found.update({group: self.uvrms([density ** 2 for density in values]) for group, values in self.groups.items()})
        return found


def integrate(hz, power):
    """Integral of a power density over frequency, each segment a power law between its ends, as
    ngspice integrates its own .noise."""
    total = 0.0
    for (f1, p1), (f2, p2) in zip(zip(hz, power), zip(hz[1:], power[1:])):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def polyfit(xs, ys, degree):
    """Least-squares polynomial coefficients, lowest power first."""
    size = degree + 1
    if len(xs) < size:
        raise ModelError(f"{len(xs)} points cannot fit degree {degree}")
    center = sum(xs) / len(xs)
    matrix = [[sum((x - center) ** (row + col) for x in xs) for col in range(size)] for row in range(size)]
    vector = [sum(y * (x - center) ** row for x, y in zip(xs, ys)) for row in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for row in range(col + 1, size):
            factor = matrix[row][col] / matrix[col][col]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[col])]
            vector[row] -= factor * vector[col]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][col] * coefficients[col] for col in range(row + 1, size))
        coefficients[row] = (vector[row] - known) / matrix[row][row]
    return center, coefficients


def polyval(fit, x):
    center, coefficients = fit
    return sum(c * (x - center) ** power for power, c in enumerate(coefficients))


class Fit:
    """The model of one corner: trim and read conditions, the temperature curve and the noise."""

    def __init__(self, table):
        self.corner = str(_field(table, "corner", "fit"))
        self.trim = Condition(_field(table, "trim", "fit"), "trim")
        self.read = Condition(_field(table, "read", "fit"), "read")
        self.curve = Curve(_field(table, "curve", "fit"), "curve")
        self.noise = Noise(_field(table, "noise", "fit"), "noise")
        trim_keys = [(term["device"], term["draw"]) for term in self.trim.terms]
        if trim_keys != [(term["device"], term["draw"]) for term in self.read.terms]:
            raise ModelError("trim and read must hold the same terms in the same order")


def load_fit(path):
    path = pathlib.Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read the fit {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"the fit {path} is not JSON: {error}") from None
    return Fit(table)


def sigma(values):
    return statistics.stdev(values)


def sample(fit, samples=SAMPLES, seed=SEED, step_scale=1.0):
    """Per die: untrimmed VREF, kept code, trimmed VREF, and trimmed VREF at the corner's condition."""
    generator = random.Random(seed)
    count = len(fit.trim.terms)
    trim, read = fit.trim, fit.read
    if step_scale != 1.0:
        trim, read = _scaled(trim, step_scale), _scaled(read, step_scale)
    dies = []
    for _ in range(samples):
        draws = [generator.gauss(0.0, 1.0) for _ in range(count)]
        readings = [trim.vref(code, draws) for code in range(CODES)]
        code = choose_code(readings)
        dies.append((readings[4], code, readings[code], read.vref(code, draws)))
    return dies


def _scaled(condition, factor):
    """The condition with every CAT step and unit draw scaled, about code 000."""
    scaled = copy.copy(condition)
    scaled.cat = [cat * factor for cat in condition.cat]
    scaled.steps = [step * factor for step in condition.steps]
    scaled.ea_terms = [{**term, "input_mv": term["input_mv"] * factor} if term["bit"] is not None else term
                       for term in condition.ea_terms]
    return scaled


def figures(fit, samples=SAMPLES, seed=SEED):
    dies = sample(fit, samples, seed)
    untrimmed = [die[0] for die in dies]
    trimmed = [die[2] for die in dies]
    corner = [die[3] for die in dies]
    sets = [sigma(trimmed[start:start + DIES]) for start in range(0, samples - DIES + 1, DIES)]
    low, high = (statistics.quantiles(sets, n=20)[index] for index in (0, 18))
    result = {
        "untrim_sigma_mv": sigma(untrimmed),
        "trim_sigma_mv": sigma(trimmed),
        "yield_pct": 100 * sum(abs(value - TARGET_MV) <= YIELD_MV for value in trimmed) / samples,
        "read_sigma_mv": sigma(corner),
        "read_mean_mv": statistics.fmean(corner),
        "within_9mv_pct": 100 * sum(abs(value - TARGET_MV) <= WITHIN_MV for value in corner) / samples,
        "band_low_mv": low,
        "band_high_mv": high,
    }
    result["sigma_ratio"] = result["trim_sigma_mv"] / result["untrim_sigma_mv"]
    result["untrim_sum_mv"] = fit.trim.untrimmed_sum_mv()
    result["g_os"] = fit.trim.g_os
    result["step_mv"] = (fit.trim.vref_mv[7] - fit.trim.vref_mv[0]) / 7
    result["superposition_mv"] = fit.trim.superposition_mv()
    result["line_mv_per_v"] = fit.trim.line
    result.update(fit.noise.figures())
    result["curve_residual_mv"] = fit.curve.residual_mv()
    result["tc_ppm"] = max(fit.curve.tc_ppm(code) for code in TC_CODES)
    result["tc_res_ppm"] = max(fit.curve.tc_ppm(code, body_tc=True) for code in TC_CODES)
    return result, dies


def report(fit, samples=SAMPLES, seed=SEED):
    """Lines for the bench: the term budget, the TC by code, then `name = value` figures."""
    result, _ = figures(fit, samples, seed)
    lines = [f"model of {fit.corner}: {samples} dies, seed {seed}; trim at {fit.trim.vdd:g} V, "
             f"{fit.trim.temp:g} C, read at {fit.read.vdd:g} V, {fit.read.temp:g} C"]
    lines.append("sigma at VREF by group, code 100, trim condition:")
    for group, value in sorted(fit.trim.budget().items(), key=lambda item: -item[1]):
        lines.append(f"  {group:<28} {value:7.3f} mV")
    lines.append("input-referred step of each bit: " +
                 ", ".join(f"{1000 * step:.1f} uV" for step in fit.trim.steps))
    for code in TC_CODES:
        lines.append(f"box TC code {code:03b}: {fit.curve.tc_ppm(code):.1f} ppm/C, "
                     f"{fit.curve.tc_ppm(code, body_tc=True):.1f} ppm/C with the poly body's TC")
    lines.append(f"noise at VREF by group, 10 Hz to 100 kHz, code 100, {fit.read.vdd:g} V, {fit.read.temp:g} C:")
    for group, value in sorted(fit.noise.group_uvrms().items(), key=lambda item: -item[1]):
        lines.append(f"  {group:<34} {value:7.2f} uVrms")
    lines.append(f"40-die sets of trimmed VREF: sigma from {result['band_low_mv']:.3f} to "
                 f"{result['band_high_mv']:.3f} mV (5 to 95 %), beside the model's {result['trim_sigma_mv']:.3f} mV")
    lines += [f"{name} = {value:.4f}" for name, value in result.items()]
    return lines


def records(fit, samples=SAMPLES, seed=SEED):
    """The trim-code histogram and the yield against the step size."""
    _, dies = figures(fit, samples, seed)
    lines = ["code  dies"]
    for code in range(CODES):
        lines.append(f"{code:03b}  {sum(die[1] == code for die in dies):5d}")
    lines += ["", "step scale  step mV  trimmed sigma mV  yield %  within 9 mV at the corner %"]
    for scale in (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 3.0, 4.0):
        scaled = sample(fit, samples, seed, step_scale=scale)
        trimmed = [die[2] for die in scaled]
        step = scale * (fit.trim.vref_mv[7] - fit.trim.vref_mv[0]) / 7
        share = sum(abs(value - TARGET_MV) <= YIELD_MV for value in trimmed) / samples
        corner = sum(abs(die[3] - TARGET_MV) <= WITHIN_MV for die in scaled) / samples
        lines.append(f"{scale:10.2f}  {step:7.3f}  {sigma(trimmed):16.3f}  {100 * share:7.2f}  {100 * corner:7.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sample the model from a fit that the model bench wrote.")
    parser.add_argument("fit", help="model_fit.json from a run of the model bench")
    parser.add_argument("--records", action="store_true", help="the trim-code histogram and yield against step")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    if args.samples < 2 * DIES:
        parser.error(f"--samples must be at least {2 * DIES}")
    try:
        fit = load_fit(args.fit)
        lines = records(fit, args.samples) if args.records else report(fit, args.samples)
    except ModelError as error:
        sys.exit(f"model: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
