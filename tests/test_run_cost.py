"""Run-cost figures of the block benches: device count of a whole deck, summed points, deck figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import run_cost  # noqa: E402
from corvale.errors import MeasurementError  # noqa: E402

CELLS = """.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a vss vss nmos_lvt l=20n nfin=2
.ends
"""

DECK = """bench title
.include cells.spice
vsup vdd 0 0.7
xa in mid vdd 0 inv
.subckt load a vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=1
N2 y a vss vss nmos_lvt l=20n nfin=1
N3 z y vss vss nmos_lvt l=20n nfin=1
.ends
xb mid vdd 0 load
Nc out mid 0 0 nmos_lvt l=20n nfin=2
.control
let x = 1
.endc
.end
"""


def test_deck_devices_counts_top_level_and_own_cells():
    # one inverter, one three-transistor load and a bare transistor after the load's definition
    assert run_cost.deck_devices(DECK, [CELLS]) == 2 + 3 + 1
    assert run_cost.deck_devices(DECK.replace("xb mid vdd 0 load\n", "xb mid vdd 0 load\nxe mid vdd 0 load\n"),
                                 [CELLS]) == 2 + 3 + 3 + 1


def test_deck_devices_fails_on_a_missing_cell():
    with pytest.raises(MeasurementError):
        run_cost.deck_devices(DECK, [])


def test_points_of_every_run_are_summed():
    log = "Transient timepoints = 120\nother\nTransient timepoints = 3000\n"
    assert run_cost.summed_points(log) == 3120
    with pytest.raises(MeasurementError):
        run_cost.summed_points("No. of Data Rows : 12\n")


def write_run(folder, log):
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.log").write_text(log)


def test_deck_figures_from_plan_points_and_cpu(tmp_path):
    write_run(tmp_path, "run cost plan: 1e+04 time points\nTransient timepoints = 6000\n"
              "Transient timepoints = 5000\nngspice CPU 90.00 s\n")
    figures = run_cost.deck_figures(tmp_path)
    assert figures["devices"] == 6
    assert figures["time_points"] == 11000
    assert figures["cpu_minutes"] == pytest.approx(1.5)
    assert figures["cpu_estimate_minutes"] == pytest.approx(6 * 1e4 * 4.5 * 14e-6 / 60, rel=1e-3)


def test_deck_figures_fail_without_plan_or_cpu(tmp_path):
    write_run(tmp_path, "Transient timepoints = 6000\nngspice CPU 90.00 s\n")
    with pytest.raises(MeasurementError):
        run_cost.deck_figures(tmp_path)
    write_run(tmp_path, "run cost plan: 100 time points\nTransient timepoints = 6000\n")
    with pytest.raises(MeasurementError):
        run_cost.deck_figures(tmp_path)
    write_run(tmp_path, "run cost plan: 100 time points\nngspice CPU 9 s\n")
    with pytest.raises(MeasurementError):
        run_cost.deck_figures(tmp_path)


def test_ledger_needs_a_plan_and_points():
    ledger = run_cost.Ledger()
    with pytest.raises(MeasurementError):
        ledger.announce("bench")
    ledger.plan(100, 2000)
    ledger.plan(300, 1000)
    assert ledger.announce("bench") == pytest.approx((100 * 2000 + 300 * 1000) * 4.5 * 14e-6 / 60)
    with pytest.raises(MeasurementError):
        ledger.figures()
    ledger.record("No. of Data Rows : 1500\n", "one")
    ledger.record("Transient timepoints = 700\n", "two")
    figures = ledger.figures()
    assert figures["devices"] == 300
    assert figures["time_points"] == 2200
    with pytest.raises(MeasurementError):
        ledger.record("garbled\n", "three")
