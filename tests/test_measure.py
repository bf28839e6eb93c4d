# ===========================================================================
# test_measure.py          Tests of the lane measurements
# ===========================================================================

import numpy as np
import pytest

from homshift import measure, netlist, spice
from homshift.spice import BenchError, read_raw
from model.transmitter import prbs7


# ---------------------------------------------------------------------------
# Crossings and sampling
# ---------------------------------------------------------------------------

def test_crossings_known_times_and_edges():
    time = np.linspace(0, 1e-9, 997)
    signal = np.cos(2 * np.pi * 2e9 * time)
    rising = measure.crossings(time, signal, 0.0, +1)
    falling = measure.crossings(time, signal, 0.0, -1)
    assert np.allclose(rising, [375e-12, 875e-12], atol=1e-13)
    assert np.allclose(falling, [125e-12, 625e-12], atol=1e-13)


def test_crossings_reject_bad_direction_and_length():
    with pytest.raises(BenchError):
        measure.crossings([0, 1], [0, 1], 0.5, 0)
    with pytest.raises(BenchError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, 1)


def test_sample_outside_run_fails():
    with pytest.raises(BenchError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


WORD = 800e-12
FIRST_RISE = 1e-9
CLOCK_TO_Q = 60e-12
EDGE = 20e-12


def retimed(bits, vdd=1.2):
    """Word clock and outputs of flip-flops that take bit k from its rising edge k on.

    Output q changes a clock-to-Q after each rising edge of the clock, as the
    converters' retiming flip-flops do, so only the falling edges fall mid-bit.
    """
    bits = np.asarray(bits)
    count = bits.shape[1]
    time = np.arange(0.0, FIRST_RISE + count * WORD, 1e-12)
    clock_points = [(0.0, 0.0)]
    for word in range(count):
        rise = FIRST_RISE + word * WORD
        clock_points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                         (rise + WORD / 2 - EDGE / 2, vdd), (rise + WORD / 2 + EDGE / 2, 0.0)]
    clock = np.interp(time, *zip(*clock_points))
    outputs = []
    for row in bits:
        points = [(0.0, 0.0)]
        level = 0.0
        for word, bit in enumerate(row):
            change = FIRST_RISE + word * WORD + CLOCK_TO_Q
            points += [(change - EDGE / 2, level), (change + EDGE / 2, vdd * bit)]
            level = vdd * bit
        outputs.append(np.interp(time, *zip(*points)))
    return time, outputs, clock


def test_words_sample_mid_bit_on_the_falling_edges():
    bits = np.array([prbs7(40)[lane:lane + 12] for lane in range(3)], dtype=np.uint8)
    bits[1] = 1 - bits[0]
    time, outputs, clock = retimed(bits)

    # from just before rising edge 1, the first falling edge carries bit 1
    start = FIRST_RISE + WORD - 10e-12
    found = measure.words(time, outputs, clock, 1.2, start)
    assert found.shape == (3, 11)
    assert np.array_equal(found, bits[:, 1:])

    # from mid-way to a falling edge, still bit 1
    found = measure.words(time, outputs, clock, 1.2, FIRST_RISE + WORD + WORD / 4)
    assert np.array_equal(found, bits[:, 1:])


def test_words_without_a_falling_edge_fail():
    time, outputs, clock = retimed(np.ones((2, 4), dtype=np.uint8))
    with pytest.raises(BenchError):
        measure.words(time, outputs, clock, 1.2, time[-1] - 1e-12)
    with pytest.raises(BenchError):
        measure.words(time, outputs, np.zeros_like(time), 1.2, 0.0)


# ---------------------------------------------------------------------------
# Lane order and comparison
# ---------------------------------------------------------------------------

def lanes_from(sent, latency, count, order=range(8)):
    return np.array([[sent[8 * j + latency + lane] for j in range(count)] for lane in order])


def test_compare_finds_latency_and_counts_no_error():
    sent = prbs7(400)
    result = measure.compare(lanes_from(sent, 13, 20), sent, 64)
    assert result["errors"] == 0 and result["bits"] == 160 and result["consistent"]
    assert result["offsets"] == list(range(13, 21))


LOGIC_ORDER = (0, 4, 2, 6, 1, 5, 3, 7)


def test_compare_accepts_the_logic_order():
    sent = prbs7(400)
    received = lanes_from(sent, 13, 20, order=LOGIC_ORDER)
    result = measure.compare(received, sent, 64, order=LOGIC_ORDER)
    assert result["errors"] == 0 and result["in_order"] and result["consistent"]


def test_compare_other_order_fails_the_logic_order():
    sent = prbs7(400)
    received = lanes_from(sent, 13, 20)
    result = measure.compare(received, sent, 64, order=LOGIC_ORDER)
    assert result["consistent"] and not result["in_order"]
    assert result["errors"] == 4 * 20
    swapped = lanes_from(sent, 13, 20, order=(0, 4, 2, 6, 1, 5, 7, 3))
    result = measure.compare(swapped, sent, 64, order=LOGIC_ORDER)
    assert not result["in_order"] and result["errors"] == 2 * 20


def test_compare_rejects_a_garbled_order():
    sent = prbs7(400)
    with pytest.raises(BenchError):
        measure.compare(lanes_from(sent, 13, 20), sent, 64, order=(0, 1, 2, 3, 4, 5, 6, 6))


def test_compare_counts_flipped_bits():
    sent = prbs7(400)
    received = lanes_from(sent, 5, 20)
    received[3, 7] ^= 1
    received[6, 2] ^= 1
    assert measure.compare(received, sent, 64)["errors"] == 2


def test_compare_swapped_lanes_are_found_as_another_order():
    sent = prbs7(400)
    order = [0, 1, 3, 2, 4, 5, 6, 7]
    result = measure.compare(lanes_from(sent, 5, 20, order), sent, 64)
    assert result["errors"] == 0 and result["offsets"][2] == 8 and result["offsets"][3] == 7


def test_compare_duplicate_lane_counts_as_errors():
    sent = prbs7(400)
    received = lanes_from(sent, 5, 20)
    received[4] = received[3]
    result = measure.compare(received, sent, 64)
    assert not result["consistent"] and result["errors"] >= 20


def test_compare_stuck_lane_fails():
    sent = prbs7(400)
    received = lanes_from(sent, 5, 20)
    received[0] = 0
    assert measure.compare(received, sent, 64)["errors"] > 0


def test_compare_leaves_out_start_up_words():
    sent = prbs7(400)
    received = lanes_from(sent, 5, 20)
    received[2, 0] ^= 1
    assert measure.compare(received, sent, 64)["errors"] == 1
    result = measure.compare(received, sent, 64, first_bit=16)
    assert result["errors"] == 0 and result["bits"] == 8 * 18


def test_compare_start_up_longer_than_run_fails():
    sent = prbs7(400)
    with pytest.raises(BenchError):
        measure.compare(lanes_from(sent, 5, 4), sent, 64, first_bit=100)


def test_compare_empty_input_fails():
    with pytest.raises(BenchError):
        measure.compare(np.zeros((8, 0)), prbs7(100), 10)


# ---------------------------------------------------------------------------
# Sub-eye and clock offset
# ---------------------------------------------------------------------------

def duobinary_wave(levels, unit, first, points=20):
    symbols = np.array(levels)
    time = first + unit * (np.arange(symbols.size * points) / points - 0.5)
    index = np.clip(np.round((time - first) / unit).astype(int), 0, symbols.size - 1)
    return time, symbols[index]


def three_level_wave(unit=100e-12, first=1e-9):
    """A duobinary wave at -0.30, -0.04 and 0.06 V, with its symbols."""
    bits = prbs7(200)
    symbols = bits[1:] + bits[:-1]
    values = {0: -0.30, 1: -0.04, 2: 0.06}
    time, symbol_wave = duobinary_wave(symbols, unit, first)
    return time, np.vectorize(values.get)(symbol_wave).astype(float), symbols


def test_sub_eye_known_openings():
    time, wave, symbols = three_level_wave()
    upper = measure.sub_eye(time, wave, symbols, 1e-9, 100e-12, upper=True)
    lower = measure.sub_eye(time, wave, symbols, 1e-9, 100e-12, upper=False)
    assert upper == pytest.approx(0.10, abs=1e-6)
    assert lower == pytest.approx(0.26, abs=1e-6)


def test_smaller_sub_eye_known_answer_both_orders():
    assert measure.smaller_sub_eye({"upper": {"height": 0.010}, "lower": {"height": 0.026}}) == 0.010
    assert measure.smaller_sub_eye({"upper": {"height": 0.026}, "lower": {"height": 0.010}}) == 0.010

    # a closed sub-eye is the smaller, however wide the other
    assert measure.smaller_sub_eye({"upper": {"height": -0.030}, "lower": {"height": 0.020}}) == -0.030
    assert measure.smaller_sub_eye({"upper": {"height": 0.020}, "lower": {"height": -0.030}}) == -0.030


def test_smaller_sub_eye_of_the_measured_wave():
    time, wave, symbols = three_level_wave()
    eyes = {name: measure.sub_eye_levels(time, wave, symbols, 1e-9, 100e-12, upper)
            for name, upper in (("upper", True), ("lower", False))}
    assert measure.smaller_sub_eye(eyes) == pytest.approx(0.10, abs=1e-6)


@pytest.mark.parametrize("eyes", [{}, {"upper": {"height": 0.01}},
                                  {"upper": {"height": 0.01}, "lower": {"height": float("nan")}},
                                  {"upper": {"height": 0.01}, "lower": {}}])
def test_smaller_sub_eye_refuses_a_missing_or_garbled_eye(eyes):
    with pytest.raises(BenchError):
        measure.smaller_sub_eye(eyes)


def test_sub_eye_centre_known_and_signed():
    time, wave, symbols = three_level_wave()
    upper = measure.sub_eye_levels(time, wave, symbols, 1e-9, 100e-12, upper=True)
    lower = measure.sub_eye_levels(time, wave, symbols, 1e-9, 100e-12, upper=False)
    assert upper["centre"] == pytest.approx(0.01, abs=1e-6)
    assert lower["centre"] == pytest.approx(-0.17, abs=1e-6)
    assert upper["height"] == pytest.approx(0.10, abs=1e-6)
    lowered = measure.sub_eye_levels(time, wave - 0.02, symbols, 1e-9, 100e-12, True)
    assert lowered["centre"] == pytest.approx(-0.01, abs=1e-6)


def test_sub_eye_rejects_bad_symbols():
    with pytest.raises(BenchError):
        measure.sub_eye(np.arange(10.0), np.zeros(10), [0, 3] * 5, 0, 1, True)


def test_symbol_alignment_finds_delay():
    unit = 100e-12
    bits = prbs7(150)
    symbols = bits[1:] + bits[:-1]
    delay = 1.3e-9
    time, symbol_wave = duobinary_wave(symbols, unit, delay)
    wave = np.where(symbol_wave >= 2, 0.1, -0.1)
    first, score = measure.symbol_alignment(time, wave, symbols, 1.0e-9, unit, 2, 40)
    assert first == pytest.approx(delay, abs=unit / 4)
    assert score == symbols.size - 1 or score == symbols.size


@pytest.mark.parametrize("offset", [0.0, 0.25, -0.25])
def test_level_alignment_finds_delay_with_the_threshold_anywhere(offset):
    unit = 100e-12
    bits = prbs7(150)
    symbols = bits[1:] + bits[:-1]
    delay = 1.3e-9
    time, symbol_wave = duobinary_wave(symbols, unit, delay)
    wave = 0.1 * symbol_wave - offset
    first, score = measure.level_alignment(time, wave, symbols, 1.0e-9, unit, 40)
    assert first == pytest.approx(delay, abs=unit / 8)
    assert score == pytest.approx(1.0, abs=1e-3)


def test_level_alignment_rejects_a_flat_wave_and_one_level():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(BenchError):
        measure.level_alignment(time, np.zeros_like(time), [0, 1, 2] * 10, 1e-9, 100e-12, 8)
    with pytest.raises(BenchError):
        measure.level_alignment(time, np.sin(time * 1e9), [1] * 30, 1e-9, 100e-12, 8)


def test_clock_offset_sign_and_size():
    unit = 100e-12
    data = np.arange(20) * unit + 10e-12
    clock = np.arange(20) * unit + 10e-12 + 50e-12 + 20e-12
    assert measure.clock_offset(data, clock, unit) == pytest.approx(0.2, abs=1e-6)
    clock = np.arange(20) * unit + 10e-12 + 50e-12 - 20e-12
    assert measure.clock_offset(data, clock, unit) == pytest.approx(-0.2, abs=1e-6)


def test_phase_and_wrap_known_answers():
    unit = 100e-12
    assert measure.phase(np.arange(30) * unit + 37e-12, unit) == pytest.approx(37e-12, abs=1e-18)
    assert measure.phase(np.arange(30) * unit + 63e-12, unit) == pytest.approx(63e-12, abs=1e-18)

    # events either side of a unit boundary average to the boundary, not to mid-unit
    straddling = np.concatenate([np.arange(10) * unit + 4e-12, np.arange(10) * unit + 94e-12])
    assert measure.wrap(measure.phase(straddling, unit), unit) == pytest.approx(-1e-12, abs=1e-18)
    assert measure.wrap(70e-12, unit) == pytest.approx(-30e-12, abs=1e-18)
    assert measure.wrap(-70e-12, unit) == pytest.approx(30e-12, abs=1e-18)
    assert measure.wrap(20e-12, unit) == pytest.approx(20e-12, abs=1e-18)
    assert measure.wrap(-20e-12, unit) == pytest.approx(-20e-12, abs=1e-18)
    with pytest.raises(BenchError):
        measure.phase([], unit)


def test_worst_keeps_sign_both_orders():
    assert measure.worst([0.1, -0.3]) == -0.3
    assert measure.worst([-0.3, 0.1]) == -0.3
    with pytest.raises(BenchError):
        measure.worst([])


def test_agreement_known_answer_both_orders():
    transistors = {"upper": 0.040, "lower": 0.020}
    assert measure.agreement_pct({"upper": 0.044, "lower": 0.021}, transistors) == pytest.approx(10)
    assert measure.agreement_pct({"upper": 0.041, "lower": 0.024}, transistors) == pytest.approx(20)
    # the transistors are the reference, so halving and doubling differ
    assert measure.agreement_pct({"upper": 0.020, "lower": 0.020}, transistors) == pytest.approx(50)
    assert measure.agreement_pct({"upper": 0.080, "lower": 0.020}, transistors) == pytest.approx(100)


def test_agreement_refuses_bad_input():
    with pytest.raises(BenchError):
        measure.agreement_pct({"upper": 0.04}, {"upper": 0.04, "lower": 0.02})
    with pytest.raises(BenchError):
        measure.agreement_pct({"upper": 0.04, "lower": 0.02}, {"upper": 0.04, "lower": -0.001})
    with pytest.raises(BenchError):
        measure.agreement_pct({"upper": float("nan"), "lower": 0.02}, {"upper": 0.04, "lower": 0.02})
    with pytest.raises(BenchError):
        measure.agreement_pct({}, {})


def test_average_power_known_answer():
    time = np.linspace(0, 1e-9, 101)
    current = -np.full_like(time, 0.1)
    assert measure.average_power(time, current, 3.3, 0, 1e-9) == pytest.approx(0.33)


def test_energy_per_bit_known_answer():
    # 50 mW of lane and 10 mW of tree at 10 Gb/s
    assert measure.energy_per_bit_pj([0.050, 0.010], 100e-12) == pytest.approx(6.0, rel=1e-12)
    assert measure.energy_per_bit_pj([0.010, 0.050], 100e-12) == pytest.approx(6.0, rel=1e-12)
    assert measure.energy_per_bit_pj([0.020], 100e-12) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("powers, unit", [([], 100e-12), ([0.05, float("nan")], 100e-12),
                                          ([0.05, -0.01], 100e-12), ([0.05], 0.0)])
def test_energy_per_bit_refuses_garbled_input(powers, unit):
    with pytest.raises(BenchError):
        measure.energy_per_bit_pj(powers, unit)


# ---------------------------------------------------------------------------
# VCE scan
# ---------------------------------------------------------------------------

CELLS = """
.subckt pair a b out vcc vss
xq1 c1 a e vss npn13g2 nx=1
xq2 out b e vss npn13g2 nx=1
xr c1 vcc vss rsil w=1u l=1u
.ends
.subckt top in1 in2 out vcc vss
xp in1 in2 out vcc vss pair
xq3 vcc out mid vss npn13G2 Nx=2
.ends
"""


def test_devices_resolve_hierarchy():
    library = netlist.subcircuits(CELLS)
    found = netlist.devices(library, "top", "xrx", ["a", "b", "y", "vcc", "0"], "npn13g2")
    assert found["xrx.xp.xq1"] == ["xrx.xp.c1", "a", "xrx.xp.e", "0"]
    assert found["xrx.xp.xq2"] == ["y", "b", "xrx.xp.e", "0"]
    assert found["xrx.xq3"] == ["vcc", "y", "xrx.mid", "0"]


def test_devices_port_count_mismatch_fails():
    library = netlist.subcircuits(CELLS)
    with pytest.raises(BenchError):
        netlist.devices(library, "top", "xrx", ["a", "b"], "npn13g2")


def test_unterminated_subcircuit_fails():
    with pytest.raises(BenchError):
        netlist.subcircuits(".subckt a x y\nxq x y z 0 npn13g2\n")


def test_largest_difference_picks_worst_both_orders():
    time = np.linspace(0, 1, 11)
    vectors = {"time": time, "c1": np.full(11, 2.0), "e1": np.full(11, 1.0),
               "c2": np.full(11, 2.5), "e2": np.full(11, 1.2)}
    pairs = {"q1": ("c1", "e1"), "q2": ("c2", "e2")}
    assert measure.largest_difference(vectors, pairs, 0) == (pytest.approx(1.3), "q2")
    pairs = {"q2": ("c2", "e2"), "q1": ("c1", "e1")}
    assert measure.largest_difference(vectors, pairs, 0) == (pytest.approx(1.3), "q2")


def test_largest_difference_missing_node_fails():
    vectors = {"time": np.zeros(3), "c1": np.zeros(3)}
    with pytest.raises(BenchError):
        measure.largest_difference(vectors, {"q1": ("c1", "e1")}, 0)


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def test_raw_missing_and_garbled_fail(tmp_path):
    with pytest.raises(BenchError):
        read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "bad.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(BenchError):
        read_raw(garbled)


def test_raw_round_trip(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
              "Binary:\n")
    body = np.array([[0, 1], [1, 2], [2, 4]], dtype="<f8").tobytes()
    path = tmp_path / "ok.raw"
    path.write_bytes(header.encode() + body)
    vectors = read_raw(path)
    assert np.allclose(vectors["v(a)"], [1, 2, 4])


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

RESISTOR = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"


def control(*lines):
    return "\n".join([".control", *lines, "quit", ".endc", ".end", ""])


def test_run_returns_the_log_of_a_clean_deck(tmp_path):
    log = spice.run(RESISTOR + control("op", "print v(b)"), tmp_path, "clean")
    assert "v(b) = 5.000000e-01" in log
    assert (tmp_path / "clean.log").read_text() == log


def test_run_fails_on_an_error_line_after_exit_0(tmp_path):
    # ngspice reports a vector it cannot find and still exits 0
    with pytest.raises(BenchError, match="RHS"):
        spice.run(RESISTOR + control("op", "let x = v(nothing)"), tmp_path, "missing")
    assert "Error" in (tmp_path / "missing.log").read_text()


def test_run_fails_on_a_non_zero_exit(tmp_path):
    with pytest.raises(BenchError, match="exited"):
        spice.run(RESISTOR + "x1 a b absent\n" + control("op"), tmp_path, "unknown")


@pytest.mark.parametrize("line", ["Error: no such vector v(out)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
                                  "Error on line 12 : r1 a b",
                                  "Warning: singular matrix:  check node a\nrun simulation(s) aborted"])
def test_fatal_lines_are_recognised(line):
    assert any(spice.FATAL.search(part) for part in line.splitlines())
