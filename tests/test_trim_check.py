import importlib.util
import pathlib

import pytest

from forvref.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_check", ROOT / "scripts" / "trim_check.py")
trim_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_check)

RISING = [591.0, 593.5, 596.0, 598.5, 601.2, 603.6, 606.1, 608.5]


def die(folder, name, readings, code):
    path = folder / name
    path.mkdir(parents=True)
    (path / "trim_codes.log").write_text("".join(f"vref_mv_code{k} = {v}\n" for k, v in enumerate(readings)))
    (path / "command.log").write_text(f"code = {code}\n")


def runs(tmp_path, second):
    first = tmp_path / "operating"
    other = tmp_path / "woken"
    die(first, "tt_sample_1", RISING, 4)
    die(first, "tt_sample_2", [v - 1.0 for v in RISING], 4)
    die(other, "tt_sample_1", second, trim_check.choose_code(second))
    die(other, "tt_sample_2", [v - 1.0 for v in RISING], 4)
    return trim_check.dies(first), trim_check.dies(other)


def test_known_answer(tmp_path):
    # die 1 reads 0.02 mV lower at every code when woken, and keeps its code
    operating, woken = runs(tmp_path, [v - 0.02 for v in RISING])
    [(corner, count, largest, mean, same, moved)] = trim_check.compare(operating, woken)
    assert (corner, count, same, moved) == ("tt", 2, 2, [])
    assert largest == pytest.approx(0.02)
    assert mean == pytest.approx(0.01)


@pytest.mark.parametrize("shift, largest", [(+0.9, 0.9), (-0.9, 0.9)])
def test_a_moved_code_is_listed_in_both_orders(tmp_path, shift, largest):
    # 0.9 mV either way moves die 1's nearest code from 100 to 011 or keeps 100
    operating, woken = runs(tmp_path, [v + shift for v in RISING])
    [(_, _, found, _, same, moved)] = trim_check.compare(operating, woken)
    assert found == pytest.approx(largest)
    expected = [] if shift < 0 else [(1, 3, 4)]
    assert moved == expected and same == 2 - len(expected)


def test_a_kept_code_that_the_readings_do_not_give_fails(tmp_path):
    die(tmp_path, "tt_sample_1", RISING, 2)
    with pytest.raises(BenchError, match="kept code 2, where its readings give 4"):
        trim_check.dies(tmp_path)


def test_different_dies_fail(tmp_path):
    operating, woken = runs(tmp_path, RISING)
    del woken[("tt", 2)]
    with pytest.raises(BenchError, match="different dies"):
        trim_check.compare(operating, woken)


def test_garbled_codes_log_fails(tmp_path):
    die(tmp_path, "tt_sample_1", RISING, 4)
    (tmp_path / "tt_sample_1" / "trim_codes.log").write_text("vref_mv_code0 = 591.0\n")
    with pytest.raises(BenchError, match="no figure for vref_mv_code1"):
        trim_check.dies(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(BenchError, match="no sample folder"):
        trim_check.dies(tmp_path)
