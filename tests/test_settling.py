# ===========================================================================
# test_settling.py         Code-change settling measurement
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homshift import settling  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

TIME = np.linspace(0, 20e-9, 20001)
CHANGE = 2e-9


def exponential(initial, final, tau, delay=0.0):
    start = CHANGE + delay
    wave = np.full(TIME.size, float(initial))
    after = TIME > start
    wave[after] = final + (initial - final) * np.exp(-(TIME[after] - start) / tau)
    return wave


# ---------------------------------------------------------------------------
# Settling time
# ---------------------------------------------------------------------------

def test_exponential_known_answer():
    # half the step is reached after tau ln 2
    wave = exponential(-0.01, 0.01, 1e-9)
    assert settling.settle_time(TIME, wave, CHANGE, wave[-1]) == pytest.approx(np.log(2) * 1e-9, rel=2e-3)


def test_falling_step_same_answer():
    wave = exponential(0.01, -0.01, 1e-9)
    assert settling.settle_time(TIME, wave, CHANGE, wave[-1]) == pytest.approx(np.log(2) * 1e-9, rel=2e-3)


def test_slower_step_twice_the_time():
    fast = settling.settle_time(TIME, exponential(0, 0.02, 1e-9), CHANGE, 0.02)
    slow = settling.settle_time(TIME, exponential(0, 0.02, 2e-9), CHANGE, 0.02)
    assert slow == pytest.approx(2 * fast, rel=5e-3)


def test_glitch_counts_until_it_returns():
    # a swing far past the new value, back inside half a step 4 ns later
    wave = exponential(0.0, 0.004, 0.1e-9)
    glitch = (TIME > CHANGE) & (TIME < CHANGE + 4e-9)
    wave[glitch] -= 0.2
    assert settling.settle_time(TIME, wave, CHANGE, wave[-1]) == pytest.approx(4e-9, abs=2e-12)


def test_change_is_the_reference():
    wave = exponential(0, 0.02, 1e-9, delay=1e-9)
    answer = settling.settle_time(TIME, wave, CHANGE, wave[-1])
    assert answer == pytest.approx(1e-9 + np.log(2) * 1e-9, rel=2e-3)


def test_no_step_fails():
    with pytest.raises(BenchError, match="does not move"):
        settling.settle_time(TIME, np.full(TIME.size, 0.01), CHANGE, 0.01)


def test_unsettled_end_fails():
    wave = exponential(0, 0.02, 20e-9)
    with pytest.raises(BenchError, match="still moving"):
        settling.settle_time(TIME, wave, CHANGE, 0.02)


def test_final_not_finite_fails():
    with pytest.raises(BenchError, match="DC output"):
        settling.settle_time(TIME, exponential(0, 0.02, 1e-9), CHANGE, float("nan"))


def test_change_outside_run_fails():
    with pytest.raises(BenchError, match="no settled end"):
        settling.settle_time(TIME, exponential(0, 0.02, 1e-9), 19.5e-9, 0.02)


def test_garbled_inputs_fail():
    wave = exponential(0, 0.02, 1e-9)
    with pytest.raises(BenchError, match="matching"):
        settling.settle_time(TIME[:-1], wave, CHANGE, 0.02)
    wave[100] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        settling.settle_time(TIME, wave, CHANGE, 0.02)
    with pytest.raises(BenchError, match="does not rise"):
        settling.settle_time(TIME[::-1], exponential(0, 0.02, 1e-9), CHANGE, 0.02)


# ---------------------------------------------------------------------------
# Code change time
# ---------------------------------------------------------------------------

def ramp(start, end, at):
    return np.interp(TIME, [0, at, at + 100e-12, TIME[-1]], [start, start, end, end])


def test_change_time_first_switching_bit():
    bits = {"sign": ramp(1.2, 0.0, 3e-9), "b6": ramp(0.0, 1.2, 2e-9), "b0": np.zeros(TIME.size)}
    assert settling.change_time(TIME, bits, 1.2) == pytest.approx(2.05e-9, abs=2e-12)
    bits["b6"], bits["sign"] = ramp(0.0, 1.2, 3e-9), ramp(1.2, 0.0, 2e-9)
    assert settling.change_time(TIME, bits, 1.2) == pytest.approx(2.05e-9, abs=2e-12)


def test_change_time_without_switching_fails():
    with pytest.raises(BenchError, match="no code bit"):
        settling.change_time(TIME, {"b0": np.zeros(TIME.size)}, 1.2)
    with pytest.raises(BenchError, match="points"):
        settling.change_time(TIME, {"b0": np.zeros(10)}, 1.2)


# ---------------------------------------------------------------------------
# Worst of the changes
# ---------------------------------------------------------------------------

def test_worst_both_orders():
    assert settling.worst({"63_to_64": 3e-9, "minus1_to_0": 5e-9}) == ("minus1_to_0", 5e-9)
    assert settling.worst({"63_to_64": 5e-9, "minus1_to_0": 3e-9}) == ("63_to_64", 5e-9)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        settling.worst({})


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_bits_switch_at_the_change():
    lines = settling.bit_waves(63, 64, 1.2).splitlines()
    b6 = next(line for line in lines if line.startswith("Vb6"))
    b0 = next(line for line in lines if line.startswith("Vb0"))
    assert "0 0.0 2e-09 0.0 2.05e-09 1.2" in b6
    assert "0 1.2 2e-09 1.2 2.05e-09 0.0" in b0
    sign = next(line for line in settling.bit_waves(-1, 0, 1.2).splitlines()
                if line.startswith("Vsign"))
    assert "0 1.2 2e-09 1.2 2.05e-09 0.0" in sign


def test_held_deck_has_no_edges():
    lines = settling.bit_waves(63, 64, 1.2, held=True).splitlines()
    assert not any("pwl" in line for line in lines)
    assert any(line.startswith("Vb6") and line.endswith("dc 1.2") for line in lines)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        settling.spice.read_named(tmp_path / "none.raw", ["v(outp)"])


def test_read_missing_vector_fails(tmp_path):
    path = tmp_path / "short.raw"
    header = ["Title: test", "Plotname: Operating Point", "Flags: real", "No. Variables: 1",
              "No. Points: 1", "Variables:", "\t0\tv(outp)\tvoltage"]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.zeros(1).tobytes())
    with pytest.raises(BenchError, match="lacks v\\(outn\\)"):
        settling.spice.read_named(path, ["v(outp)", "v(outn)"])


def test_pad_between_the_codes():
    assert settling.pad_difference(63, 64) == pytest.approx(63.5 * 1.32e-3)
    assert settling.pad_difference(-1, 0) == pytest.approx(-0.5 * 1.32e-3)
