# ===========================================================================
# test_agreement.py        Model figures compared with the lane's
# ===========================================================================

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE / "cases"))

import link as bench  # noqa: E402
from homshift import measure  # noqa: E402
from make_model_blocks import two_pole_blocks  # noqa: E402
from model import transmitter  # noqa: E402
from model.link import BlockError, Link, periodic_values  # noqa: E402

QUIET = dict(noise_v_rms=0.0, clock_jitter_s_rms=0.0, source_jitter_s_rms=0.0)
UNIT = 100e-12


# ---------------------------------------------------------------------------
# Sub-eyes at their own tallest instants
# ---------------------------------------------------------------------------

def peaked_eyes(lane, peaks, heights, half_width=30e-12):
    """Received samples whose sub-eyes peak at the given offsets with the given heights."""
    def received(instant):
        shape = {side: heights[side] * max(0.0, 1 - abs(instant - lane.instant - peaks[side])
                                           / half_width) for side in ("upper", "lower")}
        victim = np.where(lane.level > 0, shape["upper"],
                          np.where(lane.level < 0, -shape["lower"], 0.0))
        return victim, np.zeros_like(victim)
    return received


def test_each_sub_eye_is_taken_at_its_own_peak():
    lane = Link(two_pole_blocks(**QUIET))
    lane._received = peaked_eyes(lane, {"upper": 12e-12, "lower": -20e-12},
                                 {"upper": 0.04, "lower": 0.06})
    tallest = lane.tallest_sub_eyes()
    assert tallest["upper"][0] - tallest["upper"][1] == pytest.approx(0.04, rel=1e-3)
    assert tallest["lower"][0] - tallest["lower"][1] == pytest.approx(0.06, rel=1e-3)
    assert tallest["upper"][2] - lane.instant == pytest.approx(12e-12, abs=0.6e-12)
    assert tallest["lower"][2] - lane.instant == pytest.approx(-20e-12, abs=0.6e-12)

    # at the one instant both are lower, by their distance from the peak
    lane.victim, lane.aggressor = lane._received(lane.instant)
    levels = lane.sub_eye_levels()
    assert levels["upper"][0] - levels["upper"][1] == pytest.approx(0.04 * 0.6, rel=1e-3)
    assert levels["lower"][0] - levels["lower"][1] == pytest.approx(0.06 / 3, rel=1e-3)


def test_sub_eye_heights_keep_their_sides_and_the_front_gain():
    lane = Link(two_pole_blocks(**QUIET))
    for upper, lower in ((0.04, 0.06), (0.06, 0.04)):
        lane._received = peaked_eyes(lane, {"upper": 5e-12, "lower": 5e-12},
                                     {"upper": upper, "lower": lower})
        heights = lane.sub_eye_heights()
        assert heights["upper"] == pytest.approx(lane.blocks.front_gain * upper, rel=1e-6)
        assert heights["lower"] == pytest.approx(lane.blocks.front_gain * lower, rel=1e-6)
    # the two-pole front end's gain of 2, a little less at 100 MHz
    assert lane.blocks.front_gain == pytest.approx(2.0, rel=2e-3)


def test_closed_sub_eye_gives_a_negative_height():
    lane = Link(two_pole_blocks(**QUIET))
    lane._received = lambda instant: (np.where(lane.level > 0, -0.01, 0.0),
                                      np.zeros(lane.level.size))
    assert lane.sub_eye_heights()["upper"] == pytest.approx(-0.01 * lane.blocks.front_gain)


# ---------------------------------------------------------------------------
# Received samples of a periodic stream
# ---------------------------------------------------------------------------

def test_periodic_values_hold_the_pulse_ahead_of_the_instant():
    time = np.arange(-2e-9, 40e-9, 1e-12)
    pulse = np.zeros_like(time)
    instant = 10e-9
    for offset, value in ((-2, 0.05), (-1, 0.2), (0, 1.0), (1, 0.5)):
        pulse[np.argmin(np.abs(time - instant - offset * UNIT))] = value
    symbols = np.zeros(transmitter.PRBS_PERIOD)
    symbols[0] = 1.0
    samples = periodic_values(time, pulse, instant, symbols, UNIT)

    # symbol 0 reaches its own sample, the next one later and the two before earlier
    assert samples[0] == pytest.approx(1.0)
    assert samples[1] == pytest.approx(0.5)
    assert samples[-1] == pytest.approx(0.2)
    assert samples[-2] == pytest.approx(0.05)
    assert np.sum(np.abs(samples)) == pytest.approx(1.75)


def test_pulses_of_the_link_match_a_linear_stream():
    lane = Link(two_pole_blocks(**QUIET))
    time, shaped, _, symbols = lane._pulses
    victim, _ = lane._received(lane.instant)

    # The pulse array wraps its far tail round to its start, so the stream
    # takes each pulse from 20 UI ahead of its cursor to 250 UI behind.
    repeated = np.tile(symbols, 4)
    expected = []
    for bit in np.arange(2 * symbols.size, 3 * symbols.size):
        lag = bit - np.arange(repeated.size)
        near = (lag >= -20) & (lag <= 250)
        expected.append(np.sum(repeated[near] * np.interp(lane.instant + lag[near] * UNIT, time,
                                                          shaped)))
    # the cursor ahead alone is 2.4 mV
    assert np.abs(victim - np.array(expected)).max() < 0.5e-3


# ---------------------------------------------------------------------------
# The lane's own victim and aggressor
# ---------------------------------------------------------------------------

def inverted_state():
    """A PRBS7 start state whose precoded period is state 0x7F's inverted."""
    plain = transmitter.precode(transmitter.prbs7(transmitter.PRBS_PERIOD, 0x7F))
    for state in range(1, 128):
        coded = transmitter.precode(transmitter.prbs7(transmitter.PRBS_PERIOD, state))
        if any(np.array_equal(coded, 1 - np.roll(plain, shift))
               for shift in range(transmitter.PRBS_PERIOD)):
            return state
    raise AssertionError("no PRBS7 state inverts the precoded period")


def test_inverted_victim_swaps_the_sub_eyes():
    plain = two_pole_blocks(aggressor_shift=90, aggressor_phase_ui=0.0, **QUIET)
    state = inverted_state()
    first = Link(plain).sub_eye_heights()
    swapped = Link(dataclasses.replace(plain, victim_state=state)).sub_eye_heights()
    assert first["upper"] > 1.1 * first["lower"]
    assert swapped["upper"] == pytest.approx(first["lower"], rel=1e-9)
    assert swapped["lower"] == pytest.approx(first["upper"], rel=1e-9)


@pytest.mark.parametrize("state", [0, 128, 1.5])
def test_victim_state_outside_seven_bits_raises(state):
    with pytest.raises(BlockError, match="victim"):
        two_pole_blocks(victim_state=state)


def test_lane_blocks_carry_the_victims_state():
    plain = two_pole_blocks()
    for seed in (1, 2, 6):
        chosen = transmitter.setting(seed)
        moved = bench.lane_blocks(plain, seed)
        assert moved.victim_state == chosen.state

        # the model's period is the lane's own, bit for bit
        victim, _ = transmitter.lane_bits(seed, 2 * transmitter.PRBS_PERIOD)
        coded = transmitter.precode(victim)
        lane = Link(moved)
        levels = coded + np.concatenate([[0], coded[:-1]]) - 1
        period = np.arange(transmitter.PRBS_PERIOD, 2 * transmitter.PRBS_PERIOD)
        assert np.array_equal(lane.level, levels[period])


# ---------------------------------------------------------------------------
# Pads of the channel run
# ---------------------------------------------------------------------------

def test_pad_loads_put_half_the_termination_on_each_side():
    text = bench.pad_loads(two_pole_blocks(termination_ohm=147.3, pad_capacitance_f=209e-15))
    lines = text.splitlines()
    for side in ("p", "n"):
        assert f"vload{side} far{side} load{side} 0" in lines
        assert f"rload{side} load{side} 0 73.6500" in lines
        assert f"cload{side} load{side} 0 2.0900e-13" in lines


# ---------------------------------------------------------------------------
# Transistor sub-eyes on the same grid of instants
# ---------------------------------------------------------------------------

def test_sub_eye_finds_a_sharp_peak_between_coarse_phases():
    # a three-level wave whose upper opening peaks 3 ps after the symbol
    # times, falling 1 mV a picosecond either side
    bits = transmitter.prbs7(200)
    symbols = bits[1:] + bits[:-1]
    first = 1e-9
    time = np.arange(first - UNIT, first + symbols.size * UNIT, 0.25e-12)
    index = np.clip(np.round((time - first) / UNIT).astype(int), 0, symbols.size - 1)
    offset = (time - first) - (index * UNIT + 3e-12)
    middle = np.where(symbols[index] == 1, -0.04 + 0.5e9 * np.abs(offset), 0.0)
    wave = np.where(symbols[index] == 2, 0.06 - 0.5e9 * np.abs(offset),
                    np.where(symbols[index] == 0, -0.30, middle))
    found = measure.sub_eye_levels(time, wave, symbols, first, UNIT, upper=True)
    assert found["height"] == pytest.approx(0.10, abs=0.1e-3)
    assert found["phase"] == pytest.approx(3e-12, abs=0.3e-12)
