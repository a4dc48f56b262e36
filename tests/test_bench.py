import pytest

from forvref.bench import BenchError, compose, figures

LOG = """Circuit: forvref codes
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
reading             =  6.001200e-01
vref_mv_code0 = 593.5
step_min_mv = 1.25
"""


def test_known_figures():
    values = figures(LOG, ["vref_mv_code0", "step_min_mv"])
    assert values == {"vref_mv_code0": 593.5, "step_min_mv": 1.25}


def test_spaced_ngspice_measure_is_read():
    assert figures(LOG, ["reading"])["reading"] == pytest.approx(0.60012)


def test_missing_figure_raises():
    with pytest.raises(BenchError, match="vref_mv_code1"):
        figures(LOG, ["vref_mv_code0", "vref_mv_code1"])


def test_text_value_raises():
    with pytest.raises(BenchError, match="not a number"):
        figures("step_min_mv = failed\n", ["step_min_mv"])


def test_nan_value_raises():
    with pytest.raises(BenchError, match="not finite"):
        figures("step_min_mv = nan\n", ["step_min_mv"])


def test_repeated_figure_raises():
    with pytest.raises(BenchError, match="twice"):
        figures("step_min_mv = 1\nstep_min_mv = 2\n", ["step_min_mv"])


def test_compose_places_overrides_before_control(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\n.include cells/top.spice\nv1 a 0 {vdd}\n.control\nop\n.endc\n.end\n")
    deck = compose(template, tmp_path, "/h.spice", "/n.spice", {"vdd": 1.8, "code": 3}, 27).splitlines()
    assert deck[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert deck[3] == f".include {tmp_path / 'cells/top.spice'}"
    assert deck.index(".param code=3") < deck.index(".control")
    assert deck.index(".temp 27") < deck.index(".control")
    assert deck[-1] == ".end"


def test_compose_rejects_deck_without_end(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\nv1 a 0 1\n")
    with pytest.raises(BenchError, match=".end"):
        compose(template, tmp_path, "/h", "/n")


def test_compose_places_extra_lines_before_control(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\nv1 a 0 {vdd}\n.control\nop\n.endc\n.end\n")
    deck = compose(template, tmp_path, "/h.spice", "/n.spice", {"vdd": 1.8}, None, [".nodeset v(a)=1"]).splitlines()
    assert deck.count("title line") == 1
    assert deck.index(".param vdd=1.8") < deck.index(".nodeset v(a)=1") < deck.index(".control")
