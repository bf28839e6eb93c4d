# ===========================================================================
# test_filter_trim.py      Ladder trim decisions and band
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homshift import filter_trim as trim  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

VDD = 1.2


# ---------------------------------------------------------------------------
# Code pins
# ---------------------------------------------------------------------------

def test_pins_msb_first():
    assert trim.code_pins() == "f4 f3 f2 f1 f0"
    assert trim.code_pins("g") == "g4 g3 g2 g1 g0"


def test_sources_of_code_19():
    lines = trim.code_sources(19, VDD).splitlines()
    assert lines == ["vf4 f4 0 dc 1.2", "vf3 f3 0 dc 0", "vf2 f2 0 dc 0", "vf1 f1 0 dc 1.2",
                     "vf0 f0 0 dc 1.2"]


@pytest.mark.parametrize("code", [-1, 32, 2.5, True])
def test_sources_refuse_a_code_outside_the_bank(code):
    with pytest.raises(BenchError):
        trim.code_sources(code, VDD)


# ---------------------------------------------------------------------------
# Decisions from waveforms
# ---------------------------------------------------------------------------

def table(ones):
    return [1 if code in ones else 0 for code in range(trim.CODES)]


def waves(decided, charge_tau=8e-9, hold_high=None, ramp_left=0.0, high_level=VDD):
    """High, ramp and threshold of a replica that decides as given.

    high takes each code's decision after the strobe that ends its charge and
    falls back to 0 at the next strobe. The ramp charges while run is high.
    """
    time = np.arange(0.0, trim.stop_time(), 20e-12)
    high = np.zeros_like(time)
    ramp = np.full_like(time, ramp_left)
    for row in trim.schedule():
        strobe = row["read"] - trim.WORD_PERIOD
        after = (time > strobe + 0.1e-9) & (time < row["read"] + 0.1e-9)
        high[after] = high_level * decided[row["code"]]
        charging = (time >= row["rise"]) & (time < row["fall"])
        ramp[charging] = VDD * (1 - np.exp(-(time[charging] - row["rise"]) / charge_tau))
    if hold_high is not None:
        row = trim.schedule()[hold_high]
        high[(time > row["low_before"] - 1e-9) & (time < row["low_before"] + 0.1e-9)] = VDD
    return time, high, ramp, np.full_like(time, 2 * VDD / 3)


def test_decisions_read_at_the_edge_after_the_charge():
    decided = table([0, 1, 2, 5, 7, 11, 30])
    assert trim.read_decisions(*waves(decided), VDD) == decided


def test_decisions_of_the_opposite_table():
    decided = [1 - value for value in table([0, 1, 2, 5, 7, 11, 30])]
    assert trim.read_decisions(*waves(decided), VDD) == decided


def test_a_level_between_the_rails_fails():
    with pytest.raises(BenchError, match="not a logic level"):
        trim.read_decisions(*waves(table([3]), high_level=VDD / 2), VDD)


def test_a_replica_left_charged_fails():
    with pytest.raises(BenchError, match="not below"):
        trim.read_decisions(*waves(table([3]), ramp_left=0.9), VDD)


def test_high_held_before_a_charge_fails():
    with pytest.raises(BenchError, match="still 1"):
        trim.read_decisions(*waves(table([3]), hold_high=6), VDD)


def test_vectors_off_the_time_axis_fail():
    time, high, ramp, reference = waves(table([3]))
    with pytest.raises(BenchError):
        trim.read_decisions(time, high[:-1], ramp, reference, VDD)
    with pytest.raises(BenchError):
        trim.read_decisions(time[::-1], high, ramp, reference, VDD)


def test_schedule_follows_the_word_clock():
    rows = trim.schedule()
    assert len(rows) == trim.CODES
    first, second = rows[0], rows[1]
    # run stays high through the edge that reads the decision
    assert first["fall"] - first["rise"] == pytest.approx(
        (trim.CHARGE_WORDS + 1) * trim.WORD_PERIOD)
    assert first["fall"] - first["read"] == pytest.approx(trim.LOGIC_DELAY)
    assert second["rise"] - first["rise"] == pytest.approx(
        (trim.CHARGE_WORDS + 1 + trim.DISCHARGE_WORDS) * trim.WORD_PERIOD)
    assert first["fall"] < second["code_change"] < second["rise"]


# ---------------------------------------------------------------------------
# -3 dB point
# ---------------------------------------------------------------------------

FREQUENCY = np.logspace(7, 11, 201)


def test_one_pole():
    gain = 2.0 / (1 + 1j * FREQUENCY / 2e9)
    assert trim.minus_3db(FREQUENCY, gain) == pytest.approx(2e9, rel=0.01)


def test_two_equal_poles():
    gain = 1.0 / (1 + 1j * FREQUENCY / 3e9) ** 2
    expected = 3e9 * np.sqrt(np.sqrt(2) - 1)
    assert trim.minus_3db(FREQUENCY, gain) == pytest.approx(expected, rel=0.01)


def test_reference_band_sets_the_level():
    # 10 % more gain below 30 MHz, as self-heating gives, is left out at 100 MHz
    gain = 2.0 / (1 + 1j * FREQUENCY / 2e9) * np.where(FREQUENCY < 3e7, 1.1, 1.0)
    assert trim.minus_3db(FREQUENCY, gain, 1e8) == pytest.approx(2e9, rel=0.01)
    assert trim.minus_3db(FREQUENCY, gain) < 1.8e9


def test_response_that_never_falls_3db_fails():
    gain = 1.0 / (1 + 1j * FREQUENCY / 1e12)
    with pytest.raises(BenchError, match="never falls"):
        trim.minus_3db(FREQUENCY, gain)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, 1.0)),
    (FREQUENCY[:-1], 1.0 / (1 + 1j * FREQUENCY / 2e9)),
    (FREQUENCY[::-1], 1.0 / (1 + 1j * FREQUENCY / 2e9)),
    (FREQUENCY[:1], np.ones(1)),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
])
def test_garbled_response_fails(frequency, gain):
    with pytest.raises(BenchError):
        trim.minus_3db(frequency, gain)


def test_reference_outside_the_sweep_fails():
    with pytest.raises(BenchError):
        trim.minus_3db(FREQUENCY, 1.0 / (1 + 1j * FREQUENCY / 2e9), 1e6)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

ENV = {"name": "typical", "header": Path("/tmp/header.sp"), "vcc": 3.3, "vdd": VDD}


def test_band_deck_loads_the_buffer_with_both_stages_at_the_code():
    deck = trim.band_deck(ENV, Path("/tmp/cells.sp"), 21)
    assert "f4 f3 f2 f1 f0 vcc 0 ib input_buffer" in deck
    assert "xtsu  bufp bufn" in deck and "xtsl  bufp bufn" in deck
    assert "limiting_amp" not in deck
    for pin, level in (("f4", 1.2), ("f3", 0), ("f2", 1.2), ("f1", 0), ("f0", 1.2)):
        assert f"v{pin} {pin} 0 dc {level:g}\n" in deck


def test_steps_centre_each_edge_on_its_instant():
    points = trim.steps([(1e-9, 1), (1.5e-9, 1), (2e-9, 0)], VDD, 0)
    half = trim.EDGE / 2
    assert points == [(0.0, 0.0), (1e-9 - half, 0.0), (1e-9 + half, VDD),
                      (2e-9 - half, VDD), (2e-9 + half, 0.0)]


def test_decision_deck_charges_once_a_code():
    deck = trim.decision_deck(ENV, Path("/tmp/cells.sp"))
    run = next(line for line in deck.splitlines() if line.startswith("vrun "))
    values = [float(value) for value in run[run.index("(") + 1:-1].split()[1::2]]
    rises = sum(1 for before, after in zip(values, values[1:]) if after > before)
    assert rises == trim.CODES
    assert "xrep run clk f4 f3 f2 f1 f0 high vdd 0 filter_replica" in deck
