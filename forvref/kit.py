"""Mismatch coefficients of the kit's continuous model set, as ngspice runs it."""

import math
import pathlib
import re

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
COEFFICIENT = re.compile(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
IDENTIFIER = re.compile(r"\b[A-Za-z_]\w*\b")
AGAUSS = re.compile(r"\bAGAUSS\s*\([^)]*\)", re.IGNORECASE)
# a model-card parameter scaled by (1 + mm) or (1 - mm)
SCALED = re.compile(r"^\+\s*(\w+)\s*=\s*'[^']*\(\s*1\s*([+-])\s*(mm_\w+)\s*\)[^']*'", re.MULTILINE)
FUNCTIONS = {"sqrt": math.sqrt, "log": math.log, "exp": math.exp, "abs": abs, "min": min, "max": max,
             "tanh": math.tanh}
FILES = ("models_global.spice", "models_fet.spice", "models_bjt.spice", "models_resistors.spice")


class KitError(ValueError):
    """The kit's model files cannot give a device's mismatch."""


class Kit:
    """The mismatch expressions of the model files that a signoff header includes."""

    def __init__(self, header):
        text = pathlib.Path(header).read_text()
        paths = {pathlib.Path(path).name: pathlib.Path(path) for path in INCLUDE.findall(text)}
        missing = [name for name in FILES if name not in paths]
        if missing:
            raise KitError(f"{header} includes no {', '.join(missing)}")
        self.global_file = paths["models_global.spice"]
        self.coefficients = {name.lower(): float(value)
                             for name, value in COEFFICIENT.findall(self.global_file.read_text())}
        if not self.coefficients:
            raise KitError(f"no sw_mm_ coefficients in {self.global_file}")
        self.models = "\n".join(paths[name].read_text() for name in FILES[1:])
        self._subckts = {}

    def subckt(self, model):
        if model not in self._subckts:
            match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", self.models,
                              re.IGNORECASE | re.MULTILINE | re.DOTALL)
            if not match:
                raise KitError(f"no subcircuit {model} in the kit's model files")
            lines = [line for line in match.group(0).splitlines() if not line.lstrip().startswith("*")]
            self._subckts[model] = "\n".join(lines)
        return self._subckts[model]

    def evaluate(self, model, name, instance, draw):
        """The subcircuit parameter `name` with every AGAUSS at `draw` and the instance's w, l."""
        text = self.subckt(model)
        values = {"mult": 1.0, "nf": 1.0, **{key: float(value) for key, value in instance.items()},
                  "mc_mm_switch": 1.0, "mismatch_factor": 1.0}

        def value(symbol, depth=0):
            symbol = symbol.lower()
            if symbol in values:
                return values[symbol]
            if symbol in self.coefficients:
                return self.coefficients[symbol]
            match = re.search(rf"(?<![\w@.])({re.escape(symbol)})\s*=\s*(\{{[^}}]*\}}|'[^']*'|[-+0-9.eE]+)", text,
                              re.IGNORECASE)
            if not match:
                if symbol.startswith("sw_mm_"):
                    raise KitError(f"{model}: no mismatch coefficient {symbol} in {self.global_file}")
                if symbol.startswith("sw_"):
                    # Corner and process shifts (sw_vth0_*, sw_polycd) are set by the corner files,
                    # which the continuous set leaves out. They cancel in the difference of two draws.
                    return 1.0
                raise KitError(f"{model}: {symbol} is set neither in its subcircuit nor in {self.global_file}")
            if depth > 20:
                raise KitError(f"cannot evaluate {symbol} of {model}: its definition nests more than 20 deep")
            expression = match.group(2).strip("{}'")
            expression = AGAUSS.sub(repr(draw), expression)
            names = {word: value(word, depth + 1) for word in IDENTIFIER.findall(expression)
                     if word.lower() not in FUNCTIONS}
            try:
                result = eval(expression, {"__builtins__": {}}, {**FUNCTIONS, **names})
            except (SyntaxError, ZeroDivisionError, TypeError, ValueError) as error:
                raise KitError(f"cannot evaluate {symbol} of {model}: {expression!r} ({error})") from None
            values[symbol] = float(result)
            return values[symbol]

        return value(name)

    def spread(self, model, name, instance):
        """Change of `name` for one sigma of its mismatch draw."""
        return self.evaluate(model, name, instance, 1.0) - self.evaluate(model, name, instance, 0.0)

    def vt_sigma(self, model, width, length):
        """Sigma of delvto in V for one MOS instance."""
        sigma = self.spread(model, "delvto", {"w": width, "l": length})
        if not sigma > 0:
            raise KitError(f"{model} has no mismatch term in delvto")
        return sigma

    def resistor_sigma(self, model, width, length):
        """Relative sigma of the body and of the heads (both heads share one draw)."""
        sigmas = []
        for name in ("rbody", "rhead"):
            nominal = self.evaluate(model, name, {"w": width, "l": length}, 0.0)
            sigmas.append(self.spread(model, name, {"w": width, "l": length}) / nominal)
        if not all(sigma > 0 for sigma in sigmas):
            raise KitError(f"{model} has no mismatch term in rbody or rhead")
        return tuple(sigmas)

    def bipolar_mismatch(self, model):
        """{draw: (relative sigma, {model parameter: +1 or -1})} for a pnp's mismatch draws."""
        text = self.subckt(model)
        scaled = {}
        for parameter, sign, draw in SCALED.findall(text):
            scaled.setdefault(draw.lower(), {})[parameter.lower()] = 1 if sign == "+" else -1
        if not scaled:
            raise KitError(f"{model} has no model parameter scaled by a mismatch draw")
        draws = {draw: (self.spread(model, draw, {}), parameters) for draw, parameters in scaled.items()}
        flat = [draw for draw, (sigma, _) in draws.items() if not sigma > 0]
        if flat:
            raise KitError(f"{model} has no mismatch term in {', '.join(flat)}")
        return draws

    def body_tc(self, model, sheet):
        """(tc1, tc2, tnom) of a poly resistor's body, which ngspice leaves out, at a sheet resistance."""
        match = re.search(r"^\.model\s+resbody\s+r\s+(.*)$", self.subckt(model), re.IGNORECASE | re.MULTILINE)
        if not match:
            raise KitError(f"{model} has no resbody model")
        values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", match.group(1)))
        found = []
        for name in ("tc1", "tc2", "tnom"):
            if name not in values:
                raise KitError(f"{model}'s resbody model has no {name}")
            expression = re.sub(r"\bsw_sky130_fd_pr__res_xhigh_po_rs\b", repr(sheet), values[name].strip("{}"))
            try:
                found.append(float(eval(expression, {"__builtins__": {}}, {})))
            except (SyntaxError, NameError, TypeError) as error:
                raise KitError(f"cannot evaluate {name} of {model}'s body: {expression!r} ({error})") from None
        return tuple(found)

    def head_tc(self, model):
        """(tc1, tc2, tnom) of the plain resistor model of a poly resistor's heads."""
        match = re.search(r"^\.model\s+reshead\s+r\s+(.*)$", self.subckt(model), re.IGNORECASE | re.MULTILINE)
        if not match:
            raise KitError(f"{model} has no reshead model")
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match.group(1)))
        try:
            return tuple(float(values[name]) for name in ("tc1", "tc2", "tnom"))
        except KeyError as error:
            raise KitError(f"{model}'s reshead model has no {error.args[0]}") from None

