import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dco_sweep import device_count, whole_steps  # noqa: E402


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


@pytest.mark.parametrize("stop_ns, step_ps, expected", [
    (11.7777, 1.6, "11.7792"),
    (4.0, 1.6, "4.000"),
    (4.0001, 0.5, "4.0005"),
])
def test_whole_steps_of_a_tenth_of_a_ps(stop_ns, step_ps, expected):
    assert whole_steps(stop_ns, step_ps) == expected


# load cells with one, two and three transistors
STUBS = (".subckt fbd_clkbuf a ckb ck vdd vss\nN1 ckb a vss vss nmos_lvt l=20n nfin=3\n.ends\n"
         ".subckt dl_element fi sel turn ri fo ro vdd vss\nN1 fo fi vss vss nmos_lvt l=20n nfin=2\n"
         "N2 ro ri vss vss nmos_lvt l=20n nfin=2\n.ends\n"
         ".subckt dl_strobe req clk strobe vdd vss\nN1 a clk vss vss nmos_lvt l=20n nfin=1\n"
         "N2 b a vss vss nmos_lvt l=20n nfin=1\nN3 strobe b vss vss nmos_lvt l=20n nfin=1\n.ends\n")
DCO = (".subckt dco a b vdd vss\nN1 a b vdd vdd pmos_lvt l=20n nfin=2\n"
       "N2 a b vss vss nmos_lvt l=20n nfin=2\nR1 a b 1k\n.ends\n")


def test_device_count_of_a_deck(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(DCO + STUBS)
    # two in the dco, one in the clock buffer, two in each of two elements, three in the strobe,
    # four in the driver
    assert device_count(netlist) == 2 + 1 + 2 * 2 + 3 + 4
    assert device_count(netlist, driver=False) == 2 + 1 + 2 * 2 + 3


def test_device_count_needs_the_dco(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(".subckt other a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n.ends\n" + STUBS)
    with pytest.raises(ValueError):
        device_count(netlist)


def test_load_cells_adds_only_what_the_netlist_lacks(tmp_path, monkeypatch):
    import dco_sweep
    built = tmp_path / "build" / "netlist"
    built.mkdir(parents=True)
    for cell in dco_sweep.LOAD_CELLS:
        (built / f"{cell}.spice").write_text(f".subckt {cell} a\n* built {cell}\n.ends\n")
    monkeypatch.setattr(dco_sweep, "ROOT", tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DCO + ".SUBCKT dl_element fi sel turn ri fo ro vdd vss\n.ends\n")
    added = dco_sweep.load_cells(netlist)
    assert "built fbd_clkbuf" in added and "built dl_strobe" in added
    assert "built dl_element" not in added
    netlist.write_text(DCO + STUBS)
    assert dco_sweep.load_cells(netlist) == ""


def test_load_cells_fails_on_a_cell_neither_given_nor_built(tmp_path, monkeypatch):
    import dco_sweep
    monkeypatch.setattr(dco_sweep, "ROOT", tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DCO)
    with pytest.raises(OSError):
        dco_sweep.load_cells(netlist)


def fake_runs(monkeypatch, failures):
    """dco_sweep._run replaced: the probe reads 1 GHz, and main runs fail with the given errors
    before one succeeds at 0.9 GHz. Returns the stop times that the main runs asked for."""
    import dco_sweep
    from corvale import ngspice
    stops, left = [], list(failures)

    def run(folder, name, deck, tally=None):
        if name.startswith("probe"):
            return {"freq": 1e9, "power": 1e-3}
        stops.append(float(deck.split("tran 1p ")[1].split("n")[0]))
        if left:
            raise ngspice.SimulationError(left.pop(0))
        return {"freq": 0.9e9, "power": 1e-3}

    monkeypatch.setattr(dco_sweep, "_run", run)
    monkeypatch.setattr(dco_sweep, "load_cells", lambda netlist: "")
    return dco_sweep, stops


def test_run_too_short_for_its_last_edge_runs_again_longer(tmp_path, monkeypatch):
    dco_sweep, stops = fake_runs(monkeypatch, ["dco_c15_f511: ngspice printed 'Error: measure  t_last  when(WHEN) : out of interval'"])
    found = dco_sweep.sweep([(15, 511)], tmp_path, tmp_path / "h.sp", tmp_path / "n.sp", step_ps=1)
    assert found == [0.9e9]
    assert len(stops) == 2 and stops[1] == pytest.approx(1.5 * stops[0], rel=1e-3)


def test_other_failures_and_a_second_short_run_still_fail(tmp_path, monkeypatch):
    from corvale import ngspice
    dco_sweep, _ = fake_runs(monkeypatch, ["dco_c0_f0: ngspice printed 'Timestep too small'"])
    with pytest.raises(ngspice.SimulationError, match="Timestep"):
        dco_sweep.sweep([(0, 0)], tmp_path, tmp_path / "h.sp", tmp_path / "n.sp", step_ps=1)
    short = "dco_c15_f511: ngspice printed 'Error: measure  t_last  when(WHEN) : out of interval'"
    dco_sweep, _ = fake_runs(monkeypatch, [short, short])
    with pytest.raises(ngspice.SimulationError, match="out of interval"):
        dco_sweep.sweep([(15, 511)], tmp_path, tmp_path / "h.sp", tmp_path / "n.sp", step_ps=1)


def test_a_given_length_too_short_also_runs_again(tmp_path, monkeypatch):
    dco_sweep, stops = fake_runs(monkeypatch, ["dco_c15_f511: ngspice printed 'Error: measure  t_last  when(WHEN) : out of interval'"])
    found = dco_sweep.sweep([(15, 511)], tmp_path, tmp_path / "h.sp", tmp_path / "n.sp", stop_ns=20.0, step_ps=1)
    assert found == [0.9e9]
    assert stops == pytest.approx([20.0, 30.0])


def stepping_runs(monkeypatch, tmp_path, logs):
    """dco_sweep._run replaced: each call writes the next log and fails, until the logs run out."""
    import dco_sweep
    from corvale import ngspice
    steps, left = [], list(logs)

    def run(folder, name, deck, tally=None):
        steps.append(deck)
        if left:
            (tmp_path / f"{name}.log").write_text(left.pop(0))
            raise ngspice.SimulationError(f"{name}: ngspice printed 'Timestep too small'")
        return {"freq": 1e9, "power": 1e-3}

    monkeypatch.setattr(dco_sweep, "_run", run)
    return dco_sweep, steps


NAN_STOP = "doAnalyses: TRAN:  Timestep too small; time = 2.07384e-09, timestep = 3.75e-24\n"


def test_a_nan_stop_runs_again_one_ps_lower(tmp_path, monkeypatch):
    dco_sweep, steps = stepping_runs(monkeypatch, tmp_path, [NAN_STOP, NAN_STOP])
    assert dco_sweep._stepped(tmp_path, "dco_c3_f0", 3, None, lambda step: step) == {"freq": 1e9, "power": 1e-3}
    assert steps == [3, 2, 1]


def test_a_nan_stop_at_1_ps_fails(tmp_path, monkeypatch):
    from corvale import ngspice
    dco_sweep, steps = stepping_runs(monkeypatch, tmp_path, [NAN_STOP] * 3)
    with pytest.raises(ngspice.SimulationError):
        dco_sweep._stepped(tmp_path, "dco_c3_f0", 3, None, lambda step: step)
    assert steps == [3, 2, 1]


def test_an_operating_point_failure_is_not_run_again(tmp_path, monkeypatch):
    from corvale import ngspice
    failure = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"vdd\"\n"
    dco_sweep, steps = stepping_runs(monkeypatch, tmp_path, [failure])
    with pytest.raises(ngspice.SimulationError):
        dco_sweep._stepped(tmp_path, "dco_c3_f0", 3, None, lambda step: step)
    assert steps == [3]
