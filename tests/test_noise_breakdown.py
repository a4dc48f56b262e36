import importlib.util
import pathlib
import shutil

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts/noise_breakdown.py"
spec = importlib.util.spec_from_file_location("noise_breakdown", SCRIPT)
noise_breakdown = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_breakdown)

CASES = pathlib.Path(__file__).parent / "cases"
# a whole circuit of 130 uV: the amplifier 120 uV and a pnp's flicker 50 uV
GENERATORS = """onoise_total = 1.300000e-04
onoise_total.m.xbench.xdut.xea.x3.msky130_fd_pr__nfet_01v8_lvt = 1.200000e-04
onoise_total.m.xbench.xdut.xea.x3.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.200000e-04
onoise_total_q.xbench.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 = 5.000000e-05
onoise_total_q.xbench.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf = 5.000000e-05
"""


def run_folder(tmp_path, generators=GENERATORS):
    noise, fit = tmp_path / "noise/tt", tmp_path / "model/tt"
    noise.mkdir(parents=True)
    fit.mkdir(parents=True)
    (noise / "noise_total_generators.txt").write_text(generators)
    shutil.copy(CASES / "model_fit_one_term.json", fit / "model_fit.json")
    return tmp_path


def test_circuit_beside_model(tmp_path):
    lines = noise_breakdown.table(run_folder(tmp_path), ["tt"])
    rows = {line.split(" | ")[0].strip("| "): line for line in lines[2:]}
    # the model's case: 60 nV/rtHz from the amplifier and 80 from the pnps' flicker, over 99,990 Hz
    assert rows["error amplifier"] == "| error amplifier | 120.0 | 19.0 |"
    assert rows["pnps, flicker"] == "| pnps, flicker | 50.0 | 25.3 |"
    assert rows["R0"] == "| R0 | 0.0 | 0.0 |"
    assert rows["**total**"] == "| **total** | **130.0** | **31.6** |"


def test_groups_that_miss_the_total_fail(tmp_path):
    folder = run_folder(tmp_path, GENERATORS.replace("onoise_total = 1.300000e-04", "onoise_total = 1.500000e-04"))
    with pytest.raises(noise_breakdown.BreakdownError, match="add to 130.00 uVrms, not its total 150.00"):
        noise_breakdown.table(folder, ["tt"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(noise_breakdown.BreakdownError, match="cannot read"):
        noise_breakdown.table(tmp_path, ["tt"])


CELLS = """.subckt forvref_ea VDD VSS INP INN OUT IB T0 T1 T2 PD PDB KICKB
X3 tail INP stage1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=8
X7 VSS IB IB VSS sky130_fd_pr__nfet_01v8 w=4 l=4
.ends
"""
ROLE_GENERATORS = GENERATORS + """onoise_total.m.xbench.xdut.xea.x7.msky130_fd_pr__nfet_01v8 = 5.000000e-05
onoise_total.m.xbench.xdut.xea.x7.msky130_fd_pr__nfet_01v8.1overf = 3.000000e-05
onoise_total.m.xbench.xdut.xea.x7.msky130_fd_pr__nfet_01v8.id = 4.000000e-05
"""


def test_amplifier_by_role(tmp_path):
    folder = run_folder(tmp_path, ROLE_GENERATORS)
    (folder / "noise/tt/cells.spice").write_text(CELLS)
    roles = noise_breakdown.amplifier_roles(folder / "noise/tt")
    assert roles == pytest.approx({("input pair and CAT units", "flicker"): 120.0, ("bias diode", "flicker"): 30.0,
                                   ("bias diode", "other"): 40.0})
    lines = noise_breakdown.amplifier_table(folder, ["tt"])
    assert "| bias diode | 30.0 | 40.0 |" in lines
    assert lines[-1] == f"| **amplifier** | **{(120 ** 2 + 30 ** 2) ** 0.5:.1f}** | **40.0** |"


def test_amplifier_device_missing_from_the_netlist_fails(tmp_path):
    folder = run_folder(tmp_path, ROLE_GENERATORS)
    (folder / "noise/tt/cells.spice").write_text(CELLS.replace("X7 ", "X8 "))
    with pytest.raises(noise_breakdown.BreakdownError, match="noisy device x7 is not in"):
        noise_breakdown.amplifier_roles(folder / "noise/tt")
