#!/usr/bin/env python3
# ===========================================================================
# latch.py                 Flip-flop timing window and sensitivity at 5 GHz
# ===========================================================================

import sys

import numpy as np

import cml
from cml import BenchError

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY
START = 0.6e-9               # first rising source crossing
CYCLES = 5
TEST_EDGE = 2                # rising edge under test, counted from 0
COPIES = 6                   # flip-flops per run, 12 latch clock loads on the buffer
ROUNDS = 3                   # bracket shrinks by COPIES + 1 each round
DECIDED = 0.2                # volts of output difference that count as a decision

DECK = """* flip-flop window
{header}
Vcc    vcc   0 {vcc}
{bias}
{clock}
Xbuf   clkp clkn ckp ckn vcc 0 ib clock_buffer
Vblow  blow  0 {low}
{copies}
.control
set num_threads=1
set filetype=binary
tran 0.5p {stop}
write window.raw
.endc
.end
"""


def copy_lines(index, source):
    return "\n".join([
        source,
        f"Xff{index} d{index}p d{index}n ckp ckn q{index}p q{index}n vcc 0 ib cml_flipflop",
        f"Xld{index} q{index}p q{index}n vcc blow l{index}p l{index}n vcc 0 ib cml_xor",
    ])


def simulate(corner, sources, tag):
    vcc = cml.CORNERS[corner]["vcc"]
    stop = START + CYCLES * PERIOD
    copies = "\n".join(copy_lines(index, source) for index, source in enumerate(sources))
    deck = DECK.format(header=cml.header(corner), bias=cml.BIAS.format(vcc=vcc), vcc=vcc, stop=stop,
                       copies=copies, low=vcc - 0.3,
                       clock=cml.clock_source(FREQUENCY, CYCLES + 1, START))
    folder, _ = cml.run(deck, "latch", corner, tag)
    (folder / "window.raw").replace(folder / f"{tag}.raw")
    return cml.spice.read_raw(folder / f"{tag}.raw")


def test_edge(vectors):
    time = vectors["time"]
    clock = cml.differential(vectors, "v(ckp)", "v(ckn)")
    rising = cml.edges(time, clock, +1, START - PERIOD / 4, count=TEST_EDGE + 1)
    return rising[TEST_EDGE], rising


def output_at(vectors, index, instant):
    time = vectors["time"]
    output = cml.differential(vectors, f"v(q{index}p)", f"v(q{index}n)")
    return float(cml.measure.sample(time, output, [instant])[0])


def input_crossing(vectors, index, near, direction):
    time = vectors["time"]
    data = cml.differential(vectors, f"v(d{index}p)", f"v(d{index}n)")
    found = cml.measure.crossings(time, data, 0.0, direction)
    if found.size == 0:
        raise BenchError(f"data of copy {index} never crosses")
    return found[np.argmin(np.abs(found - near))]


# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------

def bracket_search(corner, low, high, make_source, passes, name, scale="linear"):
    """Shrink [low, high] (low fails, high passes) with COPIES points a run."""
    for round_index in range(ROUNDS):
        if scale == "log":
            points = np.geomspace(low, high, COPIES + 2)[1:-1]
        else:
            points = np.linspace(low, high, COPIES + 2)[1:-1]
        vectors = simulate(corner, [make_source(index, value) for index, value in enumerate(points)],
                           f"{name}{round_index}")
        verdicts = [passes(vectors, index, value) for index, value in enumerate(points)]
        for value, verdict in zip(points, verdicts):
            if verdict:
                high = value
                break
            low = value
        if round_index == 0 and not any(verdicts):
            raise BenchError(f"{name}: no point of the first bracket passes")
        if round_index == 0 and verdicts[0]:
            raise BenchError(f"{name}: the first bracket holds no failing point")
    return low, high, vectors


def main():
    corners = sys.argv[1:] or ["typical", "slow"]
    for corner in corners:
        vcc = cml.CORNERS[corner]["vcc"]
        guess = START + TEST_EDGE * PERIOD + 20e-12
        nodes = lambda index: (f"d{index}p", f"d{index}n")  # noqa: E731

        # clock-to-q with full-swing data changing mid-way between edges
        def alternating(index, value):
            changes = [guess + (k - TEST_EDGE - 0.5) * PERIOD for k in range(CYCLES)]
            return cml.toggle_source(f"d{index}", index % 2, [t for t in changes if t > 0.1e-9],
                                     vcc, nodes(index))
        vectors = simulate(corner, [alternating(index, 0) for index in range(COPIES)], "clkq")
        edge, rising = test_edge(vectors)
        time = vectors["time"]
        clk_q = []
        for index in range(COPIES):
            output = cml.differential(vectors, f"v(q{index}p)", f"v(q{index}n)")
            changes = np.sort(np.concatenate([cml.edges(time, output, +1, rising[0]),
                                              cml.edges(time, output, -1, rising[0])]))
            clk_q += list(cml.since_last(rising, changes, PERIOD / 2))
        cml.emit(f"latch_clk_q_{corner}_ps", 1e12 * np.mean(clk_q))

        # delay from a programmed change to the crossing at the flip-flop pins
        programmed = [guess + (k - TEST_EDGE - 0.5) * PERIOD for k in range(1, CYCLES)]
        pin = [input_crossing(vectors, 0, t, -1 if k % 2 else +1) - t
               for k, t in enumerate(programmed, start=1)]
        pin_delay = float(np.median(pin))
        if not 0 <= pin_delay < 20e-12:
            raise BenchError(f"data pin delay of {pin_delay:.3e} s is not plausible")

        # setup: a 0 -> 1 change this long before the edge is taken
        def setup_source(index, setup):
            return cml.toggle_source(f"d{index}", 0, [guess - setup], vcc, nodes(index))

        def setup_passes(vectors, index, setup):
            edge, _ = test_edge(vectors)
            return output_at(vectors, index, edge + 0.75 * PERIOD) > DECIDED

        low, high, vectors = bracket_search(corner, -30e-12, 40e-12, setup_source, setup_passes, "setup")
        edge, _ = test_edge(vectors)
        setup = edge - (guess - high + pin_delay)
        cml.emit(f"latch_setup_{corner}_ps", 1e12 * setup)

        # hold: a 1 -> 0 change this long after the edge is not taken
        def hold_source(index, hold):
            return cml.toggle_source(f"d{index}", 0, [guess - PERIOD / 2, guess + hold], vcc, nodes(index))

        def hold_passes(vectors, index, hold):
            edge, _ = test_edge(vectors)
            return output_at(vectors, index, edge + 0.75 * PERIOD) > DECIDED

        low, high, vectors = bracket_search(corner, -30e-12, 40e-12, hold_source, hold_passes, "hold")
        edge, _ = test_edge(vectors)
        hold = (guess + high + pin_delay) - edge
        cml.emit(f"latch_hold_{corner}_ps", 1e12 * hold)
        cml.emit(f"latch_window_{corner}_ps", 1e12 * (setup + hold))

        # sensitivity: the least differential input decided on every edge
        def small_source(index, amplitude):
            changes = [guess + (k - TEST_EDGE - 0.5) * PERIOD for k in range(CYCLES)]
            return cml.toggle_source(f"d{index}", 1, [t for t in changes if t > 0.1e-9], vcc, nodes(index),
                                     swing=amplitude, centre=vcc - 0.15)

        def small_passes(vectors, index, amplitude):
            _, rising = test_edge(vectors)
            for k in range(1, TEST_EDGE + 2):
                expected = 1 if (k - 1) % 2 == 0 else 0
                value = output_at(vectors, index, rising[k] + 0.75 * PERIOD)
                if (value > DECIDED) != (expected == 1) or abs(value) < DECIDED:
                    return False
            return True

        low, high, vectors = bracket_search(corner, 0.01e-3, 60e-3, small_source, small_passes, "small", "log")
        cml.emit(f"latch_least_input_{corner}_mv", 1e3 * high)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        cml.spice.fail(str(error))
        sys.exit(1)
