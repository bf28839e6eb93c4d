# ===========================================================================
# latency.py               Deserialiser latency from flip-flop to CMOS tree
# ===========================================================================

from pathlib import Path

import numpy as np

from homshift import netlist, spice
from homshift.logic_words import POSITION
from homshift.measure import crossings
from homshift.sources import CLOCK_START, clock_points, pwl
from homshift.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
LANE = ROOT / "lane" / "lane.sp"
LEVELS = [ROOT / "lane" / name for name in ("cml_flipflop.sp", "cml_demux.sp", "cmos_tree.sp")]

UNIT           = 100e-12        # 10 Gb/s
LANES          = 8
LINES          = 32
WORD           = 64 * UNIT
SEED           = 5              # fixed pattern of both comparators' decisions

# CML run
DATA_SWING     = 0.3            # V below vcc on the low side of a CML input
DATA_EDGE      = 20e-12
RESET_AFTER    = 0.5e-9         # earliest release of the CML dividers' reset
RESET_EDGE     = 20e-12
CML_RUN        = 4.0e-9         # reset release to the end of the run
CML_GROUPS     = 3              # groups of eight read at the converters' inputs
# A 10 ps step stopped the cold corner's run 40 ps in on a time step too
# small in an XOR's HBT, and 2 ps runs through.
MAX_STEP       = 2e-12

# converter and tree run
SLOW_UNIT      = LANES * UNIT   # one bit of a converter input, 1.25 Gb/s
RAMP           = 100e-12        # 0 to 100 %, as in the CMOS tree bench
TREE_START     = 0.4e-9         # first falling crossing of the converters' CML clock
TREE_RESET     = TREE_START     # as the CMOS tree bench, on a falling crossing
TREE_RUN       = 7.8e-9         # reset release to the end of the run
TREE_SETTLED   = 2.0e-9         # least time from the word clock's last edge to the end
TREE_STEP      = 50e-12

# The sampler, the decoders and the CML 1:2 stages are the lane's own
# instances, read from its netlist.
SAMPLER = ("clock_buffer", "cml_flipflop", "cml_latch", "cml_xor")
CML_PORTS = "clkp clkn lup lun llp lln rst ib vcc vdd vss"


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def stream_points(bits, first, unit, edge, high, low):
    """NRZ levels whose bit k is centred on first + k unit, changing midway between."""
    levels = (low, high)
    points = [(0.0, levels[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = first + (index - 0.5) * unit
            points += [(change - edge / 2, levels[bits[index - 1]]),
                       (change + edge / 2, levels[bits[index]])]
    return points


def pattern(count, seed=SEED):
    random = np.random.default_rng(seed)
    return random.integers(0, 2, count).astype(np.uint8)


# ---------------------------------------------------------------------------
# Timing of grouped outputs
# ---------------------------------------------------------------------------

def lane_positions():
    """Bit of each group of eight on each converter: the three-bit reversal, as in the lane."""
    return [int(f"{lane:03b}"[::-1], 2) for lane in range(LANES)]


def tree_orders():
    """Orders of the tree's outputs that the run tells apart.

    The logic's order is its five-bit reversal. The two CMOS 1:2 stages set
    bits 3 and 4 of each position, so a tree whose stages give their earlier
    bit on the other output carries the same positions with both bits flipped.
    """
    return {"logic": list(POSITION),
            "stages exchanged": [position ^ 0b11000 for position in POSITION]}


def group_base(received, decoded, orders):
    """Order and index of the first bit of the first group read.

    Output k of group g must carry decoded bit base + n g + position[k] of one
    of the orders, n being the number of outputs. Exactly one order and base
    must match every bit.
    """
    received = np.asarray(received, dtype=np.uint8)
    decoded = np.asarray(decoded, dtype=np.uint8)
    matches = []
    for name, order in orders.items():
        order = np.asarray(order)
        if received.ndim != 2 or received.shape[0] != order.size or received.shape[1] < 1:
            raise BenchError(f"{received.shape} bits read, not {order.size} outputs x 1 group "
                             "or more")
        offsets = order[:, None] + order.size * np.arange(received.shape[1])[None, :]
        matches += [(name, base) for base in range(decoded.size - offsets.max())
                    if np.array_equal(decoded[base + offsets], received)]
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} orders and bit offsets match the outputs, not one")
    return matches[0]


def group_arrivals(time, outputs, samples, level):
    """Median crossing time of the outputs that change between consecutive samples."""
    found = [np.concatenate([crossings(time, output, level, edge) for edge in (1, -1)])
             for output in outputs]
    arrivals = []
    for before, after in zip(samples[:-1], samples[1:]):
        inside = [instant for times in found for instant in times if before < instant < after]
        arrivals.append(float(np.median(inside)) if inside else np.nan)
    return np.array(arrivals)


def group_delay(time, outputs, samples, level, orders, decoded, starts):
    """Longest time from the start of a group's first bit to the group's arrival.

    Every sample but the first reads a group, which arrives after the sample
    before it. starts holds each decoded bit's start (a decision, or a
    crossing at the stage's input). The first bit of each group waits longest.
    Returns the delay, the arrivals and the order found.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise BenchError(f"{samples.size} sampling edges after the stages filled, not 2 or more")
    received = np.array([np.interp(samples[1:], time, output) > level for output in outputs],
                        dtype=np.uint8)
    order, base = group_base(received, decoded, orders)
    arrivals = group_arrivals(time, outputs, samples, level)
    firsts = np.asarray(starts, dtype=float)[base + len(outputs) * np.arange(samples.size - 1)]
    delays = arrivals - firsts
    if np.all(np.isnan(delays)):
        raise BenchError("no group's arrival could be timed against its first bit")
    return float(np.nanmax(delays)), arrivals, order


def decision_times(time, clock, clock_delay, count):
    """Time of each flip-flop decision by bit index, NaN where no clock crossing was found."""
    found = np.full(count, np.nan)
    for edge in (1, -1):
        for instant in crossings(time, clock, 0.0, edge):
            index = int(round((instant - CLOCK_START - clock_delay) / UNIT))
            if 0 <= index < count:
                found[index] = instant
    return found


def launch_after(arrivals, falls, unit):
    """Median time from the last falling clock crossing to each arrival, within one unit."""
    falls = np.sort(np.asarray(falls, dtype=float))
    offsets = []
    for arrival in np.asarray(arrivals, dtype=float):
        earlier = falls[falls < arrival]
        if np.isfinite(arrival) and earlier.size:
            offsets.append(arrival - earlier[-1])
    if not offsets:
        raise BenchError("no arrival follows a falling clock crossing")
    launch = float(np.median(offsets))
    if not 0 <= launch < unit:
        raise BenchError(f"a launch {launch * 1e12:.0f} ps after the clock lies outside its period")
    return launch


# ---------------------------------------------------------------------------
# Sampler and CML 1:2 stages
# ---------------------------------------------------------------------------

def cml_subcircuit(text):
    """The lane from its flip-flops' inputs to the converters' inputs, as one subcircuit.

    The converters are left out. With them the operating point of this deck
    takes half a minute or fails, and the converters have their own run.
    """
    front = netlist.instance_lines(text, "lane_front")
    whole = netlist.instance_lines(text, "lane")
    sampler = [line for line in front.values() if line.split()[-1] in SAMPLER]
    stages = [line for line in whole.values() if line.split()[-1] not in ("lane_front",
                                                                         "cml_to_cmos")]
    if len(sampler) < 7 or len(stages) < 8:
        raise BenchError("the lane netlist lacks its sampler or its CML 1:2 stages")
    return "\n".join([f".subckt latency_cml {CML_PORTS}"] + sampler + stages
                     + [".ends latency_cml"])


def cml_release():
    """Midway between two source crossings, the dividers' clocks still being still."""
    crossing = CLOCK_START + np.ceil((RESET_AFTER - CLOCK_START) / UNIT) * UNIT
    return crossing + (UNIT - RESET_EDGE) / 2


def cml_stop():
    return cml_release() + CML_RUN


def cml_nets():
    data = [f"v(xcml.s{lane}{side})" for lane in range(LANES) for side in ("p", "n")]
    return ["time", "v(xcml.c5p)", "v(xcml.c5n)", "v(xcml.d2p)", "v(xcml.d2n)",
            "v(xcml.d2bp)", "v(xcml.d2bn)"] + data


def cml_deck(env, guide, clock_delay):
    """The lane's sampler and CML stages behind ideal comparator decisions.

    guide holds the bias line's voltage (ib) and the clock's input common
    mode (clkp) from the model's front run.
    """
    stop = cml_stop()
    count = int(np.ceil(stop / UNIT)) + 2
    upper, lower = pattern(count), pattern(count, SEED + 1)
    vcc, vdd = env["vcc"], env["vdd"]
    first = CLOCK_START + clock_delay
    release = cml_release()
    lines = [
        spice.deck_head("homshift deserialiser latency, CML stages", env, LEVELS).rstrip(),
        f"vvcc vcc 0 {vcc}", f"vvdd vdd 0 {vdd}",
        "",
        "* The bias line is held at the bias cell's value in the front run, because",
        "* with the latches on it the bandgap's operating point does not solve. Every",
        "* load of ib is a gate, so the currents are those of the cell.",
        f"vib ib 0 {guide['ib']:.5f}",
        "",
        "* 5 GHz clock, 50 ohm a side at the clock buffer's own input common mode",
        f"vckp ckps 0 {pwl(clock_points(+1, guide['clkp'], stop))}",
        f"vckn ckns 0 {pwl(clock_points(-1, guide['clkp'], stop))}",
        "rckp ckps clkp 50", "rckn ckns clkn 50",
        "",
        "* comparator decisions, bit j held across the j-th latch clock crossing",
    ]
    for name, bits in (("lu", upper), ("ll", lower)):
        high = pwl(stream_points(bits, first, UNIT, DATA_EDGE, vcc, vcc - DATA_SWING))
        low = pwl(stream_points(bits, first, UNIT, DATA_EDGE, vcc - DATA_SWING, vcc))
        lines += [f"v{name}p {name}p 0 {high}", f"v{name}n {name}n 0 {low}"]
    lines += [
        "",
        "* divider reset, released between two clock crossings",
        f"vrst rsts 0 pwl(0 {vdd} {release:.4e} {vdd} {release + RESET_EDGE:.4e} 0)",
        "rrst rsts rst 1k",
        "",
        cml_subcircuit(LANE.read_text()),
        "xcml clkp clkn lup lun llp lln rst ib vcc vdd 0 latency_cml",
        "",
        "* The shunt keeps the latches' initial point regular. Without it the",
        "* run stopped at fast on a time step of 1e-23 s after gmin stepping.",
        ".option klu rshunt=1e12",
        ".control", "set num_threads=1", "set filetype=binary",
        "save " + " ".join(name for name in cml_nets() if name != "time"),
        f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}",
        "write latency_cml.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines), upper ^ lower


def cml_timing(vectors, decoded, clock_delay):
    """Longest delay from a decision to the converters' inputs, and the data's launch.

    The launch is the time from the converters' CML clock (d2bn - d2bp)
    falling to the data's arrival, which the converter run repeats.
    """
    time = np.real(vectors["time"])
    if time[-1] < cml_stop() * 0.999:
        raise BenchError(f"the CML latency run stopped at {time[-1] * 1e9:.2f} ns")

    def pair(plus, minus):
        return np.real(vectors[f"v(xcml.{plus})"] - vectors[f"v(xcml.{minus})"])

    clock = pair("c5p", "c5n")
    outputs = [pair(f"s{lane}p", f"s{lane}n") for lane in range(LANES)]
    samples = crossings(time, pair("d2p", "d2n"), 0.0, -1)[-CML_GROUPS - 1:]
    decided = decision_times(time, clock, clock_delay, len(decoded))
    delay, arrivals, _ = group_delay(time, outputs, samples, 0.0, {"lane": lane_positions()},
                                     decoded, decided)
    launch = launch_after(arrivals, crossings(time, pair("d2bn", "d2bp"), 0.0, -1), SLOW_UNIT)
    return delay, launch


# ---------------------------------------------------------------------------
# Converters and CMOS tree
# ---------------------------------------------------------------------------

def tree_stop():
    return TREE_RESET + TREE_RUN


def tree_stream():
    """Decoded bits of the converter and tree run, in time order."""
    return pattern(LANES * (int(np.ceil(tree_stop() / SLOW_UNIT)) + 2), SEED + 2)


def tree_deck(env, guide, launch):
    """The lane's converters, the tree's clock converter and the CMOS tree from ideal CML sources.

    The data at every converter changes launch after the CML clock falls, as
    the CML run measured it.
    """
    serial = tree_stream()
    count = serial.size // LANES
    vcc, vdd = env["vcc"], env["vdd"]
    high, low = vcc, vcc - DATA_SWING
    lines = [
        spice.deck_head("homshift deserialiser latency, converters and tree", env,
                        LEVELS).rstrip(),
        f"vvcc vcc 0 {vcc}", f"vvdd vdd 0 {vdd}",
        "",
        "* bias line at the bias cell's value in the front run",
        f"vib ib 0 {guide['ib']:.5f}",
        "",
        "* data converters; lane k takes bit r(k) of each group of eight",
    ]
    centre = TREE_START + launch + SLOW_UNIT / 2
    for lane, position in enumerate(lane_positions()):
        bits = serial[position::LANES][:count]
        plus = pwl(stream_points(bits, centre, SLOW_UNIT, RAMP, high, low))
        minus = pwl(stream_points(bits, centre, SLOW_UNIT, RAMP, low, high))
        lines += [f"vs{lane}p s{lane}p 0 {plus}", f"vs{lane}n s{lane}n 0 {minus}",
                  f"rs{lane}p s{lane}p a{lane}p 50", f"rs{lane}n s{lane}n a{lane}n 50",
                  f"xc{lane} a{lane}p a{lane}n ckf d{lane} o{lane} vcc vdd 0 ib cml_to_cmos"]

    # The CML clock falls at TREE_START + k SLOW_UNIT. The retiming clock
    # follows it, and the tree's clock, from a converter with swapped inputs,
    # follows its fall, as in the CMOS tree bench.
    clock = np.tile(np.array([1, 0], dtype=np.uint8), count + 2)
    first = TREE_START - SLOW_UNIT / 4
    lines += [
        "",
        "* 1.25 GHz clock converters",
        f"vkp kp 0 {pwl(stream_points(clock, first, SLOW_UNIT / 2, RAMP, high, low))}",
        f"vkn kn 0 {pwl(stream_points(clock, first, SLOW_UNIT / 2, RAMP, low, high))}",
        "rkp kp akp 50", "rkn kn akn 50",
        "xck akp akn 0 qck ckf vcc vdd 0 ib cml_to_cmos",
        "xckb akn akp 0 qckb ckd vcc vdd 0 ib cml_to_cmos",
        "* 200 um retiming clock spine along eight converters",
        "cwckf ckf 0 40f",
        "",
        "* tree, reset released as the CML clock falls",
        f"vrst rst 0 pwl(0 {vdd} {TREE_RESET:.4e} {vdd} {TREE_RESET + 50e-12:.4e} 0)",
        "xtree " + " ".join(f"d{lane}" for lane in range(LANES)) + " ckd rst "
        + " ".join(f"w{line}" for line in range(LINES)) + " wck vdd 0 cmos_tree",
        "* logic inputs",
    ]
    lines += [f"cw{line} w{line} 0 2f" for line in range(LINES)] + ["cwck wck 0 5f", ""]
    lines += [".options klu", ".control", "set num_threads=1", "set filetype=binary",
              "save " + " ".join(tree_nets()[1:]),
              f"tran {TREE_STEP:.0e} {tree_stop():.4e}",
              "write latency_tree.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines), serial


def tree_nets():
    return ["time", "v(wck)"] + [f"v(w{line})" for line in range(LINES)]


def tree_timing(vectors, serial, launch, vdd):
    """Longest delay from a group's first bit at its converter's input to the tree's outputs."""
    time = np.real(vectors["time"])
    if time[-1] < tree_stop() * 0.999:
        raise BenchError(f"the tree latency run stopped at {time[-1] * 1e9:.2f} ns")
    level = vdd / 2
    word_clock = np.real(vectors["v(wck)"])
    samples = np.sort(np.concatenate([crossings(time, word_clock, level, edge)
                                      for edge in (1, -1)]))
    if samples.size == 0 or time[-1] - samples[-1] < TREE_SETTLED:
        raise BenchError("the tree latency run ends too soon after the word clock's last edge")

    # The group that the tree's first stage clocked whole arrives after the
    # word clock's last edge, and the run stops once it has settled, which
    # saves a third of the run.
    outputs = [np.real(vectors[f"v(w{line})"]) for line in range(LINES)]
    starts = TREE_START + launch + (np.arange(serial.size) // LANES) * SLOW_UNIT
    delay, _, order = group_delay(time, outputs, [samples[-1], time[-1]], level, tree_orders(),
                                  serial, starts)
    return delay, order


# ---------------------------------------------------------------------------
# Both runs
# ---------------------------------------------------------------------------

def finite_vectors(vectors, names):
    """The named vectors of a run, every one of them there and finite."""
    for name in names:
        if name not in vectors:
            raise BenchError(f"the latency run saved no vector {name}")
        if not np.all(np.isfinite(np.real(vectors[name]))):
            raise BenchError(f"vector {name} of the latency run holds a NaN or an infinity")
    return vectors


def measure(env, guide, clock_delay, folder):
    """Latency from the lane's flip-flop decisions to the CMOS tree's outputs.

    Returns the whole latency in seconds, its CML part to the converters'
    inputs and its converter and tree part, the data's launch after the
    converters' clock, and whether the tree's order is the one that the
    logic assumes.
    """
    missing = [name for name in ("ib", "clkp") if name not in guide]
    if missing:
        raise BenchError("the front run gave no " + " or ".join(missing))
    folder = Path(folder)
    text, decoded = cml_deck(env, guide, clock_delay)
    try:
        spice.run(text, folder, "latency_cml")
    except BenchError as error:
        # KLU can fail an HBT operating point that the sparse solver finds
        # (seen on a mismatch sample), so the run is repeated without it.
        print(f"# latency CML run: KLU gave no operating point, repeated without KLU ({error})"
              .splitlines()[0], flush=True)
        spice.run(text.replace(".option klu rshunt=1e12", ".option rshunt=1e12"), folder,
                  "latency_cml")
    vectors = finite_vectors(spice.read_raw(folder / "latency_cml.raw"), cml_nets())
    cml, launch = cml_timing(vectors, decoded, clock_delay)

    text, serial = tree_deck(env, guide, launch)
    spice.run(text, folder, "latency_tree")
    vectors = finite_vectors(spice.read_raw(folder / "latency_tree.raw"), tree_nets())
    tree, order = tree_timing(vectors, serial, launch, env["vdd"])
    total = cml + tree
    if not 0 < total < 4 * WORD:
        raise BenchError(f"a latency of {total * 1e9:.3g} ns is not a deserialiser's")
    return {"latency": total, "cml": cml, "tree": tree, "launch": launch,
            "tree_order_as_logic": order == "logic"}
