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


def test_device_count_of_a_deck(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(".subckt dco a b vdd vss\nN1 a b vdd vdd pmos_lvt l=20n nfin=2\n"
                       "N2 a b vss vss nmos_lvt l=20n nfin=2\nR1 a b 1k\n.ends\n")
    # two transistors in the dco, 3 x 2 in the gate loads, 2 x 4 in the NAND loads, 4 in the driver
    assert device_count(netlist) == 2 + 6 + 8 + 4


def test_device_count_needs_the_dco(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(".subckt other a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n.ends\n")
    with pytest.raises(ValueError):
        device_count(netlist)
