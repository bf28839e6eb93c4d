# ===========================================================================
# test_monitor.py          Tests of the monitor sampler bench
# ===========================================================================

import numpy as np
import pytest

from homshift import monitor, sources
from homshift.spice import BenchError

VDD = 1.2
STEP = 1e-12


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def square(time, edges, first, high=1.0, low=0.0, ramp=20e-12):
    """Level first until edges[0], then alternating, with linear ramps."""
    levels = [first, high + low - first]
    out = np.full(time.shape, first, dtype=float)
    for index, edge in enumerate(edges):
        old, new = levels[index % 2], levels[(index + 1) % 2]
        ramp_part = np.clip((time - edge + ramp / 2) / ramp, 0.0, 1.0)
        out = np.where(time >= edge - ramp / 2, old + (new - old) * ramp_part, out)
    return out


def run_of(decisions_at, q_bits, stop=12e-9):
    """Word clock rising at decisions_at and q set to q_bits after each falling edge."""
    time = np.arange(0.0, stop, STEP)
    edges = []
    for rise in decisions_at:
        edges += [rise, rise + monitor.WORD / 2]
    clock = square(time, edges, 0.0, VDD, 0.0, 80e-12)
    q = np.zeros_like(time)
    for rise, bit in zip(decisions_at, q_bits):
        q = np.where(time >= rise + monitor.WORD / 2 + 0.2e-9, VDD * bit, q)
    return time, clock, q


def held_wave(time, changes, first):
    """Flip-flop output qp - qn of +-0.3 V that changes at the given times."""
    return square(time, changes, 0.3 if first else -0.3, 0.3, -0.3, 25e-12)


# ---------------------------------------------------------------------------
# Phases and sources
# ---------------------------------------------------------------------------

def test_phases_cover_the_word_and_the_held_decision():
    edges = [monitor.phase(copy)["edge"] for copy in range(monitor.PHASES)]
    assert monitor.PHASE_STEP == pytest.approx(412.5e-12)
    assert edges == pytest.approx(np.arange(16) * 12.5e-12)
    last = monitor.phase(15)
    assert last["offset"] == pytest.approx(6187.5e-12)
    assert last["stream_shift"] == 30
    assert last["offset"] == pytest.approx(last["edge"] + last["stream_shift"] * monitor.HELD)


def test_phase_outside_the_sweep_fails():
    for copy in (-1, 16, 2.5):
        with pytest.raises(BenchError):
            monitor.phase(copy)


def test_word_clock_rises_then_alternates_every_half_word():
    points = monitor.word_clock_points(1e-9, VDD, 14e-9)
    centres = [(a[0] + b[0]) / 2 for a, b in zip(points[1::2], points[2::2])]
    assert centres[:3] == pytest.approx([1e-9, 1e-9 + 3.2e-9, 1e-9 + 6.4e-9])
    assert points[2][1] == VDD and points[4][1] == 0.0


def test_stream_rests_high_and_changes_half_a_period_before_each_sample():
    points = monitor.stream_points([0, 0, 1], 3.1, +1, 5e-9)
    assert points[0] == (0.0, pytest.approx(3.1 + monitor.STREAM_SWING))
    first_change = (points[1][0] + points[2][0]) / 2
    assert first_change == pytest.approx(sources.CLOCK_START - monitor.HELD / 2)
    assert points[2][1] == pytest.approx(3.1 - monitor.STREAM_SWING)
    second_change = (points[3][0] + points[4][0]) / 2
    assert second_change == pytest.approx(first_change + 2 * monitor.HELD)


def test_every_flip_flop_carries_exactly_one_sampler_and_its_lane_load():
    env = {"vcc": 3.3, "vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    seen = []
    for group in range(4):
        lines = monitor.deck(env, {"ib": 0.93}, 2.97, group).splitlines()
        assert sum(line.endswith("clock_buffer") for line in lines) == 1
        for copy in monitor.group_copies(group):
            readers = [line for line in lines if line.startswith(("xmon", "xal"))
                       and line.split()[1:3] == [f"qp{copy}", f"qn{copy}"]]
            assert sorted(line.split()[-1] for line in readers) == ["cml_latch",
                                                                    "monitor_sampler"]
            clocks = [line.split()[3:5] for line in lines if line.startswith(f"xff{copy} ")]
            assert clocks == [[f"c5p{group}", f"c5n{group}"]]
            seen.append(copy)
    assert seen == list(range(monitor.PHASES))
    with pytest.raises(BenchError):
        monitor.group_copies(4)


def test_sampler_nets_are_the_inner_nets(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt monitor_sampler dp dn ck q vcc vdd vss ib\n"
                     "XQ1 ln dp es vss npn13G2 Nx=1\nXM1 es ck 0 vss sg13_lv_nmos w=1u\n"
                     ".ends monitor_sampler\n")
    assert monitor.sampler_nets(cells) == ["es", "ln"]
    cells.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(BenchError):
        monitor.sampler_nets(cells)


# ---------------------------------------------------------------------------
# Held bit and window
# ---------------------------------------------------------------------------

def test_held_bits_known_answer_and_window():
    time = np.arange(0.0, 2e-9, STEP)
    held = held_wave(time, [0.5e-9, 0.7e-9], True)
    instants = [0.3e-9, 0.6e-9, 0.51e-9, 0.53e-9, 0.9e-9]
    bits, ambiguous = monitor.held_bits(time, held, instants)
    assert bits.tolist() == [1, 0, 0, 0, 1]
    assert ambiguous.tolist() == [False, False, True, False, False]


def test_held_bits_garbled_or_outside_fails():
    time = np.arange(0.0, 1e-9, STEP)
    held = held_wave(time, [0.5e-9], True)
    with pytest.raises(BenchError):
        monitor.held_bits(time, np.where(time > 0.2e-9, np.nan, held), [0.3e-9])
    with pytest.raises(BenchError):
        monitor.held_bits(time, held[:-1], [0.3e-9])
    with pytest.raises(BenchError):
        monitor.held_bits(time, held, [1.5e-9])


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

def test_decisions_read_q_after_the_falling_edge():
    time, clock, q = run_of([1e-9, 1e-9 + monitor.WORD], [1, 0])
    found = monitor.sampler_decisions(time, clock, q, VDD)
    assert [item["bit"] for item in found] == [1, 0]
    assert found[0]["instant"] == pytest.approx(1e-9 + monitor.SAMPLER_DELAY, abs=1e-12)
    assert found[0]["read"] == pytest.approx(1e-9 + 3.2e-9 + monitor.READ_AFTER, abs=1e-12)
    assert all(item["resolved"] and item["held"] for item in found)
    assert monitor.clock_to_q(time, q, found, VDD) == pytest.approx(0.2e-9, abs=2e-12)


def test_compare_counts_right_decisions():
    time, clock, q = run_of([1e-9, 1e-9 + monitor.WORD], [1, 0])
    found = monitor.sampler_decisions(time, clock, q, VDD)
    held = held_wave(time, [4e-9], True)
    counts = monitor.compare(time, held, found)
    assert counts == {"differing": 0, "decisions": 2, "ambiguous": 0, "unresolved": 0,
                      "not_held": 0}


def test_compare_catches_an_inverted_q():
    time, clock, q = run_of([1e-9, 1e-9 + monitor.WORD], [0, 1])
    found = monitor.sampler_decisions(time, clock, q, VDD)
    counts = monitor.compare(time, held_wave(time, [4e-9], True), found)
    assert counts["differing"] == 2


def test_compare_catches_a_sampler_on_the_falling_edge():
    # the held bit is 1 at each rising edge and 0 at each falling edge; a
    # sampler that decides on the falling edge gives 0 twice
    time, clock, q = run_of([1e-9, 1e-9 + monitor.WORD], [0, 0])
    changes = [2e-9, 5e-9, 8e-9, 11e-9]
    found = monitor.sampler_decisions(time, clock, q, VDD)
    counts = monitor.compare(time, held_wave(time, changes, True), found)
    assert counts["differing"] == 2 and counts["decisions"] == 2


def test_a_decision_in_the_window_is_ambiguous_and_not_compared():
    time, clock, q = run_of([1e-9, 1e-9 + monitor.WORD], [0, 0])
    instant = 1e-9 + monitor.SAMPLER_DELAY
    held = held_wave(time, [instant - 5e-12], False)
    counts = monitor.compare(time, held, monitor.sampler_decisions(time, clock, q, VDD))
    assert counts["ambiguous"] == 1 and counts["decisions"] == 1
    assert counts["differing"] == 1


def test_unresolved_and_unheld_q_differ():
    time, clock, q = run_of([1e-9, 1e-9 + monitor.WORD], [1, 1])
    half = np.where((time > 4.4e-9) & (time < 5e-9), VDD / 2, q)
    found = monitor.sampler_decisions(time, clock, half, VDD)
    counts = monitor.compare(time, held_wave(time, [], True), found)
    assert counts["unresolved"] == 1 and counts["differing"] == 1

    glitch = np.where((time > 6e-9) & (time < 6.1e-9), 0.0, q)
    found = monitor.sampler_decisions(time, clock, glitch, VDD)
    counts = monitor.compare(time, held_wave(time, [], True), found)
    assert counts["not_held"] == 1 and counts["differing"] == 1


def test_missing_or_garbled_run_fails():
    time, clock, q = run_of([1e-9], [1])
    with pytest.raises(BenchError):
        monitor.sampler_decisions(time, clock[:-5], q, VDD)
    with pytest.raises(BenchError):
        monitor.sampler_decisions(time, np.zeros_like(clock), q, VDD)
    with pytest.raises(BenchError):
        monitor.sampler_decisions(time, clock, np.full_like(q, np.inf), VDD)
    with pytest.raises(BenchError):
        monitor.sampler_decisions(np.array([]), np.array([]), np.array([]), VDD)


# ---------------------------------------------------------------------------
# Input, start values and currents
# ---------------------------------------------------------------------------

def test_input_capacitance_known_answer():
    frequency = monitor.AC_FREQUENCY
    omega = 2 * np.pi * frequency
    vectors = {"frequency": np.array([frequency + 0j]),
               "i(vptrack)": np.array([-1j * omega * 3e-15]),
               "i(vphold)": np.array([-1j * omega * 4e-15])}
    found = monitor.input_capacitance(vectors)
    assert found["track"] == pytest.approx(3e-15)
    assert found["hold"] == pytest.approx(4e-15)


def test_input_capacitance_missing_or_wrong_sign_fails():
    frequency = monitor.AC_FREQUENCY
    vectors = {"frequency": np.array([frequency + 0j]), "i(vptrack)": np.array([1e-4j])}
    with pytest.raises(BenchError):
        monitor.input_capacitance(vectors)
    vectors["i(vphold)"] = np.array([1e-4j])
    with pytest.raises(BenchError):
        monitor.input_capacitance(vectors)


def test_average_current_known_answer():
    time = np.linspace(0.0, 1e-9, 101)
    current = np.where(time < 0.5e-9, -1e-4, -3e-4)
    assert monitor.average_current(time, current, 0.0, 1e-9) == pytest.approx(2e-4, rel=0.02)
    with pytest.raises(BenchError):
        monitor.average_current(time, current, 2e-9, 3e-9)


# ---------------------------------------------------------------------------
# Flip-flop density in the lane
# ---------------------------------------------------------------------------

def density_run(decided_bits, centre=1.0e-9, unit=100e-12):
    """Clock rising at centre + 2 k unit; the flip-flop holds bit k from its edge for 2 unit."""
    count = len(decided_bits)
    time = np.arange(0.0, centre + 2 * count * unit, STEP)
    clock = np.sin(np.pi * (time - centre) / unit + 1e-9)
    slot = np.clip(np.floor((time - centre) / (2 * unit)).astype(int), 0, count - 1)
    held = np.where(np.asarray(decided_bits)[slot] > 0, 0.3, -0.3)
    return time, clock, held


def test_flip_flop_density_known_answer():
    bits = [1, 0, 0, 0, 1, 0, 0, 0]
    time, clock, held = density_run(bits)
    symbols = np.zeros(40, dtype=int)
    symbols[8 + 2 * np.arange(8)] = np.where(np.array(bits) > 0, 2, 1)
    found = monitor.flip_flop_density(time, clock, held, 0.9e-9, 100e-12, 1.0e-9, symbols, 8, 2)
    assert found["decisions"] == 8
    assert found["density"] == pytest.approx(0.25)
    assert found["sent_density"] == pytest.approx(0.25)

    # the lower comparator's level counts the middle symbol as a one
    lower = monitor.flip_flop_density(time, clock, held, 0.9e-9, 100e-12, 1.0e-9, symbols, 8, 1)
    assert lower["sent_density"] == pytest.approx(1.0)


def test_flip_flop_density_off_the_symbols_fails():
    time, clock, held = density_run([1, 0, 1, 0])
    with pytest.raises(BenchError):
        monitor.flip_flop_density(time, clock, held, 0.9e-9, 100e-12, 1.0e-9, np.zeros(4), 40, 2)
    with pytest.raises(BenchError):
        monitor.flip_flop_density(time, clock[:-1], held, 0.9e-9, 100e-12, 1.0e-9,
                                  np.zeros(40), 8, 2)
