import importlib.util
import pathlib
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts/cpu_minutes.py"
spec = importlib.util.spec_from_file_location("cpu_minutes", SCRIPT)
cpu_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_minutes)

# a child that spends about a quarter of a second of CPU
BUSY = [sys.executable, "-c", "import time\nend = time.process_time() + 0.25\nwhile time.process_time() < end: pass"]


def test_children_time_is_counted(tmp_path):
    seconds = cpu_minutes.timed(BUSY, tmp_path / "busy.log")
    assert 0.2 < seconds < 1.0


def test_idle_child_counts_little(tmp_path):
    seconds = cpu_minutes.timed([sys.executable, "-c", "import time; time.sleep(0.3)"], tmp_path / "idle.log")
    assert seconds < 0.2


def test_failed_command_fails(tmp_path):
    with pytest.raises(cpu_minutes.CpuError, match="exited with 3"):
        cpu_minutes.timed([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "fail.log")


def test_bench_names_in_order(tmp_path):
    config = tmp_path / "demo.toml"
    config.write_text('[[bench]]\nname = "trim"\ncommand = "x"\n\n[[bench]]\nname = "wake"\ndeck = "w.sp"\n')
    assert cpu_minutes.benches(config) == ["trim", "wake"]


@pytest.mark.parametrize("text, message", [("kind = 'models'\n", "lists no bench"),
                                           ("[[bench\nname = 'x'\n", "cannot read")])
def test_garbled_configuration_fails(tmp_path, text, message):
    config = tmp_path / "demo.toml"
    config.write_text(text)
    with pytest.raises(cpu_minutes.CpuError, match=message):
        cpu_minutes.benches(config)


def test_run_folders_are_counted(tmp_path):
    for name in ("tt_code_0", "tt_code_4", "ss_cold_code_0"):
        (tmp_path / name).mkdir()
    (tmp_path / "table.md").write_text("")
    assert cpu_minutes.runs(tmp_path) == 3
    assert cpu_minutes.runs(tmp_path / "missing") == 0
