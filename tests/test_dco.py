import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from corvale.errors import MeasurementError  # noqa: E402
from dco import lsb_settling, step_ps  # noqa: E402

PERIOD = 156e-12
TOGGLE = 4.4e-9
BEFORE = (TOGGLE - 21 * PERIOD, TOGGLE - PERIOD / 2)
AFTER = (TOGGLE + 4e-9, TOGGLE + 4e-9 + 20 * PERIOD)


def edges(step=5e-4, tau=0.5e-9, count=80, drift=2e-4, noise=0.0, seed=1):
    """Rising edges of an untoggled run and of one whose frequency steps up by step at TOGGLE.

    Both share a slow drift of the period. The toggled run's lead is step times the time since
    the toggle less an exponential settling deficit, so the answers are known in closed form.
    """
    index = np.arange(count)
    reference = 0.3e-9 + index * PERIOD * (1 + drift * index / count)
    since = np.clip(reference - TOGGLE, 0, None)
    lead = step * (since - tau * (1 - np.exp(-since / tau)))
    toggled = reference - lead
    if noise:
        toggled = toggled + np.random.default_rng(seed).normal(0, noise, count)
    return toggled, reference


def expected_share(tau, cycle=2.5e-9):
    return 1 - tau * (1 - math.exp(-cycle / tau)) / cycle


def test_known_settling():
    toggled, reference = edges()
    step, share, settle, tau, floor = lsb_settling(toggled, reference, TOGGLE, BEFORE, AFTER, +1)
    assert floor < 0.01e-9
    assert step == pytest.approx(5e-4, rel=0.02)
    assert share == pytest.approx(expected_share(0.5e-9), abs=0.01)
    assert tau == pytest.approx(0.5e-9, rel=0.05)
    assert settle == pytest.approx(0.5e-9 * math.log(10), rel=0.05)


def test_twice_the_time_constant_is_caught():
    fast = lsb_settling(*edges(tau=0.5e-9), TOGGLE, BEFORE, AFTER, +1)
    slow = lsb_settling(*edges(tau=1e-9), TOGGLE, BEFORE, AFTER, +1)
    assert slow[1] == pytest.approx(expected_share(1e-9), abs=0.01)
    assert slow[1] < fast[1] - 0.08
    assert slow[2] == pytest.approx(2 * fast[2], rel=0.05)
    assert slow[3] == pytest.approx(2 * fast[3], rel=0.05)


def test_twice_the_step_is_caught():
    single = lsb_settling(*edges(step=5e-4), TOGGLE, BEFORE, AFTER, +1)
    double = lsb_settling(*edges(step=1e-3), TOGGLE, BEFORE, AFTER, +1)
    assert double[0] == pytest.approx(2 * single[0], rel=0.02)
    assert double[1] == pytest.approx(single[1], abs=0.01)


def test_a_step_of_the_wrong_sign_fails():
    toggled, reference = edges(step=-5e-4)
    with pytest.raises(MeasurementError, match="sign"):
        lsb_settling(toggled, reference, TOGGLE, BEFORE, AFTER, +1)
    assert lsb_settling(toggled, reference, TOGGLE, BEFORE, AFTER, -1)[0] == pytest.approx(-5e-4, rel=0.02)


def test_swapped_runs_read_the_opposite_step():
    toggled, reference = edges()
    with pytest.raises(MeasurementError, match="sign"):
        lsb_settling(reference, toggled, TOGGLE, BEFORE, AFTER, +1)


def test_edge_noise_of_the_step_plan_averages_out():
    quiet = lsb_settling(*edges(), TOGGLE, BEFORE, AFTER, +1)
    noisy = lsb_settling(*edges(noise=0.05e-12), TOGGLE, BEFORE, AFTER, +1)
    assert noisy[0] == pytest.approx(quiet[0], rel=0.1)
    assert noisy[1] == pytest.approx(quiet[1], abs=0.05)
    assert noisy[3] == pytest.approx(quiet[3], rel=0.25)


def test_a_settling_inside_the_noise_reads_the_floor():
    toggled, reference = edges(tau=1e-12, noise=0.05e-12)
    step, share, settle, tau, floor = lsb_settling(toggled, reference, TOGGLE, BEFORE, AFTER, +1)
    assert floor > 0.02e-9
    assert settle == pytest.approx(math.log(10) * max(tau, floor))
    assert share == pytest.approx(1.0, abs=0.05)


def test_a_toggled_run_ahead_of_its_settled_line_fails():
    _, reference = edges()
    since = np.clip(reference - TOGGLE, 0, None)
    toggled = reference - 5e-4 * (since + 0.2e-9 * (since > 0))
    with pytest.raises(MeasurementError, match="ahead"):
        lsb_settling(toggled, reference, TOGGLE, BEFORE, AFTER, +1)


@pytest.mark.parametrize("garble", ["short", "nan", "unpaired", "backwards", "windows", "uncovered"])
def test_garbled_or_missing_input_fails(garble):
    toggled, reference = edges()
    before, after = BEFORE, AFTER
    if garble == "short":
        toggled = toggled[:10]
    elif garble == "nan":
        toggled[30] = np.nan
    elif garble == "unpaired":
        toggled = toggled[1:]
    elif garble == "backwards":
        reference = reference[::-1]
    elif garble == "windows":
        before, after = AFTER, BEFORE
    else:
        toggled, reference = toggled[:40], reference[:40]
    with pytest.raises(MeasurementError):
        lsb_settling(toggled, reference, TOGGLE, before, after, +1)


@pytest.mark.parametrize("period, expected", [(156e-12, 3), (55e-12, 1), (20e-12, 1), (460e-12, 9)])
def test_step_is_a_fiftieth_of_the_period(period, expected):
    assert step_ps(period) == expected
