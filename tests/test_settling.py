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


def test_op_takes_the_new_code():
    lines = settling.bit_waves(63, 64, 1.2).splitlines()
    b6 = next(line for line in lines if line.startswith("Vb6"))
    b0 = next(line for line in lines if line.startswith("Vb0"))
    assert " dc 1.2 pwl(" in b6 and " dc 0.0 pwl(" in b0


def test_held_stage_steps_b0_in_the_op_alone():
    lines = settling.held_bits(-27, -26, 1.2).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert sources["Vheld_b0"].endswith("dc 0.0 pwl(0 1.2)")
    assert sources["Vheld_b1"].endswith("dc 1.2 pwl(0 1.2)")
    assert sources["Vheld_sign"].endswith("dc 1.2 pwl(0 1.2)")
    assert sources["Vheld_b2"].endswith("dc 0.0 pwl(0 0.0)")
    changed = [name for name, line in sources.items()
               if line.split(" dc ")[1].split(" pwl")[0] != line.split("pwl(0 ")[1].rstrip(")")]
    assert changed == ["Vheld_b0"]


def test_both_stages_share_idac_and_ib():
    env = {"header": Path("/tmp/header.spice"), "netlist": Path("/tmp/cells.spice"),
           "vdd": 1.2, "vcc": 3.3}
    text = settling.deck(env, [], "settle_63_to_64", 63, 64)
    stages = [line.split() for line in text.splitlines() if line.endswith("threshold_stage")]
    assert [words[0] for words in stages] == ["Xstage", "Xheld"]
    assert all(words[-3:-1] == ["ib", "idac"] for words in stages)
    assert stages[1][5:13] == ["held_" + bit for bit in settling.threshold.BITS]
    for net in ("outp", "outn", "heldp", "heldn"):
        assert any(line.split()[1:3] == [net, "0"] and line.endswith("40f")
                   for line in text.splitlines() if line.startswith("C"))
    assert "v(xstage.hxb3)" in text and "v(xstage.k3n)" in text and "v(idac)" in text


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


# ---------------------------------------------------------------------------
# Held stage's excursion
# ---------------------------------------------------------------------------

def bump(peak, width=1e-9, at=4e-9):
    return 0.3 + peak * np.exp(-((TIME - at) / width) ** 2)


def test_held_excursion_known_answer():
    # 7.8 mV against a step of 3.9 mV
    assert settling.excursion_steps(bump(-7.8e-3), 0.3, -3.9e-3) == pytest.approx(2.0, rel=1e-3)
    assert settling.excursion_steps(bump(7.8e-3), 0.3, 3.9e-3) == pytest.approx(2.0, rel=1e-3)
    assert settling.excursion_steps(bump(-1.3e-3), 0.3, 2.6e-3) == pytest.approx(0.5, rel=1e-3)


def test_departure_keeps_its_sign():
    wave = bump(-7.8e-3) + (bump(3e-3, at=10e-9) - 0.3)
    assert settling.departure(wave, 0.3) == pytest.approx(-7.8e-3, rel=1e-3)
    wave = bump(7.8e-3) + (bump(-3e-3, at=10e-9) - 0.3)
    assert settling.departure(wave, 0.3) == pytest.approx(7.8e-3, rel=1e-3)


def test_held_excursion_of_a_broken_run_fails():
    with pytest.raises(BenchError, match="step"):
        settling.excursion_steps(bump(-7.8e-3), 0.3, 0.0)
    with pytest.raises(BenchError, match="step"):
        settling.excursion_steps(bump(-7.8e-3), 0.3, float("nan"))
    wave = bump(-7.8e-3)
    wave[50] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        settling.excursion_steps(wave, 0.3, 3.9e-3)
    with pytest.raises(BenchError, match="two points"):
        settling.excursion_steps(np.array([0.3]), 0.3, 3.9e-3)


# ---------------------------------------------------------------------------
# Both switches of a pair off
# ---------------------------------------------------------------------------

FLAT = (np.array([0.0, 3.3]), np.array([0.9, 0.9]))
RISE = 1e-9


def rail(start, end, at, time=TIME):
    return np.interp(time, [0, at, at + RISE, time[-1]], [start, start, end, end])


@pytest.mark.parametrize("points", [20001, 201])
def test_both_off_gap_known_answer(points):
    # source 1.25 V and threshold 0.9 V: a switch is off below 2.15 V of rail,
    # which the 3 V edges cross 0.2833 ns after a fall starts and 0.7167 ns
    # after a rise, between the points of the coarse axis
    time = np.linspace(0, 20e-9, points)
    falling, rising = rail(3.0, 0.0, 3e-9, time), rail(0.0, 3.0, 5e-9, time)
    source = np.full(time.size, 1.25)
    answer = (5e-9 + 2.15 / 3 * RISE) - (3e-9 + 0.85 / 3 * RISE)
    assert settling.both_off_time(time, falling, rising, source, FLAT) == pytest.approx(answer, abs=2e-12)
    assert settling.both_off_time(time, rising, falling, source, FLAT) == pytest.approx(answer, abs=2e-12)


def test_overlapping_rails_are_never_both_off():
    falling, rising = rail(3.0, 0.0, 5e-9), rail(0.0, 3.0, 4e-9)
    source = np.full(TIME.size, 1.2)
    assert settling.both_off_time(TIME, falling, rising, source, FLAT) == 0.0
    assert settling.both_off_time(TIME, rising, falling, source, FLAT) == 0.0


def test_threshold_follows_the_source():
    # threshold 0.6 V + 0.3 V a volt of source: 1.0 V of source needs 1.9 V of rail
    table = (np.array([0.0, 3.3]), np.array([0.6, 0.6 + 0.3 * 3.3]))
    falling, rising = rail(3.0, 0.0, 3e-9), rail(0.0, 3.0, 5e-9)
    source = np.full(TIME.size, 1.0)
    answer = (5e-9 + 1.9 / 3 * RISE) - (3e-9 + 1.1 / 3 * RISE)
    assert settling.both_off_time(TIME, falling, rising, source, table) == pytest.approx(answer, abs=2e-12)


def test_longest_gap_and_open_ends():
    first = rail(3.0, 0.0, 3e-9) + rail(0.0, 3.0, 6.5e-9)
    second = rail(0.0, 3.0, 4e-9) - rail(0.0, 3.0, 5e-9)
    # off from 3.3 to 4.7 ns and from 5.3 to 7.2 ns
    source = np.full(TIME.size, 1.2)
    assert settling.both_off_time(TIME, first, second, source, FLAT) == pytest.approx(1.9e-9, abs=2e-12)
    assert settling.both_off_time(TIME, second, first, source, FLAT) == pytest.approx(1.9e-9, abs=2e-12)
    first = rail(3.0, 0.0, 3e-9) + rail(0.0, 3.0, 6e-9)
    second = rail(0.0, 3.0, 4e-9) - rail(0.0, 3.0, 5.5e-9)
    # off from 3.3 to 4.7 ns and from 5.8 to 6.7 ns
    assert settling.both_off_time(TIME, first, second, source, FLAT) == pytest.approx(1.4e-9, abs=2e-12)
    # a pair off from the start, and one off to the end
    low = np.zeros(TIME.size)
    assert settling.both_off_time(TIME, low, rail(0.0, 3.0, 5e-9), source, FLAT) == \
        pytest.approx(5.7e-9, abs=2e-12)
    assert settling.both_off_time(TIME, low, rail(3.0, 0.0, 15e-9), source, FLAT) == \
        pytest.approx(TIME[-1] - 15.3e-9, abs=2e-12)


def stage_vectors(gaps):
    """Rails and sources of every pair, each pair's rising rail late by its gap."""
    vectors = {}
    for name, first, second, source in settling.SWITCHES:
        gap = gaps.get(name, -0.5e-9)
        vectors[f"v(xstage.{first})"] = rail(3.0, 0.0, 3e-9)
        vectors[f"v(xstage.{second})"] = rail(0.0, 3.0, 3e-9 + gap)
        vectors[f"v(xstage.{source})"] = np.full(TIME.size, 1.2)
    return vectors


def test_worst_pair_both_orders():
    # pairs sharing rails share their gap
    first = settling.worst_both_off(TIME, stage_vectors({"b3_p": 1e-9, "b3_n": 1e-9,
                                                         "b1_p": 2e-9, "b1_n": 2e-9}), FLAT)
    second = settling.worst_both_off(TIME, stage_vectors({"b3_p": 2e-9, "b3_n": 2e-9,
                                                          "b1_p": 1e-9, "b1_n": 1e-9}), FLAT)
    assert first[0].startswith("b1") and first[1] == pytest.approx(2.4e-9, abs=2e-12)
    assert second[0].startswith("b3") and second[1] == pytest.approx(2.4e-9, abs=2e-12)
    assert settling.worst_both_off(TIME, stage_vectors({}), FLAT)[1] == 0.0


def test_sign_rails_drive_the_fixed_units():
    pairs = {name: (first, second, source) for name, first, second, source in settling.SWITCHES}
    assert pairs["sign_p"] == ("hs", "hsb", "kfp") and pairs["sign_n"] == ("hs", "hsb", "kfn")
    assert pairs["b6_n"] == ("hx6", "hxb6", "k6n")
    assert len(pairs) == 16


def test_worst_change_both_orders():
    assert settling.worst_pair({"63_to_64": ("b1_n", 3e-9), "minus1_to_0": ("b2_p", 2e-9)}) == \
        ("63_to_64", "b1_n", 3e-9)
    assert settling.worst_pair({"63_to_64": ("b1_n", 2e-9), "minus1_to_0": ("b2_p", 3e-9)}) == \
        ("minus1_to_0", "b2_p", 3e-9)
    with pytest.raises(BenchError):
        settling.worst_pair({})


def test_missing_or_garbled_rail_fails():
    vectors = stage_vectors({})
    del vectors["v(xstage.hxb2)"]
    with pytest.raises(BenchError, match="hxb2"):
        settling.worst_both_off(TIME, vectors, FLAT)
    vectors = stage_vectors({})
    vectors["v(xstage.k0p)"][300] = np.nan
    with pytest.raises(BenchError, match="k0p"):
        settling.worst_both_off(TIME, vectors, FLAT)
    vectors = stage_vectors({})
    vectors["v(xstage.hs)"] = vectors["v(xstage.hs)"][:-1]
    with pytest.raises(BenchError, match="matching"):
        settling.worst_both_off(TIME, vectors, FLAT)


def test_source_beyond_the_threshold_sweep_fails():
    table = (np.array([0.5, 3.3]), np.array([0.7, 1.1]))
    source = np.full(TIME.size, 0.2)
    with pytest.raises(BenchError, match="beyond the threshold sweep"):
        settling.both_off_time(TIME, rail(3.0, 0.0, 3e-9), rail(0.0, 3.0, 5e-9), source, table)


def test_garbled_threshold_sweep_fails():
    with pytest.raises(BenchError, match="does not rise"):
        settling.threshold_table([0.0, 1.0, 1.0], [0.6, 0.8, 0.9])
    with pytest.raises(BenchError, match="finite and positive"):
        settling.threshold_table([0.0, 1.0, 2.0], [0.6, np.nan, 0.9])
    with pytest.raises(BenchError, match="matching"):
        settling.threshold_table([0.0, 1.0, 2.0], [0.6, 0.8])


def test_probe_without_its_threshold_fails(tmp_path):
    path = tmp_path / "switch_threshold.raw"
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              "No. Variables: 2", "No. Points: 2", "Variables:",
              "\t0\tv(v-sweep)\tvoltage", "\t1\tv(source)\tvoltage"]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.zeros(4).tobytes())
    with pytest.raises(BenchError, match="lacks"):
        settling.spice.read_named(path, ["v(source)", settling.PROBE_WAVE])
