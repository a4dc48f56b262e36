import copy
import json
import math
import pathlib

import pytest

from forvref import model
from forvref.model import ModelError, load_fit
from forvref.solver import compensated_sigma

CASE = pathlib.Path(__file__).parent / "cases" / "model_fit_one_term.json"
SAMPLES = 4000


def table():
    return json.loads(CASE.read_text())


def fit_of(data):
    return model.Fit(data)


def with_terms(data, terms):
    data = copy.deepcopy(data)
    for condition in ("trim", "read"):
        data[condition]["terms"] = copy.deepcopy(terms)
    return data


def term(block, mv, sigma=0.002, bit=None, device=None, draw="vt"):
    return {"device": device or f"{block}.x{abs(hash((block, mv))) % 1000}", "block": block, "draw": draw,
            "bit": bit, "sigma": sigma, "mv": mv}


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
        data[condition]["vref_mv"] = [600.0] * 8
    result, dies = model.figures(fit_of(data), SAMPLES)
    assert {die[1] for die in dies} == {0}
    assert result["trim_sigma_mv"] == pytest.approx(result["untrim_sigma_mv"])
    # 6 mV is three sigma of the one 2 mV term
    assert result["yield_pct"] == pytest.approx(99.73, abs=0.3)


def test_unequal_terms_in_both_orders():
    core, amplifier = term("forvref_core", 1.0, device="xcore.xa"), term("forvref_ea", 3.0, device="xea.xb")
    results = []
    for terms in ([core, amplifier], [amplifier, core]):
        fit = fit_of(with_terms(table(), terms))
        assert fit.trim.budget() == {"forvref_core vt": pytest.approx(1.0), "amplifier offset": pytest.approx(3.0)}
        result, _ = model.figures(fit, SAMPLES)
        assert result["untrim_sum_mv"] == pytest.approx(math.sqrt(10))
        assert result["untrim_sigma_mv"] == pytest.approx(math.sqrt(10), rel=0.05)
        results.append(result)
    assert results[0]["trim_sigma_mv"] == pytest.approx(results[1]["trim_sigma_mv"], rel=0.1)


def test_offset_reaches_vref_whatever_the_sign_of_g_os():
    draws = [1.0]
    values = []
    for g_os in (-5.0, 5.0, -2.5):
        data = with_terms(table(), [term("forvref_ea", 0.7)])
        data["trim"]["g_os"] = g_os
        values.append(fit_of(data).trim.vref(4, draws) - data["trim"]["vref_mv"][4])
    assert values == pytest.approx([0.7, 0.7, 0.7])


def test_unit_counts_only_when_selected():
    data = with_terms(table(), [term("forvref_ea", 0.5, bit=1, device="xea.x13")])
    fit = fit_of(data)
    shifts = [fit.trim.vref(code, [1.0]) - fit.trim.vref(code, [0.0]) for code in range(8)]
    assert shifts == pytest.approx([0, 0, 0.5, 0.5, 0, 0, 0.5, 0.5])


def test_codes_are_rebuilt_from_their_bits():
    fit = load_fit(CASE)
    assert fit.trim.superposition_mv() == pytest.approx(0.0, abs=1e-9)
    assert fit.trim.steps == pytest.approx([1.172 / -5.0, 2.344 / -5.0, 4.688 / -5.0])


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
    assert load_fit(CASE).noise_uvrms() == pytest.approx(0.1 * math.sqrt(100000 - 10))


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
    (lambda data: data["trim"]["vref_mv"].pop(), "trim.vref_mv must be a list of 8"),
    (lambda data: data["read"]["vref_mv"].__setitem__(2, "599.1"), r"read.vref_mv\[2\] is not a finite number"),
    (lambda data: data["trim"]["terms"][0].__setitem__("mv", float("nan")), "trim.terms.0..mv is not a finite"),
    (lambda data: data["trim"]["terms"][0].__setitem__("sigma", 0), "must be positive"),
    (lambda data: data["trim"]["terms"][0].__setitem__("bit", 3), "bit must be null or 0 to 2"),
    (lambda data: data["trim"]["terms"][0].pop("block"), "has no block"),
    (lambda data: data["trim"].__setitem__("g_os", 0.0), "too small"),
    (lambda data: data["trim"].__setitem__("terms", []), "non-empty list"),
    (lambda data: data["read"]["terms"][0].__setitem__("device", "xcore.xr0"), "same terms in the same order"),
    (lambda data: data["curve"]["temps"].pop(), "one row of codes per temperature"),
    (lambda data: data["curve"].__setitem__("temps", [0, 10, 20, 30, 40]), "over -20.0 to 85.0 C"),
    (lambda data: data["trim"].__setitem__("noise_hz", [100, 1000]), "must span 10 to 100000 Hz"),
    (lambda data: data["curve"]["body_tc_mv"].__setitem__(1, True), r"body_tc_mv\[1\] is not a finite"),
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
