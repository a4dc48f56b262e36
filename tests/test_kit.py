import math
import os
import pathlib

import pytest

from forvref.kit import Kit, KitError

CONTINUOUS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
FILES = ("models_global.spice", "models_fet.spice", "models_bjt.spice", "models_resistors.spice")


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    header = tmp_path_factory.mktemp("kit") / "header.spice"
    header.write_text("* tt\n" + "".join(f".include {CONTINUOUS / name}\n" for name in FILES))
    return Kit(header)


def test_lvt_pmos_threshold_sigma(kit):
    # the kit's A_VT of 10.89 mV um, with no size factor on the mismatch
    assert kit.vt_sigma("sky130_fd_pr__pfet_01v8_lvt", 2, 16) == pytest.approx(10.89e-3 / math.sqrt(32))


def test_standard_nmos_carries_its_size_factor(kit):
    factor = (0.008 * 8 / 4 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 16 + 0.999)
    assert kit.vt_sigma("sky130_fd_pr__nfet_01v8", 4, 4) == pytest.approx(3.356e-3 / 4 * factor)


def test_sigma_falls_with_area(kit):
    small = kit.vt_sigma("sky130_fd_pr__nfet_01v8_lvt", 1.59, 8)
    large = kit.vt_sigma("sky130_fd_pr__nfet_01v8_lvt", 4 * 1.59, 8)
    assert small / large == pytest.approx(2.0)


def test_resistor_body_and_heads(kit):
    body, head = kit.resistor_sigma("sky130_fd_pr__res_xhigh_po", 3.5, 288.27)
    assert body == pytest.approx(0.0464 / math.sqrt(3.5 * 288.27))
    assert head == pytest.approx(0.063 / math.sqrt(3.5))


def test_pnp_draws_and_their_parameters(kit):
    draws = kit.bipolar_mismatch("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    assert draws["mm_is"][0] == pytest.approx(0.13 * 0.01662)
    assert draws["mm_bf"][0] == pytest.approx(0.45 * 0.05537)
    assert draws["mm_is"][1] == {"is": 1, "xti": 1}
    assert draws["mm_bf"][1] == {"bf": 1, "ise": -1, "vaf": -1}


def test_body_tc_at_a_sheet_resistance(kit):
    tc1, tc2, tnom = kit.body_tc("sky130_fd_pr__res_xhigh_po", 2000.0)
    assert (tc1, tc2, tnom) == pytest.approx((-1.47e-3 - 5e-7 * 2000.0, 2.7e-6, 25))


def test_unknown_model(kit):
    with pytest.raises(KitError, match="no subcircuit sky130_fd_pr__nokit"):
        kit.vt_sigma("sky130_fd_pr__nokit", 1, 1)


def test_header_without_the_model_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CONTINUOUS / 'models_global.spice'}\n")
    with pytest.raises(KitError, match="includes no models_fet.spice"):
        Kit(header)


# real kit with one coefficient left out of models_global.spice

@pytest.mark.parametrize("coefficient, device, reader", [
    ("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
     lambda kit: kit.vt_sigma("sky130_fd_pr__pfet_01v8_lvt", 2, 16)),
    ("sw_mm_sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_xhigh_po",
     lambda kit: kit.resistor_sigma("sky130_fd_pr__res_xhigh_po", 3.5, 288.27)),
    ("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf", "sky130_fd_pr__pnp_05v5_W0p68L0p68",
     lambda kit: kit.bipolar_mismatch("sky130_fd_pr__pnp_05v5_W0p68L0p68")),
])
def test_missing_coefficient_names_device_and_coefficient(tmp_path, coefficient, device, reader):
    lines = (CONTINUOUS / "models_global.spice").read_text().splitlines()
    kept = [line for line in lines if not line.lstrip("+ ").lower().startswith(coefficient.lower() + " ")]
    assert len(kept) == len(lines) - 1
    (tmp_path / "models_global.spice").write_text("\n".join(kept) + "\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'models_global.spice'}\n"
                      + "".join(f".include {CONTINUOUS / name}\n" for name in FILES[1:]))
    with pytest.raises(KitError, match=f"{device}: no mismatch coefficient {coefficient.lower()} in "):
        reader(Kit(header))


# small kit of our own in tests/cases/kit

@pytest.fixture
def small_kit(tmp_path):
    cases = pathlib.Path(__file__).parent / "cases/kit"
    header = tmp_path / "header.spice"
    header.write_text("".join(f".include {cases / name}\n" for name in FILES))
    return Kit(header)


def test_small_kit_threshold_sigma(small_kit):
    # the corner shift sw_vth0_test_nfet is not in the kit and cancels
    assert small_kit.vt_sigma("test_nfet", 2, 8) == pytest.approx(5e-3 / 4)


def test_small_kit_missing_coefficient(small_kit):
    with pytest.raises(KitError, match="test_nfet_lvt: no mismatch coefficient sw_mm_vth0_test_nfet_lvt"):
        small_kit.vt_sigma("test_nfet_lvt", 2, 8)


def test_small_kit_unset_symbol(small_kit):
    with pytest.raises(KitError, match="test_nfet_scaled: size_factor is set neither"):
        small_kit.vt_sigma("test_nfet_scaled", 2, 8)
    with pytest.raises(KitError, match="test_pnp_undrawn: mm_is is set neither"):
        small_kit.bipolar_mismatch("test_pnp_undrawn")


def test_small_kit_circular_definition(small_kit):
    with pytest.raises(KitError, match="of test_nfet_loop: its definition nests more than 20 deep"):
        small_kit.vt_sigma("test_nfet_loop", 2, 8)


def test_small_kit_pnp_without_mismatch(small_kit):
    with pytest.raises(KitError, match="test_pnp has no mismatch term in mm_bf"):
        small_kit.bipolar_mismatch("test_pnp")
