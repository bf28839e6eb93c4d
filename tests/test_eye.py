# ===========================================================================
# test_eye.py              Tests of the sub-eye openings behind the filter
# ===========================================================================

import numpy as np
import pytest

from model import eye
from model.transmitter import SWING_OPEN, UNIT_INTERVAL

STEP = 1e-12
TIME = np.arange(-2e-9, 28e-9, STEP)
UNITY = (0.0, 1.0, 0.0)


def rectangle(start, length, height):
    return np.where((TIME >= start) & (TIME < start + length), height, 0.0)


# ---------------------------------------------------------------------------
# Openings
# ---------------------------------------------------------------------------

def test_ideal_duobinary_pulse_opens_fully():
    victim = rectangle(0.0, 2 * UNIT_INTERVAL, 0.05)
    result = eye.openings(TIME, victim, np.zeros_like(TIME), UNITY, phase_step=20e-12)
    spacing = 2 * 0.05 * SWING_OPEN / 2
    assert result["upper_height_v"] == pytest.approx(spacing, rel=1e-6)
    assert result["lower_height_v"] == pytest.approx(spacing, rel=1e-6)
    assert result["alone_v"] == pytest.approx(spacing, rel=1e-6)
    assert result["upper_width_ui"] >= 0.95 and result["lower_width_ui"] >= 0.95


def test_crosstalk_closes_both_levels_at_its_worst():
    victim = rectangle(0.0, 2 * UNIT_INTERVAL, 0.05)
    crosstalk = rectangle(0.0, UNIT_INTERVAL, 0.01)
    result = eye.openings(TIME, victim, crosstalk, UNITY, phase_step=20e-12)
    spacing = 2 * 0.05 * SWING_OPEN / 2
    closing = 2 * 0.01 * SWING_OPEN / 2
    assert result["upper_height_v"] == pytest.approx(spacing - closing, rel=1e-6)
    assert result["lower_height_v"] == pytest.approx(spacing - closing, rel=1e-6)


def test_clearance_narrows_a_sloped_eye():
    victim = rectangle(0.0, 2 * UNIT_INTERVAL, 0.05)
    ramp = np.convolve(victim, np.ones(40) / 40)[:TIME.size]
    wide = eye.openings(TIME, ramp, np.zeros_like(TIME), UNITY, phase_step=20e-12,
                        clearance=1e-3)
    narrow = eye.openings(TIME, ramp, np.zeros_like(TIME), UNITY, phase_step=20e-12,
                          clearance=30e-3)
    assert narrow["upper_width_ui"] < wide["upper_width_ui"]


def test_narrowest_picks_the_smaller_of_each_both_orders():
    first = {"upper_width_ui": 0.2, "lower_width_ui": 0.3,
             "upper_height_v": 0.04, "lower_height_v": 0.03}
    second = {"upper_width_ui": 0.3, "lower_width_ui": 0.2,
              "upper_height_v": 0.03, "lower_height_v": 0.04}
    assert eye.narrowest(first) == (0.2, 0.03)
    assert eye.narrowest(second) == (0.2, 0.03)


def test_openings_rejects_a_wrong_tap_count():
    with pytest.raises(ValueError):
        eye.openings(TIME, np.zeros_like(TIME), np.zeros_like(TIME), (0.0, 1.0))


# ---------------------------------------------------------------------------
# Filters
# ---------------------------------------------------------------------------

def test_two_pole_is_6_db_down_at_its_pole():
    assert abs(eye.two_pole(0.0, 3e9)) == pytest.approx(1.0)
    assert 20 * np.log10(abs(eye.two_pole(3e9, 3e9))) == pytest.approx(-6.0206, abs=1e-3)
    assert np.angle(eye.two_pole(3e9, 3e9)) == pytest.approx(-np.pi / 2)


def test_measured_response_is_normalised_and_cut_above_its_range():
    frequency = np.linspace(1e8, 20e9, 200)
    transfer = eye.measured(frequency, 2.0 * eye.two_pole(frequency, 3e9))
    assert abs(transfer(np.array([1e8]))[0]) == pytest.approx(1.0)
    assert abs(transfer(np.array([3e9]))[0]) == pytest.approx(0.5, rel=0.01)
    assert transfer(np.array([40e9]))[0] == 0.0


@pytest.mark.parametrize("frequency, response", [
    (np.linspace(1e8, 1e9, 5), np.ones(5)),
    (np.linspace(1e9, 1e8, 20), np.ones(20)),
    (np.linspace(1e8, 1e9, 20), np.r_[np.ones(19), np.nan]),
    (np.linspace(1e8, 1e9, 20), np.zeros(20)),
])
def test_measured_response_rejects_garbled_input(frequency, response):
    with pytest.raises(ValueError):
        eye.measured(frequency, response)


# ---------------------------------------------------------------------------
# Bathtub
# ---------------------------------------------------------------------------

def test_bathtub_known_answer_and_noise_scaling():
    victim = rectangle(0.0, 2 * UNIT_INTERVAL, 0.05)
    quiet = np.zeros_like(TIME)
    # sub-eye 80 mV, so the threshold lies 40 mV from either level
    narrow = eye.bathtub(TIME, victim, quiet, UNITY, (5, 1, 0.0), 4e-3, step=5e-12)
    wide = eye.bathtub(TIME, victim, quiet, UNITY, (5, 1, 0.0), 8e-3, step=5e-12)
    assert narrow["upper"].min() == pytest.approx(np.log10(7.6199e-24), abs=0.01)
    assert wide["upper"].min() == pytest.approx(np.log10(2.8665e-7), abs=0.01)
    assert narrow["lower"].min() == pytest.approx(narrow["upper"].min(), abs=1e-9)


def test_bathtub_crosstalk_closes_the_sub_eye():
    victim = rectangle(0.0, 2 * UNIT_INTERVAL, 0.05)
    crosstalk = rectangle(0.0, UNIT_INTERVAL, 0.01)
    # 16 mV of closing leaves 32 mV either side of the threshold
    for polarity in (1, -1):
        result = eye.bathtub(TIME, victim, crosstalk, UNITY, (5, polarity, 0.0), 4e-3, step=5e-12)
        assert result["upper"].min() == pytest.approx(np.log10(6.2210e-16), abs=0.01)


def test_bathtub_is_lowest_at_the_tallest_instant_and_rises_either_side():
    victim = rectangle(0.0, 2 * UNIT_INTERVAL, 0.05)
    ramp = np.convolve(victim, np.ones(200) / 200)[:TIME.size]
    result = eye.bathtub(TIME, ramp, np.zeros_like(TIME), UNITY, (5, 1, 0.0), 4e-3, step=2e-12)
    best = int(np.argmin(result["upper"]))
    assert 0 < best < result["instants"].size - 1
    assert result["upper"][0] > result["upper"][best] + 1
    assert result["upper"][-1] > result["upper"][best] + 1


def test_bathtub_refuses_bad_noise_and_settings():
    victim = rectangle(0.0, 2 * UNIT_INTERVAL, 0.05)
    quiet = np.zeros_like(TIME)
    for noise, setting in ((0.0, (5, 1, 0.0)), (1e-3, (5, 0, 0.0)), (1e-3, (127, 1, 0.0)),
                           (1e-3, (5, 1, 1.0))):
        with pytest.raises(ValueError):
            eye.bathtub(TIME, victim, quiet, UNITY, setting, noise)
