"""Statistical model of VREF, from the terms that the model bench fits at each corner.

    VREF(code, T, VDD) = VREF0(T) + G_os (V_os + V_cat(code, T)) + e_core + line (VDD - VDD_fit)

V_os is the amplifier's input offset, V_cat the CAT's input shift with its units' own mismatch, and
e_core everything else. Each random term is a device's one-sigma draw times its response.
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
EA_BLOCK = "forvref_ea"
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


class Condition:
    """The fitted terms at one supply and temperature."""

    def __init__(self, table, where):
        self.vdd = _number(_field(table, "vdd", where), f"{where}.vdd", positive=True)
        self.temp = _number(_field(table, "temp", where), f"{where}.temp")
        self.vref_mv = _numbers(_field(table, "vref_mv", where), f"{where}.vref_mv", CODES)
        self.g_os = _number(_field(table, "g_os", where), f"{where}.g_os")
        if abs(self.g_os) < 1e-3:
            raise ModelError(f"{where}.g_os is too small to refer a shift to the input: {self.g_os!r}")
        self.line = _number(_field(table, "line_mv_per_v", where), f"{where}.line_mv_per_v")
        terms = _field(table, "terms", where)
        if not isinstance(terms, list) or not terms:
            raise ModelError(f"{where}.terms must be a non-empty list")
        self.terms = []
        for index, term in enumerate(terms):
            name = f"{where}.terms[{index}]"
            bit = _field(term, "bit", name)
            if bit is not None and (isinstance(bit, bool) or bit not in range(BITS)):
                raise ModelError(f"{name}.bit must be null or 0 to {BITS - 1}: {bit!r}")
            self.terms.append({"device": str(_field(term, "device", name)), "draw": str(_field(term, "draw", name)),
                               "block": str(_field(term, "block", name)), "bit": bit,
                               "sigma": _number(_field(term, "sigma", name), f"{name}.sigma", positive=True),
                               "mv": _number(_field(term, "mv", name), f"{name}.mv")})

        # VREF0 and the input-referred step of each bit
        self.vref0 = self.vref_mv[0]
        self.steps = [(self.vref_mv[1 << bit] - self.vref0) / self.g_os for bit in range(BITS)]

    def vref(self, code, draws):
        """VREF in mV at a code for one die, given its draws (one per term)."""
        offset = unit = core = 0.0
        selected = [(code >> bit) & 1 for bit in range(BITS)]
        for term, draw in zip(self.terms, draws):
            response = term["mv"] * draw
            if term["bit"] is not None:
                unit += selected[term["bit"]] * response
            elif term["block"] == EA_BLOCK:
                offset += response
            else:
                core += response
        v_os = offset / self.g_os
        v_cat = sum(selected[bit] * self.steps[bit] for bit in range(BITS)) + unit / self.g_os
        return self.vref0 + self.g_os * (v_os + v_cat) + core

    def superposition_mv(self):
        """Largest difference between the simulated codes and the sum of their bits' steps."""
        return max(abs(self.vref(code, [0.0] * len(self.terms)) - self.vref_mv[code]) for code in range(CODES))

    def budget(self):
        """Sigma in mV at VREF by group, at code 100."""
        groups = {}
        for term in self.terms:
            if term["bit"] is not None:
                if term["bit"] != 2:
                    continue
                group = "CAT units"
            elif term["block"] == EA_BLOCK:
                group = "amplifier offset"
            else:
                group = f"{term['block']} {term['draw']}"
            groups[group] = groups.get(group, 0.0) + term["mv"] ** 2
        return {group: math.sqrt(total) for group, total in groups.items()}


class Curve:
    """VREF at every code over temperature at the corner's supply, and the poly body's TC."""

    def __init__(self, table, where):
        self.vdd = _number(_field(table, "vdd", where), f"{where}.vdd", positive=True)
        self.temps = _numbers(_field(table, "temps", where), f"{where}.temps")
        rows = _field(table, "vref_mv", where)
        if not isinstance(rows, list) or len(rows) != len(self.temps):
            raise ModelError(f"{where}.vref_mv needs one row of codes per temperature")
        self.vref_mv = [_numbers(row, f"{where}.vref_mv[{index}]", CODES) for index, row in enumerate(rows)]
        self.body_mv = _numbers(_field(table, "body_tc_mv", where), f"{where}.body_tc_mv", len(self.temps))
        if len(self.temps) < 5 or min(self.temps) > SPAN_C[0] or max(self.temps) < SPAN_C[1]:
            raise ModelError(f"{where}.temps must hold at least five points over {SPAN_C[0]} to {SPAN_C[1]} C")

        # cubic VREF0(T) and body shift, quadratic step of each bit
        self.vref0 = polyfit(self.temps, [row[0] for row in self.vref_mv], 3)
        self.steps = [polyfit(self.temps, [row[1 << bit] - row[0] for row in self.vref_mv], 2)
                      for bit in range(BITS)]
        self.body = polyfit(self.temps, [body - row[4] for body, row in zip(self.body_mv, self.vref_mv)], 3)

    def vref(self, code, celsius, body_tc=False):
        value = polyval(self.vref0, celsius)
        value += sum(((code >> bit) & 1) * polyval(self.steps[bit], celsius) for bit in range(BITS))
        return value + (polyval(self.body, celsius) if body_tc else 0.0)

    def residual_mv(self):
        """Largest distance of a simulated point from the fitted curve."""
        return max(abs(self.vref(code, celsius) - row[code])
                   for celsius, row in zip(self.temps, self.vref_mv) for code in range(CODES))

    def tc_ppm(self, code, body_tc=False):
        grid = [SPAN_C[0] + step for step in range(int(SPAN_C[1] - SPAN_C[0]) + 1)]
        return box_tc_ppm({celsius: self.vref(code, celsius, body_tc) for celsius in grid})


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
        trim_keys = [(term["device"], term["draw"]) for term in self.trim.terms]
        if trim_keys != [(term["device"], term["draw"]) for term in self.read.terms]:
            raise ModelError("trim and read must hold the same terms in the same order")
        self.noise_hz = _numbers(_field(table["trim"], "noise_hz", "trim"), "trim.noise_hz")
        self.noise_density = _numbers(_field(table["trim"], "noise_v_per_rthz", "trim"), "trim.noise_v_per_rthz",
                                      len(self.noise_hz))
        if len(self.noise_hz) < 2 or self.noise_hz[0] > NOISE_BAND_HZ[0] or self.noise_hz[-1] < NOISE_BAND_HZ[1]:
            raise ModelError(f"trim.noise_hz must span {NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz")

    def noise_uvrms(self):
        total = 0.0
        points = list(zip(self.noise_hz, self.noise_density))
        for (f1, d1), (f2, d2) in zip(points, points[1:]):
            total += 0.5 * (d1 ** 2 + d2 ** 2) * (f2 - f1)
        return 1e6 * math.sqrt(total)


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
    scaled = copy.copy(condition)
    scaled.steps = [step * factor for step in condition.steps]
    scaled.terms = [{**term, "mv": term["mv"] * factor} if term["bit"] is not None else term
                    for term in condition.terms]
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
    result["untrim_sum_mv"] = math.sqrt(sum(term["mv"] ** 2 for term in fit.trim.terms
                                            if term["bit"] in (None, 2)))
    result["g_os"] = fit.trim.g_os
    result["step_mv"] = (fit.trim.vref_mv[7] - fit.trim.vref_mv[0]) / 7
    result["superposition_mv"] = fit.trim.superposition_mv()
    result["line_mv_per_v"] = fit.trim.line
    result["noise_uvrms"] = fit.noise_uvrms()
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
    lines.append(f"input-referred step of each bit: " +
                 ", ".join(f"{1000 * step:.1f} uV" for step in fit.trim.steps))
    for code in TC_CODES:
        lines.append(f"box TC code {code:03b}: {fit.curve.tc_ppm(code):.1f} ppm/C, "
                     f"{fit.curve.tc_ppm(code, body_tc=True):.1f} ppm/C with the poly body's TC")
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
