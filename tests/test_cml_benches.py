# ===========================================================================
# test_cml_benches.py      Tests of the CML block bench measurements
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "benches"))

import cml  # noqa: E402
import latch_cold  # noqa: E402
import tree  # noqa: E402
from homshift.spice import BenchError  # noqa: E402


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def test_bit_points_place_transitions_on_the_grid():
    points = cml.bit_points([0, 1, 1, 0], 100e-12, 1.0, 0.0, 1e-9, edge=10e-12)
    times = [t for t, _ in points]
    assert times[1:5] == pytest.approx([1.095e-9, 1.105e-9, 1.295e-9, 1.305e-9])
    assert [v for _, v in points][:3] == [0.0, 0.0, 1.0]


def test_bit_points_reject_bad_bits_and_long_edges():
    with pytest.raises(BenchError):
        cml.bit_points([0, 2], 100e-12, 1.0, 0.0, 0.0)
    with pytest.raises(BenchError):
        cml.bit_points([0, 1], 10e-12, 1.0, 0.0, 0.0, edge=20e-12)


def test_clock_points_rise_at_the_requested_instants():
    points = np.array(cml.clock_points(5e9, 3, 0.4, 1e-9, edge=20e-12))
    time = np.linspace(0, 1.7e-9, 170001)
    wave = np.interp(time, points[:, 0], points[:, 1])
    rising = cml.measure.crossings(time, wave, 0.0, +1)
    assert rising[-3:] == pytest.approx([1.0e-9, 1.2e-9, 1.4e-9], abs=1e-13)
    assert np.mean(wave[time < 0.85e-9]) == pytest.approx(0.0, abs=1e-12)


def pwl_values(line):
    return [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]


def test_toggle_source_levels_and_order():
    text = cml.toggle_source("d0", 1, [2e-9, 1e-9], 3.3, ("a", "b"))
    values = pwl_values(text.splitlines()[0])
    assert values[7] == pytest.approx(3.3) and values[9] == pytest.approx(3.0)
    assert values[8] == pytest.approx(1e-9 + cml.EDGE / 2)
    assert values[13] == pytest.approx(3.3) and values[12] > values[8]
    with pytest.raises(BenchError):
        cml.toggle_source("d0", 2, [1e-9], 3.3, ("a", "b"))


def test_toggle_source_small_swing_starts_full():
    text = cml.toggle_source("d0", 0, [1e-9], 3.3, ("a", "b"), swing=0.01, centre=3.15)
    values = pwl_values(text.splitlines()[0])
    assert values[1] == pytest.approx(3.0) and values[5] == pytest.approx(3.145)


# ---------------------------------------------------------------------------
# Edges and delays
# ---------------------------------------------------------------------------

def test_delays_and_since_last_known_answer():
    causes = [1.0, 2.0, 3.0]
    effects = [1.25, 2.5, 3.1]
    assert cml.delays(causes, effects, 0.6) == pytest.approx([0.25, 0.5, 0.1])
    assert cml.since_last(causes, effects, 0.6) == pytest.approx([0.25, 0.5, 0.1])


def test_delays_fail_without_an_effect():
    with pytest.raises(BenchError):
        cml.delays([1.0, 2.0], [1.1], 0.5)
    with pytest.raises(BenchError):
        cml.since_last([1.0], [0.5], 0.4)
    with pytest.raises(BenchError):
        cml.since_last([1.0], [], 0.4)


def test_edges_count_is_checked():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * 3 * time)
    assert cml.edges(time, signal, +1, 0.1).size == 2
    with pytest.raises(BenchError):
        cml.edges(time, signal, +1, 0.1, count=5)


def test_differential_missing_node_fails():
    with pytest.raises(BenchError):
        cml.differential({"v(a)": np.zeros(3)}, "v(a)", "v(b)")


# ---------------------------------------------------------------------------
# Device voltages and supplies
# ---------------------------------------------------------------------------

def vectors_with(values):
    time = np.linspace(0, 1e-9, 11)
    result = {"time": time}
    for node, value in values.items():
        result[f"v({node})"] = np.full(time.size, value, dtype=float)
    return result


@pytest.mark.parametrize("first,second", [(1.2, 1.35), (1.35, 1.2)])
def test_largest_picks_the_worst_in_either_order(first, second):
    vectors = vectors_with({"c1": first, "c2": second, "b": 0.9, "e": 0.0})
    devices = {"q1": ("c1", "b", "e"), "q2": ("c2", "b", "e")}
    peak, where = cml.largest(vectors, devices, cml.vce, 0.0)
    assert peak == pytest.approx(1.35)
    assert where == ("q1" if first > second else "q2")


def test_largest_fails_on_a_missing_node():
    vectors = vectors_with({"c1": 1.0, "b": 0.9})
    with pytest.raises(BenchError):
        cml.largest(vectors, {"q1": ("c1", "b", "e")}, cml.vce, 0.0)


def test_supply_current_sign_and_mean():
    time = np.linspace(0, 1e-9, 101)
    vectors = {"time": time, "i(vcc)": np.where(time < 0.5e-9, -2e-3, -4e-3)}
    assert cml.supply_current(vectors, "vcc", 0.5e-9) == pytest.approx(4e-3, rel=1e-3)
    with pytest.raises(BenchError):
        cml.supply_current(vectors, "vdd", 0.0)


# ---------------------------------------------------------------------------
# Latch headroom figures
# ---------------------------------------------------------------------------

def headroom_case(tail_a, tail_b, base_a, base_b):
    vectors = vectors_with({"xdut.ec": tail_a, "xload.ec": tail_b, "ckp": base_a, "ckn": base_b,
                            "xdut.ed": 2.2, "xdut.el": 2.3, "qp": 3.3, "qn": 3.0, "vcc": 3.3})
    hbts = {"xdut.xqc1": ["xdut.ed", "ckp", "xdut.ec", "0"],
            "xdut.xqc2": ["xdut.el", "ckn", "xdut.ec", "0"],
            "xdut.xqd1": ["qn", "qp", "xdut.ed", "0"]}
    tails = {"xdut.xmt": ["xdut.ec", "ib", "0", "0"], "xload.xmt": ["xload.ec", "ib", "0", "0"]}
    return latch_cold.figures(vectors, hbts, tails, 0.0)


def test_headroom_known_answer():
    result = headroom_case(1.1, 0.2, 2.3, 2.0)
    assert result["tail_vds_min_v"] == (pytest.approx(1.1), "xdut.xmt")
    assert result["vbc_max_v"] == (pytest.approx(0.1), "xdut.xqc1")
    assert result["vce_max_v"] == (pytest.approx(1.2), "xdut.xqc2")


@pytest.mark.parametrize("base_a,base_b,worst", [(2.4, 2.0, "xdut.xqc1"), (2.0, 2.45, "xdut.xqc2")])
def test_headroom_clock_vbc_worst_in_either_order(base_a, base_b, worst):
    result = headroom_case(1.1, 1.1, base_a, base_b)
    assert result["vbc_max_v"][1] == worst


def test_headroom_needs_both_clock_devices():
    vectors = vectors_with({"xdut.ec": 1.0, "ckp": 2.3, "xdut.ed": 2.2})
    hbts = {"xdut.xqc1": ["xdut.ed", "ckp", "xdut.ec", "0"]}
    tails = {"xdut.xmt": ["xdut.ec", "ib", "0", "0"]}
    with pytest.raises(BenchError):
        latch_cold.figures(vectors, hbts, tails, 0.0)


def test_latch_cold_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        latch_cold.spice.corner()


# ---------------------------------------------------------------------------
# Stream matching of the 1:2 tree
# ---------------------------------------------------------------------------

def test_match_finds_offset_and_errors():
    sent = cml.prbs7(200)
    received = np.array(sent[5::8][:15])
    assert tree.match(received, sent) == (5, 0)
    received[3] ^= 1
    assert tree.match(received, sent) == (5, 1)


def test_match_fails_on_a_short_stream():
    with pytest.raises(BenchError):
        tree.match(np.zeros(30, dtype=int), cml.prbs7(40))
