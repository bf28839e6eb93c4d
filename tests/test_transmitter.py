# ===========================================================================
# test_transmitter.py      Bench transmitter, precoder and FFE fit
# ===========================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homshift import sources  # noqa: E402
from model import transmitter as tx  # noqa: E402


def pwl_values(text):
    """Time and value pairs of every PWL in a netlist text, by source name."""
    sources = {}
    for match in re.finditer(r"^(V\S+)\s+\S+\s+\S+\s+PWL\((.*?)\)", text, re.MULTILINE | re.DOTALL):
        numbers = np.array([float(item) for item in match.group(2).split() if item != "+"])
        sources[match.group(1)] = (numbers[0::2], numbers[1::2])
    return sources


# ---------------------------------------------------------------------------
# PRBS7
# ---------------------------------------------------------------------------

def test_prbs7_first_bits():
    assert list(tx.prbs7(14, 0x7F)) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_recurrence_and_period():
    bits = tx.prbs7(3 * 127, 0x35).astype(int)
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 7] ^ bits[n - 6]
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not any(np.array_equal(bits[:shift], bits[shift:2 * shift]) for shift in range(1, 127)
                   if 127 % shift == 0 and shift < 127)


def test_prbs7_rejects_zero_state():
    with pytest.raises(ValueError):
        tx.prbs7(10, 0)


# ---------------------------------------------------------------------------
# Precoder and duobinary
# ---------------------------------------------------------------------------

def test_precoder_known_answer():
    data = np.array([1, 0, 1, 1, 0, 0])
    coded = tx.precode(data)
    assert list(coded) == [1, 1, 0, 1, 1, 1]
    assert list(tx.duobinary(coded)) == [0, 1, 0, 0, 1, 1]
    assert list(tx.decode(tx.duobinary(coded))) == list(data)


@pytest.mark.parametrize("start", [0, 1])
def test_precoder_round_trip(start):
    data = np.random.default_rng(3).integers(0, 2, 500).astype(np.uint8)
    coded = tx.precode(data, start)
    assert np.array_equal(tx.decode(tx.duobinary(coded, start)), data)


def test_ffe_pre_and_post_taps_on_their_own_side():
    symbols = np.array([-1, -1, 1, -1, -1], dtype=float)
    out = tx.ffe(symbols, (0.1, 0.6, -0.3))
    assert out[1] == pytest.approx(0.1 - 0.6 + 0.3)
    assert out[3] == pytest.approx(-0.1 - 0.6 - 0.3)


# ---------------------------------------------------------------------------
# FFE fit and pad levels
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fit():
    return tx.fit_taps()


def test_fit_taps(fit):
    pre, main, post = fit.taps
    assert abs(pre) + abs(main) + abs(post) == pytest.approx(1.0, abs=3e-4)
    assert main > 0.55 and main > abs(pre) + abs(post)
    assert -0.45 < post < -0.15
    assert abs(pre) < 0.1


def test_fit_makes_duobinary(fit):
    time, pulse, _ = tx.pulse_responses()
    samples = tx.sampled(time, tx.equalised(time, pulse, fit.taps), fit.cursor_time, 2, 8)
    cursor, following = samples[2], samples[3]
    assert following == pytest.approx(cursor, rel=0.05)
    assert np.max(np.abs(np.delete(samples, [2, 3]))) < 0.15 * cursor


def test_pad_levels(fit):
    levels = tx.pad_levels(fit)
    assert 0.08 < levels["outer_upper"] < 0.13
    assert -0.13 < levels["outer_lower"] < -0.08
    assert abs(levels["middle"]) < 0.005
    for name in ("upper", "lower"):
        alone = levels[f"{name}_height"]
        assert 0.04 < alone < 0.1
        assert 0 < levels[f"{name}_height_aggressor"] < alone
        assert levels[f"{name}_height_bound"] <= levels[f"{name}_height_aggressor"] + 1e-4
    assert levels["upper_centre"] > 0.03 and levels["lower_centre"] < -0.03


def test_pad_levels_worst_setting_in_range():
    levels = tx.pad_levels(tx.fixed_fit((0.04, 0.60, -0.36)))
    for name in ("upper", "lower"):
        assert 0.0 <= levels[f"{name}_worst_phase"] < 1.0
        assert 0 <= levels[f"{name}_worst_shift"] < tx.PRBS_PERIOD


@pytest.mark.parametrize("order", [1, -1])
def test_sub_eyes_pick_the_worst_sample(order):
    received = np.array([0.10, 0.12, 0.01, -0.02, -0.11, -0.09])[::order]
    level = np.array([1, 1, 0, 0, -1, -1])[::order]
    (upper_top, upper_bottom), (lower_top, lower_bottom) = tx.sub_eyes(received, level)
    assert (upper_top, upper_bottom) == (0.10, 0.01)
    assert (lower_top, lower_bottom) == (-0.02, -0.09)


# ---------------------------------------------------------------------------
# PWL sources
# ---------------------------------------------------------------------------

def test_pwl_swing_and_common_mode():
    bits = np.array([1] * 8 + [0] * 8 + [1] * 8)
    text = sources.source_lines("tx", "padp", "padn", "0", bits, (0.0, 1.0, 0.0), start=1e-9,
                                common_mode=1.5)
    values = pwl_values(text)
    _, positive = values["Vtx_p"]
    _, negative = values["Vtx_n"]
    assert positive.max() == pytest.approx(1.9, abs=1e-6)
    assert positive.min() == pytest.approx(1.1, abs=1e-6)
    assert (positive - negative).max() - (positive - negative).min() == pytest.approx(1.6, abs=1e-6)
    assert "Rtx_p tx_p_src padp 50" in text


def test_pwl_long_run_carries_the_ffe_sum():
    taps = (-0.05, 0.65, -0.3)
    bits = np.zeros(20, dtype=np.uint8)
    values = pwl_values(sources.source_lines("tx", "a", "b", "0", bits, taps, start=0.0,
                                             common_mode=0.0))
    _, positive = values["Vtx_p"]
    assert positive[-1] == pytest.approx(-0.4 * sum(taps), abs=1e-6)


def test_edge_is_25ps_from_20_to_80_percent():
    time = np.arange(0, 200e-12, 0.01e-12)
    edge = tx.sample_edge(time, 100e-12)
    rise = time[np.argmax(edge >= 0.8)] - time[np.argmax(edge >= 0.2)]
    assert rise == pytest.approx(25e-12, abs=0.1e-12)


# ---------------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------------

def test_seed_determinism():
    assert tx.setting(7) == tx.setting(7)
    assert tx.setting(7) != tx.setting(8)
    first = sources.lane_sources(7, 40, (0.0, 0.7, -0.3), 1e-9, ("vp", "vn"), ("ap", "an"))
    again = sources.lane_sources(7, 40, (0.0, 0.7, -0.3), 1e-9, ("vp", "vn"), ("ap", "an"))
    other = sources.lane_sources(8, 40, (0.0, 0.7, -0.3), 1e-9, ("vp", "vn"), ("ap", "an"))
    assert first == again and first != other


def test_aggressor_is_shifted_prbs():
    chosen = tx.setting(11)
    victim, aggressor = tx.lane_bits(11, 200)
    assert np.array_equal(aggressor[:200 - chosen.aggressor_shift], victim[chosen.aggressor_shift:])
    assert 0 <= chosen.aggressor_phase < 1


def test_sent_bits_and_times():
    bits, times = tx.sent_bits(5, 50, start=1e-9, cursor_time=9e-9)
    victim, _ = tx.lane_bits(5, 50)
    assert np.array_equal(bits, victim)
    assert times[0] == pytest.approx(10e-9)
    assert np.diff(times) == pytest.approx(np.full(49, 100e-12))
