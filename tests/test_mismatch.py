import numpy as np
import pytest

from corvale.errors import MeasurementError
from corvale.mismatch import draw, mismatched, read_cells

LEAF = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
C1 y vss {cwire} m=1
.ends
"""
TOP = """.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
.ends
"""


def counter():
    values = iter(range(1, 100))
    return lambda: float(next(values))


def test_every_instance_gets_its_own_copy_in_netlist_order():
    text, offsets = mismatched(read_cells([LEAF, TOP]), "pair", counter())

    cells = read_cells([text])
    assert sorted(cells) == ["inv_x1", "inv_x2", "pair"]
    assert cells["pair"].lines == ["x1 a mid vdd vss inv_x1", "x2 mid y vdd vss inv_x2"]
    assert cells["inv_x1"].lines[0] == "Np y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand=1.000000e+00"
    assert cells["inv_x2"].lines[1].endswith("delvtrand=4.000000e+00")
    assert cells["inv_x2"].lines[2] == "C1 y vss {cwire} m=1"
    assert [(path, device, value) for path, device, value in offsets] == [
        ("x1", "Np", 1.0), ("x1", "Nn", 2.0), ("x2", "Np", 3.0), ("x2", "Nn", 4.0)]


def test_draw_is_seeded_and_has_its_sigma():
    first, again, other = draw(3, 15e-3), draw(3, 15e-3), draw(4, 15e-3)
    values = np.array([first() for _ in range(4000)])

    assert [again() for _ in range(4000)] == pytest.approx(list(values), abs=0)
    assert other() != values[0]
    assert np.std(values) == pytest.approx(15e-3, rel=0.05)
    assert abs(np.mean(values)) < 1e-3


def test_draw_refuses_a_sigma_of_zero():
    with pytest.raises(MeasurementError, match="sigma"):
        draw(1, 0.0)


@pytest.mark.parametrize("texts, top, message", [
    ([TOP], "pair", "inv is used but not defined"),
    ([LEAF, TOP], "quad", "quad is not defined"),
    ([LEAF, TOP.replace("x2 mid y vdd vss inv", "x2 mid y vdd inv")], "pair", "has 3 nodes, inv has 4"),
    ([LEAF.replace("nfin=2\nNn", "nfin=2 delvtrand=0.01\nNn"), TOP], "pair", "already sets delvtrand"),
    ([LEAF.replace(".ends\n", ""), TOP], "pair", "inside .subckt inv"),
    ([LEAF + ".ends\n"], "inv", ".ends without .subckt"),
])
def test_mismatch_refuses_garbled_netlists(texts, top, message):
    with pytest.raises(MeasurementError, match=message):
        mismatched(read_cells(texts), top, counter())
