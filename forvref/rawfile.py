"""Reading of the ASCII raw files that ngspice's `write` makes with `set filetype=ascii`."""

import math


class RawError(ValueError):
    """A raw file that is cut short, garbled or holds something other than real vectors."""


def read(text, where="raw file"):
    """{name: [values]} of the one real plot in the text, each vector as long as the header says."""
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() not in ("Variables:", "Values:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{where} has no readable variable and point counts") from None
    if header.get("Flags", "").lower() != "real":
        raise RawError(f"{where} is not a real plot (flags {header.get('Flags')!r})")
    if index >= len(lines) or lines[index].strip() != "Variables:":
        raise RawError(f"{where} has no variable list")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise RawError(f"{where}: cannot read the variable line {line!r}")
        names.append(words[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise RawError(f"{where} lists {len(names)} of {count} variables, or has no values")

    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise RawError(f"{where} holds {len(words)} words where {points} points of {count} variables "
                       f"need {points * (count + 1)}")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{where}: point {point} is numbered {row[0]!r}")
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError:
                raise RawError(f"{where}: {name} at point {point} is not a number: {word!r}") from None
            if not math.isfinite(value):
                raise RawError(f"{where}: {name} at point {point} is not finite: {word!r}")
            vectors[name].append(value)
    return vectors
