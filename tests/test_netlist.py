import pytest

from forvref.netlist import NetlistError, inject_noise, resistance, scale_bodies, subcircuits, write_scaled

CELL = """.subckt demo a b VSS
xr1 a mid VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35 ; 52 kohm
xr2 mid b VSS sky130_fd_pr__res_xhigh_po
+ w=1.41 l=17.5
xm1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_sources_follow_each_resistor():
    text, count = inject_noise(CELL)
    assert count == 2
    lines = text.splitlines()
    first = lines.index("xr1 a mid VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35")
    assert lines[first + 1] == "vnoise_xr1 noise_xr1 0 0"
    assert lines[first + 2].startswith("rnoise_xr1 noise_xr1 0 {")
    assert lines[first + 3] == "fnoise_xr1 a mid vnoise_xr1 1"
    assert "fnoise_xr2 mid b vnoise_xr2 1" in lines
    assert not any(line.startswith("fnoise_xm1") for line in lines)


def test_resistance_known_answer():
    # 2000 ohm/sq, w = 1.41, l = 35: body 51.6 kohm, two heads 133 ohm
    expression = resistance(1.41, 35)
    value = eval(expression.strip("{}").replace("sw_sky130_fd_pr__res_xhigh_po_rs", "2000"))
    assert value == pytest.approx(51746, rel=2e-3)


def test_resistance_scales_with_length():
    short = eval(resistance(1.41, 10).strip("{}").replace("sw_sky130_fd_pr__res_xhigh_po_rs", "2000"))
    long = eval(resistance(1.41, 40).strip("{}").replace("sw_sky130_fd_pr__res_xhigh_po_rs", "2000"))
    assert long / short == pytest.approx(4, rel=0.02)


def test_missing_length_raises():
    with pytest.raises(NetlistError, match="w and l"):
        inject_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41\n")


def test_garbled_parameter_raises():
    with pytest.raises(NetlistError, match="cannot read"):
        inject_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=\n")


def test_mult_raises():
    with pytest.raises(NetlistError, match="mult"):
        inject_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=5 mult=2\n")


def test_bodies_scale_by_parameter():
    text, count = scale_bodies(CELL, "restc")
    assert count == 2
    lines = text.splitlines()
    assert "xr1 a mid VSS sky130_fd_pr__res_xhigh_po w=1.41 l={34.9408*restc+0.0592}" in lines
    assert "xr2 mid b VSS sky130_fd_pr__res_xhigh_po w=1.41 l={17.4408*restc+0.0592}" in lines
    assert "xm1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1" in lines


def test_scaling_garbled_resistor_raises():
    with pytest.raises(NetlistError, match="w and l"):
        scale_bodies("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=wide l=3\n", "restc")


def test_subcircuits_lists_kit_devices():
    text = """.subckt cell A B VSS
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ as=0.58
xsub A B other_cell
C1 A B 1p
.ends
"""
    ports, devices = subcircuits(text)["cell"]
    assert ports == ["A", "B", "VSS"]
    assert devices == [("X1", ["A", "B", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8",
                        {"w": "2", "l": "0.5", "as": "0.58"})]


def test_subcircuits_garbled_parameter():
    with pytest.raises(NetlistError, match="cannot read parameter"):
        subcircuits(".subckt cell A\nX1 A A A A sky130_fd_pr__nfet_01v8 w=2 l=\n.ends\n")


# Magic writes a 0.35 um or 1.41 um body as the kit's fixed-width subcircuit.
FIXED = """.subckt demo a b VSS
xr1 a mid VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35
X3 mid b VSS sky130_fd_pr__res_xhigh_po_0p35 l=499.79
X4 b VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=27
.ends
"""


def test_fixed_width_bodies_scale():
    text, count = scale_bodies(FIXED, "restc")
    assert count == 3
    lines = text.splitlines()
    assert "X3 mid b VSS sky130_fd_pr__res_xhigh_po_0p35 l={499.7308*restc+0.0592}" in lines
    assert "X4 b VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l={26.9408*restc+0.0592}" in lines


def test_fixed_width_bodies_get_their_noise():
    text, count = inject_noise(FIXED)
    assert count == 3
    lines = text.splitlines()
    wide = next(line for line in lines if line.startswith("rnoise_x4 "))
    narrow = next(line for line in lines if line.startswith("rnoise_x3 "))
    assert wide.split(None, 3)[3] == resistance(1.41, 27)
    assert narrow.split(None, 3)[3] == resistance(0.35, 499.79)


def test_fixed_width_body_with_a_width_raises():
    with pytest.raises(NetlistError, match="takes no w"):
        scale_bodies("X3 a b VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20\n", "restc")


@pytest.mark.parametrize("edit", [lambda text: scale_bodies(text, "restc"), inject_noise])
def test_a_body_that_no_edit_reaches_fails(edit):
    text = FIXED.replace(".ends", "X5 b VSS VSS sky130_fd_pr__res_high_po_0p35 l=10\n.ends")
    with pytest.raises(NetlistError, match="reached 3 of 4 poly resistor bodies; not edited: X5"):
        edit(text)


def test_write_scaled_puts_the_head_first(tmp_path):
    source, target = tmp_path / "cells.spice", tmp_path / "scaled.spice"
    source.write_text(FIXED)
    assert write_scaled(source, target, ".param restc=1.1\n") == 3
    lines = target.read_text().splitlines()
    assert lines[0] == ".param restc=1.1"
    assert "X4 b VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l={26.9408*restc+0.0592}" in lines


def test_write_scaled_without_a_body_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".subckt demo a b VSS\nxm1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(NetlistError, match="no res_xhigh_po found"):
        write_scaled(source, tmp_path / "scaled.spice")
