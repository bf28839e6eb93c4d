# ===========================================================================
# test_latency.py          Tests of the deserialiser latency measurement
# ===========================================================================

import numpy as np
import pytest

from homshift import latency
from homshift.logic_words import POSITION
from homshift.spice import BenchError

# ---------------------------------------------------------------------------
# Output orders
# ---------------------------------------------------------------------------


def test_lane_positions_are_the_three_bit_reversal():
    assert latency.lane_positions() == [0, 4, 2, 6, 1, 5, 3, 7]


def test_tree_order_of_the_logic_is_the_five_bit_reversal():
    orders = latency.tree_orders()
    assert orders["logic"] == list(POSITION)
    assert orders["logic"][:8] == [0, 16, 8, 24, 4, 20, 12, 28]
    exchanged = orders["stages exchanged"]
    assert sorted(exchanged) == list(range(32)) and exchanged != list(POSITION)
    # lane 0's four outputs hold its groups of eight in the opposite order
    assert exchanged[:4] == [24, 8, 16, 0]


def received_from(decoded, base, order, groups):
    order = np.asarray(order)
    return decoded[base + order[:, None] + order.size * np.arange(groups)[None, :]]


def test_group_base_finds_the_order_and_the_offset():
    decoded = np.random.default_rng(3).integers(0, 2, 400).astype(np.uint8)
    orders = latency.tree_orders()
    for name, base in (("logic", 37), ("stages exchanged", 101)):
        received = received_from(decoded, base, orders[name], 2)
        assert latency.group_base(received, decoded, orders) == (name, base)


def test_group_base_refuses_swapped_outputs_and_a_garbled_shape():
    decoded = np.random.default_rng(4).integers(0, 2, 200).astype(np.uint8)
    orders = {"lane": latency.lane_positions()}
    received = received_from(decoded, 20, orders["lane"], 4)
    swapped = received[[1, 0, 2, 3, 4, 5, 6, 7]]
    assert not np.array_equal(swapped, received)
    with pytest.raises(BenchError):
        latency.group_base(swapped, decoded, orders)
    with pytest.raises(BenchError):
        latency.group_base(received[:7], decoded, orders)
    with pytest.raises(BenchError):
        latency.group_base(np.zeros((8, 1)), np.zeros(100), orders)


# ---------------------------------------------------------------------------
# Delays of grouped outputs
# ---------------------------------------------------------------------------

GROUP_TIME = 800e-12


def grouped_run(decoded, base, arrivals, level=0.0, swing=0.3):
    """Eight outputs that take group g (bits base + 8 g + r(k)) at arrivals[g]."""
    time = np.arange(0.0, arrivals[-1] + GROUP_TIME, 1e-12)
    order = np.asarray(latency.lane_positions())
    outputs = []
    for lane in range(8):
        bits = decoded[base + order[lane] + 8 * np.arange(len(arrivals))]
        index = np.searchsorted(np.asarray(arrivals), time, side="right") - 1
        held = np.where(index >= 0, bits[np.clip(index, 0, None)], 1 - bits[0])
        outputs.append(level + np.where(held == 1, swing, -swing))
    return time, outputs


def test_group_delay_known_answer():
    decoded = np.random.default_rng(5).integers(0, 2, 300).astype(np.uint8)
    starts = 1e-9 + 100e-12 * np.arange(decoded.size)
    base = 40
    # every group arrives 1.08 ns after its first bit starts
    arrivals = [starts[base + 8 * group] + 1.08e-9 for group in range(4)]
    time, outputs = grouped_run(decoded, base, arrivals)
    samples = [arrival + 0.4e-9 for arrival in arrivals]
    delay, found, order = latency.group_delay(time, outputs, samples, 0.0,
                                              {"lane": latency.lane_positions()}, decoded,
                                              starts)
    assert delay == pytest.approx(1.08e-9, abs=2e-12)
    assert order == "lane"
    assert np.nanmax(np.abs(found - np.array(arrivals[1:]))) < 2e-12


def test_group_delay_takes_the_later_group_in_both_orders():
    decoded = np.random.default_rng(6).integers(0, 2, 300).astype(np.uint8)
    starts = 100e-12 * np.arange(decoded.size)
    base = 16
    for late in (1, 2):
        arrivals = [starts[base + 8 * group] + 1.0e-9 for group in range(3)]
        arrivals[late] += 50e-12
        time, outputs = grouped_run(decoded, base, arrivals)
        samples = [arrival + 0.4e-9 for arrival in arrivals]
        delay, _, _ = latency.group_delay(time, outputs, samples, 0.0,
                                          {"lane": latency.lane_positions()}, decoded, starts)
        assert delay == pytest.approx(1.05e-9, abs=2e-12)


def test_group_delay_needs_two_samples():
    with pytest.raises(BenchError):
        latency.group_delay(np.arange(3.0), [np.zeros(3)] * 8, [1.0], 0.0,
                            {"lane": latency.lane_positions()}, np.zeros(50), np.zeros(50))


def test_launch_after_the_last_falling_edge():
    falls = 0.4e-9 + 0.8e-9 * np.arange(6)
    arrivals = falls[1:4] + 32e-12
    assert latency.launch_after(arrivals, falls, 0.8e-9) == pytest.approx(32e-12)
    # an arrival just before a fall belongs to the fall before it
    assert latency.launch_after(falls[2:4] - 10e-12, falls, 0.8e-9) == pytest.approx(790e-12)
    with pytest.raises(BenchError):
        latency.launch_after([0.1e-9], falls, 0.8e-9)
    with pytest.raises(BenchError):
        latency.launch_after([falls[-1] + 2e-9], falls, 0.8e-9)


def test_decision_times_index_both_clock_edges():
    delay = 18e-12
    time = np.arange(0.0, 2e-9, 0.5e-12)
    crossing = latency.CLOCK_START + delay
    clock = np.sin(np.pi * (time - crossing) / latency.UNIT)
    found = latency.decision_times(time, clock, delay, 10)
    assert np.allclose(found, crossing + latency.UNIT * np.arange(10), atol=0.5e-12)
    assert np.isnan(latency.decision_times(time, clock, delay, 40)[-1])


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def test_cml_subcircuit_holds_the_lanes_sampler_and_stages_without_converters():
    text = latency.cml_subcircuit(latency.LANE.read_text())
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    for name in ("xclk", "xffue", "xfflo", "xalu", "xxore", "xdiv1", "xdiv2", "xdme", "xdmo1"):
        assert name in names
    for name in ("xtsu", "xlau", "xbias", "xcon0", "xconck", "xfe"):
        assert name not in names


def test_sources_hold_each_bit_across_its_crossing():
    points = np.array(latency.stream_points([0, 1, 1, 0], 1e-9, 100e-12, 20e-12, 1.0, 0.0))
    assert np.interp(1.1e-9, *points.T) == 1.0 and np.interp(1.3e-9, *points.T) == 0.0
    assert np.interp(1.05e-9, *points.T) == pytest.approx(0.5)
    clock = np.array(latency.clock_points(+1, 2.0, 1e-9))
    value = np.interp(latency.CLOCK_START, *clock.T)
    assert value == pytest.approx(2.0)
    assert np.interp(latency.CLOCK_START + 30e-12, *clock.T) > 2.3


def tree_vectors(serial, launch, tree_delay, stop, late=False):
    """A tree run whose groups of 32 arrive tree_delay after their first bit's start."""
    time = np.arange(0.0, stop, 5e-12)
    starts = latency.TREE_START + launch + (np.arange(serial.size) // 8) * latency.SLOW_UNIT
    order = np.asarray(latency.tree_orders()["stages exchanged" if late else "logic"])
    bases = 16 + 32 * np.arange(serial.size // 32 - 1)
    arrivals = starts[bases] + tree_delay
    vectors = {"time": time}
    index = np.searchsorted(arrivals, time, side="right") - 1
    for line in range(32):
        bits = serial[bases + order[line]]
        vectors[f"v(w{line})"] = np.where(index >= 0, 1.2 * bits[np.clip(index, 0, None)], 0.0)
    # the word clock's edges lie midway between arrivals
    edges = arrivals - 1.6e-9
    level = np.searchsorted(edges, time, side="right") % 2
    vectors["v(wck)"] = 1.2 * level
    return vectors


def test_tree_timing_known_answer_and_order():
    serial = latency.tree_stream()
    for late in (False, True):
        vectors = tree_vectors(serial, 32e-12, 5.3e-9, latency.tree_stop(), late)
        delay, order = latency.tree_timing(vectors, serial, 32e-12, 1.2)
        assert delay == pytest.approx(5.3e-9, abs=6e-12)
        assert order == ("stages exchanged" if late else "logic")


def test_tree_timing_refuses_a_short_run_and_a_stray_bit():
    serial = latency.tree_stream()
    vectors = tree_vectors(serial, 32e-12, 5.3e-9, latency.tree_stop())
    short = {name: values[:len(values) // 2] for name, values in vectors.items()}
    with pytest.raises(BenchError):
        latency.tree_timing(short, serial, 32e-12, 1.2)
    vectors["v(w5)"] = 1.2 - vectors["v(w5)"]
    with pytest.raises(BenchError):
        latency.tree_timing(vectors, serial, 32e-12, 1.2)


def test_finite_vectors_refuses_a_missing_or_nan_vector():
    vectors = {"time": np.arange(3.0), "v(wck)": np.array([0.0, np.nan, 1.0])}
    with pytest.raises(BenchError):
        latency.finite_vectors(vectors, ["time", "v(w0)"])
    with pytest.raises(BenchError):
        latency.finite_vectors(vectors, ["time", "v(wck)"])
    assert latency.finite_vectors(vectors, ["time"]) is vectors


def test_measure_needs_the_front_runs_bias_and_clock_levels(tmp_path):
    with pytest.raises(BenchError):
        latency.measure({"vcc": 3.3, "vdd": 1.2}, {"ib": 0.93}, 18e-12, tmp_path)
