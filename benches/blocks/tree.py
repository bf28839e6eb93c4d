#!/usr/bin/env python3
# ===========================================================================
# tree.py                  Clock chain, dividers and CML 1:2 tree
# ===========================================================================

import sys

import numpy as np

import cml
from cml import BenchError

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY
UNIT = PERIOD / 2            # 10 Gb/s at the flip-flop inputs
START = 0.6e-9               # first rising source crossing
RESET = 1.92e-9              # rst falls early in a clock-low half, with the clock running
STOP = 14.0e-9
BUFFER_GUESS = 20e-12
VDD_LEVEL = 1.2

DECK = """* CML tree from the 5 GHz clock to eight 1.25 Gb/s streams
{header}
Vcc    vcc   0 {vcc}
{bias}
Vrst   rst   0 PWL(0 0 0.1n 0 0.15n {vdd} {reset} {vdd} {reset_end} 0)

* clock buffer and its 12 latch clock loads
{clock}
Vccbuf vccbuf 0 {vcc}
Xbuf   clkp clkn ckp ckn vccbuf 0 ib clock_buffer

* front end: the upper comparator gets the stream, the lower one a steady 0
{data}
Vlow   slp 0 {low}
Vhigh  sln 0 {vcc}
Rlp    slp lp 200
Rln    sln ln 200
Vccff  vccff 0 {vcc}
Xuev   dp dn ckp ckn uep uen vccff 0 ib cml_flipflop
Xuod   dp dn ckn ckp uop uon vccff 0 ib cml_flipflop
Xual   uep uen ckn ckp uap uan vccff 0 ib cml_latch
Xlev   lp ln ckp ckn lep len vccff 0 ib cml_flipflop
Xlod   lp ln ckn ckp lop lon vccff 0 ib cml_flipflop
Xlal   lep len ckn ckp lap lan vccff 0 ib cml_latch
Vccxor vccxor 0 {vcc}
Xxev   uap uan lap lan xep xen vccxor 0 ib cml_xor
Xxod   uop uon lop lon xop xon vccxor 0 ib cml_xor

* divider 1 on the rising edge of the 5 GHz clock, divider 2 on the
* falling edge of divider 1
Vccdiv vccdiv 0 {vcc}
Xdiv1  ckp ckn c1p c1n c1bp c1bn rst vccdiv 0 ib cml_divider
Xdiv2  c1n c1p c2p c2n c2bp c2bn rst vccdiv 0 ib cml_divider
Xdiv3  c2p c2n c3p c3n c3bp c3bn rst vccdiv 0 ib cml_divider

* 1:2 stages
Vccdmx vccdmx 0 {vcc}
Xsev   xep xen c1p c1n e0p e0n e1p e1n vccdmx 0 ib cml_demux
Xsod   xop xon c1p c1n o0p o0n o1p o1n vccdmx 0 ib cml_demux
Xse0   e0p e0n c2p c2n f0p f0n f1p f1n vccdmx 0 ib cml_demux
Xse1   e1p e1n c2p c2n f2p f2n f3p f3n vccdmx 0 ib cml_demux
Xso0   o0p o0n c2p c2n g0p g0n g1p g1n vccdmx 0 ib cml_demux
Xso1   o1p o1n c2p c2n g2p g2n g3p g3n vccdmx 0 ib cml_demux

.control
set num_threads=1
set filetype=binary
tran 1p {stop}
write tree.raw
.endc
.end
"""

FINAL = {"f0": "even q0 q0", "f1": "even q0 q1", "f2": "even q1 q0", "f3": "even q1 q1",
         "g0": "odd q0 q0", "g1": "odd q0 q1", "g2": "odd q1 q0", "g3": "odd q1 q1"}


def build(corner, bits):
    vcc = cml.CORNERS[corner]["vcc"]
    first_transition = START - UNIT / 2 + BUFFER_GUESS
    cycles = int((STOP - START) / PERIOD) + 1
    return DECK.format(
        header=cml.header(corner), bias=cml.BIAS.format(vcc=vcc), vcc=vcc, low=vcc - 0.3,
        stop=STOP, vdd=VDD_LEVEL,
        reset=RESET, reset_end=RESET + 50e-12,
        clock=cml.clock_source(FREQUENCY, cycles, START),
        data=cml.data_source("d", bits, UNIT, vcc, first_transition, ("dp", "dn"))), first_transition


def bits_of(time, signal, instants):
    return cml.sampled_bits(time, signal, instants)


def match(received, sent):
    """Best offset and error count of a received stream against every lane of sent."""
    best = None
    for offset in range(len(sent) - 8 * len(received)):
        expected = sent[offset::8][:len(received)]
        if len(expected) < len(received):
            break
        errors = int(np.sum(np.asarray(expected) != received))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise BenchError("the sent stream is too short for the received bits")
    return best


def main():
    corners = sys.argv[1:] or ["typical", "slow"]
    bits = cml.prbs7(int(STOP / UNIT) + 8)
    for corner in corners:
        deck, first_transition = build(corner, bits)
        folder, _ = cml.run(deck, "tree", corner)
        vectors = cml.spice.read_raw(folder / "tree.raw")
        report(corner, vectors, deck, bits)


def report(corner, vectors, deck, bits):
    time = vectors["time"]
    settle = RESET + 2e-9
    diff = lambda p, n: cml.differential(vectors, f"v({p})", f"v({n})")  # noqa: E731

    # reset: both divider outputs low while rst is high
    during = (time > RESET - 0.8e-9) & (time < RESET)
    for name, (p, n) in (("div1", ("c1p", "c1n")), ("div2", ("c2p", "c2n"))):
        level = diff(p, n)[during]
        cml.emit(f"{name}_q_in_reset_max_{corner}_v", np.max(level))

    # dividers: output period and phase against their clocks
    clock = diff("ckp", "ckn")
    c1 = diff("c1p", "c1n")
    c2 = diff("c2p", "c2n")
    c1_rise = cml.edges(time, c1, +1, settle, count=4)
    c2_rise = cml.edges(time, c2, +1, settle, count=3)
    cml.emit(f"div1_period_{corner}_ps", 1e12 * np.mean(np.diff(c1_rise)))
    cml.emit(f"div2_period_{corner}_ps", 1e12 * np.mean(np.diff(c2_rise)))
    clock_rise = cml.edges(time, clock, +1, RESET)
    c1_edges = np.sort(np.concatenate([c1_rise, cml.edges(time, c1, -1, settle)]))
    cml.emit(f"div1_clock_to_q_{corner}_ps", 1e12 * np.mean(cml.since_last(clock_rise, c1_edges, PERIOD / 2)))
    c1_fall = cml.edges(time, c1, -1, RESET)
    c2_edges = np.sort(np.concatenate([c2_rise, cml.edges(time, c2, -1, settle)]))
    cml.emit(f"div2_clock_to_q_{corner}_ps", 1e12 * np.mean(cml.since_last(c1_fall, c2_edges, 2 * PERIOD / 2)))

    # 1:2 sampling points against mid-bit, in UI of each stage's data
    stages = [("stage1_even", ("xep", "xen"), c1, 2 * UNIT),
              ("stage1_odd", ("xop", "xon"), c1, 2 * UNIT),
              ("stage2_even0", ("e0p", "e0n"), c2, 4 * UNIT),
              ("stage2_odd1", ("o1p", "o1n"), c2, 4 * UNIT)]
    for name, (p, n), stage_clock, unit in stages:
        data = diff(p, n)
        data_edges = np.sort(np.concatenate([cml.edges(time, data, +1, settle),
                                             cml.edges(time, data, -1, settle)]))
        clock_edges = np.sort(np.concatenate([cml.edges(time, stage_clock, +1, settle),
                                              cml.edges(time, stage_clock, -1, settle)]))
        if data_edges.size < 4:
            raise BenchError(f"{name}: its data changed {data_edges.size} times after reset")
        offset = cml.measure.clock_offset(data_edges, clock_edges, unit)
        cml.emit(f"{name}_sample_from_mid_bit_{corner}_ui", offset)

    # eight streams at 1.25 Gb/s against the bits sent
    instants = cml.edges(time, c2, +1, settle + 1e-9) + 4 * UNIT
    instants = instants[instants < time[-1]]
    total = errors = 0
    order = []
    for output in FINAL:
        received = bits_of(time, diff(f"{output}p", f"{output}n"), instants)
        offset, wrong = match(received, bits)
        total += received.size
        errors += wrong
        order.append(offset % 8)
    cml.emit(f"tree_bits_checked_{corner}", total)
    cml.emit(f"tree_errors_{corner}", errors)
    print(f"# lane offsets (sent bit index mod 8) at {corner}: "
          + " ".join(f"{name}={value}" for name, value in zip(FINAL, order)))

    for source_name, label in (("vccbuf", "clock_buffer"), ("vccff", "flip_flops_and_align"),
                               ("vccxor", "xor_pair"), ("vccdiv", "three_dividers"), ("vccdmx", "six_demux")):
        cml.emit(f"supply_{label}_{corner}_ma", 1e3 * cml.supply_current(vectors, source_name, settle))

    devices = cml.hbt_terminals(deck)
    peak, where = cml.largest(vectors, devices, cml.vce, START)
    cml.emit(f"tree_vce_max_{corner}_v", peak)
    print(f"# largest VCE at {corner} in {where}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        cml.spice.fail(str(error))
        sys.exit(1)
