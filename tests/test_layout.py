import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("forvref_ea_layout", ROOT / "layout" / "forvref_ea.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_every_device_is_drawn_once():
    devices = layout.read_schematic(layout.SCHEMATIC)
    groups, caps = layout.expand(devices)
    assert len(caps) == 24
    fingers = [slot for rows in groups.values() for row in rows for slot in row if slot[0]]
    main = [slot for slot in fingers if slot[0] == "xinn"]
    assert len(main) == layout.MAIN_FINGERS
    assert sum(slot[3] for slot in main) == pytest.approx(devices["xinn"][2]["w"])


def test_unit_width_follows_the_schematic(tmp_path):
    text, count = re.subn(r"^\.param wu=[\d.]+", ".param wu=2.0", layout.SCHEMATIC.read_text(), flags=re.MULTILINE)
    assert count == 1
    copy = tmp_path / "forvref_ea.spice"
    copy.write_text(text)
    groups, _ = layout.expand(layout.read_schematic(copy))
    units = [slot for rows in groups.values() for row in rows for slot in row
             if slot[0] and slot[0].startswith("xunit")]
    assert len(units) == 7
    assert all(slot[3] == pytest.approx(2.0) for slot in units)


def test_device_missing_from_the_rows_fails(tmp_path):
    text = layout.SCHEMATIC.read_text().replace(
        ".ends", "xextra OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    copy = tmp_path / "forvref_ea.spice"
    copy.write_text(text)
    with pytest.raises(SystemExit, match="xextra"):
        layout.expand(layout.read_schematic(copy))


# matched groups of the CAT array and the load mirror, with each device's weight
# in units of input current; the half unit is two devices in series
EA_GROUPS = {
    "main INN": ("cat", {"xinn": 1}),
    "main INP": ("cat", {"xinp": 1}),
    "unit 1": ("cat", {"xunit0": 1}),
    "units 2": ("cat", {"xunit1a": 1, "xunit1b": 1}),
    "units 4": ("cat", {"xunit2a": 1, "xunit2b": 1, "xunit2c": 1, "xunit2d": 1}),
    "fixed INP units": ("cat", {"xinp_unit1": 1, "xinp_unit2": 1, "xinp_unit3": 1,
                                "xinp_half1": 0.25, "xinp_half2": 0.25}),
    "load diode": ("load", {"xload1t": 1, "xload1d": 1}),
    "load output": ("load", {"xload2t": 1, "xload2d": 1}),
}


def centroid(rows, weights):
    """Offset of a group's weighted centre from its array's centre, in slots (column, row)."""
    total = column = row_sum = 0.0
    for row_index, row in enumerate(rows):
        middle = (len(row) - 1) / 2
        for column_index, token in enumerate(row):
            if token.startswith("D:"):
                continue
            name, _, count = token.partition("/")
            if name not in weights:
                continue
            weight = weights[name] / int(count or 1)
            total += weight
            column += weight * (column_index - middle)
            row_sum += weight * row_index
    matched = [index for index, row in enumerate(rows)
               if any(token.partition("/")[0] in weights for token in row)]
    return column / total, row_sum / total - (matched[0] + matched[-1]) / 2


@pytest.mark.parametrize("group", EA_GROUPS)
def test_matched_group_is_centred(group):
    array, weights = EA_GROUPS[group]
    column, row = centroid(layout.GROUPS[array]["rows"], weights)
    assert abs(column) <= 0.1 and abs(row) <= 0.1


def test_off_centre_unit_is_found():
    rows = [list(row) for row in layout.GROUPS["cat"]["rows"]]
    middle = rows[1]
    first, second = middle.index("xinp_unit3/2"), middle.index("xunit2c")
    middle[first], middle[second] = middle[second], middle[first]
    column, _ = centroid(rows, EA_GROUPS["fixed INP units"][1])
    assert abs(column) > 0.1
