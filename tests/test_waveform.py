from pathlib import Path

import numpy as np
import pytest

from corvale.errors import MeasurementError
from corvale.waveform import crossings, read_wrdata

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# reader

def test_read_ngspice_file():
    # written by ngspice -b tests/cases/rc_pulse.sp
    data = read_wrdata(CASES / "rc_pulse.txt")

    assert list(data) == ["time", "v(out)", "v(in)", "i(vsup)"]
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(400e-12)
    assert np.all(data["i(vsup)"] == -0.7e-3)
    assert crossings(data["time"], data["v(in)"], 0.35, "rise") == pytest.approx(
        [25e-12, 185e-12, 345e-12], abs=1e-16)
    assert crossings(data["time"], data["v(in)"], 0.35, "fall") == pytest.approx(
        [105e-12, 265e-12], abs=1e-16)


def test_read_drops_repeated_breakpoint(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 0\n 1e-9 0.5\n 1e-9 0.5\n 2e-9 1\n")

    data = read_wrdata(path)

    assert data["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert data["v(a)"] == pytest.approx([0, 0.5, 1])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("0 1\n1 2\n", "numbers, not vector names"),
    ("time v(a)\n0 0\n1e-9 0.5 7\n", "line 3 has 3 values"),
    ("time v(a)\n0 0\n1e-9 O.5\n", "non-numeric"),
    ("time v(a)\n0 0\n1e-9 nan\n", "'nan'"),
    ("time v(a)\n0 0\n", "1 data rows"),
    ("time v(a)\n0 0\n2e-9 1\n1e-9 0.5\n", "not strictly increasing at line 4"),
    ("time v(a)\n0 0\n1e-9 0.5\n1e-9 0.6\n", "not strictly increasing"),
    ("time v(a) v(a)\n0 0 0\n1e-9 1 1\n", "named twice"),
])
def test_read_refuses_garbled_file(tmp_path, text, message):
    path = write(tmp_path, text)

    with pytest.raises(MeasurementError, match=message) as error:
        read_wrdata(path)
    assert str(path) in str(error.value)


def test_read_refuses_missing_file(tmp_path):
    path = tmp_path / "absent.txt"

    with pytest.raises(MeasurementError, match="absent.txt"):
        read_wrdata(path)


# crossings

TRIANGLE_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_of_ramp_by_edge():
    rise = crossings(TRIANGLE_TIME, TRIANGLE, 0.25, "rise")
    fall = crossings(TRIANGLE_TIME, TRIANGLE, 0.25, edge="fall")
    both = crossings(TRIANGLE_TIME, TRIANGLE, 0.25, edge="both")

    assert rise == pytest.approx([0.25e-9, 2.25e-9], abs=1e-18)
    assert fall == pytest.approx([1.75e-9, 3.75e-9], abs=1e-18)
    assert both == pytest.approx([0.25e-9, 1.75e-9, 2.25e-9, 3.75e-9], abs=1e-18)


def test_crossing_at_a_sample_counts_once():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.5, 1.0, 0.5, 0.0]

    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_none():
    assert len(crossings(TRIANGLE_TIME, TRIANGLE, 2.0, "both")) == 0


@pytest.mark.parametrize("time, value, edge, message", [
    ([0, 1, 2], [0, 1], "rise", "3 points but value has 2"),
    ([0, 1, 2], [0, np.nan, 1], "rise", "NaN"),
    ([0], [0], "rise", "need at least 2"),
    ([0, 2, 1], [0, 1, 0], "rise", "not strictly increasing"),
    ([0, 1, 2], [0, 1, 0], "up", "edge must be"),
])
def test_crossings_refuses_bad_input(time, value, edge, message):
    with pytest.raises(MeasurementError, match=message):
        crossings(time, value, 0.5, edge)
