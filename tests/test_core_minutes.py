import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts/core_minutes.py"
spec = importlib.util.spec_from_file_location("core_minutes", SCRIPT)
core_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_minutes)


def make_run(folder, stem):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text("deck\n")
    (folder / f"{stem}.log").write_text("log\n")


def test_known_minutes_per_bench(tmp_path, monkeypatch):
    make_run(tmp_path / "trim/tt_sample_1", "trim_codes")
    make_run(tmp_path / "trim/tt_sample_2", "trim_codes")
    (tmp_path / "trim/tt_sample_2/command.log").write_text("not ngspice\n")
    make_run(tmp_path / "wake/tt_code_0", "run")
    seconds = {"trim/tt_sample_1": 90, "trim/tt_sample_2": 30, "wake/tt_code_0": 12}
    monkeypatch.setattr(core_minutes, "spans", lambda paths: [
        (100, 100 + seconds[str(path.parent.relative_to(tmp_path))]) for path in paths])
    rows = core_minutes.table(tmp_path)
    assert rows == [("trim", 2, 2.0, 90), ("wake", 1, 0.2, 12)]


def test_bench_without_logs_fails(tmp_path):
    (tmp_path / "pd").mkdir()
    with pytest.raises(core_minutes.LogError, match="no ngspice log"):
        core_minutes.table(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(core_minutes.LogError, match="no bench folder"):
        core_minutes.table(tmp_path)
