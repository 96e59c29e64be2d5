import sys
from pathlib import Path

import numpy as np
import pytest

from corvale.errors import MeasurementError
from corvale.rotation import Edges, high_periods, quadrant_track, tally

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rfd_divider  # noqa: E402

T_REF = 2.5e-9


def divided_clock(error, periods, high=0.5, start=1e-9):
    """Edges of an ideal divided clock with fb_q a quarter period behind fb_i."""
    t_fb = T_REF / (1 + error)
    rise = start + t_fb * np.arange(periods)
    return Edges(rise, rise + high * t_fb, rise + t_fb / 4, rise + (high + 0.25) * t_fb)


def samples(count, start=3.3e-9):
    return start + T_REF * np.arange(count)


# positions

@pytest.mark.parametrize("error, turns", [(0.01, 1), (0.02, 2), (-0.01, -1), (-0.02, -2)])
def test_track_counts_quarter_turns_with_sign(error, turns):
    # 100 cycles at 1 % drift one whole turn, so four quarter turns
    edges = divided_clock(error, 110)

    track = quadrant_track(edges, samples(101))

    assert track[-1] - track[0] == 4 * turns


def test_position_steps_at_each_edge():
    edges = Edges([1e-9, 3e-9], [2e-9], [1.5e-9, 3.5e-9], [2.5e-9])

    positions = edges.position([1.2e-9, 1.7e-9, 2.2e-9, 2.7e-9, 3.2e-9])

    assert list(np.diff(positions)) == [1, 1, 1, 1]


def test_distance_to_nearest_edge():
    edges = Edges([1e-9, 3e-9], [2e-9], [1.5e-9], [2.5e-9])

    assert edges.distance([1.1e-9, 1.45e-9, 2.9e-9]) == pytest.approx([0.1e-9, 0.05e-9, 0.1e-9])


def test_swapped_quadrature_fails():
    t_fb = T_REF / 1.01
    rise = 1e-9 + t_fb * np.arange(5)

    with pytest.raises(MeasurementError, match="quadrature order"):
        Edges(rise + t_fb / 4, rise + 0.75 * t_fb, rise, rise + t_fb / 2)


def test_sample_outside_edges_fails():
    edges = divided_clock(0.01, 4)

    with pytest.raises(MeasurementError, match="outside"):
        quadrant_track(edges, samples(10))


def test_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        Edges([1e-9, np.nan], [2e-9], [1.5e-9], [2.5e-9])
    with pytest.raises(MeasurementError):
        Edges([], [], [], [1e-9])


# tally

def test_tally_right_and_wrong_follow_the_error_sign():
    track = [0, 1, 1, 2, 3]
    dn = [1, 0, 1, 0]
    up = [0, 0, 0, 1]

    fast = tally(track, up, dn, 1)
    slow = tally([-value for value in track], dn, up, -1)

    assert fast == {"expected": 3, "right": 2, "wrong": 1, "missing": 1, "extra": 0}
    assert slow == {"expected": -3, "right": 2, "wrong": 1, "missing": 1, "extra": 0}


def test_tally_counts_a_skipped_quadrant_as_two_missing():
    result = tally([0, 1, 3, 4], [0, 0, 0], [1, 0, 1], 1)

    assert result["missing"] == 2 and result["wrong"] == 0


def test_tally_counts_extra_pulses_and_both_high_as_wrong():
    assert tally([0, 1, 1], [0, 0], [1, 1], 1)["extra"] == 1
    assert tally([0, 1, 2], [1, 0], [1, 1], 1)["wrong"] == 1


def test_tally_rejects_a_window_without_a_turn_or_of_the_other_sign():
    with pytest.raises(MeasurementError, match="quarter turns"):
        tally([0, 0, 0], [0, 0], [0, 0], 1)
    with pytest.raises(MeasurementError, match="quarter turns"):
        tally([0, -1, -2], [1, 1], [0, 0], 1)


def test_tally_rejects_outputs_of_the_wrong_length():
    with pytest.raises(MeasurementError, match="outputs"):
        tally([0, 1, 2], [0], [1, 1], 1)


# high time

def pulse_train(high, count=5, period=10e-9, start=3e-9):
    rises = start + period * np.arange(count)
    return rises, rises + high * period / 10


def test_high_periods_of_a_known_clock():
    rises, falls = pulse_train(5)

    assert high_periods(rises, falls, 1e-9) == pytest.approx([5.0] * 5)


def test_high_periods_tells_six_tenths_from_half_and_a_factor_of_two():
    rises, falls = pulse_train(6)
    assert high_periods(rises, falls, 1e-9) == pytest.approx([6.0] * 5)

    rises, falls = pulse_train(5)
    assert high_periods(rises, falls, 2e-9) == pytest.approx([2.5] * 5)


def test_high_periods_with_swapped_edges_gives_the_low_time():
    rises, falls = pulse_train(6)

    assert high_periods(falls, rises, 1e-9) == pytest.approx([4.0] * 4)


def test_high_periods_leaves_out_pulses_cut_by_the_window():
    rises, falls = pulse_train(6)

    # a fall before the first rise and a last rise without its fall
    result = high_periods(rises[1:], falls[:-1], 1e-9)

    assert result == pytest.approx([6.0] * 3)


@pytest.mark.parametrize("rises, falls, period, message", [
    ([], [], 1e-9, "no fall"),
    ([1e-9, 2e-9], [], 1e-9, "no fall"),
    ([1e-9, 2e-9, 3e-9], [1.5e-9], 1e-9, "rises against"),
    ([1e-9, 3e-9], [1.5e-9, 2.5e-9, 3.5e-9], 1e-9, "rises against"),
    ([1e-9, 1.2e-9, 3e-9], [1.5e-9, 3.5e-9], 1e-9, "alternate"),
    ([1e-9, np.nan], [1.5e-9, 2.5e-9], 1e-9, "finite"),
    ([2e-9, 1e-9], [1.5e-9, 2.5e-9], 1e-9, "increase"),
    ([1e-9, 2e-9], [1.5e-9, 2.5e-9], 0.0, "period"),
    ([[1e-9]], [1.5e-9], 1e-9, "finite list"),
])
def test_high_periods_refuses_a_missing_or_garbled_input(rises, falls, period, message):
    with pytest.raises(MeasurementError, match=message):
        high_periods(rises, falls, period)


# bench placement

def test_boundaries_at_odd_and_even_half_ratio():
    assert rfd_divider.boundary_periods(10) == (0.0, 2.5, 5.0, 7.5)
    assert rfd_divider.boundary_periods(14) == (0.0, 3.5, 7.0, 10.5)
    assert rfd_divider.boundary_periods(16) == (0.0, 4.0, 8.0, 12.0)


@pytest.mark.parametrize("case, target, offset", [((12, 0.01), 1, 12e-12), ((14, -0.24), 0, 15e-12)])
def test_place_puts_the_sample_at_the_offset(case, target, offset):
    n, error = case
    period, _, ready = rfd_divider.timing(n, error)
    first_rise = 7.3e-9

    ref_start = rfd_divider.place(case, first_rise, target, 4, offset)

    sample = ref_start + rfd_divider.REF_EDGE / 2 + rfd_divider.REF_DELAY + 4 * T_REF
    edge = first_rise + rfd_divider.boundary_periods(n)[target] * period
    phase = (sample - edge) % (n * period)
    assert phase == pytest.approx(offset, abs=1e-15)
    assert ready <= ref_start + 4 * T_REF + 1e-15


# bench measurement on synthetic waveforms

def synthetic_run(n, error, high=0.5, ref_first=4.3e-9, cycles=8, vdd=0.7, swap=False):
    """Ideal divided clock, reference and detector outputs on a 1 ps grid."""
    time = np.arange(0, ref_first + (cycles + 1) * T_REF, 1e-12)
    t_fb = T_REF / (1 + error)
    phase = ((time - 2e-9) / t_fb) % 1.0
    running = time >= 2e-9
    fb_i = running & (phase < high)
    fb_q = running & (((phase - 0.25) % 1.0) < high)
    if swap:
        fb_i, fb_q = fb_q, fb_i
    ref_edges = ref_first + T_REF * np.arange(cycles + 1)
    ref_clk = np.zeros_like(time, dtype=bool)
    for edge in ref_edges:
        ref_clk |= (time >= edge) & (time < edge + T_REF / 2)

    # the detector's decode of the previous and present samples, 30 ps after each edge
    index = np.searchsorted(time, ref_edges)
    i_s, q_s = fb_i[index], fb_q[index]
    up = np.zeros_like(time, dtype=bool)
    dn = np.zeros_like(time, dtype=bool)
    for k in range(1, len(ref_edges)):
        parity = i_s[k - 1] ^ q_s[k - 1] ^ i_s[k] ^ q_s[k]
        direction = i_s[k - 1] ^ q_s[k]
        span = (time >= ref_edges[k] + 30e-12) & (time < ref_edges[k] + T_REF + 30e-12)
        up |= span & parity & direction
        dn |= span & parity & ~direction
    return {"time": time, "v(fb_i)": vdd * fb_i, "v(fb_q)": vdd * fb_q, "v(ref_clk)": vdd * ref_clk,
            "v(up)": vdd * up, "v(dn)": vdd * dn}


@pytest.mark.parametrize("n", [10, 16])
@pytest.mark.parametrize("error", [0.24, -0.24])
def test_measure_counts_an_ideal_detector_at_half_duty(n, error):
    result = rfd_divider.measure((n, error), synthetic_run(n, error), 0.7, 4.2e-9)

    assert result["wrong"] == 0 and result["missing"] == 0 and result["extra"] == 0
    assert result["expected"] * np.sign(error) >= 3


def test_measure_finds_the_skipped_quadrant_at_six_tenths_duty():
    # fb_i high for 0.6 of a turn leaves a 0.15-turn low-low quadrant, which a 0.24-turn step
    # jumps when reference edge 3 sits at 0.80 of a turn
    ref_first = 2e-9 + 4.80 * T_REF / 1.24 - 3 * T_REF
    result = rfd_divider.measure((10, 0.24), synthetic_run(10, 0.24, high=0.6, ref_first=ref_first), 0.7,
                                 ref_first - 0.1e-9)

    assert result["missing"] >= 2 and result["wrong"] == 0


def test_measure_rejects_swapped_inputs():
    with pytest.raises(MeasurementError, match="quadrature order"):
        rfd_divider.measure((16, 0.24), synthetic_run(16, 0.24, swap=True), 0.7, 4.2e-9)


def test_measure_needs_enough_reference_edges():
    data = synthetic_run(16, 0.24, cycles=3)

    with pytest.raises(RuntimeError, match="reference edges"):
        rfd_divider.measure((16, 0.24), data, 0.7, 4.2e-9)


def test_launch_carries_the_first_fb_i_edge_to_every_error():
    probe = (12, rfd_divider.PROBE_ERROR)
    start = rfd_divider.SOURCE_START + rfd_divider.SOURCE_EDGE / 2
    period = rfd_divider.timing(*probe)[0]
    halves, delay = rfd_divider.launch(probe, start + 22 * period / 2 + 31e-12)
    assert halves == 22 and delay == pytest.approx(31e-12, abs=1e-16)

    for error in (0.24, 0.01, -0.01):
        other = rfd_divider.timing(12, error)[0]
        assert rfd_divider.first_rise((12, error), halves, delay) == pytest.approx(start + 11 * other + 31e-12)
    # a slower or faster DCO moves the edge by whole half periods, never by the delay
    assert rfd_divider.first_rise((12, 0.24), halves, delay) < rfd_divider.first_rise(probe, halves, delay)
