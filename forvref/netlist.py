"""Edits of a cell netlist for what ngspice leaves out of the kit's res_xhigh_po."""

import pathlib
import re

MODEL = "sky130_fd_pr__res_xhigh_po"
# the kit's fixed-width subcircuits, as Magic names bodies of 0.35 or 1.41 um
FIXED_WIDTH = re.compile(r"^sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$")
# any poly resistor body of the kit
POLY = re.compile(r"^sky130_fd_pr__res_\w*_po\w*$")
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
PARAM = re.compile(r"^([a-z]+)\s*=\s*(\S+)$", re.IGNORECASE)
# length lost at the contacts, from the kit's model card
LENGTH_LOSS = 0.0592


class NetlistError(ValueError):
    """A resistor line that cannot be edited."""


def resistance(width, length):
    """Kit body plus two heads as a SPICE expression of the sheet resistance, in ohms."""
    narrow = 0.0672 * max(0.69 - width, 0)
    body = f"{SHEET}*{length - LENGTH_LOSS:.4f}/{width - 0.056 - narrow:.4f}"
    head = 188.2 / (width - narrow + 1.41)
    return f"{{{body}+{2 * head:.3f}}}"


def _joined(text):
    lines = []
    for line in text.splitlines():
        # inline comments
        line = re.split(r"\s[;$]", " " + line, maxsplit=1)[0][1:]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _poly(line):
    """True for an instance line of any of the kit's poly resistor bodies."""
    tokens = line.split()
    return bool(tokens) and tokens[0].lower().startswith("x") and any(POLY.match(t.lower()) for t in tokens[1:])


def _resistor(line):
    """Return (name, r0, r1, width, length) for a res_xhigh_po instance line, else None.

    The fixed-width subcircuits take their width from the name, as the kit's own do.
    """
    tokens = line.split()
    lowered = [token.lower() for token in tokens]
    if not tokens or not lowered[0].startswith("x"):
        return None
    models = [i for i, token in enumerate(lowered) if token == MODEL or FIXED_WIDTH.match(token)]
    if not models:
        return None
    if models != [4]:
        raise NetlistError(f"expected three terminals before the model: {line}")
    params = {}
    for token in tokens[5:]:
        match = PARAM.match(token)
        if not match:
            raise NetlistError(f"cannot read parameter {token!r} in: {line}")
        params[match.group(1).lower()] = match.group(2)
    if params.get("mult", "1") not in ("1", "1.0"):
        raise NetlistError(f"mult is not supported: {line}")
    fixed = FIXED_WIDTH.match(lowered[4])
    if fixed:
        if "w" in params:
            raise NetlistError(f"a fixed-width body takes no w: {line}")
        params["w"] = f"{fixed.group(1)}.{fixed.group(2)}"
    try:
        width, length = float(params["w"]), float(params["l"])
    except (KeyError, ValueError):
        raise NetlistError(f"needs numeric w and l: {line}") from None
    return tokens[0], tokens[1], tokens[2], width, length


def _check_all_edited(lines, edited, what):
    """Fail on any poly body that an edit of every res_xhigh_po did not reach."""
    bodies = [line for line in lines if _poly(line)]
    if len(bodies) != edited:
        names = [line.split()[0] for line in bodies if not _resistor(line)]
        raise NetlistError(f"{what} reached {edited} of {len(bodies)} poly resistor bodies; "
                           f"not edited: {', '.join(names)}")


def inject_noise(text):
    """Return the netlist with a 4kT/R current source across every res_xhigh_po, and their count.

    Each source is the noise current of a plain resistor of the same value, shorted by a
    zero-volt source and copied across the kit resistor by a unity CCCS. It carries no DC.
    """
    lines = _joined(text)
    out = []
    count = 0
    for line in lines:
        out.append(line)
        found = _resistor(line)
        if not found:
            continue
        name, first, second, width, length = found
        tag = name.lower()
        out.append(f"vnoise_{tag} noise_{tag} 0 0")
        out.append(f"rnoise_{tag} noise_{tag} 0 {resistance(width, length)}")
        out.append(f"fnoise_{tag} {first} {second} vnoise_{tag} 1")
        count += 1
    _check_all_edited(lines, count, "the 4kT/R sources")
    return "\n".join(out) + "\n", count


def scale_bodies(text, factor):
    """Return the netlist with every res_xhigh_po body scaled by the parameter `factor`, and the count.

    The body is proportional to the drawn length less the contact loss, so the length is
    rewritten as an expression. Heads and the small change of parasitic capacitance are left as they are.
    """
    lines = _joined(text)
    out = []
    count = 0
    for line in lines:
        found = _resistor(line)
        if found:
            length = found[4]
            scaled = f"l={{{length - LENGTH_LOSS:.4f}*{factor}+{LENGTH_LOSS}}}"
            line = re.sub(r"\bl\s*=\s*\S+", scaled, line, count=1, flags=re.IGNORECASE)
            count += 1
        out.append(line)
    _check_all_edited(lines, count, "the body scaling")
    return "\n".join(out) + "\n", count


def write_scaled(source, target, head=""):
    """Write the netlist at source to target with every body scaled by the parameter restc.

    head goes first, for example the .param line that sets restc. Returns the count of bodies.
    """
    scaled, count = scale_bodies(pathlib.Path(source).read_text(), "restc")
    if count == 0:
        raise NetlistError(f"no res_xhigh_po found in {source}")
    pathlib.Path(target).write_text(head + scaled)
    return count


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model, {param: value})])} of the kit devices in each subcircuit."""
    found = {}
    current = None
    for line in _joined(text):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            found[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword.startswith("x"):
            words = [token for token in tokens[1:] if "=" not in token]
            model = words[-1] if words else ""
            if not model.lower().startswith("sky130_fd_pr__"):
                continue
            params = {}
            for token in tokens[1 + len(words):]:
                match = PARAM.match(token)
                if not match:
                    raise NetlistError(f"cannot read parameter {token!r} in: {line}")
                params[match.group(1).lower()] = match.group(2)
            found[current][1].append((tokens[0], words[:-1], model, params))
    return found
