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


LATCH_IN = np.arange(-0.03, 0.03 + 1e-9, 0.1e-3)
GAIN = 13.0


def sweep(upper, lower):
    """Path and latch vectors whose stages and latches switch where given.

    Each latch's own offset is given at its input, and the path's amplifier
    has a gain of GAIN from the pads near its zero.
    """
    paths = {"v(padp)": PADS / 2, "v(padn)": -PADS / 2, "v(ib)": np.full(PADS.size, 0.93)}
    latches = {"v(dp)": 3.15 + LATCH_IN / 2, "v(dn)": 3.15 - LATCH_IN / 2}
    for side, found in (("upper", upper), ("lower", lower)):
        for (name, plus, minus), gain in zip(offsets.PATHS[side], (1.3, GAIN)):
            output = limiting(PADS, found[name], gain, swing=1.0)
            paths[f"v({plus})"] = 1.0 + output / 2
            paths[f"v({minus})"] = 1.0 - output / 2
        plus, minus = offsets.LATCHES[side]
        output = limiting(LATCH_IN, found["own"], 3.0)
        latches[f"v({plus})"] = 3.0 + output / 2
        latches[f"v({minus})"] = 3.0 - output / 2
    return paths, latches


def test_each_stage_switches_where_it_was_put():
    upper = {"stage": -0.0231, "amplifier": -0.0204, "own": 0.0026}
    lower = {"stage": 0.0112, "amplifier": 0.0135, "own": -0.0013}
    found = offsets.path_offsets(*sweep(upper, lower))
    for side, expected in (("upper", upper), ("lower", lower)):
        assert found[side]["stage"] == pytest.approx(expected["stage"], abs=2e-6)
        assert found[side]["amplifier"] == pytest.approx(expected["amplifier"], abs=2e-6)
        # the latch's own 2.6 mV at its input is 0.2 mV at the pads behind a gain of 13
        latch = expected["amplifier"] + expected["own"] / GAIN
        assert found[side]["latch"] == pytest.approx(latch, abs=5e-6)


def test_a_falling_output_gives_the_same_zero():
    assert offsets.zero_crossing(PADS, -(PADS - 0.004)) == pytest.approx(0.004, abs=1e-9)


def test_sides_are_not_swapped():
    upper = {"stage": 0.01, "amplifier": 0.01, "own": 0.0}
    lower = {"stage": -0.02, "amplifier": -0.02, "own": 0.0}
    found = offsets.path_offsets(*sweep(upper, lower))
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
    paths, latches = sweep({"stage": 0, "amplifier": 0, "own": 0},
                           {"stage": 0, "amplifier": 0, "own": 0})
    del latches["v(xffl.mn)"]
    with pytest.raises(KeyError):
        offsets.path_offsets(paths, latches)


def test_an_amplifier_without_gain_fails():
    paths, latches = sweep({"stage": 0, "amplifier": 0, "own": 0},
                           {"stage": 0, "amplifier": 0, "own": 0})
    paths["v(lup)"] = 1.0 + 0.1 * PADS
    paths["v(lun)"] = 1.0 - 0.1 * PADS
    with pytest.raises(BenchError, match="no gain"):
        offsets.path_offsets(paths, latches)


def test_balance_codes_cancel_the_stage_offset():
    found = {"upper": {"stage": -0.0228}, "lower": {"stage": 0.0112}}
    codes = offsets.balance_codes(found, step=1.32e-3)
    assert codes == {"upper": 17, "lower": -8}


def test_an_offset_beyond_the_range_fails():
    with pytest.raises(BenchError, match="beyond the code range"):
        offsets.balance_codes({"upper": {"stage": 0.2}, "lower": {"stage": 0.0}}, step=1.32e-3)


def test_two_sweeps_from_zero_join_in_order():
    names = ["v(a)", "v(b)"]
    low = {name: np.array([0.0, -1.0, -2.0]) for name in names}
    high = {name: np.array([0.0, 1.0, 2.0]) for name in names}
    found = offsets.joined(low, high, names)
    assert list(found["v(a)"]) == [-2.0, -1.0, 0.0, 1.0, 2.0]


def test_the_bias_line_must_be_there():
    with pytest.raises(BenchError, match="ib"):
        offsets.held_ib({"v(padp)": np.array([0.0])})
    with pytest.raises(BenchError, match="ib"):
        offsets.held_ib({"v(ib)": np.array([np.nan])})
    assert offsets.held_ib({"v(ib)": np.array([0.93, 0.94])}) == 0.93
