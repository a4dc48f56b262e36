import pytest

from forvref.trim import TrimInputError
from forvref.trim_table import table

READINGS = [591.43, 593.90, 596.34, 598.76, 601.15, 603.51, 605.85, 608.17]


def test_known_table():
    lines = table(READINGS)
    assert lines[0].split() == ["code", "T2", "T1", "T0", "vref_mv", "error_mv", "step_mv"]
    assert lines[1].split() == ["000", "0", "0", "0", "591.43", "-8.57", "+2.47"]
    assert lines[4].split() == ["011", "0", "1", "1", "598.76", "-1.24", "+2.39"]
    assert lines[5].split() == ["100", "1", "0", "0", "601.15", "+1.15", "+2.36", "kept"]
    assert lines[8].split() == ["111", "1", "1", "1", "608.17", "+8.17"]


def test_kept_code_follows_the_nearest_either_way():
    below = [590.0, 599.0, 602.0] + [610.0] * 5
    above = [590.0, 601.0, 598.0] + [610.0] * 5
    assert [line.endswith("kept") for line in table(below)[1:4]] == [False, True, False]
    assert [line.endswith("kept") for line in table(above)[1:4]] == [False, True, False]
    assert table([590.0, 599.0, 601.0] + [610.0] * 5)[2].endswith("kept")


def test_falling_step_is_signed():
    readings = list(READINGS)
    readings[3], readings[4] = readings[4], readings[3]
    assert table(readings)[4].split()[6] == "-2.39"


def test_garbled_readings_fail():
    with pytest.raises(TrimInputError):
        table(READINGS[:7])
    with pytest.raises(TrimInputError):
        table(READINGS[:7] + ["text"])
