#!/usr/bin/env python3
# ===========================================================================
# flipflop.py              Front-end flip-flops on the 5 GHz clock
# ===========================================================================

import sys

import numpy as np

import cml
from cml import BenchError

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY
UNIT = PERIOD / 2            # 10 Gb/s at the flip-flop inputs
START = 1.0e-9               # first rising source crossing
CYCLES = 24
SETTLE = 4                   # clock cycles ignored at the start
BUFFER_GUESS = 20e-12        # data are centred on the expected latch clock crossing

DECK = """* front-end flip-flops
{header}
Vcc    vcc   0 {vcc}
{bias}

* clock: bench source, buffer and its 12 latch clock loads
{clock}
Vccbuf vccbuf 0 {vcc}
Xbuf   clkp clkn ckp ckn vccbuf 0 ib clock_buffer

* even flip-flop on the rising edge, its alignment latch on the falling edge
{data}
Vccff  vccff 0 {vcc}
Xeven  dp dn ckp ckn ep en vccff 0 ib cml_flipflop
Xalign ep en ckn ckp ap an vccff 0 ib cml_latch
Xodd   dp dn ckn ckp op on vccff 0 ib cml_flipflop

* next stages: two exclusive-or gates' a inputs and a spare latch
Vccld  vccld 0 {vcc}
Xload1 ap an op on y1p y1n vccld 0 ib cml_xor
Xload2 op on ap an y2p y2n vccld 0 ib cml_xor

* remaining clock loads: five latches and divider 1
Vccdm  vccdm 0 {vcc}
Xdum1  dp dn ckp ckn u1p u1n vccdm 0 ib cml_latch
Xdum2  dp dn ckn ckp u2p u2n vccdm 0 ib cml_latch
Xdum3  dp dn ckp ckn u3p u3n vccdm 0 ib cml_latch
Xdum4  dp dn ckn ckp u4p u4n vccdm 0 ib cml_latch
Xdum5  dp dn ckn ckp u5p u5n vccdm 0 ib cml_latch
Vrst   rst 0 0
Xdiv   ckp ckn d1p d1n d1bp d1bn rst vccdm 0 ib cml_divider

.control
set num_threads=1
set filetype=binary
tran 0.5p {stop}
write ff.raw
.endc
.end
"""


def main():
    bits = cml.prbs7(2 * CYCLES + 4)
    stop = START + CYCLES * PERIOD
    corners = sys.argv[1:] or list(cml.CORNERS)
    for corner in corners:
        vcc = cml.CORNERS[corner]["vcc"]
        first_transition = START - UNIT / 2 + BUFFER_GUESS
        deck = DECK.format(header=cml.header(corner), bias=cml.BIAS.format(vcc=vcc), vcc=vcc, stop=stop,
                           clock=cml.clock_source(FREQUENCY, CYCLES + 2, START),
                           data=cml.data_source("d", bits, UNIT, vcc, first_transition, ("dp", "dn")))
        folder, _ = cml.run(deck, "flipflop", corner)
        vectors = cml.spice.read_raw(folder / "ff.raw")
        report(corner, vectors, bits, first_transition)
        devices = cml.hbt_terminals(deck)
        peak, where = cml.largest(vectors, devices, cml.vce, START)
        cml.emit(f"ff_bench_vce_max_{corner}_v", peak)
        print(f"# largest VCE at {corner} in {where}")
        peak, where = cml.largest(vectors, devices, cml.vbc, START)
        cml.emit(f"ff_bench_vbc_max_{corner}_v", peak)
        print(f"# largest VBC at {corner} in {where}")


def report(corner, vectors, bits, first_transition):
    time = vectors["time"]
    after = START + SETTLE * PERIOD
    source = cml.differential(vectors, "v(srcp)", "v(srcn)")
    clock = cml.differential(vectors, "v(ckp)", "v(ckn)")
    source_rise = cml.edges(time, source, +1, after - PERIOD / 4)
    clock_rise = cml.edges(time, clock, +1, after - PERIOD / 4)
    clock_fall = cml.edges(time, clock, -1, after - PERIOD / 4)
    buffer_delay = cml.delays(source_rise, clock_rise, PERIOD / 2)

    # bit k sits in [first_transition + k * UNIT, first_transition + (k + 1) * UNIT)
    def bit_at(instant):
        return bits[int(np.floor((instant - first_transition) / UNIT))]

    even = cml.differential(vectors, "v(ep)", "v(en)")
    odd = cml.differential(vectors, "v(op)", "v(on)")
    aligned = cml.differential(vectors, "v(ap)", "v(an)")
    errors = 0
    usable_rise = clock_rise[clock_rise < time[-1] - PERIOD]
    usable_fall = clock_fall[clock_fall < time[-1] - PERIOD]
    for edge in usable_rise:
        errors += int(cml.sampled_bits(time, even, [edge + 0.75 * PERIOD])[0] != bit_at(edge))
    for edge in usable_fall:
        errors += int(cml.sampled_bits(time, odd, [edge + 0.75 * PERIOD])[0] != bit_at(edge))
    if usable_rise.size < 10 or usable_fall.size < 10:
        raise BenchError("too few clock edges to judge the flip-flops")

    even_edges = np.sort(np.concatenate([cml.edges(time, even, +1, after), cml.edges(time, even, -1, after)]))
    odd_edges = np.sort(np.concatenate([cml.edges(time, odd, +1, after), cml.edges(time, odd, -1, after)]))
    align_edges = np.sort(np.concatenate([cml.edges(time, aligned, +1, after),
                                          cml.edges(time, aligned, -1, after)]))
    clk_q_even = cml.since_last(clock_rise, even_edges, PERIOD / 2)
    clk_q_odd = cml.since_last(clock_fall, odd_edges, PERIOD / 2)
    clk_q_align = cml.since_last(clock_fall, align_edges, PERIOD / 2)

    cml.emit(f"ff_bits_checked_{corner}", usable_rise.size + usable_fall.size)
    cml.emit(f"ff_errors_{corner}", errors)
    cml.emit(f"clock_buffer_delay_{corner}_ps", 1e12 * np.mean(buffer_delay))
    cml.emit(f"ff_clk_q_even_{corner}_ps", 1e12 * np.mean(clk_q_even))
    cml.emit(f"ff_clk_q_odd_{corner}_ps", 1e12 * np.mean(clk_q_odd))
    cml.emit(f"align_clk_q_{corner}_ps", 1e12 * np.mean(clk_q_align))
    swing = np.percentile(np.abs(even[time > after]), 90)
    cml.emit(f"ff_output_diff_{corner}_v", swing)
    for source_name, label in (("vccbuf", "clock_buffer"), ("vccff", "ff_pair_and_align"),
                               ("vccld", "xor_pair"), ("vccdm", "dummies_and_divider")):
        cml.emit(f"supply_{label}_{corner}_ma", 1e3 * cml.supply_current(vectors, source_name, after))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        cml.spice.fail(str(error))
        sys.exit(1)
