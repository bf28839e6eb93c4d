# ===========================================================================
# test_model_link.py       Tests of the bit-by-bit lane model
# ===========================================================================

import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE / "cases"))

from make_model_blocks import two_pole_blocks  # noqa: E402
from model import transmitter  # noqa: E402
from model.link import BlockError, Blocks, Link, longest_run, settling_code  # noqa: E402

QUIET = dict(noise_v_rms=0.0, clock_jitter_s_rms=0.0, source_jitter_s_rms=0.0)


def run_words(lane, codes, count):
    bits, monitors = [], []
    for _ in range(count):
        word, upper, lower = lane.word(*codes)
        bits += word
        monitors.append((upper, lower))
    return np.array(bits), monitors


def aligned_errors(bits, data):
    """Errors of a stream against the PRBS7 period at its best alignment."""
    index = np.arange(bits.size)
    return min(int(np.sum(bits != data[(shift + index) % data.size])) for shift in range(data.size))


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

def test_centred_quiet_lane_decodes_prbs7_exactly():
    lane = Link(two_pole_blocks(settle_s=0.0, **QUIET))
    centres = lane.centre_codes()
    codes = (round(centres["upper"]), round(centres["lower"]))
    bits, _ = run_words(lane, codes, 20)
    late = bits[lane.latency_bits:]
    assert aligned_errors(late, lane.data) == 0


def test_stuck_upper_gives_the_lower_decisions():
    lane = Link(two_pole_blocks(settle_s=0.0, **QUIET), stuck={"upper": 0})
    centres = lane.centre_codes()
    codes = (round(centres["upper"]), round(centres["lower"]))
    bits, _ = run_words(lane, codes, 12)

    # decisions of bit n show up latency_bits later, at level index n mod 127
    late = bits[lane.latency_bits:]
    expected = (lane.level[np.arange(late.size) % transmitter.PRBS_PERIOD] >= 0).astype(int)
    assert np.array_equal(late, expected)


def test_rail_codes_give_all_ones_until_the_latency_has_passed():
    lane = Link(two_pole_blocks(settle_s=0.0, **QUIET))
    railed, _ = run_words(lane, (127, -127), 6)
    centres = lane.centre_codes()
    centred, _ = run_words(lane, (round(centres["upper"]), round(centres["lower"])), 6)
    bits = np.concatenate([railed, centred])

    # upper never and lower always decides 1 at the rails, so every bit is 1
    change = 6 * 64 + lane.latency_bits
    assert np.all(bits[lane.latency_bits:change] == 1)
    assert not np.all(bits[change:change + 8] == 1)


def test_latency_is_three_and_a_half_words():
    lane = Link(two_pole_blocks())
    assert lane.latency_words == pytest.approx(3.5)
    # less the logic's word and counter registers
    assert lane.latency_bits == 96
    assert lane.settle_words == pytest.approx(5e-9 / 6.4e-9)


def test_settling_code_keeps_common_bits_only():
    assert settling_code(63, 64) == 0
    assert settling_code(-1, 0) == 0
    assert settling_code(10, 11) == 10
    assert settling_code(11, 10) == 10
    assert settling_code(-5, 7) == 0
    assert settling_code(-6, -7) == -6


def test_slow_settling_holds_the_intermediate_code():
    blocks = two_pole_blocks(settle_s=2e-9, **QUIET)
    lane = Link(blocks)
    lane.word(63, -60)
    lane.word(64, -60)
    thresholds = lane._thresholds("upper", 40)
    settle = lane.settle_bits
    assert settle == 20
    # the word just decided was the changed one, so look at its own decisions
    lane = Link(blocks)
    lane.word(63, -60)
    lane._present("upper", 64)
    thresholds = lane._thresholds("upper", 40)
    assert np.allclose(thresholds[:settle], blocks.threshold("upper", 0))
    assert np.allclose(thresholds[settle:], blocks.threshold("upper", 64))


def test_monitor_shows_the_chosen_bit_of_the_previous_word():
    for phase in (0, 37):
        lane = Link(two_pole_blocks(settle_s=0.0, **QUIET), monitor_phase=phase)
        centres = lane.centre_codes()
        codes = (round(centres["upper"]), round(centres["lower"]))
        _, monitors = run_words(lane, codes, 8)
        for word in range(2, 8):
            bit = (word - 1) * 64 + phase
            level = lane.level[bit % transmitter.PRBS_PERIOD]
            assert monitors[word] == (int(level == 1), int(level >= 0))


def test_transmitter_off_leaves_no_sub_eye():
    lane = Link(two_pole_blocks(**QUIET), swing=0.0)
    levels = lane.sub_eye_levels()
    assert levels["upper"][0] - levels["upper"][1] < 0
    assert levels["lower"][0] - levels["lower"][1] < 0


def test_noise_seed_repeats_and_differs():
    blocks = two_pole_blocks(noise_v_rms=20e-3)
    first, _ = run_words(Link(blocks, seed=4), (20, -20), 10)
    again, _ = run_words(Link(blocks, seed=4), (20, -20), 10)
    other, _ = run_words(Link(blocks, seed=5), (20, -20), 10)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ---------------------------------------------------------------------------
# Centre codes
# ---------------------------------------------------------------------------

def test_centre_codes_follow_step_and_offset():
    base = Link(two_pole_blocks(offset_upper_v=0.0, offset_lower_v=0.0, **QUIET))
    levels = base.sub_eye_levels()
    centres = base.centre_codes()
    for side in ("upper", "lower"):
        top, bottom = levels[side]
        assert centres[side] == pytest.approx((top + bottom) / 2 / 1.32e-3)
    assert 20 < centres["upper"] < 40 and -40 < centres["lower"] < -20


def test_swapped_step_sign_flips_the_centre_code():
    plain = Link(two_pole_blocks(offset_upper_v=0.0, **QUIET)).centre_codes()
    swapped = Link(two_pole_blocks(offset_upper_v=0.0, step_upper_v=-1.32e-3,
                                   **QUIET)).centre_codes()
    assert swapped["upper"] == pytest.approx(-plain["upper"])
    assert swapped["lower"] == pytest.approx(plain["lower"])


def test_offset_moves_the_centre_by_its_codes():
    plain = Link(two_pole_blocks(offset_lower_v=0.0, **QUIET)).centre_codes()
    moved = Link(two_pole_blocks(offset_lower_v=2.64e-3, **QUIET)).centre_codes()
    assert moved["lower"] == pytest.approx(plain["lower"] - 2.0)


def test_amplifier_thermal_shift_moves_each_threshold_towards_its_rarer_level():
    plain = Link(two_pole_blocks(**QUIET)).centre_codes()
    # -10 mV at the amplifier input is -5 mV at the pads through a gain of 2,
    # and half of it at shares of ones of 1/4 and 3/4
    warmed = Link(two_pole_blocks(amplifier_thermal_v=-0.01, **QUIET)).centre_codes()
    assert warmed["upper"] == pytest.approx(plain["upper"] - 2.5e-3 / 1.32e-3, abs=0.01)
    assert warmed["lower"] == pytest.approx(plain["lower"] + 2.5e-3 / 1.32e-3, abs=0.01)


# ---------------------------------------------------------------------------
# Eye middle
# ---------------------------------------------------------------------------

def triangle_eyes(lane, upper_peak, lower_peak, height=0.05, half_width=30e-12):
    """Received samples whose upper and lower sub-eyes peak at the given offsets."""
    def received(instant):
        shape = {side: max(0.0, 1 - abs(instant - lane.instant - peak) / half_width)
                 for side, peak in (("upper", upper_peak), ("lower", lower_peak))}
        victim = np.where(lane.level > 0, height * shape["upper"],
                          np.where(lane.level < 0, -height * shape["lower"], 0.0))
        return victim, np.zeros_like(victim)
    return received


def test_longest_run_known_answers_in_both_orders():
    assert longest_run([True, True, False, True, True, True]) == (3, 5)
    assert longest_run([True, True, True, False, True, True]) == (0, 2)
    assert longest_run([False, True, True, False, True, True]) == (1, 2)
    assert longest_run([False, False]) is None


def test_eye_middle_is_the_mean_of_both_windows():
    lane = Link(two_pole_blocks(offset_upper_v=0.0, offset_lower_v=0.0, **QUIET))
    lane._received = triangle_eyes(lane, 8e-12, -2e-12)
    # thresholds at half the height open each sub-eye over +-15 ps of its peak
    middle = lane.eye_middle({"upper": 19, "lower": -19})
    assert middle - lane.instant == pytest.approx(3e-12, abs=0.6e-12)
    lane._received = triangle_eyes(lane, -2e-12, 8e-12)
    assert lane.eye_middle({"upper": 19, "lower": -19}) - lane.instant == \
        pytest.approx(3e-12, abs=0.6e-12)


def test_eye_middle_follows_a_delayed_front_end():
    plain = two_pole_blocks(**QUIET)
    delay = np.exp(-2j * np.pi * np.array(plain.frequency_hz) * 20e-12)
    response = plain.response * delay
    delayed = dataclasses.replace(plain, response_real=tuple(response.real),
                                  response_imag=tuple(response.imag))
    codes = {side: round(centre) for side, centre in Link(plain).centre_codes().items()}
    shift = Link(delayed).eye_middle(codes) - Link(plain).eye_middle(codes)
    assert shift == pytest.approx(20e-12, abs=1.5e-12)


def test_eye_middle_of_a_closed_sub_eye_raises():
    lane = Link(two_pole_blocks(offset_upper_v=0.0, offset_lower_v=0.0, **QUIET))
    lane._received = triangle_eyes(lane, 0.0, 0.0)
    with pytest.raises(BlockError, match="upper"):
        lane.eye_middle({"upper": 60, "lower": -19})


# ---------------------------------------------------------------------------
# Arguments and block figures
# ---------------------------------------------------------------------------

def test_json_round_trip():
    blocks = two_pole_blocks()
    assert Blocks.from_json(blocks.to_json()) == blocks

    # numpy's logspace can differ in the last digit between hosts
    stored = json.loads((HERE / "cases" / "model_blocks.json").read_text())
    made = json.loads(blocks.to_json())
    assert stored.keys() == made.keys()
    for name, value in made.items():
        if isinstance(value, (int, float, list)) and not isinstance(value, bool):
            assert np.allclose(stored[name], value, rtol=1e-12, atol=0), name
        else:
            assert stored[name] == value, name


def test_missing_figure_is_named():
    data = json.loads(two_pole_blocks().to_json())
    del data["noise_v_rms"]
    with pytest.raises(BlockError, match="noise_v_rms"):
        Blocks.from_json(json.dumps(data))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "null"])
def test_garbled_json_raises(text):
    with pytest.raises(BlockError):
        Blocks.from_json(text)


@pytest.mark.parametrize("name, value", [("step_upper_v", 0.0), ("noise_v_rms", -1e-3),
                                         ("clock_delay_s", float("nan")),
                                         ("termination_ohm", "100"), ("settle_s", -1e-9),
                                         ("aggressor_polarity", 0), ("taps", (0.5, 0.5))])
def test_bad_figure_raises(name, value):
    with pytest.raises(BlockError, match=name.split("_")[0]):
        two_pole_blocks(**{name: value})


def test_short_response_raises():
    with pytest.raises(BlockError, match="front-end response"):
        two_pole_blocks(frequency_hz=(1e8, 1e9), response_real=(2.0, 1.0), response_imag=(0.0, 0.0))


def test_unknown_figure_raises():
    data = json.loads(two_pole_blocks().to_json())
    data["gain_typo"] = 1.0
    with pytest.raises(BlockError, match="gain_typo"):
        Blocks.from_json(json.dumps(data))


@pytest.mark.parametrize("arguments", [dict(monitor_phase=64), dict(monitor_phase=-1),
                                       dict(stuck={"middle": 0}), dict(stuck={"upper": 2}),
                                       dict(swing=-1.0)])
def test_bad_link_arguments_raise(arguments):
    with pytest.raises(ValueError):
        Link(two_pole_blocks(), **arguments)


@pytest.mark.parametrize("code", [128, -128, 1.5])
def test_code_outside_the_dac_raises(code):
    lane = Link(two_pole_blocks())
    with pytest.raises(ValueError, match="outside"):
        lane.word(code, 0)


def test_latency_shorter_than_the_logic_registers_is_refused():
    blocks = dataclasses.replace(two_pole_blocks(), latency_words=1.0)
    with pytest.raises(BlockError):
        Link(blocks)
