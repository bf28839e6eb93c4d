# ===========================================================================
# test_threshold.py        Threshold-stage measurement code
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homshift import threshold  # noqa: E402
from homshift.spice import BenchError  # noqa: E402


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def write_raw(path, names, columns):
    """A real binary raw file as ngspice writes it."""
    points = len(columns[0])
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode("latin-1") + body)


# ---------------------------------------------------------------------------
# Zero crossing
# ---------------------------------------------------------------------------

def test_crossing_known_answer():
    x = np.linspace(-0.01, 0.01, 21)
    assert threshold.zero_crossing(x, 2.0 * (x - 0.0037)) == pytest.approx(0.0037, abs=1e-12)


def test_crossing_falling_output():
    x = np.linspace(-0.01, 0.01, 21)
    assert threshold.zero_crossing(x, -3.0 * (x + 0.0042)) == pytest.approx(-0.0042, abs=1e-12)


def test_crossing_on_a_point():
    x = np.linspace(-0.01, 0.01, 21)
    assert threshold.zero_crossing(x, x - x[7]) == pytest.approx(x[7])


def test_crossing_missing_fails():
    x = np.linspace(-0.01, 0.01, 21)
    with pytest.raises(BenchError, match="does not cross"):
        threshold.zero_crossing(x, x + 0.02)


def test_crossing_twice_fails():
    x = np.linspace(-0.01, 0.01, 21)
    with pytest.raises(BenchError, match="more than once"):
        threshold.zero_crossing(x, x * x - 1e-5)


def test_crossing_not_finite_fails():
    x = np.linspace(-0.01, 0.01, 5)
    with pytest.raises(BenchError, match="not finite"):
        threshold.zero_crossing(x, np.array([-1.0, -0.5, np.nan, 0.5, 1.0]))


def test_straight_crossing_known_answer():
    x = 0.1342 + np.array([-1e-3, 0.0, 1e-3])
    assert threshold.linear_crossing(x, 2.8 * (x - 0.13443), 2e-6) == pytest.approx(0.13443, abs=1e-12)
    assert threshold.linear_crossing(x, -2.8 * (x - 0.13395), 2e-6) == pytest.approx(0.13395, abs=1e-12)


def test_straight_crossing_bend_fails():
    # a bend of 20 uV at the middle point puts the fitted line's crossing
    # 9.7 uV past the bracketed one at 0.1837 mV
    x = np.array([-1e-3, 0.0, 1e-3])
    y = 2.8 * (x - 0.2e-3) + np.array([0.0, 2.8 * 20e-6, 0.0])
    with pytest.raises(BenchError, match="not straight"):
        threshold.linear_crossing(x, y, 2e-6)
    assert threshold.linear_crossing(x, y, 10e-6) == pytest.approx(1e-3 * 0.504 / 2.744, abs=1e-12)


def test_straight_crossing_not_bracketed_fails():
    x = np.array([-1e-3, 0.0, 1e-3])
    with pytest.raises(BenchError, match="does not cross"):
        threshold.linear_crossing(x, 2.8 * (x - 1.5e-3), 2e-6)
    with pytest.raises(BenchError, match="does not cross"):
        threshold.linear_crossing(x, 2.8 * (x + 1.5e-3), 2e-6)


def test_straight_crossing_short_or_garbled_fails():
    with pytest.raises(BenchError, match="three points"):
        threshold.linear_crossing(np.array([-1e-3, 1e-3]), np.array([-1.0, 1.0]), 2e-6)
    with pytest.raises(BenchError, match="not finite"):
        threshold.linear_crossing(np.array([-1e-3, 0.0, 1e-3]), np.array([-1.0, np.nan, 1.0]), 2e-6)


# ---------------------------------------------------------------------------
# Code walk
# ---------------------------------------------------------------------------

WAITS = {"b0": 70e-9, "b1": 70e-9, "b2": 120e-9, "b3": 120e-9,
         "b4": 200e-9, "b5": 200e-9, "b6": 200e-9, "sign": 200e-9}


def test_settles_longest_changed_bit():
    found = threshold.settles([-2, -1, 0, 1, 2, 3, 4, 15, 16], 1.2, WAITS)
    assert list(1e9 * found) == pytest.approx([200, 70, 200, 70, 70, 70, 120, 120, 200])
    found = threshold.settles([16, 15, 4, 3], 1.2, WAITS)
    assert list(1e9 * found) == pytest.approx([200, 200, 120, 120])


def test_settles_garbled_fails():
    with pytest.raises(BenchError, match="no settle for b6"):
        threshold.settles([0, 1], 1.2, {name: 1e-9 for name in WAITS if name != "b6"})
    with pytest.raises(BenchError, match="repeats"):
        threshold.settles([3, 3], 1.2, WAITS)
    with pytest.raises(BenchError, match="outside"):
        threshold.settles([127, 128], 1.2, WAITS)
    with pytest.raises(BenchError, match="needs a code"):
        threshold.settles([], 1.2, WAITS)


def test_walk_times_known_answer():
    reads = threshold.walk_times([100e-9, 60e-9, 60e-9], 25e-9)
    assert 1e9 * reads == pytest.approx(np.array([[100, 125, 150], [210, 235, 260], [320, 345, 370]]))


def test_walk_times_garbled_fails():
    with pytest.raises(BenchError, match="settle"):
        threshold.walk_times([100e-9, 0.0], 25e-9)
    with pytest.raises(BenchError, match="hold"):
        threshold.walk_times([100e-9], -25e-9)
    with pytest.raises(BenchError, match="code"):
        threshold.walk_times([], 25e-9)


def test_bit_waves_known_answer():
    waves = threshold.bit_waves([1, 2, -2], 1.2, [100e-9, 60e-9, 100e-9], 25e-9, 0.1e-9)
    assert np.ravel(waves["b0"]) == pytest.approx([0.0, 1.2, 150e-9, 1.2, 150.1e-9, 0.0])
    assert np.ravel(waves["b1"]) == pytest.approx([0.0, 0.0, 150e-9, 0.0, 150.1e-9, 1.2])
    assert np.ravel(waves["sign"]) == pytest.approx([0.0, 0.0, 260e-9, 0.0, 260.1e-9, 1.2])
    assert waves["b6"] == [(0.0, 0.0)]


def test_bit_waves_mismatch_fails():
    with pytest.raises(BenchError, match="one settle a code"):
        threshold.bit_waves([1, 2], 1.2, [100e-9], 25e-9, 0.1e-9)
    with pytest.raises(BenchError, match="outside"):
        threshold.bit_waves([1, 128], 1.2, [100e-9, 60e-9], 25e-9, 0.1e-9)


def test_pad_wave_known_answer():
    points = threshold.pad_wave([0.5e-3, -0.8e-3], 1e-3, [100e-9, 60e-9], 25e-9, 0.1e-9)
    times, levels = np.array(points).T
    assert 1e9 * times == pytest.approx([0, 100, 100.1, 125, 125.1, 150,
                                          150.1, 210, 210.1, 235, 235.1, 260])
    assert 1e3 * levels == pytest.approx([-0.5, -0.5, 0.5, 0.5, 1.5, 1.5,
                                          -1.8, -1.8, -0.8, -0.8, 0.2, 0.2])
    assert np.all(np.diff(times) > 0)


def test_pad_wave_mismatch_fails():
    with pytest.raises(BenchError, match="one settle a code"):
        threshold.pad_wave([0.0, 1e-3, 2e-3], 1e-3, [100e-9, 60e-9], 25e-9, 0.1e-9)


def test_edge_longer_than_hold_fails():
    with pytest.raises(BenchError, match="does not fit"):
        threshold.pad_wave([0.0, 1e-3], 1e-3, [100e-9, 60e-9], 25e-9, 30e-9)
    with pytest.raises(BenchError, match="does not fit"):
        threshold.bit_waves([1, 2], 1.2, [100e-9, 20e-9], 25e-9, 20e-9)
    with pytest.raises(BenchError, match="does not fit"):
        threshold.bit_waves([1, 2], 1.2, [100e-9, 60e-9], 25e-9, 0.0)


def test_samples_known_answer():
    time = np.array([0.0, 1e-9, 2.5e-9, 4e-9, 6e-9])
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    found = threshold.samples(time, values, np.array([[2.5e-9, 6e-9], [1e-9, 4e-9]]))
    assert found.tolist() == [[3.0, 5.0], [2.0, 4.0]]


def test_samples_between_points_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(BenchError, match="no time point"):
        threshold.samples(time, np.zeros(3), np.array([1.5e-9]))
    with pytest.raises(BenchError, match="before the last read"):
        threshold.samples(time, np.zeros(3), np.array([3e-9]))


def test_samples_garbled_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(BenchError, match="does not match"):
        threshold.samples(time, np.zeros(2), np.array([1e-9]))
    with pytest.raises(BenchError, match="not finite"):
        threshold.samples(time, np.array([0.0, np.nan, 1.0]), np.array([1e-9]))


def test_transient_raw_read(tmp_path):
    path = tmp_path / "walk.raw"
    time = np.array([0.0, 1e-9, 2e-9])
    write_raw(path, ["time", "v(outp)"], [time, np.array([1.0, 2.0, 3.0])])
    found_time, found = threshold.tran_vectors(path, ["v(outp)"])
    assert found_time.tolist() == time.tolist()
    assert found["v(outp)"].tolist() == [1.0, 2.0, 3.0]


def test_transient_raw_garbled_fails(tmp_path):
    path = tmp_path / "walk.raw"
    write_raw(path, ["time", "v(outp)"], [np.array([0.0, 2e-9, 1e-9]), np.zeros(3)])
    with pytest.raises(BenchError, match="does not rise"):
        threshold.tran_vectors(path, ["v(outp)"])
    with pytest.raises(BenchError, match="lacks v\\(outn\\)"):
        threshold.tran_vectors(path, ["v(outn)"])
    write_raw(path, ["v(v-sweep)", "v(outp)"], [np.zeros(3), np.zeros(3)])
    with pytest.raises(BenchError, match="lacks time"):
        threshold.tran_vectors(path, ["v(outp)"])
    path.write_bytes(b"Title: test\nNo. Variables: two\nBinary:\n" + b"\0" * 64)
    with pytest.raises(BenchError, match="garbled"):
        threshold.tran_vectors(path, ["v(outp)"])


# ---------------------------------------------------------------------------
# Figures over the codes
# ---------------------------------------------------------------------------

def test_step_fit_known_answer():
    codes = np.arange(-127, 128)
    assert threshold.step_fit(codes, 1.32 * codes + 0.4) == pytest.approx(1.32)


def test_step_fit_catches_factor_two():
    codes = np.arange(-127, 128)
    assert threshold.step_fit(codes, 2.64 * codes) == pytest.approx(2.64)
    assert threshold.step_fit(codes, 0.66 * codes) == pytest.approx(0.66)


def test_step_fit_sign():
    codes = np.arange(-127, 128)
    assert threshold.step_fit(codes, -1.32 * codes) == pytest.approx(-1.32)


def test_monotonic_clean():
    codes = np.arange(-127, 128)
    assert threshold.nonmonotonic_steps(codes, 1.32 * codes) == 0


def test_monotonic_catches_swapped_pair():
    codes = np.arange(-127, 128)
    values = 1.32 * codes
    values[[190, 191]] = values[[191, 190]]
    assert threshold.nonmonotonic_steps(codes, values) == 1


def test_monotonic_counts_sign_change_and_flat_step():
    codes = np.arange(-3, 4)
    values = np.array([-3.0, -2.0, -1.0, -1.0, 1.0, 2.0, 3.0])
    assert threshold.nonmonotonic_steps(codes, values) == 1
    values = np.array([-3.0, -2.0, 0.5, 0.0, 1.0, 2.0, 3.0])
    assert threshold.nonmonotonic_steps(codes, values) == 1


def test_monotonic_reads_codes_in_order():
    codes = np.array([2, 0, 1])
    assert threshold.nonmonotonic_steps(codes, np.array([2.0, 0.0, 1.0])) == 0
    assert threshold.nonmonotonic_steps(codes, np.array([1.0, 0.0, 2.0])) == 1


def test_monotonic_duplicate_code_fails():
    with pytest.raises(BenchError, match="twice"):
        threshold.nonmonotonic_steps(np.array([0, 0, 1]), np.array([0.0, 0.1, 1.0]))


def test_spread_known_answer():
    assert threshold.spread_pct([4.0, 4.2, 4.1]) == pytest.approx(100 * 0.2 / 4.1)


def test_spread_picks_worse_follower_both_orders():
    steady = [4.2, 4.2001, 4.2]
    moving = [4.1, 4.2, 4.3]
    name, value = threshold.worst_spread_pct({"p": steady, "n": moving})
    assert name == "n" and value == pytest.approx(100 * 0.2 / 4.2)
    name, value = threshold.worst_spread_pct({"p": moving, "n": steady})
    assert name == "p" and value == pytest.approx(100 * 0.2 / 4.2)


def test_spread_no_current_fails():
    with pytest.raises(BenchError, match="not positive"):
        threshold.spread_pct([0.0, 0.0])
    with pytest.raises(BenchError):
        threshold.worst_spread_pct({})


def test_bandwidth_single_pole():
    frequency = np.logspace(8, 11, 301)
    response = 0.9 / (1 + 1j * frequency / 12e9)
    assert threshold.bandwidth(frequency, response) == pytest.approx(12e9, rel=0.01)


def test_bandwidth_beyond_sweep_fails():
    frequency = np.logspace(8, 10, 21)
    with pytest.raises(BenchError, match="within 3 dB"):
        threshold.bandwidth(frequency, 1 / (1 + 1j * frequency / 1e12))


def test_bandwidth_spread_both_orders():
    assert threshold.spread_of([10.0, 11.0]) == pytest.approx(10.0)
    assert threshold.spread_of([11.0, 10.0]) == pytest.approx(10.0)


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_code_levels():
    assert threshold.code_levels(5, 1.2) == {"sign": 0.0, "b0": 1.2, "b1": 0.0, "b2": 1.2,
                                             "b3": 0.0, "b4": 0.0, "b5": 0.0, "b6": 0.0}
    levels = threshold.code_levels(-64, 1.2)
    assert levels["sign"] == 1.2 and levels["b6"] == 1.2 and levels["b0"] == 0.0


def test_code_out_of_range_fails():
    with pytest.raises(BenchError):
        threshold.code_levels(128, 1.2)


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def test_sweep_reads_raw(tmp_path):
    path = tmp_path / "good.raw"
    x = np.linspace(-0.01, 0.01, 11)
    write_raw(path, ["v(v-sweep)", "v(outp)", "v(outn)"], [x, x, -x])
    sweep, vectors = threshold.sweep_vectors(path, ["v(outp)", "v(outn)"])
    assert threshold.zero_crossing(sweep, vectors["v(outp)"] - vectors["v(outn)"]) == pytest.approx(0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        threshold.sweep_vectors(tmp_path / "absent.raw", ["v(outp)"])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: test\nNo. Variables: three\nBinary:\n" + b"\0" * 64)
    with pytest.raises(BenchError, match="garbled"):
        threshold.sweep_vectors(path, ["v(outp)"])


def test_short_raw_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["v(v-sweep)", "v(outp)"], [np.zeros(4), np.zeros(4)])
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(BenchError, match="holds"):
        threshold.sweep_vectors(path, ["v(outp)"])


def test_raw_without_vector_fails(tmp_path):
    path = tmp_path / "partial.raw"
    write_raw(path, ["v(v-sweep)", "v(outp)"], [np.zeros(3), np.zeros(3)])
    with pytest.raises(BenchError, match="lacks v\\(outn\\)"):
        threshold.sweep_vectors(path, ["v(outp)", "v(outn)"])


def test_nested_sweep_split():
    codes = [-1, 0, 1]
    vectors = {"v(code)": np.repeat(codes, 4).astype(float), "v(outp)": np.arange(12.0)}
    table = threshold.by_code(vectors, codes, 4)
    assert list(table[1]["v(outp)"]) == [8.0, 9.0, 10.0, 11.0]


def test_nested_sweep_wrong_order_fails():
    codes = [-1, 0, 1]
    vectors = {"v(code)": np.repeat([0, -1, 1], 4).astype(float), "v(outp)": np.arange(12.0)}
    with pytest.raises(BenchError, match="code -1"):
        threshold.by_code(vectors, codes, 4)


def test_nested_sweep_short_fails():
    codes = [-1, 0, 1]
    vectors = {"v(code)": np.repeat(codes, 4)[:-1].astype(float), "v(outp)": np.arange(11.0)}
    with pytest.raises(BenchError, match="points"):
        threshold.by_code(vectors, codes, 4)


# ---------------------------------------------------------------------------
# Gain flatness over 0.1 to 5 GHz
# ---------------------------------------------------------------------------

FLAT_GRID = np.logspace(8, 11, 121)           # 40 points a decade, as tstage runs


def shelf(gain, zero, pole):
    """A gain whose response rises from gain by pole / zero above the zero."""
    return gain * (1 + 1j * FLAT_GRID / zero) / (1 + 1j * FLAT_GRID / pole)


def test_flatness_known_answer():
    # a single pole at 5 GHz is 3.01 dB down there, against 0.0017 dB at 0.1 GHz
    droop = 1 / (1 + 1j * FLAT_GRID / 5e9)
    expected = 10 * np.log10(2) - 10 * np.log10(1 + (0.1 / 5) ** 2)
    assert threshold.flatness_db(FLAT_GRID, [droop]) == pytest.approx(expected, abs=1e-3)
    # a shelf that has finished rising below the band reads flat
    assert threshold.flatness_db(FLAT_GRID, [shelf(1.0, 1e3, 2e3)]) == pytest.approx(0.0, abs=1e-6)


def test_flatness_catches_factor_two_and_sign():
    # a lift of 2 x above 1 GHz reads +6 dB, a loss of 2 x reads 6 dB as well,
    # and a response of half the size but the same shape reads the same
    lift = shelf(1.0, 0.2e9, 0.4e9)
    loss = shelf(1.0, 0.4e9, 0.2e9)
    up = threshold.flatness_db(FLAT_GRID, [lift])
    down = threshold.flatness_db(FLAT_GRID, [loss])
    assert 5.0 < up < 6.03 and up == pytest.approx(down, abs=1e-9)
    assert threshold.flatness_db(FLAT_GRID, [0.5 * lift]) == pytest.approx(up)
    # the worst of several codes is taken, in either order
    flat = shelf(1.0, 1e9, 1e9)
    assert threshold.flatness_db(FLAT_GRID, [flat, lift]) == pytest.approx(up)
    assert threshold.flatness_db(FLAT_GRID, [lift, flat]) == pytest.approx(up)


def test_flatness_ends_interpolated():
    # 5 GHz lies between two points of the grid; a ramp of 1 dB a decade in
    # log frequency reads exactly its value at 5 GHz
    db = np.log10(FLAT_GRID / 1e8)
    response = 10 ** (db / 20)
    assert threshold.flatness_db(FLAT_GRID, [response]) == pytest.approx(np.log10(50), abs=1e-9)
    frequency, values = threshold.band_db(FLAT_GRID, response, 1e8, 5e9)
    assert frequency[0] == pytest.approx(1e8) and frequency[-1] == pytest.approx(5e9)
    assert values[-1] == pytest.approx(np.log10(50), abs=1e-9)


def test_code_spread_known_answer():
    # codes at gains 1 and 1.122 (1.0 dB) apart, one with a 2 x shelf above 1 GHz
    base = shelf(1.0, 1e9, 1e9)
    apart = 10 ** (1.0 / 20) * base
    assert threshold.code_spread_db(FLAT_GRID, [base, apart]) == pytest.approx(1.0, abs=1e-9)
    assert threshold.code_spread_db(FLAT_GRID, [apart, base, base]) == pytest.approx(1.0, abs=1e-9)
    # twice the gain is 6.02 dB of spread, not 3 and not 12
    assert threshold.code_spread_db(FLAT_GRID, [base, 2 * base]) == pytest.approx(6.0206, abs=1e-3)
    # a spread that appears only high in the band is found there
    lifted = shelf(1.0, 2e9, 4e9)
    spread = threshold.code_spread_db(FLAT_GRID, [base, lifted])
    expected = 20 * np.log10(abs(1 + 5j / 2) / abs(1 + 5j / 4))
    assert spread == pytest.approx(expected, abs=1e-3)
    assert spread > 1.0


def test_flatness_missing_data_fails():
    with pytest.raises(BenchError, match="no response"):
        threshold.flatness_db(FLAT_GRID, [])
    with pytest.raises(BenchError, match="two responses"):
        threshold.code_spread_db(FLAT_GRID, [shelf(1.0, 1e9, 1e9)])
    # a sweep that stops short of 5 GHz or starts above 0.1 GHz
    with pytest.raises(BenchError, match="does not cover"):
        threshold.flatness_db(np.logspace(8, 9.5, 61), [np.ones(61)])
    with pytest.raises(BenchError, match="does not cover"):
        threshold.flatness_db(np.logspace(8.5, 11, 101), [np.ones(101)])
    # a response of another length or a dead point
    with pytest.raises(BenchError, match="matching"):
        threshold.flatness_db(FLAT_GRID, [np.ones(10)])
    dead = np.ones(FLAT_GRID.size, dtype=complex)
    dead[30] = 0
    with pytest.raises(BenchError, match="zero"):
        threshold.flatness_db(FLAT_GRID, [dead])
    dead[30] = np.nan
    with pytest.raises(BenchError, match="finite"):
        threshold.code_spread_db(FLAT_GRID, [np.ones(FLAT_GRID.size), dead])
