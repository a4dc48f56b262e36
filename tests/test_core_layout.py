import collections
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("forvref_core_layout", ROOT / "layout" / "forvref_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

# matched groups: (order table, its tokens)
MATCHED = {
    "MP_A": (layout.MIRROR, "A"),
    "MP_B": (layout.MIRROR, "B"),
    "MP_O": (layout.MIRROR, "O"),
    "MP_E": (layout.MIRROR, "E"),
    "Q1": (layout.PNPS, "1"),
    "Q2": (layout.PNPS, "2"),
    "R1A": ([layout.R1], "A"),
    "R1B": ([layout.R1], "B"),
}


def centroid(table, token):
    """Offset of a group's centre from its array's centre, in slots (column, row)."""
    rows = [row.split() for row in table]
    places = [(column - (len(row) - 1) / 2, index - (len(rows) - 1) / 2)
              for index, row in enumerate(rows) for column, name in enumerate(row) if name == token]
    assert places, f"no {token} in the table"
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def test_every_device_is_drawn_once():
    devices = layout.read_schematic(layout.SCHEMATIC)
    groups, caps = layout.expand(devices)
    drawn = collections.Counter()
    for _, _, rows in groups:
        for row in rows:
            for slot in row:
                drawn.update(slot[3])
    drawn.update(name for name, _, _ in caps)
    assert set(drawn) == set(devices)
    shares = {"XMSW": 8, "XR1A": layout.R1_SEGMENTS, "XR1B": layout.R1_SEGMENTS}
    assert all(count == shares.get(name, 1) for name, count in drawn.items())


def test_device_missing_from_the_tables_fails(tmp_path):
    text = layout.SCHEMATIC.read_text().replace(
        ".ends", "XEXTRA VG PC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    copy = tmp_path / "forvref_core.spice"
    copy.write_text(text)
    with pytest.raises(SystemExit, match="XEXTRA"):
        layout.expand(layout.read_schematic(copy))


def test_mirror_units_and_centre():
    counts = collections.Counter(" ".join(layout.MIRROR).split())
    assert {token: counts[token] for token in "ABOE"} == {"A": 6, "B": 6, "O": 7, "E": 2}
    assert all(row.split()[0] == "D" and row.split()[-1] == "D" for row in layout.MIRROR)
    rows = [row.split() for row in layout.MIRROR]
    assert rows[len(rows) // 2][len(rows[0]) // 2] == "O"
    pnps = [row.split() for row in layout.PNPS]
    assert pnps[2][2] == "1" and sum(row.count("D") for row in pnps) == 16


@pytest.mark.parametrize("group", MATCHED)
def test_matched_group_is_centred(group):
    table, token = MATCHED[group]
    column, row = centroid(table, token)
    assert abs(column) <= 0.1 and abs(row) <= 0.1


def test_off_centre_table_is_found():
    rows = [row.split() for row in layout.MIRROR]
    first, second = rows[0].index("A"), rows[0].index("B")
    rows[0][first], rows[0][second] = rows[0][second], rows[0][first]
    column, _ = centroid([" ".join(row) for row in rows], "A")
    assert abs(column) > 0.1
