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
    assert len(caps) == 28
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
