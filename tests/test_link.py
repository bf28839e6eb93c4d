# ===========================================================================
# test_link.py             Tests of the lane bench's own calculations
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import link  # noqa: E402
from homshift import measure  # noqa: E402
from homshift.spice import BenchError  # noqa: E402


def test_code_of_rounds_and_keeps_sign():
    assert link.code_of(50.0) == 38
    assert link.code_of(-50.0) == -38
    assert link.code_of(25.0) == 19
    assert link.code_of(500.0) == 127 and link.code_of(-500.0) == -127


def test_code_of_rejects_bad_step():
    with pytest.raises(BenchError):
        link.code_of(50.0, 0.0)


def test_code_levels_sign_and_magnitude():
    assert link.code_levels(38, 1.2) == [0.0, 0.0, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]
    assert link.code_levels(-38, 1.2) == [1.2, 0.0, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]
    assert link.code_levels(1, 1.0)[-1] == 1.0 and link.code_levels(64, 1.0)[1] == 1.0


def test_clock_points_cross_at_the_delay_each_period():
    points = link.clock_points(30e-12, 2e-9, +1, 2.0)
    time, value = np.array(points).T
    rising = measure.crossings(time, value, 2.0, +1)
    falling = measure.crossings(time, value, 2.0, -1)
    assert np.allclose(rising[:3], [230e-12, 430e-12, 630e-12], atol=1e-15)
    assert np.allclose(falling[:3], [330e-12, 530e-12, 730e-12], atol=1e-15)
    assert value[0] == 2.0 and value.max() == pytest.approx(2.4)


def test_clock_points_negative_side_is_the_complement():
    plus = np.array(link.clock_points(30e-12, 1e-9, +1, 2.0))
    minus = np.array(link.clock_points(30e-12, 1e-9, -1, 2.0))
    assert np.allclose(plus[:, 0], minus[:, 0])
    assert np.allclose(plus[:, 1] + minus[:, 1], 4.0)
