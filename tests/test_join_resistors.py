import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "join_resistors.py"
spec = importlib.util.spec_from_file_location("join_resistors", SCRIPT)
join_resistors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join_resistors)

CASES = pathlib.Path(__file__).parent / "cases"


def joined(name):
    text, summary = join_resistors.join((CASES / name).read_text())
    netlist = join_resistors.parse(text)
    return text, summary, netlist


def instances(netlist):
    return {device.name: device for device in netlist.devices}


def caps(netlist):
    """Capacitance in fF on each pair of nets, parallel caps summed."""
    pairs = {}
    for capacitor in netlist.capacitors:
        key = frozenset(capacitor.nets)
        pairs[key] = pairs.get(key, 0.0) + capacitor.farads * 1e15
    return pairs


def total(netlist):
    return sum(capacitor.farads for capacitor in netlist.capacitors) * 1e15


def test_three_segments():
    text, summary, netlist = joined("join_three.spice")
    devices = instances(netlist)
    assert sorted(devices) == ["X0", "X1"]
    assert devices["X0"].nets == ["A", "B", "VSS"]
    assert devices["X0"].params == {"w": "1.41", "l": "60"}

    # n1 sits at 10/60 of the string and n2 at 30/60, and the caps inside it go wholly across it
    pairs = caps(netlist)
    assert pairs[frozenset(("A", "VSS"))] == pytest.approx(5 + 3)
    assert pairs[frozenset(("B", "VSS"))] == pytest.approx(1 + 3)
    assert pairs[frozenset(("A", "B"))] == pytest.approx(1.2 + 0.6 + 1)
    assert pairs[frozenset(("gate", "VSS"))] == pytest.approx(2)
    assert total(netlist) == pytest.approx(total(join_resistors.parse((CASES / "join_three.spice").read_text())))
    assert summary == ("join_resistors: join_three, 3 res_xhigh_po segments into 1 instance, 13.8 fF moved, "
                       "total capacitance kept (16.8 fF)")

    # every other line stays as it was, in order
    source = (CASES / "join_three.spice").read_text().splitlines()
    lines = text.splitlines()
    assert lines[2] == "X0 A B VSS sky130_fd_pr__res_xhigh_po w=1.41 l=60"
    assert [line for line in lines if not line.startswith(("X0 ", "Cjoin"))] == \
        [line for line in source if not re.search(r"\bn[12]\b", line)]


def test_interleaved_strings_on_one_body():
    _, summary, netlist = joined("join_interleaved.spice")
    devices = instances(netlist)
    assert sorted(devices) == ["X0", "X1", "X6"]
    assert (devices["X0"].nets, devices["X0"].params["l"]) == (["VA", "VSS", "VSS"], "120")
    assert (devices["X1"].nets, devices["X1"].params["l"]) == (["VB", "VSS", "VSS"], "100")

    # a1 at 1/3 of its string and b1 at 2/5 of its own; the VSS-VSS share 2/15 is spread over the rest
    pairs = caps(netlist)
    assert pairs[frozenset(("VA", "VB"))] == pytest.approx(0.3 + (2 / 3 * 3 / 5) / (13 / 15))
    assert pairs[frozenset(("VB", "VSS"))] == pytest.approx((1 / 3 * 3 / 5) / (13 / 15))
    assert pairs[frozenset(("VA", "VSS"))] == pytest.approx(4 + (2 / 3 * 2 / 5) / (13 / 15))

    # the dummy string runs from VSS to VSS, so its cap has nowhere to go
    assert devices["X6"].nets == ["VSS", "VSS", "VSS"]
    assert total(netlist) == pytest.approx(5.8 - 0.5)
    assert "0.5 fF dropped inside closed strings, total capacitance 5.8 fF in and 5.3 fF out" in summary


def test_inner_net_on_a_transistor_stays():
    _, _, netlist = joined("join_transistor.spice")
    devices = instances(netlist)
    assert sorted(devices) == ["X0", "X2", "X3"]
    assert (devices["X0"].nets, devices["X0"].params["l"]) == (["A", "tap", "VSS"], "40")
    assert devices["X2"].nets == ["tap", "B", "VSS"]
    pairs = caps(netlist)
    assert pairs[frozenset(("A", "VSS"))] == pytest.approx(3)
    assert pairs[frozenset(("tap", "VSS"))] == pytest.approx(1 + 1)


@pytest.mark.parametrize("name", ["join_port.spice", "join_none.spice"])
def test_nothing_to_join(tmp_path, name):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, CASES / name, out], capture_output=True, text=True, check=True)
    assert out.read_text() == (CASES / name).read_text()
    assert "no res_xhigh_po string to join, copied unchanged" in result.stdout


def test_unreadable_line_fails(tmp_path):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, CASES / "join_unparsable.spice", out],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 5: cannot read: C0 n1 VSS" in result.stderr
    assert not out.exists()


def test_segments_that_differ_fail():
    text = (CASES / "join_three.spice").read_text().replace("w=1.41 l=20", "w=1.41 l=20 m=2")
    with pytest.raises(join_resistors.JoinError, match="X2 and X0 form one string but differ"):
        join_resistors.join(text)


def test_split_resistor_of_the_drawn_amplifier(tmp_path):
    # the amplifier's GDS and extraction, built here so that nothing extracted lands in the tree
    spec = importlib.util.spec_from_file_location("forvref_ea_layout", ROOT / "layout" / "forvref_ea.py")
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    (tmp_path / "work").mkdir()
    layout.build(tmp_path / "build/gds/forvref_ea.gds", tmp_path / "work")
    for path in ["signoff/forvref_ea.toml", "cells/forvref_ea.spice"]:
        (tmp_path / path).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    subprocess.run(["signoff", "extract", "signoff/forvref_ea.toml", "forvref_ea"], cwd=tmp_path,
                   capture_output=True, check=True, timeout=300)
    extracted = (tmp_path / "build/extracted/forvref_ea.spice").read_text()

    # cut the nulling resistor into three segments with caps on their joints
    match = re.search(r"^(X\d+) (\S+) (\S+) (\S+) (sky130_fd_pr__res_xhigh_po) w=(\S+) l=(\S+)\n", extracted,
                      re.MULTILINE)
    name, top, bottom, body, model, width, length = match.groups()
    pieces = [float(length) / 4, float(length) / 2, float(length) / 4]
    segments = (f"{name} {top} cut1 {body} {model} w={width} l={pieces[0]}\n"
                f"X900 cut2 cut1 {body} {model} w={width} l={pieces[1]}\n"
                f"X901 cut2 {bottom} {body} {model} w={width} l={pieces[2]}\n")
    split = extracted.replace(match[0], segments).replace(".ends", "Cx0 cut1 VSS 4e-15\nCx1 cut2 OUT 2e-15\n.ends")
    text, summary = join_resistors.join(split)

    assert match[0] in text
    assert "cut1" not in text and "cut2" not in text
    before, after = join_resistors.parse(extracted), join_resistors.parse(text)
    shorted = [device for device in before.devices if len(set(device.nets)) == 1]
    assert shorted and not [device for device in after.devices if len(set(device.nets)) == 1]
    assert len(after.devices) == len(before.devices) - len(shorted)
    assert f"{len(shorted)} dummies dropped" in summary
    assert total(after) == pytest.approx(total(before) + 6)
    assert caps(after)[frozenset((top, "VSS"))] == pytest.approx(caps(before).get(frozenset((top, "VSS")), 0) + 3)
    assert "3 res_xhigh_po segments into 1 instance, 6.0 fF moved, total capacitance kept" in summary


def test_fixed_width_resistor_is_written_as_the_scalable_model():
    text, summary, netlist = joined("join_fixed_width.spice")
    assert "X0 OUT IN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=499.79\n" in text
    assert "1 fixed-width res_xhigh_po written as the scalable model" in summary
    assert total(netlist) == pytest.approx(1.2)


def test_dummies_are_dropped_and_their_capacitance_kept():
    text, summary, netlist = joined("join_dummies.spice")
    assert [device.name for device in netlist.devices] == ["X0", "X1"]
    assert total(netlist) == pytest.approx(3.5)
    assert "3 dummies dropped" in summary
