import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dco_sweep import whole_steps  # noqa: E402


@pytest.mark.parametrize("stop_ns, step_ps, expected", [
    (7.309, 2, "7.310"),
    (7.310, 2, "7.310"),
    (7.3101, 1, "7.311"),
    (5.0, 3, "5.001"),
    (6.0, 3, "6.000"),
    (0.3, 3, "0.300"),
])
def test_whole_steps(stop_ns, step_ps, expected):
    assert whole_steps(stop_ns, step_ps) == expected
