import copy
import json
import math
import pathlib

import pytest

from forvref import model, model_ea
from forvref.model import ModelError, load_fit
from forvref.solver import compensated_sigma

CASE = pathlib.Path(__file__).parent / "cases" / "model_fit_one_term.json"
SAMPLES = 4000


def table():
    return json.loads(CASE.read_text())


def fit_of(data):
    return model.Fit(data)


def with_terms(data, core_terms, ea_terms=()):
    data = copy.deepcopy(data)
    for condition in ("trim", "read"):
        data[condition]["core"]["terms"] = copy.deepcopy(list(core_terms))
        data[condition]["ea"]["terms"] = copy.deepcopy(list(ea_terms))
    return data


def term(block, mv, sigma=0.002, bit=None, device=None, draw="vt"):
    size = "input_mv" if block == model_ea.CELL else "mv"
    return {"device": device or f"{block}.x{abs(hash((block, mv))) % 1000}", "block": block, "draw": draw,
            "bit": bit, "sigma": sigma, size: mv}


def test_one_term_untrimmed_sigma():
    result, _ = model.figures(load_fit(CASE), SAMPLES)
    assert result["untrim_sum_mv"] == pytest.approx(2.0)
    assert result["untrim_sigma_mv"] == pytest.approx(2.0, rel=0.05)


def test_one_term_trims_as_the_solver_says():
    # the steps are 0.586 of the one term's sigma, so the trim leaves the solver's optimum
    result, _ = model.figures(load_fit(CASE), SAMPLES)
    assert result["sigma_ratio"] == pytest.approx(compensated_sigma(0.586, 3), rel=0.06)
    assert result["yield_pct"] == pytest.approx(100.0, abs=0.1)


def test_flat_codes_leave_the_sigma_untrimmed():
    data = table()
    for condition in ("trim", "read"):
        data[condition]["ea"]["offset_mv"] = [0.1] * 8
    result, dies = model.figures(fit_of(data), SAMPLES)
    assert {die[1] for die in dies} == {0}
    assert result["trim_sigma_mv"] == pytest.approx(result["untrim_sigma_mv"])
    # 6 mV is three sigma of the one 2 mV term
    assert result["yield_pct"] == pytest.approx(99.73, abs=0.3)


def test_unequal_terms_in_both_orders():
    # 0.6 mV at the amplifier's input is 3 mV at VREF through G_os = -5
    small, large = term("forvref_core", 1.0, device="xcore.xa"), term("forvref_core", 2.0, device="xcore.xc")
    amplifier = term("forvref_ea", 0.6, device="xea.xb")
    results = []
    for core in ([small, large], [large, small]):
        fit = fit_of(with_terms(table(), core, [amplifier]))
        assert fit.trim.budget() == {"forvref_core vt": pytest.approx(math.sqrt(5)),
                                     "amplifier offset": pytest.approx(3.0)}
        # a die with only the first term drawn moves by that term's own size
        assert fit.trim.vref(4, [1.0, 0.0, 0.0]) - fit.trim.vref(4, [0.0] * 3) == pytest.approx(core[0]["mv"])
        result, _ = model.figures(fit, SAMPLES)
        assert result["untrim_sum_mv"] == pytest.approx(math.sqrt(14))
        assert result["untrim_sigma_mv"] == pytest.approx(math.sqrt(14), rel=0.05)
        results.append(result)
    assert results[0]["trim_sigma_mv"] == pytest.approx(results[1]["trim_sigma_mv"], rel=0.1)


def test_offset_reaches_vref_through_g_os():
    # the amplifier's draw is at its input, so VREF moves by G_os times it, whatever G_os is
    values = []
    for g_os in (-5.0, 5.0, -2.5):
        data = with_terms(table(), [], [term("forvref_ea", 0.14)])
        data["trim"]["core"]["g_os"] = g_os
        fit = fit_of(data)
        values.append(fit.trim.vref(4, [1.0]) - fit.trim.vref(4, [0.0]))
    assert values == pytest.approx([-0.7, 0.7, -0.35])


def test_a_wrong_g_os_moves_the_result():
    # G_os now comes from the core and V_os from the amplifier, so it no longer cancels
    terms = ([term("forvref_core", 1.0, device="xcore.xa")], [term("forvref_ea", 0.3, device="xea.xb")])
    right = fit_of(with_terms(table(), *terms))
    wrong_data = with_terms(table(), *terms)
    for condition in ("trim", "read"):
        wrong_data[condition]["core"]["g_os"] = -10.0
    wrong = fit_of(wrong_data)
    assert right.trim.budget()["amplifier offset"] == pytest.approx(1.5)
    assert wrong.trim.budget()["amplifier offset"] == pytest.approx(3.0)
    assert wrong.trim.vref_mv[7] - wrong.trim.vref_mv[0] == pytest.approx(2 * (right.trim.vref_mv[7] - right.trim.vref_mv[0]))
    assert model.figures(wrong, SAMPLES)[0]["untrim_sigma_mv"] > 1.2 * model.figures(right, SAMPLES)[0]["untrim_sigma_mv"]


def test_unit_counts_only_when_selected():
    data = with_terms(table(), [], [term("forvref_ea", -0.1, bit=1, device="xea.x13")])
    fit = fit_of(data)
    shifts = [fit.trim.vref(code, [1.0]) - fit.trim.vref(code, [0.0]) for code in range(8)]
    assert shifts == pytest.approx([0, 0, 0.5, 0.5, 0, 0, 0.5, 0.5])


def test_codes_are_rebuilt_from_their_bits():
    fit = load_fit(CASE)
    assert fit.trim.superposition_mv() == pytest.approx(0.0, abs=1e-9)
    assert fit.trim.steps == pytest.approx([1.172 / -5.0, 2.344 / -5.0, 4.688 / -5.0])
    # VREF0 is code 000, below code 100's 600.586 mV by G_os times the CAT's shift
    assert fit.trim.vref_mv == pytest.approx([595.898 + 1.172 * code for code in range(8)])


def test_superposition_reads_the_amplifier_codes():
    data = table()
    data["trim"]["ea"]["offset_mv"][7] += 0.02
    assert fit_of(data).trim.superposition_mv() == pytest.approx(0.1)


def test_linear_curve_tc():
    fit = load_fit(CASE)
    mean = 600.586 + 0.01 * (sum(range(-20, 86)) / 106 - 27)
    assert fit.curve.tc_ppm(4) == pytest.approx(1e6 * 1.05 / (mean * 105), rel=1e-3)
    assert fit.curve.residual_mv() == pytest.approx(0.0, abs=1e-6)


def test_body_tc_is_put_back():
    fit = load_fit(CASE)
    for celsius in (-20, 40, 85):
        shift = fit.curve.vref(4, celsius, body_tc=True) - fit.curve.vref(4, celsius)
        assert shift == pytest.approx(0.02 * (celsius - 25), abs=1e-3)


def test_flat_noise_density():
    # 60 nV at VREF from the amplifier (12 nV times 5) and 80 nV from the core add to 100 nV
    figures = load_fit(CASE).noise.figures()
    band = math.sqrt(100000 - 10)
    assert figures["noise_ea_uvrms"] == pytest.approx(0.06 * band)
    assert figures["noise_core_uvrms"] == pytest.approx(0.08 * band)
    assert figures["noise_uvrms"] == pytest.approx(0.1 * band)
    assert load_fit(CASE).noise.group_uvrms() == pytest.approx({"error amplifier": 0.06 * band,
                                                                 "pnps, flicker": 0.08 * band})


def test_noise_composes_with_the_transfer_over_frequency():
    # G_os falls to half at the top, so the amplifier's white density counts a quarter there
    data = table()
    data["noise"].update({"hz": [10, 1000, 100000], "g_os": [5.0, 5.0, 2.5], "ea_input_v": [1e-8] * 3,
                          "core_v": [0.0] * 3, "groups_v": {}})
    power = model.Noise(data["noise"], "noise").ea_power()
    assert power == pytest.approx([2.5e-15, 2.5e-15, 6.25e-16])


def test_integral_of_a_flicker_density():
    # a power density a/f integrates to a ln(f2/f1), exactly, on two points or many
    assert model.integrate([10, 100000], [1e-12, 1e-16]) == pytest.approx(1e-11 * math.log(1e4))
    hz = [10 * 10 ** (step / 10) for step in range(41)]
    assert model.integrate(hz, [1e-11 / f for f in hz]) == pytest.approx(1e-11 * math.log(1e4))


def test_forty_die_band_holds_the_population_sigma():
    result, _ = model.figures(load_fit(CASE), SAMPLES)
    assert result["band_low_mv"] < result["trim_sigma_mv"] < result["band_high_mv"]


def test_fixed_seed_repeats():
    fit = load_fit(CASE)
    assert model.sample(fit, 200) == model.sample(fit, 200)


def test_missing_fit(tmp_path):
    with pytest.raises(ModelError, match="cannot read the fit"):
        load_fit(tmp_path / "model_fit.json")


def test_fit_that_is_not_json(tmp_path):
    path = tmp_path / "model_fit.json"
    path.write_text("corner = tt\n")
    with pytest.raises(ModelError, match="not JSON"):
        load_fit(path)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("trim"), "fit has no trim"),
    (lambda data: data["trim"]["ea"]["offset_mv"].pop(), "trim.ea.offset_mv must be a list of 8"),
    (lambda data: data["read"]["ea"]["offset_mv"].__setitem__(2, "0.1"), r"read.ea.offset_mv\[2\] is not a finite"),
    (lambda data: data["trim"]["core"]["terms"][0].__setitem__("mv", float("nan")), r"terms\[0\].mv is not a finite"),
    (lambda data: data["trim"]["core"]["terms"][0].__setitem__("sigma", 0), "must be positive"),
    (lambda data: data["trim"]["core"]["terms"][0].__setitem__("bit", 1), "hold an adjustment unit"),
    (lambda data: data["trim"]["ea"]["terms"].append(term("forvref_ea", 0.1, bit=3)), "bit must be null or 0 to 2"),
    (lambda data: data["trim"]["core"]["terms"][0].pop("block"), "has no block"),
    (lambda data: data["trim"]["core"].__setitem__("g_os", 0.0), "too small"),
    (lambda data: data["trim"]["core"].__setitem__("terms", []), "no random term in either block"),
    (lambda data: data["read"]["core"]["terms"][0].__setitem__("device", "xcore.xr0"), "same terms in the same order"),
    (lambda data: data["curve"]["points"].pop(), "at least five temperatures"),
    (lambda data: data["curve"]["points"][0].__setitem__("temp", 0), "over -20.0 to 85.0 C"),
    (lambda data: data["curve"]["points"][1].__setitem__("body_tc_mv", True), r"points\[1\].body_tc_mv is not a finite"),
    (lambda data: data["noise"].__setitem__("hz", [100, 1000]), "must span 10 to 100000 Hz"),
    (lambda data: data["noise"]["core_v"].pop(), "noise.core_v must be a list of 2"),
    (lambda data: data["noise"]["g_os"].__setitem__(0, -5.0), "negative gain or density"),
    (lambda data: data["noise"].__setitem__("hz", [100000, 10]), "must span|must rise"),
])
def test_garbled_fit(tmp_path, edit, message):
    data = table()
    edit(data)
    path = tmp_path / "model_fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        load_fit(path)


def test_command_line_reports_and_fails_clearly(tmp_path, capsys):
    model.main([str(CASE), "--samples", "400"])
    assert "trim_sigma_mv = " in capsys.readouterr().out
    with pytest.raises(SystemExit, match="model: cannot read the fit"):
        model.main([str(tmp_path / "none.json")])
