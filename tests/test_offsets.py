# ===========================================================================
# test_offsets.py          Comparator offsets from the DC sweep
# ===========================================================================

import numpy as np
import pytest

from homshift import offsets
from homshift.spice import BenchError

PADS = np.arange(-0.08, 0.08 + 1e-9, 0.5e-3)


def limiting(pads, offset, gain, swing=0.3):
    return swing * np.tanh(gain * (pads - offset) / swing)


def sweep(upper, lower):
    """Vectors of a sweep whose three stages of each path switch at the given pads."""
    vectors = {"v(padp)": PADS / 2, "v(padn)": -PADS / 2}
    for side, found in (("upper", upper), ("lower", lower)):
        for (name, plus, minus), gain in zip(offsets.PATHS[side], (1.3, 13.0, 40.0)):
            output = limiting(PADS, found[name], gain)
            vectors[f"v({plus})"] = 1.0 + output / 2
            vectors[f"v({minus})"] = 1.0 - output / 2
    return vectors


def test_each_stage_switches_where_it_was_put():
    upper = {"stage": -0.0231, "amplifier": -0.0204, "latch": -0.0207}
    lower = {"stage": 0.0112, "amplifier": 0.0135, "latch": 0.0131}
    found = offsets.path_offsets(sweep(upper, lower))
    for side, expected in (("upper", upper), ("lower", lower)):
        for name, value in expected.items():
            assert found[side][name] == pytest.approx(value, abs=2e-6)


def test_a_falling_output_gives_the_same_zero():
    assert offsets.zero_crossing(PADS, -(PADS - 0.004)) == pytest.approx(0.004, abs=1e-9)


def test_sides_are_not_swapped():
    upper = {"stage": 0.01, "amplifier": 0.01, "latch": 0.01}
    lower = {"stage": -0.02, "amplifier": -0.02, "latch": -0.02}
    found = offsets.path_offsets(sweep(upper, lower))
    assert found["upper"]["latch"] > 0 > found["lower"]["latch"]


def test_no_crossing_fails():
    with pytest.raises(BenchError, match="0 times"):
        offsets.zero_crossing(PADS, PADS + 0.2)


def test_two_crossings_fail():
    with pytest.raises(BenchError, match="2 times"):
        offsets.zero_crossing(PADS, PADS ** 2 - 1e-4)


def test_garbled_sweep_fails():
    with pytest.raises(BenchError):
        offsets.zero_crossing(PADS[::-1], PADS)
    with pytest.raises(BenchError):
        offsets.zero_crossing(PADS, PADS[:-1])


def test_a_missing_vector_fails():
    vectors = sweep({"stage": 0, "amplifier": 0, "latch": 0},
                    {"stage": 0, "amplifier": 0, "latch": 0})
    del vectors["v(xffle.mn)"]
    with pytest.raises(KeyError):
        offsets.path_offsets(vectors)


def test_balance_codes_cancel_the_stage_offset():
    found = {"upper": {"stage": -0.0228}, "lower": {"stage": 0.0112}}
    codes = offsets.balance_codes(found, step=1.32e-3)
    assert codes == {"upper": 17, "lower": -8}


def test_an_offset_beyond_the_range_fails():
    with pytest.raises(BenchError, match="beyond the code range"):
        offsets.balance_codes({"upper": {"stage": 0.2}, "lower": {"stage": 0.0}}, step=1.32e-3)
