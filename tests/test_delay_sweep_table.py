import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import delay_sweep_table  # noqa: E402


def test_folder_inside_the_project_is_relative():
    assert delay_sweep_table.shown(ROOT / "build" / "delay_sweep") == "build/delay_sweep"


def test_folder_outside_keeps_only_its_last_parts(tmp_path):
    shown = delay_sweep_table.shown(tmp_path / "runs" / "sweep")
    assert shown == "runs/sweep"
    assert str(tmp_path) not in shown
