# ===========================================================================
# test_frontend_benches.py  Measurements of the front-end block benches
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import frontend  # noqa: E402
from frontend import BenchError  # noqa: E402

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


# bandwidth

def test_bandwidth_single_pole():
    frequency = np.logspace(7, 11, 400)
    response = 2.0 / (1 + 1j * frequency / 10e9)
    corner, peaking = frontend.bandwidth(frequency, response)
    assert corner == pytest.approx(10e9, rel=0.02)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_bandwidth_takes_last_crossing_after_peaking():
    frequency = np.logspace(7, 11, 400)
    s = 1j * frequency / 20e9
    response = 1.0 / (s * s + 0.6 * s + 1)
    corner, peaking = frontend.bandwidth(frequency, response)
    assert peaking > 3.0
    assert 25e9 < corner < 40e9


def test_bandwidth_fails_when_never_down_3db():
    frequency = np.logspace(7, 9, 50)
    with pytest.raises(BenchError, match="within 3 dB"):
        frontend.bandwidth(frequency, np.ones(50))


def test_bandwidth_fails_on_garbled_vectors():
    with pytest.raises(BenchError, match="matching"):
        frontend.bandwidth(np.logspace(7, 9, 50), np.ones(40))


# transfer curves

def test_slope_and_compression():
    vin = np.linspace(-0.3, 0.3, 121)
    vout = 2.0 * 0.25 * np.tanh(vin / 0.25)
    gain = frontend.slope_at_zero(vin, vout)
    assert gain == pytest.approx(2.0, rel=0.01)
    out = frontend.value_at(vin, vout, 0.135)
    expected = 100 * (1 - np.tanh(0.135 / 0.25) / (0.135 / 0.25))
    assert frontend.compression(gain, 0.135, out) == pytest.approx(expected, abs=0.3)
    assert frontend.compression(gain, -0.135, -out) == pytest.approx(expected, abs=0.3)


def test_slope_needs_points_near_zero():
    with pytest.raises(BenchError, match="fewer than 3"):
        frontend.slope_at_zero([-0.3, 0.0, 0.3], [-0.6, 0.0, 0.6])


def test_compression_rejects_zero_gain():
    with pytest.raises(BenchError, match="nonzero"):
        frontend.compression(0.0, 0.1, 0.2)


def test_value_at_outside_sweep_fails():
    with pytest.raises(BenchError, match="outside"):
        frontend.value_at([0, 1], [0, 2], 1.5)


def test_joined_sweep_order():
    positive = {"v-sweep": np.array([0.0, 0.1, 0.2]), "v(y)": np.array([5.0, 6.0, 7.0])}
    negative = {"v-sweep": np.array([0.0, -0.1, -0.2]), "v(y)": np.array([5.0, 4.0, 3.0])}
    joined = frontend.joined_sweep(positive, negative)
    assert list(joined["v-sweep"]) == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert list(joined["v(y)"]) == [3.0, 4.0, 5.0, 6.0, 7.0]
    with pytest.raises(BenchError, match="different vectors"):
        frontend.joined_sweep(positive, {"v-sweep": negative["v-sweep"]})


# netlist reading and headroom

def test_hbts_maps_ports_and_internal_nodes():
    devices = frontend.hbts(CELL, "pair", "xp", PORTS)
    assert devices == [("xq1", "yn", "a", "xp.ne"), ("xq2", "yp", "b", "xp.ne")]


def test_hbts_failures():
    with pytest.raises(BenchError, match="not found"):
        frontend.hbts(CELL, "nocell", "xp", PORTS)
    with pytest.raises(BenchError, match="ports"):
        frontend.hbts(CELL, "pair", "xp", PORTS[:-1])
    with pytest.raises(BenchError, match="no npn13G2"):
        frontend.hbts(".subckt r a b\nXr a b 0 rsil\n.ends r\n", "r", "xr", ["a", "b"])


def test_headroom_and_worst_in_both_orders():
    devices = [("xq1", "c1", "b1", "e"), ("xq2", "c2", "b2", "e")]
    vectors = {"v(c1)": np.array([3.0, 2.7]), "v(b1)": np.array([2.8, 2.9]),
               "v(c2)": np.array([2.7, 3.0]), "v(b2)": np.array([2.9, 2.6]),
               "v(e)": np.array([1.8, 1.8])}
    table = frontend.headroom(vectors, devices)
    assert table["xq1"] == pytest.approx((1.2, 0.2))
    assert table["xq2"] == pytest.approx((1.2, 0.4))
    only_first = frontend.headroom(vectors, devices, np.array([True, False]))
    assert only_first["xq2"] == pytest.approx((0.9, -0.2))
    assert frontend.worst({"a": 1.1, "b": 1.3}) == ("b", 1.3)
    assert frontend.worst({"b": 1.3, "a": 1.1}) == ("b", 1.3)
    with pytest.raises(BenchError, match="nothing"):
        frontend.worst({})


def test_headroom_missing_node_fails():
    with pytest.raises(BenchError, match="not in the raw file"):
        frontend.headroom({"v(c)": np.array([1.0])}, [("xq1", "c", "b", "e")])


# corners

def test_header_rejects_unknown_corner_and_missing_cell():
    with pytest.raises(BenchError, match="unknown corner"):
        frontend.header("nocorner", [])
    with pytest.raises(BenchError, match="missing"):
        frontend.header("typical", ["nocell"])


def test_header_slow_corner_sections():
    text = frontend.header("slow", [])
    assert ".lib cornerHBT.lib hbt_wcs" in text
    assert ".lib cornerRES.lib res_wcs" in text
    assert ".temp 125" in text
    assert ".param vcc=3.135" in text
