import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_costs  # noqa: E402


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_costs_by_bench_and_corner(tmp_path):
    write(tmp_path / "settle" / "tt", "command.log", "devices = 900\ncpu_minutes = 21.5\n")
    write(tmp_path / "settle" / "ff", "command.log", "cpu_minutes = 30\n")
    write(tmp_path / "dco" / "ss_temp_-40", "command.log", "cpu_minutes = 2\n")
    write(tmp_path / "dco" / "ss_temp_125", "command.log", "cpu_minutes = 3.5\n")
    write(tmp_path / "rfd" / "tt", "run.log", "x\n")
    write(tmp_path / "rfd" / "tt", "post.log", "cpu_minutes = 0.5\n")
    costs = run_costs.bench_costs(tmp_path)
    assert costs["settle"] == {"tt": 21.5, "ff": 30.0}
    assert costs["dco"] == {"ss_temp_-40": 2.0, "ss_temp_125": 3.5}
    lines, total, missing = run_costs.table(costs)
    assert total == pytest.approx(57.5)
    assert missing == 0
    dco = next(line for line in lines if line.startswith("dco"))
    assert "2.0 + 3.5" in dco and dco.rstrip().endswith("5.5")


def test_missing_or_garbled_figure_is_counted(tmp_path):
    write(tmp_path / "lock" / "tt", "command.log", "loop bench failed\n")
    write(tmp_path / "lock" / "ss", "command.log", "cpu_minutes = nan?\n")
    write(tmp_path / "lock" / "ff", "command.log", "cpu_minutes = nan\n")
    costs = run_costs.bench_costs(tmp_path)
    assert costs["lock"] == {"tt": None, "ss": None, "ff": None}
    _, total, missing = run_costs.table(costs)
    assert (total, missing) == (0.0, 3)


def test_no_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_costs.bench_costs(tmp_path / "absent")
    with pytest.raises(FileNotFoundError):
        run_costs.bench_costs(tmp_path)
