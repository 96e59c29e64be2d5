import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

from corvale.waveform import crossings  # noqa: E402

VDD = 0.7
PS = 1e-12


def parse(text):
    values = np.array([float(token) for token in text.replace("+", " ").split()])
    return values[0::2], values[1::2]


def test_clock_points_edges_and_bounds():
    text, bounds, end = divider.clock_points([(100 * PS, 3), (40 * PS, 2)], VDD)
    time, value = parse(text)

    rises = crossings(time, value, VDD / 2, "rise")

    assert rises == pytest.approx([110e-12, 210e-12, 310e-12, 405e-12, 445e-12], abs=1e-15)
    assert np.ravel(bounds) == pytest.approx([100e-12, 400e-12, 400e-12, 480e-12], abs=1e-15)
    assert end == pytest.approx(480e-12, abs=1e-15)


def fb_i_wave(edges):
    time = np.sort(np.concatenate([edges - PS, edges + PS, edges + 30 * PS, edges + 32 * PS, [0.0, 100e-9]]))
    rising = np.isin(time, edges + PS) | np.isin(time, edges + 30 * PS)
    return {"time": time, "v(fb_i)": np.where(rising, VDD, 0.0)}


def ladder_edges(n, rungs, count, delay=50 * PS, wrong=None):
    """I edges of a divider that divides by n, or by n - 1 in the rung numbered wrong."""
    ladder, edges, time = [], [], 10e-9
    for index, frequency in enumerate(rungs):
        period = 1 / frequency
        ladder.append((frequency, (time, time + count * n * period)))
        divide = n - 1 if index == wrong else n
        edges += list(time + delay + divide * period * np.arange(count))
        time += count * n * period
    return ladder, np.array(edges)


@pytest.mark.parametrize("n", [10, 16])
def test_counted_every_rung(n):
    ladder, edges = ladder_edges(n, [8e9, 10e9, 12e9], 3)

    verdicts = divider.counted(n, fb_i_wave(edges), ladder, VDD)

    assert [good for _, good in verdicts] == [True, True, True]
    assert [frequency for frequency, _ in verdicts] == [8e9, 10e9, 12e9]


def test_counted_miscount_in_one_rung():
    ladder, edges = ladder_edges(16, [8e9, 10e9, 12e9], 3, wrong=1)

    verdicts = divider.counted(16, fb_i_wave(edges), ladder, VDD)

    assert [good for _, good in verdicts] == [True, False, True]


def test_counted_stopped_output():
    ladder, edges = ladder_edges(16, [8e9, 10e9, 12e9], 3)

    verdicts = divider.counted(16, fb_i_wave(edges[:4]), ladder, VDD)

    assert [good for _, good in verdicts] == [True, False, False]


def test_rfd_input_keeps_the_input_stage_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((Path(__file__).resolve().parent.parent / "build/netlist/rfd.spice").read_text())
    text = divider.rfd_input(netlist)
    devices = [line.split() for line in text.splitlines() if line[:1] in "Nn"]
    assert len(devices) == divider.RFD_INPUT_TRANSISTORS
    assert all(set(words[1:5]) <= divider.RFD_INPUT_NODES for words in devices)
    assert any("fb_i" in words[1:5] for words in devices) and any("fb_q" in words[1:5] for words in devices)


def test_rfd_input_refuses_a_changed_detector(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rfd ref_clk fb_i fb_q up dn vdd vss\n"
                       "N1p ckb ref_clk vdd vdd pmos_lvt l=20n nfin=4\n.ends\n")
    with pytest.raises(RuntimeError):
        divider.rfd_input(netlist)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(RuntimeError):
        divider.rfd_input(netlist)


def deck_env(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((Path(__file__).resolve().parent.parent / "build/netlist/rfd.spice").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")


@pytest.mark.parametrize("n", [10, 16])
def test_ladder_deck_counts_the_base_clock_first(tmp_path, monkeypatch, n):
    deck_env(tmp_path, monkeypatch)
    fmax = 11e9
    _, stop, rungs, bounds = divider.divider_deck(n, tmp_path, fmax, VDD)
    tdco, reset_end, _, _ = divider.timing(n)

    assert rungs[0] == pytest.approx(n * divider.F_REF)
    assert rungs[1:] == pytest.approx([share * fmax for share in divider.RUNGS])
    assert bounds[0][0] == pytest.approx(reset_end)
    # two divided periods after the rung's settling time, wherever the first I edge falls in four periods
    assert bounds[0][1] - reset_end - divider.RUNG_SETTLE >= (2 * n + 4) * tdco - 1e-15
    assert [b - a for a, b in bounds[1:]] == pytest.approx([divider.RUNG_PERIODS * n / f for f in rungs[1:]])
    assert stop * 1e-9 >= bounds[-1][1]


def test_period_deck_has_no_rungs(tmp_path, monkeypatch):
    deck_env(tmp_path, monkeypatch)
    _, stop, rungs, bounds = divider.divider_deck(12, tmp_path, None, VDD)

    assert rungs == [] and len(bounds) == 1
    assert stop * 1e-9 >= divider.timing(12)[3]


@pytest.mark.parametrize("process, step", [("tt", "3p"), ("ss", "3p"), ("ff", "3p")])
def test_period_deck_steps_at_3ps(tmp_path, monkeypatch, process, step):
    deck_env(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    text, stop, _, _ = divider.divider_deck(16, tmp_path, None, VDD)

    assert f" 0 {step} uic" in text
    # a whole number of steps to the stop
    ceiling = float(step.rstrip("p")) * 1e-3
    assert stop / ceiling == pytest.approx(round(stop / ceiling), abs=1e-6)


def test_unknown_argument_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["divider.py", "ladders"])
    with pytest.raises(RuntimeError, match="unknown arguments"):
        divider.main()


def test_high_figures_pick_the_worst_in_either_order():
    exact = {"n": 10, "high_i": np.array([5.0, 5.02]), "high_q": np.array([4.99])}
    long = {"n": 14, "high_i": np.array([8.01]), "high_q": np.array([7.0, 7.03])}

    for results in ([exact, long], [long, exact]):
        worst, errors = divider.high_figures(results)
        assert worst == pytest.approx(1.01)
        assert errors == 1


def test_high_figures_count_a_short_high_time():
    short = {"n": 16, "high_i": np.array([7.4, 8.0]), "high_q": np.array([8.6, 8.0])}

    worst, errors = divider.high_figures([short])

    assert worst == pytest.approx(0.6) and errors == 2


def test_high_figures_need_high_times():
    with pytest.raises(RuntimeError, match="no high times"):
        divider.high_figures([])
