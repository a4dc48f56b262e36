"""Deck assembly and figure reading for forvref's command benches."""

import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation failed or printed no usable figure."""


def environment(*names):
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        values[name] = value
    return values


def compose(template, root, header, netlist, params=None, temp=None, extra=()):
    """Return a deck made from a bench template with the kit header and the cells.

    Parameters, the temperature and any further netlist lines go just before the control block.
    """
    lines = pathlib.Path(template).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{template} does not end with .end")
    body = []
    for line in lines[1:-1]:
        match = INCLUDE.match(line.strip())
        if match and not os.path.isabs(match.group(1)):
            line = f".include {pathlib.Path(root, match.group(1)).resolve()}"
        body.append(line)
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    control = next((i for i, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    if temp is not None:
        overrides.append(f".temp {temp}")
    overrides += list(extra)
    return "\n".join(deck + body[:control] + overrides + body[control:] + [".end"]) + "\n"


def figures(text, names):
    """Read `name = value` lines; every name asked for must be there, once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise BenchError(f"{name} is not a number: {raw!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{name} is not finite: {raw!r}")
        if name in found:
            raise BenchError(f"{name} was printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    return found


def run(deck, folder, stem):
    """Write the deck as folder/stem.sp, run ngspice on it and return its log (kept as stem.log)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    # The log is written as ngspice runs, so its creation and last change time the run.
    # Notes go to stem.err, because ngspice writes them unbuffered into the middle of printed lines.
    log_path, error_path = folder / f"{stem}.log", folder / f"{stem}.err"
    with open(log_path, "w") as handle, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=errors)
    log = log_path.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}):\n{log[-2000:]}\n"
                         f"{error_path.read_text()[-1000:]}")
    return log
