import pathlib

import pytest

from forvref import trim_bench
from forvref.bench import BenchError, figures
from forvref.trim_bench import check_running, code_readings, corner_reading, running_state, trim_figures

CASES = pathlib.Path(__file__).parent / "cases"
RISING = [591.0, 593.5, 596.0, 598.5, 601.2, 603.6, 606.1, 608.5]
PRINTED = ["code", "vref_untrim_mv", "vref_trim_mv", "err_corner_mv", "within_9mv"]
GUESS = [".nodeset v(vref)=0.5934755"]


def log(name):
    return (CASES / name).read_text()


def bench(monkeypatch, capsys, codes_log, corner_log=None, corner_vdd="1.8", corner_temp="27",
          wake_log="trim_wake_near.log", argv=()):
    """Run the bench's main on case logs, returning its printed figures and the corner deck's parameters."""
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                        "SIGNOFF_DIR": "run", "SIGNOFF_VDD": corner_vdd, "SIGNOFF_TEMP": corner_temp}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr("sys.argv", ["trim_bench", *argv])
    decks = {}

    def compose(template, root, header, netlist, params=None, temp=None, extra=()):
        decks[pathlib.Path(template).name] = (params, list(extra))
        return pathlib.Path(template).name

    logs = {"trim_wake.sp": wake_log, "trim_codes.sp": codes_log, "codes.sp": codes_log,
            "function.sp": corner_log}
    monkeypatch.setattr(trim_bench, "compose", compose)
    monkeypatch.setattr(trim_bench, "run", lambda deck, folder, stem: log(logs[deck]))
    monkeypatch.setattr(trim_bench, "running_state", lambda path: GUESS)
    trim_bench.main()
    return figures(capsys.readouterr().out, PRINTED), decks


# readings and figures

def test_codes_are_read_in_code_order():
    assert code_readings(log("trim_codes_rising.log")) == RISING
    assert code_readings(log("trim_codes_falling.log")) == RISING[::-1]


def test_corner_reading():
    assert corner_reading(log("trim_corner_low.log")) == 590.6


def test_rising_codes_at_the_trim_condition(monkeypatch, capsys):
    # 601.2 is 1.2 mV off, 598.5 is 1.5 mV off
    found, decks = bench(monkeypatch, capsys, "trim_codes_rising.log")
    assert found == pytest.approx({"code": 4, "vref_untrim_mv": 601.2, "vref_trim_mv": 601.2,
                                   "err_corner_mv": 1.2, "within_9mv": 1})
    assert "function.sp" not in decks
    # the codes are solved from the first wake's end state, at the trim condition
    assert decks["trim_codes.sp"] == ({"vdd": 1.8}, GUESS)
    assert decks["trim_wake.sp"] == ({"vdd": 1.8}, [])


def test_falling_codes_at_the_trim_condition(monkeypatch, capsys):
    # 601.2 now sits at code 3, and code 4 (untrimmed) reads 598.5
    found, _ = bench(monkeypatch, capsys, "trim_codes_falling.log", wake_log="trim_wake_falling.log")
    assert found == pytest.approx({"code": 3, "vref_untrim_mv": 598.5, "vref_trim_mv": 601.2,
                                   "err_corner_mv": 1.2, "within_9mv": 1})


def test_rising_codes_low_at_the_corner(monkeypatch, capsys):
    # 590.6 - 600 = -9.4 mV, outside 9 mV
    found, decks = bench(monkeypatch, capsys, "trim_codes_rising.log", "trim_corner_low.log", "1.5", "-20")
    assert found == pytest.approx({"code": 4, "vref_untrim_mv": 601.2, "vref_trim_mv": 590.6,
                                   "err_corner_mv": -9.4, "within_9mv": 0})
    assert decks["function.sp"] == ({"vdd": 1.5, "code": 4}, [])


def test_falling_codes_high_at_the_corner(monkeypatch, capsys):
    # 608.7 - 600 = +8.7 mV, inside 9 mV
    found, decks = bench(monkeypatch, capsys, "trim_codes_falling.log", "trim_corner_high.log", "1.98", "85",
                         wake_log="trim_wake_falling.log")
    assert found == pytest.approx({"code": 3, "vref_untrim_mv": 598.5, "vref_trim_mv": 608.7,
                                   "err_corner_mv": 8.7, "within_9mv": 1})
    assert decks["function.sp"] == ({"vdd": 1.98, "code": 3}, [])


def test_woken_readings_take_the_codes_deck(monkeypatch, capsys):
    found, decks = bench(monkeypatch, capsys, "trim_codes_rising.log", argv=["--woken"])
    assert found["code"] == 4
    assert decks["codes.sp"] == ({"vdd": 1.8}, [])
    assert "trim_wake.sp" not in decks and "trim_codes.sp" not in decks


def test_error_at_the_nine_millivolt_edge():
    assert trim_figures(RISING, 609.0)["within_9mv"] == 1
    assert trim_figures(RISING, 590.9)["within_9mv"] == 0


# the running state

def test_running_state_passes_a_woken_part():
    assert check_running(log("trim_codes_rising.log"), 591.05, 1.8) == RISING


@pytest.mark.parametrize("woken", [590.4, 591.6])
def test_code_000_away_from_the_first_wake_fails(woken):
    with pytest.raises(BenchError, match="code 000's operating point reads 591.000 mV"):
        check_running(log("trim_codes_rising.log"), woken, 1.8)


@pytest.mark.parametrize("case, message", [
    ("trim_codes_kicking.log", "code 101's operating point has the start-up kicking"),
    ("trim_codes_zero_state.log", "code 010's operating point is out of regulation"),
    ("trim_codes_unconverged.log", "code 110's operating point has VDD at 0.0000 V"),
])
def test_a_code_off_the_running_state_fails(case, message):
    with pytest.raises(BenchError, match=message):
        check_running(log(case), 591.05, 1.8)


def test_woken_far_from_code_000_stops_the_bench(monkeypatch, capsys):
    with pytest.raises(BenchError, match="reads 591.000 mV, -1.000 mV from the first wake's 592.000 mV"):
        bench(monkeypatch, capsys, "trim_codes_rising.log", wake_log="trim_wake_far.log")
    assert not any(f"{name} = " in capsys.readouterr().out for name in PRINTED)


def test_nodesets_leave_out_the_trim_nets():
    # gate0 and the pins' control nets change with the code; the others hold the running state
    assert running_state(CASES / "trim_wake.raw") == [".nodeset v(vref)=0.5934755",
                                                      ".nodeset v(xbench.xdut.vg)=0.760189"]


def test_end_state_without_vref_fails():
    with pytest.raises(BenchError, match="holds no v\\(vref\\)"):
        running_state(CASES / "trim_wake_no_vref.raw")


def test_missing_end_state_fails(tmp_path):
    with pytest.raises(BenchError, match="no end state of the first wake"):
        running_state(tmp_path / "trim_wake.raw")


# swapped sign

def test_negative_code_reading_fails():
    with pytest.raises(BenchError, match=r"vref_mv_code3 = -598.5 mV is not a positive VREF"):
        code_readings(log("trim_codes_negative.log"))


def test_negative_corner_reading_fails(monkeypatch, capsys):
    with pytest.raises(BenchError, match=r"vref_mv = -601.2 mV is not a positive VREF"):
        bench(monkeypatch, capsys, "trim_codes_rising.log", "trim_corner_negative.log", "1.5", "-20")
    out = capsys.readouterr().out
    assert not any(f"{name} = " in out for name in PRINTED)


# garbled logs

@pytest.mark.parametrize("case, message", [
    ("trim_codes_cut_line.log", "no figure for vref_mv_code6, vref_mv_code7"),
    ("trim_codes_cut_value.log", "vref_mv_code6 is not a number: '6.061e\\+'"),
])
def test_garbled_codes_log_fails(monkeypatch, capsys, case, message):
    with pytest.raises(BenchError, match=message):
        bench(monkeypatch, capsys, case)
    assert "code = " not in capsys.readouterr().out
