# ===========================================================================
# cmos_tree.py             Deck and checks of the CMOS 1:2 tree bench
# ===========================================================================

from pathlib import Path

import numpy as np

from homshift import spice
from homshift.logic_words import POSITION
from homshift.measure import crossings, worst
from homshift.spice import BenchError
from model.transmitter import prbs7

ROOT = Path(__file__).resolve().parents[1]
TREE = ROOT / "lane" / "cmos_tree.sp"

LANES = 8
OUTPUTS = 32
UNIT = 800e-12               # one bit of a converted stream, 1.25 Gb/s
WORD = OUTPUTS / LANES * UNIT  # one bit of a tree output, 312.5 Mb/s
SWING = 0.3                  # D-level single-ended swing below vcc
SOURCE_OHMS = 50
RAMP = 100e-12               # 0 to 100 %, 60 ps from 20 to 80 %
LAUNCH = 30e-12              # CML latch delay from its clock edge to the data
START = 1e-9
RESET_BITS = 3               # rst falls this many bits after START
SETTLE = 6.4e-9              # from reset release to the first output word used
TRAIN = 8                    # words that fix the offset
STEP = 50e-12                # output step
# At fast, with the converters fed in the lane's order, a run without a
# largest step stopped 31 ns in on a time step too small in a converter's HBT.
MAX_STEP = 20e-12

# Converter j feeds tree outputs 4 j to 4 j + 3, which carry its bit of each
# group of eight.
LANE_ORDER = [POSITION[OUTPUTS // LANES * lane] % LANES for lane in range(LANES)]


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def split(serial):
    """Converter j takes bit LANE_ORDER[j] of each group of eight, as in the lane."""
    serial = np.asarray(serial, dtype=np.uint8)
    usable = serial.size - serial.size % LANES
    return serial[:usable].reshape(-1, LANES)[:, LANE_ORDER].T.copy()


def pwl(bits, start, unit, high, low):
    """PWL points of an NRZ stream whose bit k starts at start + k * unit.

    Every source shares the same edge times, which keeps the number of time
    steps down; jittered edges tripled the run time.
    """
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = start + index * unit
        points.append((centre - RAMP / 2, level[bits[index - 1]]))
        points.append((centre + RAMP / 2, level[bits[index]]))
    return " ".join(f"{time * 1e12:.2f}p {value:.4f}" for time, value in points)


def plan(words):
    """Times of the run for a given number of output words."""
    if words < 1:
        raise BenchError(f"a run needs at least one output word, not {words}")
    release = START + RESET_BITS * UNIT
    first = release + SETTLE
    stop = first + (words + 1) * WORD
    return {"release": release, "first": first, "stop": stop,
            "lane_bits": int(np.ceil((stop - START) / UNIT)) + 2, "words": words}


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def saved_vectors():
    names = ["v(ckf)", "v(ckd)", "v(wck)", "v(xtree.c625)", "v(xtree.c312)", "v(vcc)",
             "i(vvcc)", "i(vvdd)"]
    names += [f"v(o{i})" for i in range(LANES)] + [f"v(d{i})" for i in range(LANES)]
    names += [f"v(xtree.e{j})" for j in range(2 * LANES)]
    names += [f"v(q{k})" for k in range(OUTPUTS)]
    for name in converters():
        names += [f"v({name}.fep)", f"v({name}.fen)", f"v({name}.cp)", f"v({name}.cn)",
                  f"v({name}.tail)"]
    return names


def converters():
    return [f"xc{i}" for i in range(LANES)] + ["xck", "xckb"]


def deck(env, words, seed):
    """Transistor deck of the eight data converters, two clock converters and the tree."""
    times = plan(words)
    serial = prbs7(times["lane_bits"] * LANES, state=1 + seed % 127)
    streams = split(serial)
    vcc, vdd = env["vcc"], env["vdd"]
    high, low = vcc, vcc - SWING

    lines = [spice.deck_head("cmos_tree bench: converters, retiming and CMOS 1:2 tree",
                             env, [TREE]).rstrip()]
    lines += ["",
              "* supplies: vcc and vdd are measured, ref feeds the bias and the sources",
              f"Vvcc     vcc   0  {vcc}",
              f"Vvdd     vdd   0  {vdd}",
              f"Vref     ref   0  {vcc}",
              "Iref     ref   iref  50u",
              "Xbias    iref  ib  idac  vcm  ref  0  bias",
              "",
              "* data converters, lanes change LAUNCH after the CML clock falls"]
    for lane in range(LANES):
        wave = streams[lane]
        plus = pwl(wave, START + LAUNCH, UNIT, high, low)
        minus = pwl(1 - wave, START + LAUNCH, UNIT, high, low)
        lines += [f"Vs{lane}p s{lane}p 0 PWL({plus})",
                  f"Vs{lane}n s{lane}n 0 PWL({minus})",
                  f"Rs{lane}p s{lane}p a{lane}p {SOURCE_OHMS}",
                  f"Rs{lane}n s{lane}n a{lane}n {SOURCE_OHMS}",
                  f"Xc{lane} a{lane}p a{lane}n ckf d{lane} o{lane} vcc vdd 0 ib cml_to_cmos"]

    # The CML clock rises mid-bit; the retiming clock follows it and the
    # dividers' clock, from a converter with swapped inputs, follows its fall.
    cycles = int(np.ceil(times["stop"] / UNIT)) + 2
    clock = np.tile(np.array([1, 0], dtype=np.uint8), cycles)
    plus = pwl(clock, START - UNIT / 2, UNIT / 2, high, low)
    minus = pwl(1 - clock, START - UNIT / 2, UNIT / 2, high, low)
    lines += ["",
              "* 1.25 GHz clock converters",
              f"Vkp      kp    0 PWL({plus})",
              f"Vkn      kn    0 PWL({minus})",
              f"Rkp      kp    akp {SOURCE_OHMS}",
              f"Rkn      kn    akn {SOURCE_OHMS}",
              "Xck      akp akn 0 qck  ckf vcc vdd 0 ib cml_to_cmos",
              "Xckb     akn akp 0 qckb ckd vcc vdd 0 ib cml_to_cmos",
              "* 200 um retiming clock spine along eight converters",
              "Cwckf    ckf   0  40f",
              "",
              "* tree, reset released between two rising edges of ckd",
              f"Vrst     rst   0 PWL(0 {vdd} {times['release'] * 1e12:.1f}p {vdd} "
              f"{times['release'] * 1e12 + 50:.1f}p 0)",
              "Xtree    " + " ".join(f"d{i}" for i in range(LANES)) + " ckd rst",
              "+ " + " ".join(f"q{k}" for k in range(OUTPUTS)) + " wck vdd 0 cmos_tree",
              "* logic inputs"]
    lines += [f"Cl{k} q{k} 0 2f" for k in range(OUTPUTS)]
    lines += ["Clwck    wck   0  5f", ""]

    window = power_window(times)
    lines += [f".meas tran ivcc avg i(vvcc) from={window[0]:.4e} to={window[1]:.4e}",
              f".meas tran ivdd avg i(vvdd) from={window[0]:.4e} to={window[1]:.4e}",
              "",
              "* KLU takes a sixth off the transient, with the same currents to seven figures",
              ".options klu",
              ".control",
              "set num_threads=1",
              "save " + " ".join(saved_vectors()),
              f"tran {STEP:.0e} {times['stop']:.4e} 0 {MAX_STEP:.0e}",
              "write cmos_tree.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", serial, times


def power_window(times):
    """Whole word-clock periods from the first compared word on."""
    periods = max(1, int((times["stop"] - times["first"]) // (2 * WORD)))
    return times["first"], times["first"] + periods * 2 * WORD


# ---------------------------------------------------------------------------
# Sampling offsets
# ---------------------------------------------------------------------------

def sampling_offsets(transitions, samples, unit):
    """Offset of each sample from the middle of the bit it falls in, in units.

    transitions are the data crossings (both directions) and samples the
    clock crossings that sample it. The bit is found between the crossings
    on either side of the sample; a run of n equal bits is cut into n equal
    parts. Samples without a crossing on both sides within the record are
    left out. A positive offset is a late sample.
    """
    transitions = np.sort(np.asarray(transitions, dtype=float))
    samples = np.asarray(samples, dtype=float)
    if transitions.size < 2:
        raise BenchError("the data has fewer than two transitions")
    found = []
    for instant in samples:
        after = np.searchsorted(transitions, instant, side="right")
        if after == 0 or after == transitions.size:
            continue
        before_time, after_time = transitions[after - 1], transitions[after]
        run = int(round((after_time - before_time) / unit))
        if run < 1:
            raise BenchError(f"a data pulse of {(after_time - before_time) * 1e12:.0f} ps "
                             f"is shorter than half a bit of {unit * 1e12:.0f} ps")
        width = (after_time - before_time) / run
        bit = min(int((instant - before_time) // width), run - 1)
        middle = before_time + (bit + 0.5) * width
        found.append((instant - middle) / unit)
    if not found:
        raise BenchError("no sample has a data transition on both sides")
    return np.array(found)


def stage_offset(time, data, clock, unit, level, direction, start, stop):
    """Worst sampling offset over several data lines sampled by one clock.

    direction is +1 or -1 for one clock edge, 0 for both edges.
    """
    edges = [crossings(time, clock, level, sense) for sense in ((1, -1) if direction == 0
                                                                 else (direction,))]
    samples = np.sort(np.concatenate(edges))
    samples = samples[(samples > start) & (samples < stop)]
    if samples.size == 0:
        raise BenchError("the clock has no sampling edge inside the window")
    results = []
    for signal in data:
        transitions = np.sort(np.concatenate([crossings(time, signal, level, 1),
                                              crossings(time, signal, level, -1)]))
        results.append(worst(sampling_offsets(transitions, samples, unit)))
    return worst(results)


# ---------------------------------------------------------------------------
# Comparison in the logic's order
# ---------------------------------------------------------------------------

def mismatches(received, sent, max_latency):
    """Mismatch count of every output at every bit offset over the given words.

    Output k of word m is compared with sent bit OUTPUTS * m + offset.
    """
    outputs, count = received.shape
    span = outputs * (count - 1)
    last = min(max_latency, sent.size - span)
    if last <= outputs:
        raise BenchError("the sent stream is too short for the received words")
    table = np.empty((outputs, last), dtype=int)
    picks = outputs * np.arange(count)
    for offset in range(last):
        table[:, offset] = np.count_nonzero(received != sent[picks + offset][None, :], axis=1)
    return table


def base_offset(received, sent, max_latency):
    """Offset of the first bit of the first group, with the outputs in the logic's order.

    Output k of word m must carry sent bit OUTPUTS * m + base + POSITION[k].
    The base with the fewest mismatches is taken.
    """
    table = mismatches(np.asarray(received, dtype=np.uint8), np.asarray(sent, dtype=np.uint8),
                       max_latency)
    order = np.asarray(POSITION)
    bases = np.arange(table.shape[1] - order.max())
    cost = table[np.arange(order.size)[:, None], bases[None, :] + order[:, None]].sum(axis=0)
    return int(bases[np.argmin(cost)])


def compare(received, sent, train=TRAIN, max_latency=256):
    """Errors and bits in the logic's order, after one offset search on the first train words.

    An output that carries another output's bits counts as errors, so the
    figure also checks the tree's order.
    """
    received = np.asarray(received)
    if received.ndim != 2 or received.shape[0] != OUTPUTS:
        raise BenchError(f"received bits must be {OUTPUTS} outputs x words, "
                         f"not {received.shape}")
    if not set(np.unique(received)) <= {0, 1}:
        raise BenchError("received bits must be 0 or 1")
    outputs, count = received.shape
    if count < train:
        raise BenchError(f"{count} words received, {train} needed for the offset")
    sent = np.asarray(sent, dtype=np.uint8)
    base = base_offset(received[:, :train], sent, max_latency)
    picks = outputs * np.arange(count)[None, :] + base + np.asarray(POSITION)[:, None]
    if picks.max() >= sent.size:
        raise BenchError("the sent stream ends before the last received word")
    errors = int(np.count_nonzero(received != sent[picks]))
    return {"errors": errors, "bits": int(received.size), "base": base}


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def vector(vectors, name):
    if name not in vectors:
        raise BenchError(f"the raw file has no vector {name}")
    return vectors[name]


def run(env, folder, words, seed=None):
    """Simulate the converters and the tree at one corner and measure them."""
    seed = int(env.get("seed") or 1) if seed is None else seed
    text, serial, times = deck(env, words, seed)
    log = spice.run(text, folder, "cmos_tree")
    currents = spice.measures(log, ["ivcc", "ivdd"])
    vectors = spice.read_raw(Path(folder) / "cmos_tree.raw")
    results = analyse(env, vectors, serial, times)
    results["vcc_power_mw"] = -currents["ivcc"] * env["vcc"] * 1e3
    results["vdd_power_mw"] = -currents["ivdd"] * env["vdd"] * 1e3
    return results


def analyse(env, vectors, serial, times):
    """Offsets, bit comparison and largest VCE from the raw vectors of a run."""
    words = times["words"]
    time = vector(vectors, "time")
    if time[-1] < times["stop"] * 0.999:
        raise BenchError(f"the run stopped at {time[-1] * 1e9:.2f} ns, "
                         f"not {times['stop'] * 1e9:.2f} ns")
    level = env["vdd"] / 2
    release, stop = times["release"], times["stop"] - UNIT

    results = {
        "retime_offset_ui": stage_offset(
            time, [vector(vectors, f"v(o{i})") for i in range(LANES)],
            vector(vectors, "v(ckf)"), UNIT, level, 1, START + 2 * UNIT, stop),
        "stage1_offset_ui": stage_offset(
            time, [vector(vectors, f"v(d{i})") for i in range(LANES)],
            vector(vectors, "v(xtree.c625)"), UNIT, level, 0, release + 2 * UNIT, stop),
        "stage2_offset_ui": stage_offset(
            time, [vector(vectors, f"v(xtree.e{j})") for j in range(2 * LANES)],
            vector(vectors, "v(xtree.c312)"), 2 * UNIT, level, 0, release + 2 * WORD, stop),
        "output_offset_ui": stage_offset(
            time, [vector(vectors, f"v(q{k})") for k in range(OUTPUTS)],
            vector(vectors, "v(wck)"), WORD, level, 0, times["first"], stop),
    }

    # outputs sampled on both edges of the word clock, as the logic does
    edges = np.sort(np.concatenate([crossings(time, vector(vectors, "v(wck)"), level, sense)
                                    for sense in (1, -1)]))
    edges = edges[edges >= times["first"]][:words]
    if edges.size < words:
        raise BenchError(f"the word clock gave {edges.size} edges, {words} needed")
    received = np.array([np.interp(edges, time, vector(vectors, f"v(q{k})")) > level
                         for k in range(OUTPUTS)], dtype=np.uint8)
    results.update(compare(received, serial))

    vcc = vector(vectors, "v(vcc)")
    vce = []
    for name in converters():
        vce.append(np.max(vcc - vector(vectors, f"v({name}.fep)")))
        vce.append(np.max(vcc - vector(vectors, f"v({name}.fen)")))
        tail = vector(vectors, f"v({name}.tail)")
        vce.append(np.max(vector(vectors, f"v({name}.cp)") - tail))
        vce.append(np.max(vector(vectors, f"v({name}.cn)") - tail))
    results["vce_max_v"] = float(max(vce))
    return results


def tree_power(env, folder, words=4):
    """Average vdd and vcc power in mW of the ten converters and the tree at a corner.

    A short run without the bit comparison, for the lane bench's energy.
    """
    text, _, _ = deck(env, words, int(env.get("seed") or 1))
    currents = spice.measures(spice.run(text, folder, "cmos_tree_power"), ["ivcc", "ivdd"])
    return -currents["ivdd"] * env["vdd"] * 1e3, -currents["ivcc"] * env["vcc"] * 1e3
