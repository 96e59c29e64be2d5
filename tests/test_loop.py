import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

from corvale.errors import MeasurementError  # noqa: E402

PS = 1e-12
VDD = 0.7
REF = 2.5e-9
PERIOD = 1 / 6.4e9
ELEMENT = 10 * PS
RAMP = 2 * PS


def clock(rises, high):
    """Points of a clock whose rising edges cross VDD / 2 at the given times."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def steps(start, changes):
    """Points of a level that starts at start and takes each (time, value) of changes."""
    times, values, level = [0.0], [start], start
    for time, value in changes:
        times += [time - RAMP / 2, time + RAMP / 2]
        values += [level, value]
        level = value
    return times, values


def wave(stop, **signals):
    """A wrdata-like dictionary sampled at every corner point of every signal."""
    time = np.unique(np.concatenate([np.asarray(points[0]) for points in signals.values()] + [[0.0, stop]]))
    time = time[(time >= 0) & (time <= stop)]
    data = {"time": time}
    for name, (times, values) in signals.items():
        data[name] = np.interp(time, times, values)
    return data


def output_edges(start, stop, offset_at):
    """Output rising edges at the 6.4 GHz grid from start, shifted by offset_at(edge time)."""
    grid = start + PERIOD * np.arange(int((stop - start) / PERIOD) + 1)
    return grid + np.array([offset_at(time) for time in grid])


def taps(start_tap, changes):
    """ksel and kturn counts of a tap that starts at start_tap and moves at each (time, tap)."""
    sel = steps(start_tap, changes)
    turn = steps(40 - start_tap, [(time, 40 - tap) for time, tap in changes])
    return sel, turn


# lock run

def lock_wave(tap_change, offset_at, lost=None, gate_at=8.03e-9, current=-10e-3, start_tap=20):
    # reference edges from 3 ns; the gate opens just after the third, the count starts at the fourth
    stop = 3e-9 + 13 * REF + 0.2e-9
    ref = 3e-9 + REF * np.arange(14)
    out = output_edges(ref[3] - 2 * PERIOD, stop - PERIOD, offset_at)
    if lost is not None:
        out = np.delete(out, lost)
    sel, turn = taps(start_tap, tap_change)
    return wave(stop,
                **{"v(ref_in)": clock(ref, REF / 2), "v(clk_out)": clock(out, PERIOD / 2),
                   "v(gate)": steps(0.0, [(gate_at, VDD)]), "v(ksel)": sel, "v(kturn)": turn,
                   "i(vsup)": ([0.0, stop], [current, current])})


def early_then_corrected(time):
    # 15 ps early, one element later after the tap step that follows the fifth reference edge
    return -15 * PS if time < 3e-9 + 4 * REF + 0.3e-9 else -5 * PS


def test_lock_correction_of_right_sign():
    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 21)], early_then_corrected)
    figures = {}

    assert loop.analyse_lock(data, VDD, ELEMENT, figures, 16, None) == 1
    assert figures["corrections"] == 1
    assert figures["offset_signed_ps"] == pytest.approx(-5, abs=0.01)
    assert figures["offset_ps"] == pytest.approx(5, abs=0.01)
    assert figures["start_error_elements"] == pytest.approx(-1.5, abs=0.001)
    assert figures["dj_pp_ps"] == pytest.approx(10, abs=0.01)
    assert figures["power_mw"] == pytest.approx(7.0, rel=1e-6)


def test_lock_late_output_steps_down():
    def late(time):
        return 15 * PS if time < 3e-9 + 4 * REF + 0.3e-9 else 5 * PS

    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 19)], late)
    figures = {}

    assert loop.analyse_lock(data, VDD, ELEMENT, figures, 16, None) == 1
    assert figures["offset_signed_ps"] == pytest.approx(5, abs=0.01)
    assert figures["offset_ps"] == pytest.approx(5, abs=0.01)
    assert figures["start_error_elements"] == pytest.approx(1.5, abs=0.001)


def test_lock_wrong_signed_correction(capsys):
    # the output is early and the tap steps down, so the output moves earlier still
    def worse(time):
        return -15 * PS if time < 3e-9 + 4 * REF + 0.3e-9 else -25 * PS

    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 19)], worse)

    assert loop.analyse_lock(data, VDD, ELEMENT, {}, 16, None) == 0
    assert "tap 20 to 19" in capsys.readouterr().out


def test_lock_output_that_moves_against_the_tap(capsys):
    def against(time):
        return -15 * PS if time < 3e-9 + 4 * REF + 0.3e-9 else -25 * PS

    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 21)], against)

    assert loop.analyse_lock(data, VDD, ELEMENT, {}, 16, None) == 0
    assert "tap 20 to 21" in capsys.readouterr().out


def test_lock_lost_edge(capsys):
    # the sixth output edge of the counted span is missing, between two reference edges
    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 21)], early_then_corrected, lost=7)

    assert loop.analyse_lock(data, VDD, ELEMENT, {}, 16, None) == 0
    assert "[31, 32, 32, 32, 32]" in capsys.readouterr().out


def test_lock_lost_edge_counted():
    figures = {}
    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 21)], early_then_corrected, lost=7)

    loop.analyse_lock(data, VDD, ELEMENT, figures, 16, None)
    assert (figures["edges_lost"], figures["edges_added"]) == (1, 0)


def test_lock_wrap_down_is_a_step_down():
    # late output at tap 0: the step down wraps to M - 1 = 15 and takes one element off
    def late(time):
        return 15 * PS if time < 3e-9 + 4 * REF + 0.3e-9 else 5 * PS

    figures = {}
    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 15)], late, start_tap=0)

    assert loop.analyse_lock(data, VDD, ELEMENT, figures, 16, -1) == 1
    assert (figures["wraps_up"], figures["wraps_down"]) == (0, 1)
    assert figures["corrections"] == 1


def test_lock_wrap_with_wrong_sign(capsys):
    # early output at tap 0 that wraps down still moves earlier: wrong sign
    def worse(time):
        return -15 * PS if time < 3e-9 + 4 * REF + 0.3e-9 else -25 * PS

    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 15)], worse, start_tap=0)

    assert loop.analyse_lock(data, VDD, ELEMENT, {}, 16, -1) == 0
    assert "tap 0 to 15" in capsys.readouterr().out


def test_lock_without_its_wrap(capsys):
    def late(time):
        return 15 * PS if time < 3e-9 + 4 * REF + 0.3e-9 else 5 * PS

    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 19)], late)

    assert loop.analyse_lock(data, VDD, ELEMENT, {}, 16, -1) == 0
    assert "no wrap down" in capsys.readouterr().out


def test_wraps_count_each_direction():
    top = np.array([38, 39, 39, 24, 25])
    bottom = np.array([1, 0, 15, 15, 14])
    assert loop.wraps(top, top, 16) == (1, 0)
    assert loop.wraps(top[::-1], top[::-1], 16) == (0, 1)
    assert loop.wraps(bottom, bottom, 16) == (0, 1)
    assert loop.wraps(bottom[::-1], bottom[::-1], 16) == (1, 0)
    # a code half way through a change is not settled and counts no wrap
    assert loop.wraps(np.array([39, 39, 24]), np.array([39, 24, 30]), 16) == (0, 0)


def test_lock_without_correction(capsys):
    data = lock_wave([], lambda time: -15 * PS)

    assert loop.analyse_lock(data, VDD, ELEMENT, {}, 16, None) == 0
    assert "no correction" in capsys.readouterr().out


def test_lock_gate_never_opens(capsys):
    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 21)], early_then_corrected, gate_at=1.0)

    assert loop.analyse_lock(data, VDD, ELEMENT, {}, 16, None) == 0
    assert "gate never opened" in capsys.readouterr().out


def test_lock_gate_too_late():
    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 21)], early_then_corrected, gate_at=3e-9 + 5 * REF + 0.02e-9)

    with pytest.raises(loop.LoopError, match="8 reference edges after the gate"):
        loop.analyse_lock(data, VDD, ELEMENT, {}, 16, None)


def test_lock_missing_signal():
    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 21)], early_then_corrected)
    del data["v(gate)"]

    with pytest.raises(MeasurementError, match="no v\\(gate\\)"):
        loop.analyse_lock(data, VDD, ELEMENT, {}, 16, None)


def test_lock_garbled_output():
    data = lock_wave([(3e-9 + 4 * REF + 0.3e-9, 21)], early_then_corrected)
    data["v(clk_out)"][100] = np.nan

    with pytest.raises(MeasurementError, match="NaN"):
        loop.analyse_lock(data, VDD, ELEMENT, {}, 16, None)


# settling run

def settle_wave(offset_at, lock_at, stop_cycles=60, unlock_at=None, start_tap=20, tap_change=()):
    stop = 3e-9 + stop_cycles * REF + 0.2e-9
    ref = 3e-9 + REF * np.arange(stop_cycles + 1)
    out = output_edges(3e-9 - 2 * PERIOD, stop - PERIOD, offset_at)
    changes = [(lock_at, VDD)] + ([(unlock_at, 0.0)] if unlock_at else [])
    sel, turn = taps(start_tap, list(tap_change))
    return wave(stop, **{"v(ref_in)": clock(ref, REF / 2), "v(clk_out)": clock(out, PERIOD / 2),
                         "v(lock)": steps(0.0, changes), "v(ksel)": sel, "v(kturn)": turn})


@pytest.mark.parametrize("offset", [8 * PS, -8 * PS])
def test_settle_offset_sign(offset):
    figures = {}

    assert loop.analyse_settle(settle_wave(lambda time: offset, 3e-9 + 40.3 * REF), 3e-9, VDD, figures, 16, None) == 1
    assert figures["lock_cycle"] == 41
    assert figures["offset_signed_ps"] == pytest.approx(offset / PS, abs=0.01)
    assert figures["offset_ps"] == pytest.approx(abs(offset) / PS, abs=0.01)
    assert figures["dj_pp_ps"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("ppm", [900, -900])
def test_settle_frequency_error_is_jitter(ppm):
    # a residual frequency error drifts 36 ps over the 16-cycle window; a fitted line would hide it
    lock_at = 3e-9 + 40.3 * REF
    start = 3e-9 + 41 * REF

    def drift(time):
        return -ppm * 1e-6 * (time - start)

    figures = {}

    assert loop.analyse_settle(settle_wave(drift, lock_at), 3e-9, VDD, figures, 16, None) == 1
    assert figures["dj_pp_ps"] == pytest.approx(15 * REF * 900e-6 / PS, abs=0.2)
    assert np.sign(figures["offset_signed_ps"]) == -np.sign(ppm)


def test_settle_lock_never_rises(capsys):
    assert loop.analyse_settle(settle_wave(lambda time: 0.0, 1.0), 3e-9, VDD, {}, 16, None) == 0
    assert "never rose" in capsys.readouterr().out


def test_settle_lock_too_late(capsys):
    assert loop.analyse_settle(settle_wave(lambda time: 0.0, 3e-9 + 50.3 * REF), 3e-9, VDD, {}, 16, None) == 0
    assert "fewer than 17" in capsys.readouterr().out


def test_settle_lock_falls(capsys):
    data = settle_wave(lambda time: 0.0, 3e-9 + 30.3 * REF, unlock_at=3e-9 + 52.3 * REF)

    assert loop.analyse_settle(data, 3e-9, VDD, {}, 16, None) == 0
    assert "fell again" in capsys.readouterr().out


def test_settle_wrap_up_in_window():
    figures = {}
    data = settle_wave(lambda time: 0.0, 3e-9 + 40.3 * REF, start_tap=38,
                       tap_change=[(3e-9 + 44.3 * REF, 39), (3e-9 + 48.3 * REF, 24)])

    assert loop.analyse_settle(data, 3e-9, VDD, figures, 16, 1) == 1
    assert (figures["wraps_up"], figures["wraps_down"]) == (1, 0)
    assert (figures["edges_lost"], figures["edges_added"]) == (0, 0)


def test_settle_wrap_before_the_window(capsys):
    data = settle_wave(lambda time: 0.0, 3e-9 + 40.3 * REF, start_tap=39, tap_change=[(3e-9 + 30.3 * REF, 24)])

    assert loop.analyse_settle(data, 3e-9, VDD, {}, 16, 1) == 0
    assert "no wrap up" in capsys.readouterr().out


def test_settle_wrap_the_wrong_way(capsys):
    data = settle_wave(lambda time: 0.0, 3e-9 + 40.3 * REF, start_tap=0, tap_change=[(3e-9 + 45.3 * REF, 15)])

    assert loop.analyse_settle(data, 3e-9, VDD, {}, 16, 1) == 0
    assert "no wrap up" in capsys.readouterr().out


def test_settle_added_edge(capsys):
    # a glitch adds an output edge inside the window
    data = settle_wave(lambda time: 0.0, 3e-9 + 40.3 * REF, start_tap=38,
                       tap_change=[(3e-9 + 48.3 * REF, 23)])
    extra = 3e-9 + 45 * REF + 0.75 * PERIOD
    index = np.searchsorted(data["time"], extra)
    time = np.insert(data["time"], index, [extra - RAMP, extra, extra + RAMP, extra + 2 * RAMP])
    glitch = {name: np.interp(time, data["time"], values) for name, values in data.items() if name != "time"}
    glitch["v(clk_out)"][index:index + 4] = [0.0, VDD, VDD, 0.0]
    glitch["time"] = time
    figures = {}

    assert loop.analyse_settle(glitch, 3e-9, VDD, figures, 16, 1) == 0
    assert figures["edges_added"] == 1
    assert "edge counts" in capsys.readouterr().out


def test_settle_stopped_output():
    # the output stops in the middle of the window
    def offset(time):
        return 0.0 if time < 3e-9 + 50 * REF else 1.0

    with pytest.raises(MeasurementError, match="no output edge"):
        loop.analyse_settle(settle_wave(offset, 3e-9 + 40.3 * REF), 3e-9, VDD, {}, 16, None)


# codes

def test_codes_at_make_and_break():
    sel, turn = taps(20, [(1.0e-9, 21)])
    # break follows make by 100 ps
    turn = steps(20, [(1.1e-9, 19)])
    data = wave(2e-9, **{"v(ksel)": sel, "v(kturn)": turn})

    sel_tap, turn_tap = loop.codes_at(data, [0.5e-9, 1.05e-9, 1.5e-9])

    assert sel_tap.tolist() == [20, 21, 21]
    assert turn_tap.tolist() == [20, 20, 21]


def test_codes_at_refuses_time_outside():
    sel, turn = taps(20, [])
    data = wave(2e-9, **{"v(ksel)": sel, "v(kturn)": turn})

    with pytest.raises(MeasurementError, match="outside the waveform"):
        loop.codes_at(data, [1e-9, 3e-9])


def test_codes_at_refuses_garbled_count():
    sel, turn = taps(20, [])
    data = wave(2e-9, **{"v(ksel)": sel, "v(kturn)": turn})
    data["v(kturn)"] = data["v(kturn)"] + 30

    with pytest.raises(MeasurementError, match="outside 0 to 40"):
        loop.codes_at(data, [1e-9])


def test_codes_at_refuses_missing_probe():
    sel, _ = taps(20, [])
    data = wave(2e-9, **{"v(ksel)": sel})

    with pytest.raises(MeasurementError, match="no v\\(kturn\\)"):
        loop.codes_at(data, [1e-9])


# Supply branches

def test_supply_branches_leave_out_the_behavioural_blocks():
    assert set(loop.supply_branches("lock")) == set(loop.BRANCHES)
    assert set(loop.supply_branches("settle")) == set(loop.BRANCHES) - {"dco", "fbd"}
    assert len(set(loop.BRANCHES.values())) == len(loop.BRANCHES)
