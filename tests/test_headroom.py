# ===========================================================================
# test_headroom.py         HBT terminals and headroom of the stress bench
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homshift import headroom  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

CELL = """* test cell
.subckt pair inp inn outp outn vcc vss
* pair
Xq1   outn inp ne vss npn13G2 Nx=4
Xq2   outp inn ne
+ vss npn13G2 Nx=4
Xrl   vcc outp vss rsil w=2u l=27.5u
.ends pair
"""

PORTS = ["a", "b", "yp", "yn", "vcc", "0"]


# netlist reading and headroom

def test_hbts_maps_ports_and_internal_nodes():
    devices = headroom.hbts(CELL, "pair", "xp", PORTS)
    assert devices == [("xq1", "yn", "a", "xp.ne"), ("xq2", "yp", "b", "xp.ne")]


def test_hbts_failures():
    with pytest.raises(BenchError, match="not found"):
        headroom.hbts(CELL, "nocell", "xp", PORTS)
    with pytest.raises(BenchError, match="ports"):
        headroom.hbts(CELL, "pair", "xp", PORTS[:-1])
    with pytest.raises(BenchError, match="no npn13G2"):
        headroom.hbts(".subckt r a b\nXr a b 0 rsil\n.ends r\n", "r", "xr", ["a", "b"])


def test_headroom_and_worst_in_both_orders():
    devices = [("xq1", "c1", "b1", "e"), ("xq2", "c2", "b2", "e")]
    vectors = {"v(c1)": np.array([3.0, 2.7]), "v(b1)": np.array([2.8, 2.9]),
               "v(c2)": np.array([2.7, 3.0]), "v(b2)": np.array([2.9, 2.6]),
               "v(e)": np.array([1.8, 1.8])}
    table = headroom.headroom(vectors, devices)
    assert table["xq1"] == pytest.approx((1.2, 0.2))
    assert table["xq2"] == pytest.approx((1.2, 0.4))
    only_first = headroom.headroom(vectors, devices, np.array([True, False]))
    assert only_first["xq2"] == pytest.approx((0.9, -0.2))
    assert headroom.worst({"a": 1.1, "b": 1.3}) == ("b", 1.3)
    assert headroom.worst({"b": 1.3, "a": 1.1}) == ("b", 1.3)
    with pytest.raises(BenchError, match="nothing"):
        headroom.worst({})


def test_headroom_missing_node_fails():
    with pytest.raises(BenchError, match="not in the raw file"):
        headroom.headroom({"v(c)": np.array([1.0])}, [("xq1", "c", "b", "e")])
