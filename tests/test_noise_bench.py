import pathlib

import pytest

from forvref import noise_bench
from forvref.bench import BenchError, figures
from forvref.noise_bench import split

CASES = pathlib.Path(__file__).parent / "cases"
PRINTED = ["noise_devices_uvrms", "noise_resistors_uvrms", "noise_uvrms"]
CELLS = "xr0 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=20\n"


def log(name):
    return (CASES / name).read_text()


def bench(monkeypatch, capsys, tmp_path, devices_case, total_case, generators=True):
    """Run the bench's main on case logs and return its printed figures; each run writes its
    per-generator file as the deck does, unless generators is false."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)

    # the deck names its netlist, so the log follows the netlist and not the run's name
    logs = {str(netlist): devices_case, str(tmp_path / "cells_with_resistor_noise.spice"): total_case}
    monkeypatch.setattr(noise_bench, "compose", lambda template, root, header, cells: str(cells))
    def run(deck, folder, stem):
        if generators:
            pathlib.Path(folder, "noise_generators.txt").write_text(f"onoise_total = {stem}\n")
        return log(logs[deck])

    monkeypatch.setattr(noise_bench, "run", run)
    noise_bench.main()
    return figures(capsys.readouterr().out, PRINTED)


# known answers

def test_devices_above_resistors(monkeypatch, capsys, tmp_path):
    # sqrt(130^2 - 120^2) = sqrt(2500) = 50
    found = bench(monkeypatch, capsys, tmp_path, "noise_devices_120.log", "noise_total_130.log")
    assert found == pytest.approx({"noise_devices_uvrms": 120.0, "noise_resistors_uvrms": 50.0,
                                   "noise_uvrms": 130.0})
    # each run's generators are kept under its own name
    assert (tmp_path / "noise_total_generators.txt").read_text() == "onoise_total = noise_total\n"
    assert (tmp_path / "noise_devices_generators.txt").read_text() == "onoise_total = noise_devices\n"


def test_run_without_generators_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(BenchError, match="noise_devices wrote no per-generator noise"):
        bench(monkeypatch, capsys, tmp_path, "noise_devices_120.log", "noise_total_130.log", generators=False)


def test_resistors_above_devices(monkeypatch, capsys, tmp_path):
    # sqrt(130^2 - 50^2) = sqrt(14400) = 120
    found = bench(monkeypatch, capsys, tmp_path, "noise_devices_50.log", "noise_total_130.log")
    assert found == pytest.approx({"noise_devices_uvrms": 50.0, "noise_resistors_uvrms": 120.0,
                                   "noise_uvrms": 130.0})


def test_split_of_the_logs():
    assert split(log("noise_devices_120.log"), log("noise_total_130.log")) == pytest.approx((120.0, 50.0, 130.0))


# swapped sign and swapped runs

def test_negative_devices_noise_fails():
    # squared, -120 would give the same 50 uVrms as +120
    with pytest.raises(BenchError, match=r"noise_devices = -120.0 uVrms is not a positive noise"):
        split(log("noise_devices_negative.log"), log("noise_total_130.log"))


def test_swapped_runs_fail(monkeypatch, capsys, tmp_path):
    with pytest.raises(BenchError, match=r"noise_total = 120.0 uVrms is not above noise_devices = 130.0 uVrms"):
        bench(monkeypatch, capsys, tmp_path, "noise_total_130.log", "noise_devices_120.log")
    assert capsys.readouterr().out == ""


def test_equal_runs_fail():
    with pytest.raises(BenchError, match="not above"):
        split(log("noise_total_130.log"), log("noise_total_130.log"))


# garbled logs

@pytest.mark.parametrize("case, message", [
    ("noise_total_cut_line.log", "no figure for noise_uvrms"),
    ("noise_total_cut_value.log", "noise_uvrms is not a number: '1.3e\\+'"),
])
def test_garbled_total_log_fails(monkeypatch, capsys, tmp_path, case, message):
    with pytest.raises(BenchError, match=message):
        bench(monkeypatch, capsys, tmp_path, "noise_devices_120.log", case)
    assert capsys.readouterr().out == ""
