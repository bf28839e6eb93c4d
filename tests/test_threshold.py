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
