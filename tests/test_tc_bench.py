import pytest

from forvref.bench import BenchError
from forvref.tc_bench import TEMPERATURES, points, sweep


def log_of(rows):
    return "\n".join(f"point {t} {a} {b} {c} {d}" for t, a, b, c, d in rows)


def good_rows():
    # At 60 us the plain run reads 0.600 V + 10 uV per C and the corrected one 0.601 V flat.
    # At 50 us the plain run is still 20 uV low and the corrected one 30 uV high, inside SETTLED_MV.
    return [(t, 0.6 + 1e-5 * t - 2e-5, 0.6 + 1e-5 * t, 0.60103, 0.601) for t in TEMPERATURES]


def test_reads_the_late_values_in_millivolts():
    plain, corrected = points("Note: noise\n" + log_of(good_rows()))
    assert plain[85] == pytest.approx(600.85)
    assert plain[-20] == pytest.approx(599.8)
    assert corrected[10] == pytest.approx(601.0)


def test_every_point_is_the_60_us_reading():
    # the 50 us readings would give 600.83 and 601.03 here
    plain, corrected = points(log_of(good_rows()))
    assert plain == pytest.approx({-20: 599.8, -5: 599.95, 10: 600.1, 25: 600.25, 40: 600.4, 55: 600.55,
                                   70: 600.7, 85: 600.85})
    assert corrected == pytest.approx({t: 601.0 for t in TEMPERATURES})


def test_unsettled_plain_run_fails():
    rows = good_rows()
    t, a, b, c, d = rows[3]
    rows[3] = (t, a, b + 1e-4, c, d)  # 100 uV between 50 and 60 us
    with pytest.raises(BenchError, match="not settled"):
        points(log_of(rows))


def test_unsettled_corrected_run_fails():
    rows = good_rows()
    t, a, b, c, d = rows[0]
    rows[0] = (t, a, b, c - 2e-4, d)
    with pytest.raises(BenchError, match="corrected run at -20 C"):
        points(log_of(rows))


def test_missing_temperature_fails():
    with pytest.raises(BenchError, match="no reading at \\[85\\]"):
        points(log_of(good_rows()[:-1]))


def test_garbled_value_fails():
    rows = good_rows()
    t, a, b, c, d = rows[2]
    rows[2] = (t, "nan?", b, c, d)
    with pytest.raises(BenchError):
        points(log_of(rows))


def test_nan_reading_fails():
    rows = good_rows()
    t, a, b, c, d = rows[5]
    rows[5] = (t, "nan", "nan", c, d)
    with pytest.raises(BenchError):
        points(log_of(rows))


def test_sweep_sets_the_temperature_loop(tmp_path):
    template = tmp_path / "tc.sp"
    template.write_text("title\nforeach celsius -20 85\n  tran 1u 2u\nend\n.end\n")
    lines = sweep(template, [-20, -15, 85]).splitlines()
    assert lines[1] == "foreach celsius -20 -15 85"
    assert lines[2] == "  tran 1u 2u"


def test_sweep_needs_exactly_one_loop(tmp_path):
    template = tmp_path / "tc.sp"
    template.write_text("title\n.end\n")
    with pytest.raises(BenchError, match="found 0"):
        sweep(template, TEMPERATURES)
    template.write_text("title\nforeach celsius 1\nforeach celsius 2\n.end\n")
    with pytest.raises(BenchError, match="found 2"):
        sweep(template, TEMPERATURES)


def test_fine_sweep_needs_every_point():
    fine = list(range(-20, 86, 5))
    rows = [(t, 0.6, 0.6, 0.601, 0.601) for t in fine if t != 50]
    with pytest.raises(BenchError, match=r"\[50\]"):
        points(log_of(rows), fine)
