import numpy as np
import pytest

from corvale.errors import MeasurementError
from corvale.timing import (dj_pp, edge_counts, frequency, mean_offset, offsets,
                            supply_power, tie, worst)
from corvale.waveform import crossings

PS = 1e-12
PERIOD = 1 / 6.4e9


def clock(count=64, start=50 * PS):
    return start + PERIOD * np.arange(count)


# frequency

def test_frequency_of_sampled_sine():
    time = np.arange(0, 5e-9, 1 * PS)
    value = np.sin(2 * np.pi * 6.4e9 * time + 0.3)

    edges = crossings(time, value, 0.0, "rise")

    assert frequency(edges) == pytest.approx(6.4e9, rel=1e-6)


def test_frequency_of_sampled_square_wave():
    # edges of about 5 ps, so interpolation is exact enough
    time = np.arange(0, 5e-9, 1 * PS)
    value = 0.35 + 0.35 * np.clip(5 * np.sin(2 * np.pi * 6.4e9 * time + 0.3), -1, 1)

    edges = crossings(time, value, 0.35, "fall")

    assert frequency(edges) == pytest.approx(6.4e9, rel=1e-6)


@pytest.mark.parametrize("edges, message", [
    ([1e-9], "need at least 2"),
    ([1e-9, 1e-9], "not strictly increasing"),
    ([2e-9, 1e-9], "not strictly increasing"),
    ([1e-9, np.nan], "NaN"),
])
def test_frequency_refuses_bad_edges(edges, message):
    with pytest.raises(MeasurementError, match=message):
        frequency(edges)


# time interval error

def test_tie_of_phase_step():
    edges = clock()
    edges[32:] += 10 * PS

    assert dj_pp(edges, PERIOD) == pytest.approx(10 * PS, abs=1e-3 * PS)
    assert tie(edges, PERIOD)[0] == pytest.approx(-5 * PS, abs=1e-3 * PS)


def test_tie_of_sinusoidal_phase():
    index = np.arange(256)
    edges = clock(256) + 4 * PS * np.cos(2 * np.pi * index / 16)

    error = tie(edges, PERIOD)

    assert dj_pp(edges, PERIOD) == pytest.approx(8 * PS, abs=1e-3 * PS)
    assert error[0] == pytest.approx(4 * PS, abs=1e-3 * PS)
    assert error[8] == pytest.approx(-4 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("early, late", [(3 * PS, -1 * PS), (-1 * PS, 3 * PS)])
def test_dj_pp_either_order(early, late):
    edges = clock(16)
    edges[3] += early
    edges[11] += late

    assert dj_pp(edges, PERIOD) == pytest.approx(4 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("ppm", [900, -900])
def test_dj_pp_keeps_frequency_error(ppm):
    # 40 reference cycles at 6.4 GHz, 900 ppm off: 90 ps of drift that a fitted line removes
    reference = 50 * PS + 2.5e-9 * np.arange(41)
    edges = 50 * PS + PERIOD / (1 + ppm * 1e-6) * np.arange(640)
    index = np.arange(640)
    fitted = edges - np.polyval(np.polyfit(index, edges, 1), index)
    drift = 639 * PERIOD * ppm * 1e-6 / (1 + ppm * 1e-6)

    error = tie(edges, PERIOD, reference)

    assert np.ptp(fitted) < 0.01 * PS
    assert dj_pp(edges, PERIOD, reference) == pytest.approx(abs(drift), abs=0.01 * PS)
    assert dj_pp(edges, PERIOD) == pytest.approx(abs(drift), abs=0.01 * PS)
    assert error[0] == pytest.approx(0, abs=1e-3 * PS)
    assert error[-1] == pytest.approx(-drift, abs=0.01 * PS)


@pytest.mark.parametrize("shift", [12 * PS, -12 * PS])
def test_tie_against_reference_grid(shift):
    reference = 50 * PS + 2.5e-9 * np.arange(5)
    edges = clock(64) + shift

    error = tie(edges, PERIOD, reference)

    assert error == pytest.approx(np.full(64, shift), abs=1e-3 * PS)


def test_tie_with_a_late_reference_edge_count():
    # the output starts one period after the first reference edge; the grid still fits it
    reference = 50 * PS + 2.5e-9 * np.arange(3)
    edges = clock(40, start=50 * PS + PERIOD - 3 * PS)

    assert tie(edges, PERIOD, reference) == pytest.approx(np.full(40, -3 * PS), abs=1e-3 * PS)


def test_tie_refuses_reference_off_grid():
    # 2.5 ns is 15.5 periods of 6.2 GHz
    reference = 2.5e-9 * np.arange(3)

    with pytest.raises(MeasurementError, match="not a whole number of periods"):
        tie(clock(40), 2.5e-9 / 15.5, reference)


def test_tie_refuses_two_edges():
    with pytest.raises(MeasurementError, match="need at least 3"):
        tie(clock(2), PERIOD)


@pytest.mark.parametrize("reference", [[], [np.nan], [2e-9, 1e-9]])
def test_tie_refuses_bad_reference(reference):
    with pytest.raises(MeasurementError, match="reference edges"):
        tie(clock(8), PERIOD, reference)


def test_tie_refuses_bad_period():
    with pytest.raises(MeasurementError, match="positive"):
        tie(clock(8), -PERIOD)


# offsets

@pytest.mark.parametrize("shift", [12 * PS, -12 * PS])
def test_offsets_sign(shift):
    reference = clock(20)
    output = reference + shift

    assert offsets(output, reference) == pytest.approx(np.full(20, shift), abs=1e-3 * PS)
    assert mean_offset(output, reference, PERIOD) == pytest.approx(shift, abs=1e-3 * PS)


def test_offsets_with_extra_output_edges():
    reference = clock(20)[::2]
    output = clock(20) + 12 * PS

    assert mean_offset(output, reference) == pytest.approx(12 * PS, abs=1e-3 * PS)


def test_offsets_refuses_stopped_output():
    reference = clock(20)
    output = reference[:12] + 12 * PS

    with pytest.raises(MeasurementError, match="8 of 20 reference edges"):
        offsets(output, reference)


def test_offsets_refuses_missing_output():
    with pytest.raises(MeasurementError, match="output edges"):
        offsets([], clock(4), PERIOD)
    with pytest.raises(MeasurementError, match="need at least 2"):
        offsets(clock(1), clock(4))


# edge counts

def test_edge_counts_half_open_windows():
    edges = [0.5, 1.0, 1.5, 2.5, 3.0]

    counts = edge_counts(edges, [0.0, 1.0, 2.0, 3.0])

    assert counts.tolist() == [1, 2, 1]
    assert counts.dtype.kind == "i"


@pytest.mark.parametrize("boundaries", [[1.0], [0.0, 2.0, 1.0], [0.0, np.nan, 2.0]])
def test_edge_counts_refuses_bad_boundaries(boundaries):
    with pytest.raises(MeasurementError, match="boundaries"):
        edge_counts([0.5], boundaries)


@pytest.mark.parametrize("edges", [[0.5, np.nan, 1.5], [np.inf, 0.5]])
def test_edge_counts_refuses_missing_values(edges):
    # a NaN would sort last and drop out of every window without a word
    with pytest.raises(MeasurementError, match="NaN or infinity"):
        edge_counts(edges, [0.0, 1.0, 2.0])


def test_edge_counts_refuses_two_dimensions():
    with pytest.raises(MeasurementError, match="one-dimensional"):
        edge_counts([[0.5, 1.5]], [0.0, 1.0, 2.0])


# supply power

def test_supply_power_constant():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -2e-3)

    assert supply_power(time, current, 0.7, 0.1e-9, 0.95e-9) == pytest.approx(1.4e-3, rel=1e-9)


def test_supply_power_two_levels():
    # dense samples on the low level keep a plain sample mean from passing
    time = np.concatenate((np.linspace(0, 5e-9, 501), np.linspace(5.001e-9, 10e-9, 6)))
    current = np.where(time <= 5e-9, -1e-3, -3e-3)

    assert supply_power(time, current, 0.7, 0.0, 5e-9) == pytest.approx(0.7e-3, rel=1e-9)
    assert supply_power(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-9)
    assert supply_power(time, current, 0.7, 3e-9, 7e-9) == pytest.approx(1.4e-3, rel=1e-3)


@pytest.mark.parametrize("start, stop, message", [
    (-1e-9, 0.5e-9, "outside the data"),
    (0.2e-9, 1.5e-9, "outside the data"),
    (0.5e-9, 0.5e-9, "not after start"),
    (0.6e-9, 0.5e-9, "not after start"),
])
def test_supply_power_refuses_bad_window(start, stop, message):
    time = np.linspace(0, 1e-9, 11)

    with pytest.raises(MeasurementError, match=message):
        supply_power(time, np.full(11, -2e-3), 0.7, start, stop)


# worst

@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0], -3.0),
    ([2.0, -3.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
])
def test_worst_by_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_refuses_empty():
    with pytest.raises(MeasurementError):
        worst([])
