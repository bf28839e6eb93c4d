# ===========================================================================
# test_startup.py          Bandgap start-up measurement
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homshift import startup  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

TIME = np.linspace(0, 6e-6, 6001)


def rising(final, start, tau):
    wave = np.zeros(TIME.size)
    after = TIME > start
    wave[after] = final * (1 - np.exp(-(TIME[after] - start) / tau))
    return wave


# ---------------------------------------------------------------------------
# End error
# ---------------------------------------------------------------------------

def test_end_error_known_answer():
    wave = np.full(TIME.size, 1.212)
    assert startup.end_error_pct(TIME, wave, 1.2) == pytest.approx(1.0)


def test_end_error_either_side():
    assert startup.end_error_pct(TIME, np.full(TIME.size, 1.176), 1.2) == pytest.approx(2.0)
    assert startup.end_error_pct(TIME, np.full(TIME.size, 1.224), 1.2) == pytest.approx(2.0)


def test_end_error_sees_only_the_end():
    wave = rising(1.2, 1e-6, 0.2e-6)
    assert startup.end_error_pct(TIME, wave, 1.2) < 1e-6


def test_stuck_bandgap_is_a_full_error():
    assert startup.end_error_pct(TIME, np.zeros(TIME.size), 1.2) == pytest.approx(100.0)


def test_end_error_bad_inputs_fail():
    with pytest.raises(BenchError, match="not positive"):
        startup.end_error_pct(TIME, np.ones(TIME.size), 0.0)
    with pytest.raises(BenchError, match="matching"):
        startup.end_error_pct(TIME[:-1], np.ones(TIME.size), 1.2)
    wave = np.ones(TIME.size)
    wave[3] = np.inf
    with pytest.raises(BenchError, match="not finite"):
        startup.end_error_pct(TIME, wave, 1.2)
    with pytest.raises(BenchError, match="shorter"):
        startup.end_error_pct(TIME[:10], np.ones(10), 1.2)


# ---------------------------------------------------------------------------
# Time within tolerance
# ---------------------------------------------------------------------------

def test_within_known_answer():
    # 1 % of the final value is left after tau ln 100
    wave = rising(1.2, 1e-6, 0.2e-6)
    expected = 1e-6 + 0.2e-6 * np.log(100)
    assert startup.time_within(TIME, wave, 1.2) == pytest.approx(expected, abs=2e-9)


def test_within_twice_as_slow():
    fast = startup.time_within(TIME, rising(1.2, 0, 0.2e-6), 1.2)
    slow = startup.time_within(TIME, rising(1.2, 0, 0.4e-6), 1.2)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_within_counts_a_late_excursion():
    wave = rising(1.2, 0, 0.1e-6)
    wave[(TIME > 3e-6) & (TIME < 3.5e-6)] = 0.5
    assert startup.time_within(TIME, wave, 1.2) == pytest.approx(3.5e-6, abs=2e-9)


def test_within_never_fails():
    with pytest.raises(BenchError, match="ends outside"):
        startup.time_within(TIME, np.full(TIME.size, 1.1), 1.2)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

ENV = {"header": Path("/nokit/header.spice"), "netlist": Path("/nokit/netlist.spice"),
       "vcc": 3.135, "vdd": 1.14}


def test_late_case_holds_iref_back():
    text = startup.deck(ENV, startup.CASES[1], "late.raw")
    assert "Iref   vcc  iref pwl(0 0 2e-06 0 2.2e-06 5e-05)" in text
    assert "Vcc    vcc  0 pwl(0 0 1e-06 3.135)" in text
    assert "tran" in text


def test_operating_point_deck_is_static():
    text = startup.deck(ENV, None, "op.raw")
    assert "pwl" not in text and "\nop\n" in text
