# ===========================================================================
# test_cmos_tree.py        Tests of the CMOS 1:2 tree bench helpers
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import link  # noqa: E402
from homshift import cmos_tree, latency  # noqa: E402
from homshift.logic_words import POSITION  # noqa: E402
from homshift.spice import BenchError, read_raw  # noqa: E402

UNIT = 800e-12


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def test_split_deals_serial_bits_to_lanes_in_the_lane_order():
    serial = np.zeros(27, dtype=np.uint8)
    serial[12] = 1
    lanes = cmos_tree.split(serial)
    assert lanes.shape == (8, 3)
    assert lanes[1, 1] == 1 and lanes.sum() == 1


def test_lane_order_is_that_of_the_lane_and_the_latency_run():
    assert cmos_tree.LANE_ORDER == list(link.LANE_POSITION) == latency.lane_positions()


def test_pwl_edges_at_bit_boundaries():
    text = cmos_tree.pwl([0, 1, 1, 0], 1e-9, UNIT, 3.3, 3.0)
    values = [float(word.rstrip("p")) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1750, 1850, 3350, 3450])
    assert levels == pytest.approx([3.0, 3.0, 3.3, 3.3, 3.0])


def test_plan_needs_a_word():
    with pytest.raises(BenchError):
        cmos_tree.plan(0)
    times = cmos_tree.plan(9)
    assert times["stop"] - times["first"] == pytest.approx(10 * 3.2e-9)


# ---------------------------------------------------------------------------
# Comparison in the logic's order
# ---------------------------------------------------------------------------

def outputs_from(sent, base, positions, words):
    return np.array([[sent[32 * m + base + position] for m in range(words)]
                     for position in positions], dtype=np.uint8)


def logic_outputs(sent, base=20, words=16):
    return outputs_from(sent, base, POSITION, words)


def test_compare_finds_the_base_in_the_logic_order():
    sent = cmos_tree.prbs7(1000, state=5)
    result = cmos_tree.compare(logic_outputs(sent, 41), sent)
    assert result["errors"] == 0 and result["bits"] == 512
    assert result["base"] % 127 == 41


def test_compare_counts_a_swapped_pair():
    sent = cmos_tree.prbs7(1000, state=9)
    positions = list(POSITION)
    positions[6], positions[7] = positions[7], positions[6]
    result = cmos_tree.compare(outputs_from(sent, 20, positions, 16), sent)
    assert 8 <= result["errors"] <= 32


def test_compare_counts_groups_of_eight_in_reverse():
    sent = cmos_tree.prbs7(1000, state=9)
    reversed_groups = [position ^ 0b11000 for position in POSITION]
    result = cmos_tree.compare(outputs_from(sent, 20, reversed_groups, 16), sent)
    assert result["errors"] >= 100


def test_compare_counts_one_group_of_eight_outputs_reversed():
    sent = cmos_tree.prbs7(1000, state=9)
    positions = list(POSITION)
    positions[8:16] = positions[8:16][::-1]
    assert cmos_tree.compare(outputs_from(sent, 20, positions, 16), sent)["errors"] >= 32


def test_compare_counts_a_missing_stream():
    sent = cmos_tree.prbs7(1000, state=9)
    received = logic_outputs(sent)
    received[17] = received[16]
    assert cmos_tree.compare(received, sent)["errors"] >= 4
    with pytest.raises(BenchError):
        cmos_tree.compare(np.delete(received, 17, axis=0), sent)


def test_compare_counts_one_lane_shifted_by_one_bit():
    sent = cmos_tree.prbs7(1000, state=9)
    received = logic_outputs(sent)
    received[12] = outputs_from(sent, 21, [POSITION[12]], 16)[0]
    result = cmos_tree.compare(received, sent)
    assert 3 <= result["errors"] <= 16


def test_compare_counts_a_single_flipped_bit():
    sent = cmos_tree.prbs7(1000, state=9)
    received = logic_outputs(sent)
    received[3, 11] ^= 1
    assert cmos_tree.compare(received, sent)["errors"] == 1


def test_compare_counts_a_stuck_output():
    sent = cmos_tree.prbs7(1000, state=9)
    received = logic_outputs(sent)
    received[30] = 0
    assert cmos_tree.compare(received, sent)["errors"] >= 4


def test_compare_rejects_garbled_bits():
    sent = cmos_tree.prbs7(1000)
    received = logic_outputs(sent)
    received[0, 0] = 2
    with pytest.raises(BenchError):
        cmos_tree.compare(received, sent)
    with pytest.raises(BenchError):
        cmos_tree.compare(received[:31], sent)
    with pytest.raises(BenchError):
        cmos_tree.compare(received[:, :4], sent)


def test_compare_rejects_a_short_sent_stream():
    sent = cmos_tree.prbs7(1000)
    received = logic_outputs(sent)
    with pytest.raises(BenchError):
        cmos_tree.compare(received, sent[:300])


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_raw(tmp_path / "cmos_tree.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "cmos_tree.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 9\nBinary:\n" + bytes(40))
    with pytest.raises(BenchError):
        read_raw(path)


def test_missing_vector_fails():
    with pytest.raises(BenchError):
        cmos_tree.vector({"time": np.zeros(3)}, "v(q0)")


# ---------------------------------------------------------------------------
# Sampling offsets
# ---------------------------------------------------------------------------

def nrz(bits, unit, points=40):
    time = np.arange(len(bits) * points) * unit / points
    level = np.repeat(np.asarray(bits, dtype=float), points)
    return time, level


def square(time, half, delay):
    """Clock that rises at delay + 2 k half and falls half later."""
    return (((time - delay) // half) % 2 == 0).astype(float)


def test_offsets_known_answer_and_sign():
    bits = cmos_tree.prbs7(60)
    transitions = UNIT * (np.flatnonzero(np.diff(bits)) + 1)
    for shift in (0.12, -0.2):
        samples = UNIT * (np.arange(60) + 0.5 + shift)
        offsets = cmos_tree.sampling_offsets(transitions, samples, UNIT)
        assert offsets.size > 20
        assert np.allclose(offsets, shift, atol=1e-9)


def test_stage_offset_catches_swapped_edges():
    bits = cmos_tree.prbs7(60)
    time, data = nrz(bits, UNIT)
    # rising clock edges 0.1 UI after mid-bit, falling ones 0.1 UI after the data edges
    ticks = square(time, UNIT / 2, 0.6 * UNIT)
    rising = cmos_tree.stage_offset(time, [data], ticks, UNIT, 0.5, 1, 0, time[-1])
    falling = cmos_tree.stage_offset(time, [data], ticks, UNIT, 0.5, -1, 0, time[-1])
    assert rising == pytest.approx(0.1, abs=0.03)
    assert abs(falling) == pytest.approx(0.4, abs=0.03)


def test_stage_offset_takes_the_worst_lane_in_either_order():
    bits = cmos_tree.prbs7(60)
    time, early = nrz(bits, UNIT)
    late = np.interp(time - 0.25 * UNIT, time, early)
    ticks = square(time, UNIT, 0.5 * UNIT)
    first = cmos_tree.stage_offset(time, [early, late], ticks, UNIT, 0.5, 0, 0, time[-1])
    second = cmos_tree.stage_offset(time, [late, early], ticks, UNIT, 0.5, 0, 0, time[-1])
    assert first == second == pytest.approx(-0.25, abs=0.03)


def test_offsets_need_transitions():
    with pytest.raises(BenchError):
        cmos_tree.sampling_offsets([1e-9], [1.5e-9], UNIT)
    with pytest.raises(BenchError):
        cmos_tree.sampling_offsets([1e-9, 5e-9], [0.5e-9, 6e-9], UNIT)
