"""Known answers for the model's block benches: the core's and the amplifier's readings, their
checks against each other, the raw files and the noise groups, from short synthetic logs."""

import math
import types

import pytest

from forvref import model_bench, model_core, model_ea, rawfile
from forvref.bench import BenchError
from forvref.model_devices import head_share, printed
from forvref.noise_groups import NoiseNameError, devices, group_of, powers

# (generator, density in V/sqrt(Hz)): each device's total first, then its parts
CORE_NOISE_TERMS = [
    ("onoise.m.xea.x1.msky130_fd_pr__nfet_01v8_lvt", 5e-8),
    ("onoise.m.xea.x1.msky130_fd_pr__nfet_01v8_lvt.1overf", 3e-8),
    ("onoise.m.xea.x1.msky130_fd_pr__nfet_01v8_lvt.id", 4e-8),
    ("onoise.m.xcore.xma1t.msky130_fd_pr__pfet_01v8_lvt", 6e-8),
    ("onoise.m.xcore.xma1t.msky130_fd_pr__pfet_01v8_lvt.1overf", 6e-8),
    ("onoise_q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", 13e-8),
    ("onoise_q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf", 12e-8),
    ("onoise_q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ib", 4e-8),
    ("onoise_q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic", 3e-8),
    ("onoise_r.xcore.rnoise_xr0", 4e-8),
    ("onoise_r.xcore.rnoise_xr0_thermal", 4e-8),
]
TRANSFER = {10.0: 5.6, 1e3: 5.6, 1e5: 3.0}


def core_noise_raw():
    """An ascii raw file of the core's bench at three frequencies: the amplifier 50 nV, MP_A's unit
    60 nV, a pnp 130 nV (flicker 120, shot 40 and 30) and R0 40 nV, the transfer 5.6, 5.6 and 3.0."""
    devices_ = [density for name, density in CORE_NOISE_TERMS
                if not any(name != other and name.startswith(other) for other, _ in CORE_NOISE_TERMS)]
    total = math.sqrt(sum(density ** 2 for density in devices_))
    names = ["inoise_spectrum"] + [name for name, _ in CORE_NOISE_TERMS] + ["onoise_spectrum"]
    lines = ["Title: synthetic noise of the core's bench, for tests", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(TRANSFER)}", "Variables:", f"\t0\tfrequency\tfrequency grid={len(TRANSFER)}"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for point, (hz, transfer) in enumerate(TRANSFER.items()):
        values = [total / transfer] + [density for _, density in CORE_NOISE_TERMS] + [total]
        lines.append(f" {point}\t{hz:.12e}")
        lines += [f"\t{value:.12e}" for value in values]
    return "\n".join(lines) + "\n"


@pytest.fixture
def noise_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(core_noise_raw())
    return path


def device(label, kind="mos", cell="forvref_core", bit=None, sigma=0.001, head_sigma=0.0):
    return types.SimpleNamespace(label=label, kind=kind, cell=cell, bit=bit, sigma=sigma, head_sigma=head_sigma)


def core_log(draws, offset=0.599438, gain_10hz=None, **changes):
    """A fit log of the core: 600 mV nominal, the draws' readings in V, the offset step and the line."""
    values = {"nominal": 0.6, "offset": offset, "line_150": 0.60006, "line_198": 0.59994, "nominal_end": 0.6,
              **{f"draw_{index}": value for index, value in enumerate(draws)}, **changes}
    if gain_10hz is not None:
        values["gain_10hz"] = gain_10hz
    return "\n".join(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"] +
                     [f"{name} = {value}" for name, value in values.items()])


def terms_of(*devices_):
    return [(part, "vt", part.sigma, f"draw_{index}") for index, part in enumerate(devices_)]


# the core closed by the amplifier

def test_core_response_of_known_size():
    # 0.2 mV at the input moved VREF by -0.562 mV: G_os -2.81; a draw of 0.5 mV reads 0.5 mV
    result = model_core.core_terms(printed(core_log([0.6005])), terms_of(device("xcore.xma1t")), {}, "fit.log")
    assert result["vref_mv"] == pytest.approx(600.0)
    assert result["g_os"] == pytest.approx(-2.81)
    assert result["line_mv_per_v"] == pytest.approx(-0.12 / 0.48)
    assert [term["mv"] for term in result["terms"]] == pytest.approx([0.5])


def test_core_unequal_terms_in_both_orders():
    first, second = device("xcore.xma1t"), device("xcore.xmb1t")
    ahead = model_core.core_terms(printed(core_log([0.6003, 0.5988])), terms_of(first, second), {}, "fit.log")
    behind = model_core.core_terms(printed(core_log([0.5988, 0.6003])), terms_of(second, first), {}, "fit.log")
    found = [{term["device"]: term["mv"] for term in result["terms"]} for result in (ahead, behind)]
    assert found[0] == pytest.approx({"xcore.xma1t": 0.3, "xcore.xmb1t": -1.2})
    assert found[1] == pytest.approx(found[0])


def test_core_resistor_has_a_head_term():
    # both heads of 100 ohm with 1 % against a 100 kohm body with 0.1 %: 0.02 of the body's response
    part = device("xcore.xr0", kind="resistor", sigma=0.001, head_sigma=0.01)
    nominal = {"xcore.xr0": (100.0, 1e5)}
    assert head_share(part, nominal) == pytest.approx(0.02)
    result = model_core.core_terms(printed(core_log([0.601])), [(part, "body", 0.001, "draw_0")], nominal, "fit.log")
    assert [term["draw"] for term in result["terms"]] == ["body", "head"]
    assert [term["mv"] for term in result["terms"]] == pytest.approx([1.0, 0.02])


def test_core_swapped_sign_is_caught():
    # the DC step reads G_os = -2.81; a 10 Hz transfer of +2.81 means one of them was read with its sign swapped
    model_core.core_terms(printed(core_log([], gain_10hz=-2.80)), [], {}, "fit.log")
    with pytest.raises(BenchError, match="G_os is -2.8100 from the DC step but 2.8100 at 10 Hz"):
        model_core.core_terms(printed(core_log([], gain_10hz=2.81)), [], {}, "fit.log")


@pytest.mark.parametrize("log, message", [
    (core_log([0.6005]).replace("draw_0 = 0.6005", "draw_0 = 0.60.05"), "no draw_0 in fit.log"),
    (core_log([0.6005]).replace("offset = ", "offset: "), "no offset in fit.log"),
    (core_log([6.355]), "draw_0 in fit.log is off the working point"),
    (core_log([0.6092]), "moved VREF by 9.200 mV for one sigma"),
    (core_log([0.6005], nominal_end=0.60001), "VREF moved by 0.010000 mV"),
])
def test_core_garbled_log_fails(log, message):
    with pytest.raises(BenchError, match=message):
        model_core.core_terms(printed(log), terms_of(device("xcore.xma1t")), {}, "fit.log")


def test_core_noise_leaves_the_amplifier_out(noise_raw):
    noise = model_core.core_noise(noise_raw, -5.6, "fit.log")
    assert noise["hz"] == [10.0, 1000.0, 100000.0]
    assert noise["g_os"] == pytest.approx([5.6, 5.6, 3.0])
    # the pnp's 130 nV, MP_A's 60 nV and R0's 40 nV, without the amplifier's 50 nV
    assert noise["core_v"] == pytest.approx([math.sqrt(13 ** 2 + 6 ** 2 + 4 ** 2) * 1e-8] * 3)
    expected = {"pnps, flicker": 12e-8, "pnps, shot": 5e-8, "mirror MP_A and MP_B": 6e-8, "R0": 4e-8}
    assert sorted(noise["groups_v"]) == sorted(expected)
    for group, density in expected.items():
        assert noise["groups_v"][group] == pytest.approx([density] * 3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("No. Points: 3", "No. Points: 4"), "holds 45 words where 4 points of 14 variables need 60"),
    (lambda text: text.rsplit("\t", 1)[0] + "\n", "holds 44 words where 3 points"),
    (lambda text: text.replace("1.300000000000e-07", "1.3e-07x", 1), "is not a number"),
    (lambda text: text.replace("1.200000000000e-07", "2.400000000000e-07", 1), "do not add up to its output"),
    (lambda text: text.replace("onoise_r.xcore.rnoise_xr0\t", "onoise_r.xelse.rnoise_xr0\t"), "in no block of forvref"),
])
def test_core_noise_garbled_fails(tmp_path, edit, message):
    path = tmp_path / "noise.raw"
    path.write_text(edit(core_noise_raw()))
    with pytest.raises(BenchError, match=message):
        model_core.core_noise(path, -5.6, "fit.log")


def test_core_noise_transfer_must_match_g_os(noise_raw):
    with pytest.raises(BenchError, match="noise transfer at 10 Hz is 5.6000 against"):
        model_core.core_noise(noise_raw, -4.0, "fit.log")


# the amplifier alone

def ea_log(values, out=0.7577):
    lines = []
    for name, volts in values.items():
        lines += [f"{name} = {volts}", f"out_{name} = {out}"]
    return "\n".join(lines)


def test_ea_response_of_known_size_in_both_orders():
    unit, main = device("xea.x12", cell="forvref_ea", bit=2), device("xea.x40", cell="forvref_ea")
    for order in ([(main, "draw_0", 4), (unit, "draw_1", 7)], [(unit, "draw_0", 7), (main, "draw_1", 4)]):
        readings = {"base_4": -1.541e-4, "base_7": -2.3e-3}
        for part, name, _ in order:
            readings[name] = (-1.541e-4 + 2.0e-5) if part is main else (-2.3e-3 - 1.5e-5)
        terms = [(part, "vt", part.sigma, name, code) for part, name, code in order]
        found = {term["device"]: term["input_mv"] for term in model_ea.ea_terms(printed(ea_log(readings)), terms,
                                                                                0.7577, "draws.log")}
        assert found == pytest.approx({"xea.x40": 0.020, "xea.x12": -0.015})


@pytest.mark.parametrize("log, message", [
    (ea_log({"base_4": -1.541e-4, "draw_0": -1.3e-4}, out=1.2), "OUT at draw_0 in draws.log is 1.2000 V"),
    (ea_log({"base_4": -1.541e-4, "draw_0": 0.025}), "draw_0 in draws.log is 25.000 mV"),
    (ea_log({"base_4": -1.541e-4, "draw_0": -1.3e-4}).replace("draw_0 = ", "draw_0 =  "), "no draw_0"),
    (ea_log({"base_4": -1.541e-4}), "no draw_0"),
])
def test_ea_garbled_log_fails(log, message):
    part = device("xea.x40", cell="forvref_ea")
    with pytest.raises(BenchError, match=message):
        model_ea.ea_terms(printed(log), [(part, "vt", part.sigma, "draw_0", 4)], 0.7577, "draws.log")


def test_ea_noise_reads_wrdata(tmp_path):
    path = tmp_path / "ea_noise.txt"
    path.write_text(" 1.0e+01  1.3e-07\n 1.0e+05  8.0e-08\n")
    assert model_ea.ea_noise(path) == {"hz": [10.0, 1e5], "input_v": [1.3e-07, 8e-08]}
    path.write_text(" 1.0e+01  1.3e-07\n 1.0e+05\n")
    with pytest.raises(BenchError, match="cut or garbled"):
        model_ea.ea_noise(path)


# the two blocks against each other

def test_amplifier_balances_where_the_core_holds_it():
    core = {"va_minus_vb_mv": -0.1541}
    model_bench.check_balance(core, {"offset_mv": [0.0] * 4 + [-0.1538] + [0.0] * 3}, "1.8 V, 27 C")
    # a sign swapped in either reading puts them 0.3 mV apart
    with pytest.raises(BenchError, match="balances at 0.1541 mV but the core holds VA - VB at -0.1541 mV"):
        model_bench.check_balance(core, {"offset_mv": [0.0] * 4 + [0.1541] + [0.0] * 3}, "1.8 V, 27 C")


def test_noise_parts_need_one_frequency_grid():
    core = {"hz": [10.0, 100.0], "g_os": [5.0, 5.0], "core_v": [1e-7, 1e-7], "groups_v": {}}
    parts = model_bench.compose_noise(core, {"hz": [10.0, 100.0], "input_v": [2e-8, 2e-8]})
    assert parts["ea_input_v"] == [2e-8, 2e-8]
    with pytest.raises(BenchError, match="different frequencies"):
        model_bench.compose_noise(core, {"hz": [10.0, 125.0], "input_v": [2e-8, 2e-8]})


# raw files and noise groups

def test_raw_file_of_another_kind_fails():
    text = core_noise_raw().replace("Flags: real", "Flags: complex")
    with pytest.raises(rawfile.RawError, match="not a real plot"):
        rawfile.read(text)


def test_noise_groups_of_integrated_totals():
    values = {"onoise_total": 1.3e-4,
              "onoise_total.m.xbench.xdut.xea.x3.msky130_fd_pr__nfet_01v8_lvt": 9e-5,
              "onoise_total.m.xbench.xdut.xea.x3.msky130_fd_pr__nfet_01v8_lvt.1overf": 9e-5,
              "onoise_total_q.xbench.xdut.xcore.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 5e-5,
              "onoise_total_q.xbench.xdut.xcore.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf": 4e-5,
              "onoise_total_q.xbench.xdut.xcore.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic": 3e-5,
              "onoise_total_r.xbench.xdut.xfilt.xr1.rend1": 1e-6,
              "onoise_total_r.xbench.rpd": 1e-9,
              "onoise_total.m.xbench.xdut.xcore.xmo3d.msky130_fd_pr__pfet_01v8_lvt": 2e-5}
    found = devices(values, prefix="onoise_total")
    assert set(found) == {"xbench.xdut.xcore.xmo3d.msky130_fd_pr__pfet_01v8_lvt",
                          "xbench.xdut.xea.x3.msky130_fd_pr__nfet_01v8_lvt",
                          "xbench.xdut.xcore.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
                          "xbench.rpd", "xbench.xdut.xfilt.xr1.rend1"}
    groups = {group: math.sqrt(power[0]) for group, power in powers(found).items()}
    assert groups == pytest.approx({"error amplifier": 9e-5, "pnps, flicker": 4e-5, "pnps, shot": 3e-5,
                                    "output filter": 1e-6, "bench's pin and supply resistors": 1e-9,
                                    "mirror MP_O": 2e-5})


def test_noise_group_of_a_stray_device_fails():
    found = devices({"onoise.m.xother.x1.msky130_fd_pr__nfet_01v8": 1e-9})
    with pytest.raises(NoiseNameError, match="in no block of forvref"):
        group_of(next(iter(found.values())))
